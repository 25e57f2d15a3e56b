* plaq_and2_x1: 2N-2N2P AND2, Y = A & B, Y_N = !(A & B)
.SUBCKT plaq_and2_x1 A A_N B B_N PC Y Y_N VGND VPWR VPB VNB
*.PININFO A:I A_N:I B:I B_N:I PC:I Y:O Y_N:O VGND:B VPWR:B VPB:B VNB:B
* latch pair on the power clock
MP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
MP2 Y_N Y PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
MN1 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN2 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* fully connected pull-down: m joins Y_N (A), Y (A_N) and VGND (B)
MNA Y_N A m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNB m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNAN Y A_N m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNBN Y B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* always off, so Y_N has as many drain junctions as Y
MND Y_N VGND m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ENDS plaq_and2_x1

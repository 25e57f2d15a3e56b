* plaq_or2_x1: 2N-2N2P OR2, Y = A | B, Y_N = !(A | B)
.SUBCKT plaq_or2_x1 A A_N B B_N PC Y Y_N VGND VPWR VPB VNB
*.PININFO A:I A_N:I B:I B_N:I PC:I Y:O Y_N:O VGND:B VPWR:B VPB:B VNB:B
* latch pair on the power clock
MP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
MP2 Y_N Y PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
MN1 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN2 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* Y falls only when both inputs are 0: A_N and B_N in series over m
MNAN Y A_N m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNBN m B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* Y_N falls when B is 1, or when A is 1 and B is 0; A ties m to Y_N so that m never floats
MNA Y_N A m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNB Y_N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* always off, so Y has as many drain junctions as Y_N
MND Y VGND m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ENDS plaq_or2_x1

* plaq_buf_x2: 2N-2N2P buffer of twice the drive, Y = A, Y_N = !A
.SUBCKT plaq_buf_x2 A A_N PC Y Y_N VGND VPWR VPB VNB
*.PININFO A:I A_N:I PC:I Y:O Y_N:O VGND:B VPWR:B VPB:B VNB:B
* latch pair on the power clock
MP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
MP2 Y_N Y PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
MN1 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
MN2 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
* pull-down trees
MNA Y_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
MNAN Y A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
.ENDS plaq_buf_x2

* plaq_xor2_x1: 2N-2N2P XOR2, Y = A ^ B, Y_N = !(A ^ B)
.SUBCKT plaq_xor2_x1 A A_N B B_N PC Y Y_N VGND VPWR VPB VNB
*.PININFO A:I A_N:I B:I B_N:I PC:I Y:O Y_N:O VGND:B VPWR:B VPB:B VNB:B
* latch pair on the power clock
MP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
MP2 Y_N Y PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
MN1 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN2 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* fully connected pull-down: B and B_N steer the outputs onto p and q, A and A_N ground them
MNBNP Y_N B_N p VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNBP Y B p VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNA p A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNBQ Y_N B q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNBNQ Y B_N q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNAN q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ENDS plaq_xor2_x1

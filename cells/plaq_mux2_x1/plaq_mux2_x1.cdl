* plaq_mux2_x1: 2N-2N2P MUX2, Y = S ? A1 : A0, Y_N its complement
.SUBCKT plaq_mux2_x1 A0 A0_N A1 A1_N S S_N PC Y Y_N VGND VPWR VPB VNB
*.PININFO A0:I A0_N:I A1:I A1_N:I S:I S_N:I PC:I Y:O Y_N:O VGND:B VPWR:B VPB:B VNB:B
* latch pair on the power clock
MP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
MP2 Y_N Y PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
MN1 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN2 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* A0 and A0_N steer the outputs onto p, which S_N grounds
MNA0 Y_N A0 p VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNA0N Y A0_N p VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNSN p S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* A1 and A1_N steer the outputs onto q, which S grounds
MNA1 Y_N A1 q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNA1N Y A1_N q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNS q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ENDS plaq_mux2_x1

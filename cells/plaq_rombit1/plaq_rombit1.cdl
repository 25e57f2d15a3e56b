* plaq_rombit1: dual-rail ROM bit storing 1, a read pulls BL_N low
.SUBCKT plaq_rombit1 BL BL_N WL VGND VPWR VPB VNB
*.PININFO BL:O BL_N:O WL:I VGND:B VPWR:B VPB:B VNB:B
* held off, so BL carries the same drain junction as BL_N
MBL BL VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MBLN BL_N WL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ENDS plaq_rombit1

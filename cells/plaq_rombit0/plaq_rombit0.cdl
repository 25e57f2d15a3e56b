* plaq_rombit0: dual-rail ROM bit storing 0, a read pulls BL low
.SUBCKT plaq_rombit0 BL BL_N WL VGND VPWR VPB VNB
*.PININFO BL:O BL_N:O WL:I VGND:B VPWR:B VPB:B VNB:B
MBL BL WL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* held off, so BL_N carries the same drain junction as BL
MBLN BL_N VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ENDS plaq_rombit0

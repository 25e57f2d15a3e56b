* plaq_bitline_x2: bitline stage, the latch of plaq_buf_x2 with no pull-down tree
* a bit cell pulls one bitline down while PC rises, and the stage latches the other high
.SUBCKT plaq_bitline_x2 BL BL_N PC VGND VPWR VPB VNB
*.PININFO BL:B BL_N:B PC:I VGND:B VPWR:B VPB:B VNB:B
MP1 BL BL_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
MP2 BL_N BL PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
MN1 BL BL_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
MN2 BL_N BL VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
.ENDS plaq_bitline_x2

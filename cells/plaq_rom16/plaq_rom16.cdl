* plaq_rom16: 16 words of 4 bits, dual-rail ROM slice
* table C 5 6 B 9 0 A D 3 E F 8 4 7 1 2

.SUBCKT plaq_buf_x1 A A_N PC Y Y_N VGND VPWR VPB VNB
*.PININFO A:I A_N:I PC:I Y:O Y_N:O VGND:B VPWR:B VPB:B VNB:B
* latch pair on the power clock
MP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
MP2 Y_N Y PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
MN1 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN2 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* pull-down trees
MNA Y_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MNAN Y A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ENDS plaq_buf_x1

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

.SUBCKT plaq_rombit0 BL BL_N WL VGND VPWR VPB VNB
*.PININFO BL:O BL_N:O WL:I VGND:B VPWR:B VPB:B VNB:B
MBL BL WL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* held off, so BL_N carries the same drain junction as BL
MBLN BL_N VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ENDS plaq_rombit0

.SUBCKT plaq_rombit1 BL BL_N WL VGND VPWR VPB VNB
*.PININFO BL:O BL_N:O WL:I VGND:B VPWR:B VPB:B VNB:B
* held off, so BL carries the same drain junction as BL_N
MBL BL VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MBLN BL_N WL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ENDS plaq_rombit1

.SUBCKT plaq_bitline_x2 BL BL_N PC VGND VPWR VPB VNB
*.PININFO BL:B BL_N:B PC:I VGND:B VPWR:B VPB:B VNB:B
MP1 BL BL_N PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
MP2 BL_N BL PC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
MN1 BL BL_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
MN2 BL_N BL VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
.ENDS plaq_bitline_x2

.SUBCKT plaq_rom16 A0 A1 A2 A3 A0_N A1_N A2_N A3_N D0 D1 D2 D3 D0_N D1_N D2_N D3_N pc0 pc1 pc2 pc3 VGND VPWR
*.PININFO A0:I A1:I A2:I A3:I A0_N:I A1_N:I A2_N:I A3_N:I D0:O D1:O D2:O D3:O D0_N:O D1_N:O D2_N:O D3_N:O pc0:I pc1:I pc2:I pc3:I VGND:B VPWR:B
* address register
XREG0 A0 A0_N pc0 addr0 addr0_n VGND VPWR VPWR VGND plaq_buf_x1
XREG1 A1 A1_N pc0 addr1 addr1_n VGND VPWR VPWR VGND plaq_buf_x1
XREG2 A2 A2_N pc0 addr2 addr2_n VGND VPWR VPWR VGND plaq_buf_x1
XREG3 A3 A3_N pc0 addr3 addr3_n VGND VPWR VPWR VGND plaq_buf_x1
* predecoders
XLOW0 addr0_n addr0 addr1_n addr1 pc1 low0 low0_n VGND VPWR VPWR VGND plaq_and2_x1
XLOW1 addr0 addr0_n addr1_n addr1 pc1 low1 low1_n VGND VPWR VPWR VGND plaq_and2_x1
XLOW2 addr0_n addr0 addr1 addr1_n pc1 low2 low2_n VGND VPWR VPWR VGND plaq_and2_x1
XLOW3 addr0 addr0_n addr1 addr1_n pc1 low3 low3_n VGND VPWR VPWR VGND plaq_and2_x1
XHIGH0 addr2_n addr2 addr3_n addr3 pc1 high0 high0_n VGND VPWR VPWR VGND plaq_and2_x1
XHIGH1 addr2 addr2_n addr3_n addr3 pc1 high1 high1_n VGND VPWR VPWR VGND plaq_and2_x1
XHIGH2 addr2_n addr2 addr3 addr3_n pc1 high2 high2_n VGND VPWR VPWR VGND plaq_and2_x1
XHIGH3 addr2 addr2_n addr3 addr3_n pc1 high3 high3_n VGND VPWR VPWR VGND plaq_and2_x1
* word 0
XDEC0 low0 low0_n high0 high0_n pc2 sel0 sel0_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV0 sel0 sel0_n pc3 wl0 wl0_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT0_0 D0 D0_N wl0 VGND VPWR VPWR VGND plaq_rombit0
XBIT0_1 D1 D1_N wl0 VGND VPWR VPWR VGND plaq_rombit0
XBIT0_2 D2 D2_N wl0 VGND VPWR VPWR VGND plaq_rombit1
XBIT0_3 D3 D3_N wl0 VGND VPWR VPWR VGND plaq_rombit1
XDUM0_0 VGND VGND wl0_n VGND VPWR VPWR VGND plaq_rombit0
XDUM0_1 VGND VGND wl0_n VGND VPWR VPWR VGND plaq_rombit0
XDUM0_2 VGND VGND wl0_n VGND VPWR VPWR VGND plaq_rombit0
XDUM0_3 VGND VGND wl0_n VGND VPWR VPWR VGND plaq_rombit0
* word 1
XDEC1 low1 low1_n high0 high0_n pc2 sel1 sel1_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV1 sel1 sel1_n pc3 wl1 wl1_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT1_0 D0 D0_N wl1 VGND VPWR VPWR VGND plaq_rombit1
XBIT1_1 D1 D1_N wl1 VGND VPWR VPWR VGND plaq_rombit0
XBIT1_2 D2 D2_N wl1 VGND VPWR VPWR VGND plaq_rombit1
XBIT1_3 D3 D3_N wl1 VGND VPWR VPWR VGND plaq_rombit0
XDUM1_0 VGND VGND wl1_n VGND VPWR VPWR VGND plaq_rombit0
XDUM1_1 VGND VGND wl1_n VGND VPWR VPWR VGND plaq_rombit0
XDUM1_2 VGND VGND wl1_n VGND VPWR VPWR VGND plaq_rombit0
XDUM1_3 VGND VGND wl1_n VGND VPWR VPWR VGND plaq_rombit0
* word 2
XDEC2 low2 low2_n high0 high0_n pc2 sel2 sel2_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV2 sel2 sel2_n pc3 wl2 wl2_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT2_0 D0 D0_N wl2 VGND VPWR VPWR VGND plaq_rombit0
XBIT2_1 D1 D1_N wl2 VGND VPWR VPWR VGND plaq_rombit1
XBIT2_2 D2 D2_N wl2 VGND VPWR VPWR VGND plaq_rombit1
XBIT2_3 D3 D3_N wl2 VGND VPWR VPWR VGND plaq_rombit0
XDUM2_0 VGND VGND wl2_n VGND VPWR VPWR VGND plaq_rombit0
XDUM2_1 VGND VGND wl2_n VGND VPWR VPWR VGND plaq_rombit0
XDUM2_2 VGND VGND wl2_n VGND VPWR VPWR VGND plaq_rombit0
XDUM2_3 VGND VGND wl2_n VGND VPWR VPWR VGND plaq_rombit0
* word 3
XDEC3 low3 low3_n high0 high0_n pc2 sel3 sel3_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV3 sel3 sel3_n pc3 wl3 wl3_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT3_0 D0 D0_N wl3 VGND VPWR VPWR VGND plaq_rombit1
XBIT3_1 D1 D1_N wl3 VGND VPWR VPWR VGND plaq_rombit1
XBIT3_2 D2 D2_N wl3 VGND VPWR VPWR VGND plaq_rombit0
XBIT3_3 D3 D3_N wl3 VGND VPWR VPWR VGND plaq_rombit1
XDUM3_0 VGND VGND wl3_n VGND VPWR VPWR VGND plaq_rombit0
XDUM3_1 VGND VGND wl3_n VGND VPWR VPWR VGND plaq_rombit0
XDUM3_2 VGND VGND wl3_n VGND VPWR VPWR VGND plaq_rombit0
XDUM3_3 VGND VGND wl3_n VGND VPWR VPWR VGND plaq_rombit0
* word 4
XDEC4 low0 low0_n high1 high1_n pc2 sel4 sel4_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV4 sel4 sel4_n pc3 wl4 wl4_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT4_0 D0 D0_N wl4 VGND VPWR VPWR VGND plaq_rombit1
XBIT4_1 D1 D1_N wl4 VGND VPWR VPWR VGND plaq_rombit0
XBIT4_2 D2 D2_N wl4 VGND VPWR VPWR VGND plaq_rombit0
XBIT4_3 D3 D3_N wl4 VGND VPWR VPWR VGND plaq_rombit1
XDUM4_0 VGND VGND wl4_n VGND VPWR VPWR VGND plaq_rombit0
XDUM4_1 VGND VGND wl4_n VGND VPWR VPWR VGND plaq_rombit0
XDUM4_2 VGND VGND wl4_n VGND VPWR VPWR VGND plaq_rombit0
XDUM4_3 VGND VGND wl4_n VGND VPWR VPWR VGND plaq_rombit0
* word 5
XDEC5 low1 low1_n high1 high1_n pc2 sel5 sel5_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV5 sel5 sel5_n pc3 wl5 wl5_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT5_0 D0 D0_N wl5 VGND VPWR VPWR VGND plaq_rombit0
XBIT5_1 D1 D1_N wl5 VGND VPWR VPWR VGND plaq_rombit0
XBIT5_2 D2 D2_N wl5 VGND VPWR VPWR VGND plaq_rombit0
XBIT5_3 D3 D3_N wl5 VGND VPWR VPWR VGND plaq_rombit0
XDUM5_0 VGND VGND wl5_n VGND VPWR VPWR VGND plaq_rombit0
XDUM5_1 VGND VGND wl5_n VGND VPWR VPWR VGND plaq_rombit0
XDUM5_2 VGND VGND wl5_n VGND VPWR VPWR VGND plaq_rombit0
XDUM5_3 VGND VGND wl5_n VGND VPWR VPWR VGND plaq_rombit0
* word 6
XDEC6 low2 low2_n high1 high1_n pc2 sel6 sel6_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV6 sel6 sel6_n pc3 wl6 wl6_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT6_0 D0 D0_N wl6 VGND VPWR VPWR VGND plaq_rombit0
XBIT6_1 D1 D1_N wl6 VGND VPWR VPWR VGND plaq_rombit1
XBIT6_2 D2 D2_N wl6 VGND VPWR VPWR VGND plaq_rombit0
XBIT6_3 D3 D3_N wl6 VGND VPWR VPWR VGND plaq_rombit1
XDUM6_0 VGND VGND wl6_n VGND VPWR VPWR VGND plaq_rombit0
XDUM6_1 VGND VGND wl6_n VGND VPWR VPWR VGND plaq_rombit0
XDUM6_2 VGND VGND wl6_n VGND VPWR VPWR VGND plaq_rombit0
XDUM6_3 VGND VGND wl6_n VGND VPWR VPWR VGND plaq_rombit0
* word 7
XDEC7 low3 low3_n high1 high1_n pc2 sel7 sel7_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV7 sel7 sel7_n pc3 wl7 wl7_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT7_0 D0 D0_N wl7 VGND VPWR VPWR VGND plaq_rombit1
XBIT7_1 D1 D1_N wl7 VGND VPWR VPWR VGND plaq_rombit0
XBIT7_2 D2 D2_N wl7 VGND VPWR VPWR VGND plaq_rombit1
XBIT7_3 D3 D3_N wl7 VGND VPWR VPWR VGND plaq_rombit1
XDUM7_0 VGND VGND wl7_n VGND VPWR VPWR VGND plaq_rombit0
XDUM7_1 VGND VGND wl7_n VGND VPWR VPWR VGND plaq_rombit0
XDUM7_2 VGND VGND wl7_n VGND VPWR VPWR VGND plaq_rombit0
XDUM7_3 VGND VGND wl7_n VGND VPWR VPWR VGND plaq_rombit0
* word 8
XDEC8 low0 low0_n high2 high2_n pc2 sel8 sel8_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV8 sel8 sel8_n pc3 wl8 wl8_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT8_0 D0 D0_N wl8 VGND VPWR VPWR VGND plaq_rombit1
XBIT8_1 D1 D1_N wl8 VGND VPWR VPWR VGND plaq_rombit1
XBIT8_2 D2 D2_N wl8 VGND VPWR VPWR VGND plaq_rombit0
XBIT8_3 D3 D3_N wl8 VGND VPWR VPWR VGND plaq_rombit0
XDUM8_0 VGND VGND wl8_n VGND VPWR VPWR VGND plaq_rombit0
XDUM8_1 VGND VGND wl8_n VGND VPWR VPWR VGND plaq_rombit0
XDUM8_2 VGND VGND wl8_n VGND VPWR VPWR VGND plaq_rombit0
XDUM8_3 VGND VGND wl8_n VGND VPWR VPWR VGND plaq_rombit0
* word 9
XDEC9 low1 low1_n high2 high2_n pc2 sel9 sel9_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV9 sel9 sel9_n pc3 wl9 wl9_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT9_0 D0 D0_N wl9 VGND VPWR VPWR VGND plaq_rombit0
XBIT9_1 D1 D1_N wl9 VGND VPWR VPWR VGND plaq_rombit1
XBIT9_2 D2 D2_N wl9 VGND VPWR VPWR VGND plaq_rombit1
XBIT9_3 D3 D3_N wl9 VGND VPWR VPWR VGND plaq_rombit1
XDUM9_0 VGND VGND wl9_n VGND VPWR VPWR VGND plaq_rombit0
XDUM9_1 VGND VGND wl9_n VGND VPWR VPWR VGND plaq_rombit0
XDUM9_2 VGND VGND wl9_n VGND VPWR VPWR VGND plaq_rombit0
XDUM9_3 VGND VGND wl9_n VGND VPWR VPWR VGND plaq_rombit0
* word 10
XDEC10 low2 low2_n high2 high2_n pc2 sel10 sel10_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV10 sel10 sel10_n pc3 wl10 wl10_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT10_0 D0 D0_N wl10 VGND VPWR VPWR VGND plaq_rombit1
XBIT10_1 D1 D1_N wl10 VGND VPWR VPWR VGND plaq_rombit1
XBIT10_2 D2 D2_N wl10 VGND VPWR VPWR VGND plaq_rombit1
XBIT10_3 D3 D3_N wl10 VGND VPWR VPWR VGND plaq_rombit1
XDUM10_0 VGND VGND wl10_n VGND VPWR VPWR VGND plaq_rombit0
XDUM10_1 VGND VGND wl10_n VGND VPWR VPWR VGND plaq_rombit0
XDUM10_2 VGND VGND wl10_n VGND VPWR VPWR VGND plaq_rombit0
XDUM10_3 VGND VGND wl10_n VGND VPWR VPWR VGND plaq_rombit0
* word 11
XDEC11 low3 low3_n high2 high2_n pc2 sel11 sel11_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV11 sel11 sel11_n pc3 wl11 wl11_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT11_0 D0 D0_N wl11 VGND VPWR VPWR VGND plaq_rombit0
XBIT11_1 D1 D1_N wl11 VGND VPWR VPWR VGND plaq_rombit0
XBIT11_2 D2 D2_N wl11 VGND VPWR VPWR VGND plaq_rombit0
XBIT11_3 D3 D3_N wl11 VGND VPWR VPWR VGND plaq_rombit1
XDUM11_0 VGND VGND wl11_n VGND VPWR VPWR VGND plaq_rombit0
XDUM11_1 VGND VGND wl11_n VGND VPWR VPWR VGND plaq_rombit0
XDUM11_2 VGND VGND wl11_n VGND VPWR VPWR VGND plaq_rombit0
XDUM11_3 VGND VGND wl11_n VGND VPWR VPWR VGND plaq_rombit0
* word 12
XDEC12 low0 low0_n high3 high3_n pc2 sel12 sel12_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV12 sel12 sel12_n pc3 wl12 wl12_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT12_0 D0 D0_N wl12 VGND VPWR VPWR VGND plaq_rombit0
XBIT12_1 D1 D1_N wl12 VGND VPWR VPWR VGND plaq_rombit0
XBIT12_2 D2 D2_N wl12 VGND VPWR VPWR VGND plaq_rombit1
XBIT12_3 D3 D3_N wl12 VGND VPWR VPWR VGND plaq_rombit0
XDUM12_0 VGND VGND wl12_n VGND VPWR VPWR VGND plaq_rombit0
XDUM12_1 VGND VGND wl12_n VGND VPWR VPWR VGND plaq_rombit0
XDUM12_2 VGND VGND wl12_n VGND VPWR VPWR VGND plaq_rombit0
XDUM12_3 VGND VGND wl12_n VGND VPWR VPWR VGND plaq_rombit0
* word 13
XDEC13 low1 low1_n high3 high3_n pc2 sel13 sel13_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV13 sel13 sel13_n pc3 wl13 wl13_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT13_0 D0 D0_N wl13 VGND VPWR VPWR VGND plaq_rombit1
XBIT13_1 D1 D1_N wl13 VGND VPWR VPWR VGND plaq_rombit1
XBIT13_2 D2 D2_N wl13 VGND VPWR VPWR VGND plaq_rombit1
XBIT13_3 D3 D3_N wl13 VGND VPWR VPWR VGND plaq_rombit0
XDUM13_0 VGND VGND wl13_n VGND VPWR VPWR VGND plaq_rombit0
XDUM13_1 VGND VGND wl13_n VGND VPWR VPWR VGND plaq_rombit0
XDUM13_2 VGND VGND wl13_n VGND VPWR VPWR VGND plaq_rombit0
XDUM13_3 VGND VGND wl13_n VGND VPWR VPWR VGND plaq_rombit0
* word 14
XDEC14 low2 low2_n high3 high3_n pc2 sel14 sel14_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV14 sel14 sel14_n pc3 wl14 wl14_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT14_0 D0 D0_N wl14 VGND VPWR VPWR VGND plaq_rombit1
XBIT14_1 D1 D1_N wl14 VGND VPWR VPWR VGND plaq_rombit0
XBIT14_2 D2 D2_N wl14 VGND VPWR VPWR VGND plaq_rombit0
XBIT14_3 D3 D3_N wl14 VGND VPWR VPWR VGND plaq_rombit0
XDUM14_0 VGND VGND wl14_n VGND VPWR VPWR VGND plaq_rombit0
XDUM14_1 VGND VGND wl14_n VGND VPWR VPWR VGND plaq_rombit0
XDUM14_2 VGND VGND wl14_n VGND VPWR VPWR VGND plaq_rombit0
XDUM14_3 VGND VGND wl14_n VGND VPWR VPWR VGND plaq_rombit0
* word 15
XDEC15 low3 low3_n high3 high3_n pc2 sel15 sel15_n VGND VPWR VPWR VGND plaq_and2_x1
XDRV15 sel15 sel15_n pc3 wl15 wl15_n VGND VPWR VPWR VGND plaq_buf_x2
XBIT15_0 D0 D0_N wl15 VGND VPWR VPWR VGND plaq_rombit0
XBIT15_1 D1 D1_N wl15 VGND VPWR VPWR VGND plaq_rombit1
XBIT15_2 D2 D2_N wl15 VGND VPWR VPWR VGND plaq_rombit0
XBIT15_3 D3 D3_N wl15 VGND VPWR VPWR VGND plaq_rombit0
XDUM15_0 VGND VGND wl15_n VGND VPWR VPWR VGND plaq_rombit0
XDUM15_1 VGND VGND wl15_n VGND VPWR VPWR VGND plaq_rombit0
XDUM15_2 VGND VGND wl15_n VGND VPWR VPWR VGND plaq_rombit0
XDUM15_3 VGND VGND wl15_n VGND VPWR VPWR VGND plaq_rombit0
* bitline stages
XSENSE0 D0 D0_N pc0 VGND VPWR VPWR VGND plaq_bitline_x2
XSENSE1 D1 D1_N pc0 VGND VPWR VPWR VGND plaq_bitline_x2
XSENSE2 D2 D2_N pc0 VGND VPWR VPWR VGND plaq_bitline_x2
XSENSE3 D3 D3_N pc0 VGND VPWR VPWR VGND plaq_bitline_x2
.ENDS plaq_rom16

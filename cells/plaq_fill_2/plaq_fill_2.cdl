* plaq_fill_2: 2-site fill slice, rails and wells only
.SUBCKT plaq_fill_2 VGND VPWR VPB VNB
*.PININFO VGND:B VPWR:B VPB:B VNB:B
.ENDS plaq_fill_2

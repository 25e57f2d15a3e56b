* plaq_end: row end, ties the nwell to VPWR and the substrate to VGND
.SUBCKT plaq_end VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS plaq_end

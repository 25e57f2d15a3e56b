* plaq_tap: well tap, ties the nwell to VPWR and the substrate to VGND
.SUBCKT plaq_tap VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS plaq_tap

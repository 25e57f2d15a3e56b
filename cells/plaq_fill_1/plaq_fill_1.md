<!-- plaq_fill_1: written by python -m plaq.views.datasheet -->
# plaq_fill_1

## Function
plaq_fill_1 is a fill. It carries the rails, the nwell and the implants across a gap in a row and has no logic function.

## Ports
| port (lef/plaq_fill_1.lef) | direction | use | layer | meaning |
|---|---|---|---|---|
| VGND, VPWR | inout | ground, power | met1 | ground and supply rails |
| VPB, VNB | inout | power, ground | nwell, pwell | nwell and substrate |

## Layout
![plaq_fill_1](plaq_fill_1.svg)
Drawn from build/gds/plaq_fill_1.gds, with a key of the layer colours. The nwell spans y = 3.06 to 5.44 um and the substrate lies below it. The cell holds no tap, so a plaq_tap in the row must tie both within the latch-up reach.

## Area
| cell | size (um) | area (um²) | ratio | read from |
|---|---|---|---|---|
| plaq_fill_1 | 0.460 by 5.440 | 2.502 | 2.00 | lef/plaq_fill_1.lef |
| sky130_fd_sc_hd__fill_1 | 0.460 by 2.720 | 1.251 | 1.00 | the kit's sky130_fd_sc_hd LEF |

<!-- plaq_fill_2: written by python -m plaq.views.datasheet -->
# plaq_fill_2

## Function
plaq_fill_2 is a fill. It carries the rails, the nwell and the implants across a gap in a row and has no logic function.

## Ports
| port (lef/plaq_fill_2.lef) | direction | use | layer | meaning |
|---|---|---|---|---|
| VGND, VPWR | inout | ground, power | met1 | ground and supply rails |
| VPB, VNB | inout | power, ground | nwell, pwell | nwell and substrate |

## Layout
![plaq_fill_2](plaq_fill_2.svg)
Drawn from build/gds/plaq_fill_2.gds, with a key of the layer colours. The nwell spans y = 3.06 to 5.44 um and the substrate lies below it. The cell holds no tap, so a plaq_tap in the row must tie both within the latch-up reach.

## Area
| cell | size (um) | area (um²) | ratio | read from |
|---|---|---|---|---|
| plaq_fill_2 | 0.920 by 5.440 | 5.005 | 2.00 | lef/plaq_fill_2.lef |
| sky130_fd_sc_hd__fill_2 | 0.920 by 2.720 | 2.502 | 1.00 | the kit's sky130_fd_sc_hd LEF |

<!-- plaq_tap: written by python -m plaq.views.datasheet -->
# plaq_tap

## Function
plaq_tap is the well tap. It ties the nwell to VPWR and the substrate to VGND and has no logic function.

## Ports
| port (lef/plaq_tap.lef) | direction | use | layer | meaning |
|---|---|---|---|---|
| VGND, VPWR | inout | ground, power | met1 | ground and supply rails |

## Layout
![plaq_tap](plaq_tap.svg)
Drawn from build/gds/plaq_tap.gds, with a key of the layer colours. The nwell spans y = 3.06 to 5.44 um and holds the N-tap on VPWR, and the P-tap on VGND lies in the substrate below it.

## Area
| cell | size (um) | area (um²) | ratio | read from |
|---|---|---|---|---|
| plaq_tap | 0.920 by 5.440 | 5.005 | 4.00 | lef/plaq_tap.lef |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 0.460 by 2.720 | 1.251 | 1.00 | the kit's sky130_fd_sc_hd LEF |

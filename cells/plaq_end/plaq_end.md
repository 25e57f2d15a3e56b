<!-- plaq_end: written by python -m plaq.views.datasheet -->
# plaq_end

## Function
plaq_end is the row end. It ties the nwell to VPWR and the substrate to VGND at either end of a row, keeps every shape inside its side edges and has no logic function.

## Ports
| port (lef/plaq_end.lef) | direction | use | layer | meaning |
|---|---|---|---|---|
| VGND, VPWR | inout | ground, power | met1 | ground and supply rails |

## Layout
![plaq_end](plaq_end.svg)
Drawn from build/gds/plaq_end.gds, with a key of the layer colours. The nwell spans y = 3.06 to 5.44 um and holds the N-tap on VPWR, and the P-tap on VGND lies in the substrate below it.

## Area
| cell | size (um) | area (um²) | read from |
|---|---|---|---|
| plaq_end | 0.920 by 5.440 | 5.005 | lef/plaq_end.lef |

sky130_fd_sc_hd has no cell to set beside it.

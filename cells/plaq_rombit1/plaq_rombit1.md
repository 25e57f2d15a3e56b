<!-- plaq_rombit1: written by python -m plaq.views.datasheet -->
# plaq_rombit1

## Function
plaq_rombit1 is a ROM bit. While WL is high it pulls BL_N low, and BL is never driven, because the gate of its device is on VGND. Both bitlines are three-state while WL is low.

| WL | BL | BL_N |
|---|---|---|
| 0 | Z | Z |
| 1 | Z | 0 |

## Ports
| port (lef/plaq_rombit1.lef) | direction | use | layer | meaning |
|---|---|---|---|---|
| WL | input | signal | li1 | word line |
| BL, BL_N | output tristate | signal | li1 | bitline pair |
| VGND, VPWR | inout | ground, power | met1 | ground and supply rails |
| VPB, VNB | inout | power, ground | nwell, pwell | nwell and substrate |

## Layout
![plaq_rombit1](plaq_rombit1.svg)
Drawn from build/gds/plaq_rombit1.gds, with a key of the layer colours. The nwell spans y = 3.06 to 5.44 um and the substrate lies below it. The cell holds no tap, so a plaq_tap in the row must tie both within the latch-up reach.

## Characteristics
Delays and transitions are the Liberty entries at 6 ns and 10 fF on WL, which the Verilog specify block takes.

| figure | tt (1.8 V, 25 C) | ss (1.6 V, 100 C) | ff (1.95 V, -40 C) | read from |
|---|---|---|---|---|
| Z to 0 delay, WL to BL_N (ns) | 0.436 | 1.315 | -0.150 | lib/plaq_CORNER.lib |
| fall transition, BL_N (ns) | 0.223 | 0.266 | 0.209 | lib/plaq_CORNER.lib |
| capacitance, WL (fF) | 0.912 | 0.889 | 0.931 | lib/plaq_CORNER.lib |
| capacitance, BL / BL_N (fF) | 0.400 / 0.400 | 0.438 / 0.438 | 0.363 / 0.363 | lib/plaq_CORNER.lib |

## Area and balance
| cell | size (um) | area (um²) | read from |
|---|---|---|---|
| plaq_rombit1 | 1.840 by 5.440 | 10.010 | lef/plaq_rombit1.lef |

sky130_fd_sc_hd has no cell to set beside it.

| pair (reports/balance.md) | true (aF) | false (aF) | imbalance (%) | within the limit |
|---|---|---|---|---|
| BL/BL_N | 82.92 | 82.92 | 0.000 | yes |

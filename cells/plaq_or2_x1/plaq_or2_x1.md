<!-- plaq_or2_x1: written by python -m plaq.views.datasheet -->
# plaq_or2_x1

## Function
plaq_or2_x1 is a dual-rail 2N-2N2P slice. It latches Y = A | B and its complement at the rise of its power clock PC, holds them while PC is high and leaves Y and Y_N three-state while PC is low. The false rails (A_N, B_N, Y_N) carry the complements, and a pair at 00 carries no datum.

| A | B | Y | Y_N |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 0 |

## Ports
| port (lef/plaq_or2_x1.lef) | direction | use | layer | meaning |
|---|---|---|---|---|
| A, A_N, B, B_N | input | signal | li1 | data pairs A and B |
| PC | input | clock | met1 | power clock |
| Y, Y_N | output | signal | li1 | output pair, three-state while PC is low |
| VGND, VPWR | inout | ground, power | met1 | ground and supply rails |
| VPB, VNB | inout | power, ground | nwell, pwell | nwell and substrate |

## Layout
![plaq_or2_x1](plaq_or2_x1.svg)
Drawn from build/gds/plaq_or2_x1.gds, with a key of the layer colours. The nwell spans y = 3.06 to 5.44 um and the substrate lies below it. The cell holds no tap, so a plaq_tap in the row must tie both within the latch-up reach.

## Four-phase timing
| each input pair | relative to PC |
|---|---|
| rises from 00 to its datum | while PC is low, and by the setup before the PC midpoint at the latest |
| returns to 00 | while PC is high, no earlier than the hold of falling data after the PC midpoint, and never before PC reaches 90% of its swing, where the latch would resolve with no tree conducting |
| takes the opposite datum | never while PC is high, because the outputs would flip, so the hold of rising data covers the high time |

## Characteristics
Delays and transitions are the Liberty entries at 6 ns and 10 fF on PC, which the Verilog specify block takes, and setup and hold those at 2 ns on PC and 1 ns on the data. The measured setup comes from build/charz/CORNER.json, because the Liberty file publishes the larger of it and zero.

| figure | tt (1.8 V, 25 C) | ss (1.6 V, 100 C) | ff (1.95 V, -40 C) | read from |
|---|---|---|---|---|
| Z to 1 delay, PC to Y / Y_N (ns) | 1.921 / 1.878 | 2.389 / 2.351 | 1.496 / 1.455 | lib/plaq_CORNER.lib |
| Z to 0 delay, PC to Y / Y_N (ns) | 0.338 / 0.325 | 0.546 / 0.530 | 0.210 / 0.200 | lib/plaq_CORNER.lib |
| rise transition, Y / Y_N (ns) | 2.046 / 2.025 | 1.833 / 1.798 | 2.369 / 2.354 | lib/plaq_CORNER.lib |
| fall transition, Y / Y_N (ns) | 0.212 / 0.213 | 0.273 / 0.274 | 0.179 / 0.180 | lib/plaq_CORNER.lib |
| setup, measured (ns) | -3.99 (A_N) | -2.16 (A_N) | -4.64 (B_N) | build/charz/CORNER.json |
| setup, published (ns) | 0.000 | 0.000 | 0.000 | lib/plaq_CORNER.lib |
| hold, falling data (ns) | 1.688 (A_N) | 2.221 (A_N) | 1.381 (A_N) | lib/plaq_CORNER.lib |
| hold, rising data (ns) | 14.333 | 14.333 | 14.333 | lib/plaq_CORNER.lib |
| capacitance, A / A_N, B / B_N (fF) | 0.837 / 0.764, 0.831 / 0.825 | 0.791 / 0.743, 0.805 / 0.800 | 0.862 / 0.782, 0.848 / 0.844 | lib/plaq_CORNER.lib |
| capacitance, PC (fF) | 5.868 | 5.941 | 5.839 | lib/plaq_CORNER.lib |
| capacitance, Y / Y_N (fF) | 4.329 / 5.794 | 4.462 / 6.043 | 4.187 / 5.539 | lib/plaq_CORNER.lib |
| energy a cycle, toggle (fJ) | 7.719 | 6.913 | 7.983 | reports/phase_energy.md, energy_toggle_fj |
| energy a cycle, repeat (fJ) | 1.787 | 1.707 | 1.792 | reports/phase_energy.md, energy_repeat_fj |
| residual of the old high rail (of vdd) | 0.416 | 0.413 | 0.407 | reports/spec_values.csv, or2_residual |
| high / low rail in hold (of vdd) | 0.99982 / -0.00007 | 0.99976 / -0.00012 | 0.99985 / -0.00005 | reports/spec_values.csv, or2_high and or2_low |

## Area and balance
| cell | size (um) | area (um²) | ratio | read from |
|---|---|---|---|---|
| plaq_or2_x1 | 4.140 by 5.440 | 22.522 | 2.25 | lef/plaq_or2_x1.lef |
| sky130_fd_sc_hd__or2_1 + sky130_fd_sc_hd__nor2_1 | 2.300 + 1.380 by 2.720 | 10.010 | 1.00 | the kit's sky130_fd_sc_hd LEF |

| pair (reports/balance.md) | true (aF) | false (aF) | imbalance (%) | within the limit |
|---|---|---|---|---|
| A/A_N | 360.02 | 361.10 | 0.299 | yes |
| B/B_N | 299.70 | 301.27 | 0.521 | yes |
| Y/Y_N | 1757.75 | 1767.21 | 0.535 | yes |

<!-- plaq_buf_x2: written by python -m plaq.views.datasheet -->
# plaq_buf_x2

## Function
plaq_buf_x2 is a dual-rail 2N-2N2P slice. It latches Y = A and its complement at the rise of its power clock PC, holds them while PC is high and leaves Y and Y_N three-state while PC is low. The false rails (A_N, Y_N) carry the complements, and a pair at 00 carries no datum.

| A | Y | Y_N |
|---|---|---|
| 0 | 0 | 1 |
| 1 | 1 | 0 |

## Ports
| port (lef/plaq_buf_x2.lef) | direction | use | layer | meaning |
|---|---|---|---|---|
| A, A_N | input | signal | li1 | data pair A |
| PC | input | clock | met1 | power clock |
| Y, Y_N | output | signal | li1 | output pair, three-state while PC is low |
| VGND, VPWR | inout | ground, power | met1 | ground and supply rails |
| VPB, VNB | inout | power, ground | nwell, pwell | nwell and substrate |

## Layout
![plaq_buf_x2](plaq_buf_x2.svg)
Drawn from build/gds/plaq_buf_x2.gds, with a key of the layer colours. The nwell spans y = 3.06 to 5.44 um and the substrate lies below it. The cell holds no tap, so a plaq_tap in the row must tie both within the latch-up reach.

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
| Z to 1 delay, PC to Y / Y_N (ns) | 1.375 / 1.375 | 1.636 / 1.636 | 1.148 / 1.148 | lib/plaq_CORNER.lib |
| Z to 0 delay, PC to Y / Y_N (ns) | 0.099 / 0.098 | 0.205 / 0.204 | 0.016 / 0.016 | lib/plaq_CORNER.lib |
| rise transition, Y / Y_N (ns) | 2.364 / 2.364 | 2.186 / 2.185 | 2.569 / 2.569 | lib/plaq_CORNER.lib |
| fall transition, Y / Y_N (ns) | 0.136 / 0.136 | 0.165 / 0.165 | 0.119 / 0.119 | lib/plaq_CORNER.lib |
| setup, measured (ns) | -5.44 | -5.03 | -5.70 | build/charz/CORNER.json |
| setup, published (ns) | 0.000 | 0.000 | 0.000 | lib/plaq_CORNER.lib |
| hold, falling data (ns) | 1.459 (A) | 1.741 (A) | 1.333 | lib/plaq_CORNER.lib |
| hold, rising data (ns) | 14.333 | 14.333 | 14.333 | lib/plaq_CORNER.lib |
| capacitance, A / A_N (fF) | 1.330 / 1.332 | 1.293 / 1.295 | 1.364 / 1.366 | lib/plaq_CORNER.lib |
| capacitance, PC (fF) | 7.313 | 7.247 | 7.365 | lib/plaq_CORNER.lib |
| capacitance, Y / Y_N (fF) | 4.763 / 4.812 | 4.897 / 4.953 | 4.612 / 4.664 | lib/plaq_CORNER.lib |
| energy a cycle, toggle (fJ) | 7.798 | 6.454 | 8.755 | reports/phase_energy.md, energy_toggle_fj |
| energy a cycle, repeat (fJ) | 1.484 | 1.422 | 1.564 | reports/phase_energy.md, energy_repeat_fj |
| residual of the old high rail (of vdd) | 0.361 | 0.341 | 0.370 | reports/spec_values.csv, buf2_residual |
| high / low rail in hold (of vdd) | 0.99997 / -0.00005 | 0.99996 / -0.00008 | 0.99998 / -0.00003 | reports/spec_values.csv, buf2_high and buf2_low |

## Area and balance
| cell | size (um) | area (um²) | ratio | read from |
|---|---|---|---|---|
| plaq_buf_x2 | 2.760 by 5.440 | 15.014 | 1.71 | lef/plaq_buf_x2.lef |
| sky130_fd_sc_hd__buf_2 + sky130_fd_sc_hd__inv_2 | 1.840 + 1.380 by 2.720 | 8.758 | 1.00 | the kit's sky130_fd_sc_hd LEF |

| pair (reports/balance.md) | true (aF) | false (aF) | imbalance (%) | within the limit |
|---|---|---|---|---|
| A/A_N | 258.57 | 258.58 | 0.004 | yes |
| Y/Y_N | 1493.67 | 1489.41 | 0.285 | yes |

<!-- plaq_xor2_x1: written by python -m plaq.views.datasheet -->
# plaq_xor2_x1

## Function
plaq_xor2_x1 is a dual-rail 2N-2N2P slice. It latches Y = A ^ B and its complement at the rise of its power clock PC, holds them while PC is high and leaves Y and Y_N three-state while PC is low. The false rails (A_N, B_N, Y_N) carry the complements, and a pair at 00 carries no datum.

| A | B | Y | Y_N |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

## Ports
| port (lef/plaq_xor2_x1.lef) | direction | use | layer | meaning |
|---|---|---|---|---|
| A, A_N, B, B_N | input | signal | li1 | data pairs A and B |
| PC | input | clock | met1 | power clock |
| Y, Y_N | output | signal | li1 | output pair, three-state while PC is low |
| VGND, VPWR | inout | ground, power | met1 | ground and supply rails |
| VPB, VNB | inout | power, ground | nwell, pwell | nwell and substrate |

## Layout
![plaq_xor2_x1](plaq_xor2_x1.svg)
Drawn from build/gds/plaq_xor2_x1.gds, with a key of the layer colours. The nwell spans y = 3.06 to 5.44 um and the substrate lies below it. The cell holds no tap, so a plaq_tap in the row must tie both within the latch-up reach.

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
| Z to 1 delay, PC to Y / Y_N (ns) | 1.932 / 1.932 | 2.410 / 2.410 | 1.502 / 1.502 | lib/plaq_CORNER.lib |
| Z to 0 delay, PC to Y / Y_N (ns) | 0.341 / 0.342 | 0.551 / 0.551 | 0.212 / 0.212 | lib/plaq_CORNER.lib |
| rise transition, Y / Y_N (ns) | 2.222 / 2.229 | 2.038 / 2.047 | 2.512 / 2.518 | lib/plaq_CORNER.lib |
| fall transition, Y / Y_N (ns) | 0.204 / 0.204 | 0.263 / 0.263 | 0.173 / 0.173 | lib/plaq_CORNER.lib |
| setup, measured (ns) | -3.96 (B) | -2.09 (B) | -4.62 (A) | build/charz/CORNER.json |
| setup, published (ns) | 0.000 | 0.000 | 0.000 | lib/plaq_CORNER.lib |
| hold, falling data (ns) | 1.788 (B_N) | 2.305 (B_N) | 1.432 (B_N) | lib/plaq_CORNER.lib |
| hold, rising data (ns) | 14.333 | 14.333 | 14.333 | lib/plaq_CORNER.lib |
| capacitance, A / A_N, B / B_N (fF) | 0.957 / 0.959, 1.980 / 2.002 | 0.932 / 0.934, 1.906 / 1.946 | 0.979 / 0.981, 2.055 / 2.064 | lib/plaq_CORNER.lib |
| capacitance, PC (fF) | 5.889 | 6.126 | 5.642 | lib/plaq_CORNER.lib |
| capacitance, Y / Y_N (fF) | 4.349 / 4.188 | 4.480 / 4.311 | 4.208 / 4.065 | lib/plaq_CORNER.lib |
| energy a cycle, toggle (fJ) | 8.127 | 7.102 | 8.566 | reports/phase_energy.md, energy_toggle_fj |
| energy a cycle, repeat (fJ) | 2.784 | 2.457 | 3.012 | reports/phase_energy.md, energy_repeat_fj |
| residual of the old high rail (of vdd) | 0.425 | 0.427 | 0.412 | reports/spec_values.csv, xor2_residual |
| high / low rail in hold (of vdd) | 0.99957 / -0.00016 | 0.99943 / -0.00026 | 0.99965 / -0.00011 | reports/spec_values.csv, xor2_high and xor2_low |

## Area and balance
| cell | size (um) | area (um²) | ratio | read from |
|---|---|---|---|---|
| plaq_xor2_x1 | 5.520 by 5.440 | 30.029 | 1.71 | lef/plaq_xor2_x1.lef |
| sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__xnor2_1 | 3.220 + 3.220 by 2.720 | 17.517 | 1.00 | the kit's sky130_fd_sc_hd LEF |

| pair (reports/balance.md) | true (aF) | false (aF) | imbalance (%) | within the limit |
|---|---|---|---|---|
| A/A_N | 427.61 | 429.69 | 0.484 | yes |
| B/B_N | 1168.66 | 1167.24 | 0.122 | yes |
| Y/Y_N | 1766.89 | 1769.35 | 0.139 | yes |
| p/q | 399.98 | 399.78 | 0.050 | yes |

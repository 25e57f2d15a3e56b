<!-- plaq_buf_x1: written by python -m plaq.views.datasheet -->
# plaq_buf_x1

## Function
plaq_buf_x1 is a dual-rail 2N-2N2P slice. It latches Y = A and its complement at the rise of its power clock PC, holds them while PC is high and leaves Y and Y_N three-state while PC is low. The false rails (A_N, Y_N) carry the complements, and a pair at 00 carries no datum.

| A | Y | Y_N |
|---|---|---|
| 0 | 0 | 1 |
| 1 | 1 | 0 |

## Ports
| port (lef/plaq_buf_x1.lef) | direction | use | layer | meaning |
|---|---|---|---|---|
| A, A_N | input | signal | li1 | data pair A |
| PC | input | clock | met1 | power clock |
| Y, Y_N | output | signal | li1 | output pair, three-state while PC is low |
| VGND, VPWR | inout | ground, power | met1 | ground and supply rails |
| VPB, VNB | inout | power, ground | nwell, pwell | nwell and substrate |

## Layout
![plaq_buf_x1](plaq_buf_x1.svg)
Drawn from build/gds/plaq_buf_x1.gds, with a key of the layer colours. The nwell spans y = 3.06 to 5.44 um and the substrate lies below it. The cell holds no tap, so a plaq_tap in the row must tie both within the latch-up reach.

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
| Z to 1 delay, PC to Y / Y_N (ns) | 1.821 / 1.821 | 2.274 / 2.275 | 1.409 / 1.409 | lib/plaq_CORNER.lib |
| Z to 0 delay, PC to Y / Y_N (ns) | 0.185 / 0.184 | 0.354 / 0.353 | 0.077 / 0.077 | lib/plaq_CORNER.lib |
| rise transition, Y / Y_N (ns) | 2.057 / 2.056 | 1.823 / 1.822 | 2.381 / 2.380 | lib/plaq_CORNER.lib |
| fall transition, Y / Y_N (ns) | 0.161 / 0.161 | 0.198 / 0.198 | 0.144 / 0.144 | lib/plaq_CORNER.lib |
| setup, measured (ns) | -4.62 | -3.83 | -5.10 | build/charz/CORNER.json |
| setup, published (ns) | 0.000 | 0.000 | 0.000 | lib/plaq_CORNER.lib |
| hold, falling data (ns) | 1.684 (A) | 2.173 (A) | 1.358 (A) | lib/plaq_CORNER.lib |
| hold, rising data (ns) | 14.333 | 14.333 | 14.333 | lib/plaq_CORNER.lib |
| capacitance, A / A_N (fF) | 0.811 / 0.814 | 0.784 / 0.786 | 0.827 / 0.830 | lib/plaq_CORNER.lib |
| capacitance, PC (fF) | 4.736 | 4.666 | 4.795 | lib/plaq_CORNER.lib |
| capacitance, Y / Y_N (fF) | 3.006 / 3.028 | 3.069 / 3.086 | 2.944 / 2.963 | lib/plaq_CORNER.lib |
| energy a cycle, toggle (fJ) | 6.684 | 5.889 | 7.036 | reports/phase_energy.md, energy_toggle_fj |
| energy a cycle, repeat (fJ) | 1.234 | 1.225 | 1.191 | reports/phase_energy.md, energy_repeat_fj |
| residual of the old high rail (of vdd) | 0.376 | 0.373 | 0.372 | reports/spec_values.csv, buf_residual |
| high / low rail in hold (of vdd) | 0.99993 / -0.00006 | 0.99991 / -0.00010 | 0.99995 / -0.00004 | reports/spec_values.csv, buf_high and buf_low |

## Area and balance
| cell | size (um) | area (um²) | ratio | read from |
|---|---|---|---|---|
| plaq_buf_x1 | 2.760 by 5.440 | 15.014 | 2.00 | lef/plaq_buf_x1.lef |
| sky130_fd_sc_hd__buf_1 + sky130_fd_sc_hd__inv_1 | 1.380 + 1.380 by 2.720 | 7.507 | 1.00 | the kit's sky130_fd_sc_hd LEF |

| pair (reports/balance.md) | true (aF) | false (aF) | imbalance (%) | within the limit |
|---|---|---|---|---|
| A/A_N | 274.17 | 274.17 | 0.000 | yes |
| Y/Y_N | 1385.63 | 1381.24 | 0.317 | yes |

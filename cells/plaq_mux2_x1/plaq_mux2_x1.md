<!-- plaq_mux2_x1: written by python -m plaq.views.datasheet -->
# plaq_mux2_x1

## Function
plaq_mux2_x1 is a dual-rail 2N-2N2P slice. It latches Y = (S & A1) | (!S & A0) and its complement at the rise of its power clock PC, holds them while PC is high and leaves Y and Y_N three-state while PC is low. The false rails (A0_N, A1_N, S_N, Y_N) carry the complements, and a pair at 00 carries no datum.

| A0 | A1 | S | Y | Y_N |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 0 |

## Ports
| port (lef/plaq_mux2_x1.lef) | direction | use | layer | meaning |
|---|---|---|---|---|
| A0, A0_N, A1, A1_N, S, S_N | input | signal | li1 | data pairs A0 and A1 and S |
| PC | input | clock | met1 | power clock |
| Y, Y_N | output | signal | li1 | output pair, three-state while PC is low |
| VGND, VPWR | inout | ground, power | met1 | ground and supply rails |
| VPB, VNB | inout | power, ground | nwell, pwell | nwell and substrate |

## Layout
![plaq_mux2_x1](plaq_mux2_x1.svg)
Drawn from build/gds/plaq_mux2_x1.gds, with a key of the layer colours. The nwell spans y = 3.06 to 5.44 um and the substrate lies below it. The cell holds no tap, so a plaq_tap in the row must tie both within the latch-up reach.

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
| Z to 1 delay, PC to Y / Y_N (ns) | 1.939 / 1.948 | 2.417 / 2.430 | 1.509 / 1.515 | lib/plaq_CORNER.lib |
| Z to 0 delay, PC to Y / Y_N (ns) | 0.344 / 0.342 | 0.566 / 0.564 | 0.213 / 0.212 | lib/plaq_CORNER.lib |
| rise transition, Y / Y_N (ns) | 2.188 / 2.213 | 2.002 / 2.033 | 2.484 / 2.504 | lib/plaq_CORNER.lib |
| fall transition, Y / Y_N (ns) | 0.251 / 0.251 | 0.323 / 0.324 | 0.211 / 0.210 | lib/plaq_CORNER.lib |
| setup, measured (ns) | -3.94 (A0) | -2.07 (A0) | -4.60 (S_N) | build/charz/CORNER.json |
| setup, published (ns) | 0.000 | 0.000 | 0.000 | lib/plaq_CORNER.lib |
| hold, falling data (ns) | 1.614 (A1) | 2.188 (A1) | 1.333 | lib/plaq_CORNER.lib |
| hold, rising data (ns) | 14.333 | 14.333 | 14.333 | lib/plaq_CORNER.lib |
| capacitance, A0 / A0_N, A1 / A1_N, S / S_N (fF) | 1.021 / 1.017, 1.018 / 1.016, 0.817 / 0.817 | 0.985 / 0.988, 0.984 / 0.976, 0.794 / 0.794 | 1.040 / 1.037, 1.037 / 1.037, 0.838 / 0.838 | lib/plaq_CORNER.lib |
| capacitance, PC (fF) | 6.152 | 6.419 | 6.089 | lib/plaq_CORNER.lib |
| capacitance, Y / Y_N (fF) | 6.318 / 6.162 | 6.571 / 6.407 | 6.052 / 5.915 | lib/plaq_CORNER.lib |
| energy a cycle, toggle (fJ) | 8.414 | 7.426 | 8.761 | reports/phase_energy.md, energy_toggle_fj |
| energy a cycle, repeat (fJ) | 2.544 | 2.301 | 2.682 | reports/phase_energy.md, energy_repeat_fj |
| residual of the old high rail (of vdd) | 0.425 | 0.427 | 0.412 | reports/spec_values.csv, mux2_residual |
| high / low rail in hold (of vdd) | 0.99958 / -0.00016 | 0.99943 / -0.00026 | 0.99966 / -0.00011 | reports/spec_values.csv, mux2_high and mux2_low |

## Area and balance
| cell | size (um) | area (um²) | ratio | read from |
|---|---|---|---|---|
| plaq_mux2_x1 | 5.520 by 5.440 | 30.029 | 1.41 | lef/plaq_mux2_x1.lef |
| sky130_fd_sc_hd__mux2_1 + sky130_fd_sc_hd__mux2i_1 | 4.140 + 3.680 by 2.720 | 21.270 | 1.00 | the kit's sky130_fd_sc_hd LEF |

| pair (reports/balance.md) | true (aF) | false (aF) | imbalance (%) | within the limit |
|---|---|---|---|---|
| A0/A0_N | 581.90 | 582.48 | 0.100 | yes |
| A1/A1_N | 582.47 | 581.90 | 0.098 | yes |
| S/S_N | 293.35 | 293.35 | 0.000 | yes |
| Y/Y_N | 1924.89 | 1933.15 | 0.427 | yes |
| p/q | 386.65 | 386.65 | 0.000 | yes |

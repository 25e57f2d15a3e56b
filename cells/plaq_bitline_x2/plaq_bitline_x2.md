<!-- plaq_bitline_x2: written by python -m plaq.views.datasheet -->
# plaq_bitline_x2

## Function
plaq_bitline_x2 is the bitline stage of a ROM column, a 2N-2N2P latch on its power clock PC with no pull-down tree, whose bitlines BL and BL_N are bidirectional. While PC rises, a bit cell pulls one bitline low and the stage latches the other high. It holds both while PC is high and leaves them three-state while PC is low.

| pulled by the bit cell | BL | BL_N |
|---|---|---|
| BL_N low | 1 | 0 |
| BL low | 0 | 1 |

## Ports
| port (lef/plaq_bitline_x2.lef) | direction | use | layer | meaning |
|---|---|---|---|---|
| BL, BL_N | inout | signal | li1 | bitline pair, pulled low by a bit cell while PC is low, three-state while PC is low |
| PC | input | clock | met1 | power clock |
| VGND, VPWR | inout | ground, power | met1 | ground and supply rails |
| VPB, VNB | inout | power, ground | nwell, pwell | nwell and substrate |

## Layout
![plaq_bitline_x2](plaq_bitline_x2.svg)
Drawn from build/gds/plaq_bitline_x2.gds, with a key of the layer colours. The nwell spans y = 3.06 to 5.44 um and the substrate lies below it. The cell holds no tap, so a plaq_tap in the row must tie both within the latch-up reach.

## Four-phase timing
| each bitline | relative to PC |
|---|---|
| a bit cell pulls one bitline low | while PC is low, and by the setup before the PC midpoint at the latest |
| the bit cell releases it | while PC is high, no earlier than the hold of the release after the PC midpoint |
| a bit cell pulls the other bitline | never while PC is high, because the latch would flip, so the hold of a falling bitline covers the high time |

## Characteristics
Delays and transitions are the Liberty entries at 6 ns and 10 fF on PC, which the Verilog specify block takes, and setup and hold those at 2 ns on PC and 1 ns on the data. The measured setup comes from build/charz/CORNER.json, because the Liberty file publishes the larger of it and zero.

| figure | tt (1.8 V, 25 C) | ss (1.6 V, 100 C) | ff (1.95 V, -40 C) | read from |
|---|---|---|---|---|
| Z to 1 delay, PC to BL / BL_N (ns) | 1.381 / 1.381 | 1.649 / 1.648 | 1.150 / 1.150 | lib/plaq_CORNER.lib |
| Z to 0 delay, PC to BL / BL_N (ns) | 0.196 / 0.197 | 0.366 / 0.367 | 0.086 / 0.086 | lib/plaq_CORNER.lib |
| rise transition, BL / BL_N (ns) | 2.355 / 2.356 | 2.168 / 2.169 | 2.564 / 2.564 | lib/plaq_CORNER.lib |
| fall transition, BL / BL_N (ns) | 0.184 / 0.184 | 0.236 / 0.236 | 0.160 / 0.160 | lib/plaq_CORNER.lib |
| setup of a pull-down, measured (ns) | -4.83 | -3.59 | -5.28 | build/charz/CORNER.json |
| setup of a pull-down, published (ns) | 0.000 | 0.000 | 0.000 | lib/plaq_CORNER.lib |
| hold, release of the pull-down (ns) | 1.640 | 2.093 | 1.358 (BL_N) | lib/plaq_CORNER.lib |
| hold, no new pull-down (ns) | 14.333 | 14.333 | 14.333 | lib/plaq_CORNER.lib |
| capacitance, BL / BL_N, driver off (fF) | 3.885 / 4.237 | 3.935 / 4.319 | 3.830 / 4.149 | lib/plaq_CORNER.lib |
| capacitance, PC (fF) | 7.269 | 7.230 | 7.328 | lib/plaq_CORNER.lib |
| energy a cycle, toggle (fJ) | 74.730 | 64.511 | 80.415 | reports/phase_energy.md, energy_toggle_fj |
| energy a cycle, repeat (fJ) | 8.471 | 8.377 | 8.575 | reports/phase_energy.md, energy_repeat_fj |
| residual of the old high bitline (of vdd) | 0.394 | 0.389 | 0.392 | reports/spec_values.csv, bitline_residual |
| high / low bitline in hold (of vdd) | 1.00000 / -0.00003 | 1.00000 / -0.00004 | 1.00000 / -0.00002 | reports/spec_values.csv, bitline_high and bitline_low |

## Area and balance
| cell | size (um) | area (um²) | read from |
|---|---|---|---|
| plaq_bitline_x2 | 2.760 by 5.440 | 15.014 | lef/plaq_bitline_x2.lef |

sky130_fd_sc_hd has no cell to set beside it.

| pair (reports/balance.md) | true (aF) | false (aF) | imbalance (%) | within the limit |
|---|---|---|---|---|
| BL/BL_N | 1432.65 | 1439.88 | 0.502 | yes |

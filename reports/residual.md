# Residual, charge and setup of plaq_buf_x1

Made by `python -m plaq.benches residual setup` on commit 8c1288d, with ngspice in batch mode on one thread and the extracted netlist build/extracted/plaq_buf_x1.spice.

## Residual and charge per cycle

The testbench benches/residual.sp drives the extracted plaq_buf_x1 with a trapezoidal power clock of 40 ns (four quarters of 10 ns) and 3 fF on each rail. Its inputs follow the previous phase, which leads by a quarter, and the data run 0 1 1 0 0 1 0 1 1 0 over ten cycles. The residual is the old high rail in the middle of the next wait, taken where the next datum repeats, so the pull-down tree leaves it alone. Energy is the integral of v(PC) i(PC) over a whole cycle, and each figure is the mean of the two polarities.

| corner | supply (V) | temperature (C) | residual Y (V) | residual Y_N (V) | energy, toggle (fJ) | energy, repeat (fJ) | run |
|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0.698 | 0.695 | 6.68 | 1.23 | build/benches/residual_tt_oljfc1qc |
| ss | 1.60 | 100 | 0.621 | 0.618 | 5.88 | 1.22 | build/benches/residual_ss_jxw4krub |
| ff | 1.95 | -40 | 0.742 | 0.738 | 7.03 | 1.19 | build/benches/residual_ff_ulr_q7y3 |

The net charge is what the clock source gives and never takes back within the cycle. The delivered charge is what it gives while it rises and holds.

| corner | net, toggle (fC) | net, repeat (fC) | delivered, toggle (fC) | delivered, repeat (fC) |
|---|---|---|---|---|
| tt | 5.67 | -0.001 | 13.45 | 8.06 |
| ss | 5.15 | 0.000 | 12.15 | 7.25 |
| ff | 5.98 | -0.001 | 14.40 | 8.70 |

## Charge of a toggle against C V

In a toggle the new high rail (Y) charges from 0 V to the supply through its pfet, while every net around it stays put except PC, which rises with it. The charge is therefore close to C V, with C the sum below. The wiring is every extracted capacitor on Y except the one to PC. Gates are Cox W L of the two devices that Y drives, and overlaps are the gate-to-diffusion overlap towards nets that do not move. Junctions are the three diffusions on Y, each with its area, side and gate-edge parts averaged over a swing of the full supply. Device constants are the tt values of the kit's model cards.

| part | capacitance (fF) |
|---|---|
| load | 3.00 |
| wiring | 1.22 |
| gates | 1.04 |
| overlaps | 0.46 |
| junctions | 0.49 |
| total | 6.20 |

At tt this gives 11.16 fC against 13.45 fC delivered by PC in a toggle (build/benches/residual_tt_oljfc1qc), a ratio of 1.21. The C V estimate leaves out the PC pin's own wiring and junctions (0.95 fC by the same method) and the inversion charge of the conducting pfet.

## Setup against the PC rise

The testbench benches/setup_residual.sp gives plaq_buf_x1 one new datum as a 0.2 ns edge and moves its arrival (the 50% point) against the start of the PC rise at tt. The slice has latched when, at the end of evaluate, the rail of the new datum is above 90% of the supply and the other below 10%. Twelve bisection steps between the start of wait and the end of evaluate give the latest arrival that latches, to 5 ps. A positive setup is an arrival before the rise, and a negative one is after it. From residual, cycle 0 latches the opposite datum, so its high rail floats at the residual when the new datum arrives. From 0 V, both rails start at 0 V as the characteriser starts them. The A_N rows are case 1 of issue 5 (old Y = 1, new datum 0).

The figures below come from the run in build/benches/setup_residual_tt_rj62n40o.

| pin | load (fF) | from residual (ns) | from 0 V (ns) | residual minus 0 V (ns) |
|---|---|---|---|---|
| A_N | 3 | -9.644 | no limit | n/a |
| A_N | 10 | -9.312 | no limit | n/a |
| A_N | 30 | -8.223 | -8.955 | 0.732 |
| A | 3 | -9.644 | -9.644 | 0.000 |
| A | 10 | -9.312 | -9.312 | 0.000 |
| A | 30 | -8.223 | -8.931 | 0.708 |

No limit means that the slice latched the new datum even when it arrived at the end of evaluate, because the latch resolved to that side by itself from 0 V. A positive difference means that the residual state needs the datum earlier.

Every setup is negative. The pull-down tree overpowers the latch pfet of the same width, so a late datum flips the slice even with PC near its top, and the arrival is limited only by the time left to bring the new rail within 10% of the supply before the end of evaluate.

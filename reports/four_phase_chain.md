# Four-phase chain bench

Made by `python -m plaq.chain --corner tt ss --report reports/four_phase_chain.md` on commit 1d3526b with uncommitted changes in the tree, with seed 1 and 32 cycles, in 14 s of wall time.

6 slices on the four phases are simulated twice from the same stimulus, once as their Verilog models (cells/CELL/CELL.v) in iverilog and once as the extracted netlists (build/extracted/CELL.spice) in ngspice. The datum that each stage holds is read in the middle of its hold quarter in every cycle, and both simulations must give the function of the inputs there.

| stage | cell | phase | inputs | function |
|---|---|---|---|---|
| s0 | plaq_buf_x1 | pc0 | A from a | Y = A |
| s1 | plaq_and2_x1 | pc1 | A from s0, B from b | Y = A & B |
| s2 | plaq_xor2_x1 | pc2 | A from s1, B from c | Y = A ^ B |
| s3 | plaq_or2_x1 | pc3 | A from s2, B from d | Y = A | B |
| s4 | plaq_mux2_x1 | pc0 | A0 from s3, A1 from e, S from f | Y = (S & A1) | (!S & A0) |
| s5 | plaq_buf_x1 | pc1 | A from s4 | Y = A |

The power clocks are trapezoids of 40 ns in quarters of 10 ns (wait, rise, hold, fall), and each phase lags the one before by 10 ns. The sources a, b, c and d behave as ideal slices on pc3, pc0, pc1 and pc2, and e and f on pc3. The rail of each datum follows that clock up, holds and returns to 00 with it, so every input rises while its stage's PC is low and falls while it is high. The data of a to f are drawn from Python's random generator with the seed above. Both rails of the last stage carry 3 fF.

ngspice runs the generated deck build/chain/chain.sp on one thread. A hold gives a datum when one rail is at 90% of the supply or above and the other at 10% or below, and anything else is undecided, which fails. iverilog (with -gspecify) runs build/chain/chain_tb.v, in which every wave of the deck becomes an event at its Liberty threshold (50% of a rise, 20% of a fall), and the outputs are printed by $strobe at the same mid-hold times.

## Result

| corner | holds judged | disagreements | ngspice (s) | iverilog (s) | ngspice run |
|---|---|---|---|---|---|
| tt | 192 | 0 | 8.5 | 0.0 | build/chain/runs/chain_tt_tt_n9xr0dye |
| ss | 192 | 0 | 13.8 | 0.0 | build/chain/runs/chain_ss_ss_itlm9hrz |

The expected data exercise every stage as follows.

| stage | cycles with 1 | toggles |
|---|---|---|
| s0 | 15 of 32 | 18 |
| s1 | 8 of 32 | 14 |
| s2 | 14 of 32 | 15 |
| s3 | 22 of 32 | 12 |
| s4 | 16 of 32 | 13 |
| s5 | 16 of 32 | 13 |

iverilog warns 60 times that timing checks are not supported, so the models' $setup and $hold are not checked in this bench.

## Late datum

In a second run the datum on a reaches its 50% point 2 ns after the PC midpoint of s0, as a 1 ns transition (20 to 80%), and returns to 00 with pc3 as before. The clocks are those of the first run. The data on a are 0 1 1 0 0 1 0 1, with b held at 1 and c at 0 so that every stage holds the datum of a. The chain's PC ramp of 10 ns is a transition of 6 ns, which lies halfway between two points of the characterised setup table of plaq_buf_x1 A (build/charz/CORNER.json, data transition 1 ns), and the shorter allowance is taken. A negative setup is an arrival after the midpoint.

| corner | setup, PC transition 0.1 ns (ns) | setup, PC transition 2 ns (ns) | setup, PC transition 10 ns (ns) | limit taken (ns) | arrival after the midpoint (ns) | ngspice run |
|---|---|---|---|---|---|---|
| tt | -3.10 | -4.62 | -14.57 | -4.62 at 2 ns | 2 | build/chain/runs/chain_late_tt_tt_0j0y7_0b |
| ss | -2.26 | -3.83 | -13.72 | -3.83 at 2 ns | 2 | build/chain/runs/chain_late_ss_ss_reavqu9g |

At tt the transistors differ from the expected data at 0 holds and the models at 24 holds (? is undecided).

| cycle | datum on a | ngspice s0 s1 s2 s3 s4 s5 | iverilog s0 s1 s2 s3 s4 s5 |
|---|---|---|---|
| 0 | 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 |
| 1 | 1 | 1 1 1 1 1 1 | 0 0 0 0 0 0 |
| 2 | 1 | 1 1 1 1 1 1 | 0 0 0 0 0 0 |
| 3 | 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 |
| 4 | 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 |
| 5 | 1 | 1 1 1 1 1 1 | 0 0 0 0 0 0 |
| 6 | 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 |
| 7 | 1 | 1 1 1 1 1 1 | 0 0 0 0 0 0 |

At ss the transistors differ from the expected data at 0 holds and the models at 24 holds (? is undecided).

| cycle | datum on a | ngspice s0 s1 s2 s3 s4 s5 | iverilog s0 s1 s2 s3 s4 s5 |
|---|---|---|---|
| 0 | 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 |
| 1 | 1 | 1 1 1 1 1 1 | 0 0 0 0 0 0 |
| 2 | 1 | 1 1 1 1 1 1 | 0 0 0 0 0 0 |
| 3 | 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 |
| 4 | 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 |
| 5 | 1 | 1 1 1 1 1 1 | 0 0 0 0 0 0 |
| 6 | 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 |
| 7 | 1 | 1 1 1 1 1 1 | 0 0 0 0 0 0 |

The Verilog model samples at the PC rise, where the late rail is still at 0, so a model slice evaluates 00 as the datum 0 whatever arrives later, and a late 1 is lost. A late 0 comes out right by chance. The transistors take the late datum in both directions. The published setup is the larger of the measured limit and zero (0 ns in cells/plaq_buf_x1/plaq_buf_x1.v), so by the committed views this arrival violates setup, while the extracted slice takes the datum. iverilog does not check the violation. This run is a demonstration and does not decide the exit code.

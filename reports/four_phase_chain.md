# Four-phase chain bench

Made by `python -m plaq.chain --corner tt ss --report reports/four_phase_chain.md` on commit 6d286be with uncommitted changes in the tree, with seed 1 and 32 cycles, in 21 s of wall time.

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
| tt | 192 | 0 | 11.1 | 0.0 | build/chain/runs/chain_tt_tt_83b87a26 |
| ss | 192 | 0 | 13.5 | 0.0 | build/chain/runs/chain_ss_ss_3eouy7xb |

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

## ROM column read

Another run reads every word of a ROM column of 16 bits, programmed with bit 0 of the PRESENT S-box (C 5 6 B 9 0 A D 3 E F 8 4 7 1 2), so that words of both plaq_rombit0 and plaq_rombit1 are read. Each word has a plaq_buf_x2 wordline driver on pc3 and a bit cell on the shared pair bl and bl_n, which a plaq_bitline_x2 on pc0 reads. The drivers take a one-hot dual-rail address from sources that behave as slices on pc2, and one word is read a cycle in address order. Both bitlines carry 3 fF, and the false wordlines carry no dummy load. The deck build/chain/rom_CORNER.sp and the testbench build/chain/rom_tb.v are written from one set of waves, as for the chain, and the stage's BL and BL_N are judged in the middle of its hold quarter. BL = 1 is expected after a read of a plaq_rombit1 word.

| corner | reads judged | disagreements | ngspice (s) | iverilog (s) | ngspice run |
|---|---|---|---|---|---|
| tt | 16 | 0 | 21.4 | 0.0 | build/chain/runs/rom_tt_tt_zpcng8yq |
| ss | 16 | 0 | 20.9 | 0.0 | build/chain/runs/rom_ss_ss_35rtuoxa |

| cycle | word | S-box | bit cell | expected BL | ngspice tt | ngspice ss | iverilog |
|---|---|---|---|---|---|---|---|
| 0 | 0 | C | plaq_rombit0 | 0 | 0 | 0 | 0 |
| 1 | 1 | 5 | plaq_rombit1 | 1 | 1 | 1 | 1 |
| 2 | 2 | 6 | plaq_rombit0 | 0 | 0 | 0 | 0 |
| 3 | 3 | B | plaq_rombit1 | 1 | 1 | 1 | 1 |
| 4 | 4 | 9 | plaq_rombit1 | 1 | 1 | 1 | 1 |
| 5 | 5 | 0 | plaq_rombit0 | 0 | 0 | 0 | 0 |
| 6 | 6 | A | plaq_rombit0 | 0 | 0 | 0 | 0 |
| 7 | 7 | D | plaq_rombit1 | 1 | 1 | 1 | 1 |
| 8 | 8 | 3 | plaq_rombit1 | 1 | 1 | 1 | 1 |
| 9 | 9 | E | plaq_rombit0 | 0 | 0 | 0 | 0 |
| 10 | 10 | F | plaq_rombit1 | 1 | 1 | 1 | 1 |
| 11 | 11 | 8 | plaq_rombit0 | 0 | 0 | 0 | 0 |
| 12 | 12 | 4 | plaq_rombit0 | 0 | 0 | 0 | 0 |
| 13 | 13 | 7 | plaq_rombit1 | 1 | 1 | 1 | 1 |
| 14 | 14 | 1 | plaq_rombit1 | 1 | 1 | 1 | 1 |
| 15 | 15 | 2 | plaq_rombit0 | 0 | 0 | 0 | 0 |

## Late datum

In a second run the datum on a reaches its 50% point 2 ns after the PC midpoint of s0, as a 1 ns transition (20 to 80%), and returns to 00 with pc3 as before. The clocks are those of the first run. The data on a are 0 1 1 0 0 1 0 1, with b held at 1 and c at 0 so that every stage holds the datum of a. The chain's PC ramp of 10 ns is a transition of 6 ns, which lies halfway between two points of the characterised setup table of plaq_buf_x1 A (build/charz/CORNER.json, data transition 1 ns), and the shorter allowance is taken. A negative setup is an arrival after the midpoint.

| corner | setup, PC transition 0.1 ns (ns) | setup, PC transition 2 ns (ns) | setup, PC transition 10 ns (ns) | limit taken (ns) | arrival after the midpoint (ns) | ngspice run |
|---|---|---|---|---|---|---|
| tt | -3.10 | -4.62 | -14.57 | -4.62 at 2 ns | 2 | build/chain/runs/chain_late_tt_tt_53ksly7v |
| ss | -2.26 | -3.83 | -13.72 | -3.83 at 2 ns | 2 | build/chain/runs/chain_late_ss_ss_ea5r3szi |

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

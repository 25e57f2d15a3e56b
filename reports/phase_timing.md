# Phase timing in OpenSTA

Made by `python -m plaq.sta` on commit 40557ec with uncommitted changes in the tree, with OpenSTA 3.1.0. sta/phases.tcl times five netlists against lib/plaq_tt.lib and lib/plaq_ss.lib. The correct chain has three buffers on pc0, an and2 and an or2 on pc1, a buffer and an xor2 on pc2 and a mux2 on pc3, each reading the phase before. The same-phase netlist adds a pc2 buffer that feeds the pc2 xor2, and the backward netlist feeds the pc2 xor2 from a pc3 buffer.

The ROM netlist is the read path of the ROM slice cut down to one address bit and one column. An address buffer on pc0, a predecoder buffer on pc1 and a decoder buffer on pc2 feed two plaq_buf_x2 wordline drivers on pc3, whose true outputs are the wordlines of a plaq_rombit0 and a plaq_rombit1 on one bitline pair. A plaq_bitline_x2 on pc0 reads the pair, and its checks on BL and BL_N end the netlist, which has no outputs. The same-phase ROM netlist moves the bitline stage to pc3, the phase of the wordline drivers.

The clocks have a period of 40 ns. Each PC rises at 10 ns times its phase (the 50% point) and falls 23 ns later (the 20% point of a 10 ns ramp after a 10 ns hold). Their transitions are 6 ns rising (20-80%) and 2 ns falling (30-10%), set on the clocks and on the clock ports. The inputs arrive 2 ns after the pc3 rise and return to 00 at the pc3 fall, and the outputs must meet a pc0 slice's setup of zero, its whole high time for a rising rail and 2 ns for a falling one. Every net carries 10 fF.

| netlist | corner | worst setup slack (ns) | worst hold slack (ns) | OpenSTA exit | expected | as expected |
|---|---|---|---|---|---|---|
| correct chain | tt | 7.744 | 5.655 | 0 | pass | yes |
| same-phase link | tt | 7.791 | -24.292 | 1 | fail hold | yes |
| backward link | tt | 7.791 | -14.292 | 1 | fail hold | yes |
| ROM read | tt | 7.900 | 5.657 | 0 | pass | yes |
| same-phase ROM link | tt | 7.927 | -24.240 | 1 | fail hold | yes |
| correct chain | ss | 7.206 | 5.667 | 0 | pass | yes |
| same-phase link | ss | 7.258 | -23.809 | 1 | fail hold | yes |
| backward link | ss | 7.258 | -13.809 | 1 | fail hold | yes |
| ROM read | ss | 7.218 | 5.667 | 0 | pass | yes |
| same-phase ROM link | ss | 7.440 | -23.561 | 1 | fail hold | yes |

## ROM column read on pc1

sta/rom_read.v is the ROM netlist with the bitline pair also read by buffers on pc1, pc2 and pc3, the last driving the outputs. This run is reported here and does not decide the exit code.

| netlist | corner | worst setup slack (ns) | worst hold slack (ns) | failing paths | their endpoints |
|---|---|---|---|---|---|
| ROM column read on pc1 | tt | 7.881 | -21.848 | 2 | read1 |
| ROM column read on pc1 | ss | 7.197 | -21.233 | 2 | read1 |

Every failing path starts at a pc3 edge and ends at a reader of the bitlines. It crosses a bit's three_state_disable arc from WL, which OpenSTA times as a 0 to Z edge, a rising arrival, and meets the pc1 reader's hold rise_constraint, its whole PC-high time. A bit never raises a bitline, since only the bitline stage pulls one up at its own PC rise, so the arrival is false. The same arrival is what the stage's hold rise_constraint (the earliest release of the pull-down) checks, so the arc cannot simply be removed. OpenSTA reports the path before the reader as clock network delay, and an exception through the bits' BL and BL_N pins has no effect. A reader of the stage's outputs therefore fails until the library or the timing script handles this arrival.

## Disable edges

An OpenSTA run on tests/cases/sta/disable_edges.lib, whose disable arc has 3 ns in cell_rise and 4 ns in cell_fall, reads the 0 to Z edge from cell_rise and the 1 to Z edge from cell_fall (report_edges, report_arrival and report_dcalc). A 0 to Z arrival is a rising arrival and a 1 to Z arrival a falling one. The disable arcs of a logic slice and of a bitline stage are measured on the old high rail (1 to Z), and a ROM bit's on the bitline that it pulled low (0 to Z), so each is checked in the table that OpenSTA reads for that edge against build/charz/CORNER.json. The characterisation names a bitline stage's BL and BL_N by the lanes Y and Y_N.

| corner | disable arcs | measurement in the table OpenSTA reads | other edge's table also present |
|---|---|---|---|
| tt | 16 | 16 | 0 |
| ss | 16 | 16 | 0 |

No disable arc carries a table for its other edge, so OpenSTA times the measured edge alone. tests/cases/sta/disable_swapped.lib, with the measurement in the other edge's table, fails this check.

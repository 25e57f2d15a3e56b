# Phase timing in OpenSTA

Made by `python -m plaq.sta` on commit 1d3526b with uncommitted changes in the tree, with OpenSTA 3.1.0. sta/phases.tcl times three netlists against lib/plaq_tt.lib and lib/plaq_ss.lib. The correct chain has three buffers on pc0, an and2 and an or2 on pc1, a buffer and an xor2 on pc2 and a mux2 on pc3, each reading the phase before. The same-phase netlist adds a pc2 buffer that feeds the pc2 xor2, and the backward netlist feeds the pc2 xor2 from a pc3 buffer.

The clocks have a period of 40 ns. Each PC rises at 10 ns times its phase (the 50% point) and falls 23 ns later (the 20% point of a 10 ns ramp after a 10 ns hold). Their transitions are 6 ns rising (20-80%) and 2 ns falling (30-10%), set on the clocks and on the clock ports. The inputs arrive 2 ns after the pc3 rise and return to 00 at the pc3 fall, and the outputs must meet a pc0 slice's setup of zero, its whole high time for a rising rail and 2 ns for a falling one. Every net carries 10 fF.

| netlist | corner | worst setup slack (ns) | worst hold slack (ns) | OpenSTA exit | expected | as expected |
|---|---|---|---|---|---|---|
| correct chain | tt | 7.744 | 5.655 | 0 | pass | yes |
| same-phase link | tt | 7.791 | -24.292 | 1 | fail hold | yes |
| backward link | tt | 7.791 | -14.292 | 1 | fail hold | yes |
| correct chain | ss | 7.206 | 5.667 | 0 | pass | yes |
| same-phase link | ss | 7.258 | -23.809 | 1 | fail hold | yes |
| backward link | ss | 7.258 | -13.809 | 1 | fail hold | yes |

## Disable edges

An OpenSTA run on tests/cases/sta/disable_edges.lib, whose disable arc has 3 ns in cell_rise and 4 ns in cell_fall, reads the 0 to Z edge from cell_rise and the 1 to Z edge from cell_fall (report_edges, report_arrival and report_dcalc). A 0 to Z arrival is a rising arrival and a 1 to Z arrival a falling one. A logic slice's disable arc is measured on the old high rail (1 to Z), and a ROM bit's on the bitline that it pulled low (0 to Z), so each is checked in the table that OpenSTA reads for that edge against build/charz/CORNER.json.

| corner | disable arcs | measurement in the table OpenSTA reads | other edge's table also present |
|---|---|---|---|
| tt | 14 | 14 | 0 |
| ss | 14 | 14 | 0 |

Both tables of every disable arc hold the same numbers today, so this check passes whatever OpenSTA reads. tests/cases/sta/disable_swapped.lib, with the measurement in the other edge's table, fails it.

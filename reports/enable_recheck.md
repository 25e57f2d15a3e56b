# The enable tables re-simulated

Made by `python -m plaq.charz.recheck --sessions 6` on commit 40557ec with uncommitted changes in the tree, in 150 s of wall time (888 s in ngspice jobs), for plaq_buf_x1, plaq_and2_x1, plaq_or2_x1, plaq_xor2_x1, plaq_mux2_x1, plaq_buf_x2, plaq_bitline_x2 at tt, ss, ff.

Each point runs the characteriser's own enable stimulus (plaq/charz/jobs.py) on the extracted netlists, on every datum after every datum of the other output, with a largest time step half the characteriser's (the PC ramp over 50 and at most 25 ps in the Z to 1 runs, over 100 and at most 10 ps in the Z to 0 runs). The Z to 0 runs bring each rail at its published setup for the PC transition and a 1 ns data transition, read from the same Liberty file. The points are the table's four corners and one inner point: 0.1 ns, 1 fF; 0.1 ns, 30 fF; 10 ns, 1 fF; 10 ns, 30 fF; 2 ns, 3 fF. Each Liberty entry of three_state_enable cell_rise, rise_transition, cell_fall and fall_transition is set beside the slowest side state and is within tolerance when it lies within 5% or 2 ps of it. Times are in ns.

840 of 840 entries are within tolerance.

- tt: 280 of 280 within tolerance.
- ss: 280 of 280 within tolerance.
- ff: 280 of 280 within tolerance.

# The enable tables re-simulated

Made by `python -m plaq.charz.recheck --runs /tmp/rc2 --report /tmp/rc2.md --sessions 6` on commit 985e070 with uncommitted changes in the tree, in 422 s of wall time (2514 s in ngspice jobs), for plaq_buf_x1, plaq_and2_x1, plaq_or2_x1, plaq_xor2_x1, plaq_mux2_x1, plaq_buf_x2, plaq_bitline_x2 at tt, ss, ff.

Each point runs the characteriser's own enable stimulus (plaq/charz/jobs.py) on the extracted netlists, on every datum after every datum of the other output, with a largest time step of the PC ramp over 200 and at most 10 ps. The Z to 0 runs bring each rail at its published setup for the PC transition and a 1 ns data transition, read from the same Liberty file. The points are the table's four corners and one inner point: 0.1 ns, 1 fF; 0.1 ns, 30 fF; 10 ns, 1 fF; 10 ns, 30 fF; 2 ns, 3 fF. Each Liberty entry of three_state_enable cell_rise, rise_transition, cell_fall and fall_transition is set beside the slowest side state and is within tolerance when it lies within 5% or 2 ps of it. Times are in ns.

784 of 840 entries are within tolerance.

- tt: 263 of 280 within tolerance.
- ss: 264 of 280 within tolerance.
- ff: 257 of 280 within tolerance.

## Outside tolerance

| corner | cell | pin | table | point | Liberty | slowest | side state |
|---|---|---|---|---|---|---|---|
| tt | plaq_buf_x1 | Y | fall_transition | 10 ns, 1 fF | 0.1161 | 0.1106 | A=0 after A=1 |
| tt | plaq_and2_x1 | Y | fall_transition | 0.1 ns, 1 fF | 0.0831 | 0.5167 | A=1B=0 after A=1B=1 |
| tt | plaq_and2_x1 | Y_N | cell_rise | 0.1 ns, 30 fF | 0.5582 | 0.5921 | A=0B=1 after A=1B=1 |
| tt | plaq_or2_x1 | Y | cell_rise | 0.1 ns, 30 fF | 0.5582 | 0.5921 | A=1B=0 after A=0B=0 |
| tt | plaq_or2_x1 | Y_N | fall_transition | 0.1 ns, 1 fF | 0.0831 | 0.5167 | A=0B=1 after A=0B=0 |
| tt | plaq_mux2_x1 | Y | cell_fall | 10 ns, 1 fF | 0.1770 | 0.1980 | A0=1A1=0S=1 after A0=1A1=0S=0 |
| tt | plaq_mux2_x1 | Y | cell_fall | 2 ns, 3 fF | 0.2352 | 0.2476 | A0=1A1=0S=1 after A0=1A1=0S=0 |
| tt | plaq_mux2_x1 | Y | fall_transition | 0.1 ns, 1 fF | 0.0896 | 0.0991 | A0=1A1=0S=1 after A0=1A1=1S=1 |
| tt | plaq_mux2_x1 | Y_N | cell_fall | 10 ns, 1 fF | 0.1730 | 0.1960 | A0=1A1=0S=0 after A0=1A1=0S=1 |
| tt | plaq_mux2_x1 | Y_N | cell_fall | 2 ns, 3 fF | 0.2321 | 0.2454 | A0=0A1=1S=1 after A0=0A1=1S=0 |
| tt | plaq_mux2_x1 | Y_N | fall_transition | 0.1 ns, 1 fF | 0.0898 | 0.0991 | A0=0A1=1S=1 after A0=0A1=1S=0 |
| tt | plaq_buf_x2 | Y | cell_fall | 0.1 ns, 1 fF | 0.1725 | -0.0006 | A=0 after A=1 |
| tt | plaq_buf_x2 | Y | fall_transition | 10 ns, 1 fF | 0.1104 | 0.1028 | A=0 after A=1 |
| tt | plaq_buf_x2 | Y | fall_transition | 2 ns, 3 fF | 0.1252 | 0.1192 | A=0 after A=1 |
| tt | plaq_buf_x2 | Y_N | cell_fall | 0.1 ns, 1 fF | 0.1732 | -0.0009 | A=1 after A=0 |
| tt | plaq_buf_x2 | Y_N | fall_transition | 10 ns, 1 fF | 0.1103 | 0.1029 | A=1 after A=0 |
| tt | plaq_buf_x2 | Y_N | fall_transition | 2 ns, 3 fF | 0.1252 | 0.1192 | A=1 after A=0 |
| ss | plaq_and2_x1 | Y_N | cell_rise | 0.1 ns, 30 fF | 0.7903 | 0.8556 | A=0B=1 after A=1B=1 |
| ss | plaq_and2_x1 | Y_N | rise_transition | 0.1 ns, 30 fF | 0.9866 | 1.0571 | A=0B=1 after A=1B=1 |
| ss | plaq_or2_x1 | Y | cell_rise | 0.1 ns, 30 fF | 0.7903 | 0.8556 | A=1B=0 after A=0B=0 |
| ss | plaq_or2_x1 | Y | rise_transition | 0.1 ns, 30 fF | 0.9866 | 1.0571 | A=1B=0 after A=0B=0 |
| ss | plaq_xor2_x1 | Y | rise_transition | 0.1 ns, 1 fF | 0.1705 | 0.1826 | A=1B=0 after A=0B=0 |
| ss | plaq_xor2_x1 | Y | fall_transition | 10 ns, 1 fF | 0.1489 | 0.1694 | A=0B=0 after A=0B=1 |
| ss | plaq_xor2_x1 | Y_N | rise_transition | 0.1 ns, 1 fF | 0.1702 | 0.1820 | A=0B=0 after A=1B=0 |
| ss | plaq_xor2_x1 | Y_N | fall_transition | 10 ns, 1 fF | 0.1477 | 0.1701 | A=1B=0 after A=1B=1 |
| ss | plaq_mux2_x1 | Y | rise_transition | 0.1 ns, 1 fF | 0.1747 | 0.1888 | A0=0A1=1S=1 after A0=0A1=0S=0 |
| ss | plaq_mux2_x1 | Y | cell_fall | 10 ns, 1 fF | 0.3430 | 0.3665 | A0=1A1=0S=1 after A0=1A1=0S=0 |
| ss | plaq_mux2_x1 | Y | fall_transition | 0.1 ns, 1 fF | 0.1490 | 0.1649 | A0=0A1=1S=0 after A0=1A1=1S=0 |
| ss | plaq_mux2_x1 | Y_N | rise_transition | 0.1 ns, 1 fF | 0.1752 | 0.1901 | A0=1A1=0S=1 after A0=1A1=1S=0 |
| ss | plaq_mux2_x1 | Y_N | cell_fall | 10 ns, 1 fF | 0.3392 | 0.3640 | A0=0A1=1S=1 after A0=0A1=1S=0 |
| ss | plaq_mux2_x1 | Y_N | fall_transition | 0.1 ns, 1 fF | 0.1489 | 0.1649 | A0=0A1=1S=1 after A0=1A1=0S=1 |
| ss | plaq_buf_x2 | Y | fall_transition | 0.1 ns, 1 fF | 0.0592 | 0.0518 | A=0 after A=1 |
| ss | plaq_buf_x2 | Y_N | fall_transition | 0.1 ns, 1 fF | 0.0592 | 0.0518 | A=1 after A=0 |
| ff | plaq_buf_x1 | Y | fall_transition | 0.1 ns, 1 fF | 0.1449 | 0.1042 | A=0 after A=1 |
| ff | plaq_buf_x1 | Y | fall_transition | 10 ns, 1 fF | 0.1029 | 0.0958 | A=0 after A=1 |
| ff | plaq_buf_x1 | Y_N | fall_transition | 0.1 ns, 1 fF | 0.1479 | 0.1054 | A=1 after A=0 |
| ff | plaq_buf_x1 | Y_N | fall_transition | 10 ns, 1 fF | 0.1030 | 0.0958 | A=1 after A=0 |
| ff | plaq_and2_x1 | Y | fall_transition | 10 ns, 1 fF | 0.1210 | 0.1141 | A=0B=1 after A=1B=1 |
| ff | plaq_and2_x1 | Y_N | fall_transition | 10 ns, 1 fF | 0.1193 | 0.1123 | A=1B=1 after A=0B=1 |
| ff | plaq_or2_x1 | Y | fall_transition | 10 ns, 1 fF | 0.1193 | 0.1123 | A=0B=0 after A=1B=0 |
| ff | plaq_or2_x1 | Y_N | fall_transition | 10 ns, 1 fF | 0.1210 | 0.1141 | A=1B=0 after A=0B=0 |
| ff | plaq_xor2_x1 | Y | fall_transition | 10 ns, 1 fF | 0.1078 | 0.1022 | A=0B=0 after A=0B=1 |
| ff | plaq_xor2_x1 | Y_N | fall_transition | 10 ns, 1 fF | 0.1077 | 0.1023 | A=1B=0 after A=1B=1 |
| ff | plaq_mux2_x1 | Y | cell_fall | 10 ns, 1 fF | 0.0909 | 0.1031 | A0=1A1=0S=1 after A0=1A1=0S=0 |
| ff | plaq_mux2_x1 | Y | cell_fall | 2 ns, 3 fF | 0.1154 | 0.1252 | A0=1A1=0S=1 after A0=1A1=0S=0 |
| ff | plaq_mux2_x1 | Y_N | cell_fall | 10 ns, 1 fF | 0.0881 | 0.1018 | A0=1A1=0S=0 after A0=1A1=0S=1 |
| ff | plaq_mux2_x1 | Y_N | cell_fall | 2 ns, 3 fF | 0.1132 | 0.1238 | A0=1A1=0S=0 after A0=1A1=0S=1 |
| ff | plaq_mux2_x1 | Y_N | fall_transition | 0.1 ns, 1 fF | 0.0680 | 0.6821 | A0=1A1=1S=1 after A0=0A1=0S=0 |
| ff | plaq_buf_x2 | Y | fall_transition | 0.1 ns, 1 fF | 0.0997 | 0.0911 | A=0 after A=1 |
| ff | plaq_buf_x2 | Y | fall_transition | 2 ns, 3 fF | 0.1088 | 0.1022 | A=0 after A=1 |
| ff | plaq_buf_x2 | Y_N | fall_transition | 0.1 ns, 1 fF | 0.1004 | 0.0919 | A=1 after A=0 |
| ff | plaq_buf_x2 | Y_N | fall_transition | 2 ns, 3 fF | 0.1087 | 0.1022 | A=1 after A=0 |
| ff | plaq_bitline_x2 | BL | fall_transition | 0.1 ns, 1 fF | 0.2593 | 0.3012 | D=0 after D=1 |
| ff | plaq_bitline_x2 | BL | fall_transition | 10 ns, 1 fF | 0.1303 | 0.1232 | D=0 after D=1 |
| ff | plaq_bitline_x2 | BL_N | fall_transition | 0.1 ns, 1 fF | 0.2626 | 0.3191 | D=1 after D=0 |
| ff | plaq_bitline_x2 | BL_N | fall_transition | 10 ns, 1 fF | 0.1300 | 0.1229 | D=1 after D=0 |

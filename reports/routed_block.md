# Routed block

The routed block plaq_block (block/plaq_block.v) is a four-phase dual-rail datapath.
Phase 0 registers the inputs a, b, c and s, phases 1 and 2 form the full sum and carry of a, b and c, and phase 3 masks the sum with the bit that s selects from a two-word ROM column (y) and forms the carry (carry).
Every slice reads slices of the phase before it, and the ROM column's wordline pair is driven on phase 1 and its bitlines are read on phase 2.
block/flow.tcl places and routes it with OpenROAD, and block/merge.py merges the DEF with the cells' GDS.
These figures come from `make block` and `build/venv/bin/python block/report.py` at commit 9ce68e7.

## Instances

| cell | instances |
|---|---|
| plaq_and2_x1 | 3 |
| plaq_buf_x1 | 8 |
| plaq_fill_1 | 9 |
| plaq_fill_2 | 29 |
| plaq_rombit0 | 1 |
| plaq_rombit1 | 1 |
| plaq_tap | 3 |
| plaq_xor2_x1 | 3 |

The core is 22.08 um wide and 4 rows (21.76 um) high, 480.5 um2.
Slices and taps cover 312.8 um2 of it, a utilisation of 65%, and fill slices the remaining 167.7 um2.

## Signal wiring

| layer | length (um) |
|---|---|
| met1 | 147.6 |
| met2 | 190.2 |
| met3 | 246.4 |
| met4 | 49.2 |
| total | 633.4 |

The phase band, the phase spines and the supply rails and straps are special wiring and are not counted.
block/access.py finds 75 of the 75 mcon landings on slice pins on a li1 track crossing of rows 1 to 8.

## Pair balance

Magic extracted the merged GDS, flattened, with `ext2spice cthresh 0`.
C is the sum of the capacitors on a net, to every other net and to substrate, so it contains the wiring inside the cells and no device junction or gate capacitance.
The router does not match the two nets of a pair (open item plan:review:19).

| driver | Y net | Y_N net | C of Y (fF) | C of Y_N (fF) | imbalance |
|---|---|---|---|---|---|
| full_sum (plaq_xor2_x1) | s2 | s2_n | 4.55 | 4.05 | 11.1% |
| half_carry (plaq_and2_x1) | g1 | g1_n | 5.91 | 5.99 | 1.4% |
| half_sum (plaq_xor2_x1) | p1 | p1_n | 6.28 | 6.49 | 3.2% |
| in_a (plaq_buf_x1) | a0 | a0_n | 5.73 | 5.65 | 1.5% |
| in_b (plaq_buf_x1) | b0 | b0_n | 7.56 | 7.34 | 2.9% |
| in_c (plaq_buf_x1) | c0 | c0_n | 3.17 | 2.87 | 9.7% |
| in_s (plaq_buf_x1) | s0 | s0_n | 4.53 | 3.87 | 14.7% |
| out_carry (plaq_and2_x1) | carry_n | carry | 9.64 | 11.42 | 15.5% |
| out_sum (plaq_xor2_x1) | y | y_n | 6.14 | 10.58 | 41.9% |
| pass_c (plaq_buf_x1) | c1 | c1_n | 7.69 | 6.69 | 13.0% |
| pass_g (plaq_buf_x1) | g2 | g2_n | 5.50 | 4.78 | 13.1% |
| propagate (plaq_and2_x1) | t2 | t2_n | 6.53 | 5.66 | 13.3% |
| rom_read (plaq_buf_x1) | r2 | r2_n | 3.79 | 4.71 | 19.5% |
| word (plaq_buf_x1) | wl | wl_n | 2.53 | 2.28 | 10.0% |
| rom column (BL, BL_N) | bl | bl_n | 2.15 | 1.27 | 40.9% |

## Second extraction

OpenRCX (`extract_parasitics` with the RC patterns of the flow's sky130hd platform) extracts the routed wires alone.
For the first pair, Magic's figure less the capacitance that each cell's own extraction (build/extracted) gives the pins of the net is set beside it.
OpenRCX sees no shape inside the cells, so the coupling of a route to the cells' own wiring under it is in Magic's figure alone, and the two are expected to differ by tens of percent but not by a factor of 2.

| net | Magic (fF) | in the cells (fF) | Magic, routed part (fF) | OpenRCX (fF) | ratio |
|---|---|---|---|---|---|
| s2 | 4.55 | 2.10 | 2.46 | 1.78 | 1.38 |
| s2_n | 4.05 | 2.10 | 1.95 | 1.28 | 1.52 |

# Routed block

The routed block plaq_block (block/plaq_block.v) is a four-phase dual-rail datapath.
Phase 0 registers the inputs a, b, c and s, phases 1 and 2 form the full sum and carry of a, b and c, and phase 3 masks the sum with the bit that s selects from a two-word ROM column (y) and forms the carry (carry).
Every slice reads slices of the phase before it, and the ROM column's wordline pair is driven on phase 1 and its bitlines are read on phase 2.
block/flow.tcl places and routes it with OpenROAD, and block/merge.py merges the DEF with the cells' GDS.
These figures come from `make block` and `build/venv/bin/python block/report.py` at commit d871d3f with uncommitted changes in the tree.

## Instances

| cell | instances |
|---|---|
| plaq_and2_x1 | 2 |
| plaq_buf_x1 | 7 |
| plaq_fill_1 | 6 |
| plaq_fill_2 | 23 |
| plaq_mux2_x1 | 1 |
| plaq_or2_x1 | 2 |
| plaq_rombit0 | 1 |
| plaq_rombit1 | 1 |
| plaq_tap | 3 |
| plaq_xor2_x1 | 3 |

The core is 22.08 um wide and 4 rows (21.76 um) high, 480.5 um2.
Slices and taps cover 350.3 um2 of it, a utilisation of 73%, and fill slices the remaining 130.1 um2.

## Signal wiring

| layer | length (um) |
|---|---|
| met1 | 138.7 |
| met2 | 228.1 |
| met3 | 255.7 |
| met4 | 92.5 |
| total | 715.0 |

The phase band, the phase spines and the supply rails and straps are special wiring and are not counted.
block/access.py finds 84 of the 84 mcon landings on slice pins on a li1 track crossing of rows 1 to 8.

## Pair balance

Magic extracted the merged GDS, flattened, with `ext2spice cthresh 0`.
C is the sum of the capacitors on a net, to every other net and to substrate, so it contains the wiring inside the cells and no device junction or gate capacitance.
The router does not match the two nets of a pair (open item plan:review:19).

| driver | Y net | Y_N net | C of Y (fF) | C of Y_N (fF) | imbalance |
|---|---|---|---|---|---|
| full_sum (plaq_xor2_x1) | s2 | s2_n | 6.75 | 4.67 | 30.8% |
| half_carry (plaq_and2_x1) | g1 | g1_n | 7.26 | 6.28 | 13.6% |
| half_or (plaq_or2_x1) | o1 | o1_n | 7.28 | 5.47 | 24.9% |
| half_sum (plaq_xor2_x1) | p1 | p1_n | 7.08 | 7.94 | 10.8% |
| in_a (plaq_buf_x1) | a0 | a0_n | 10.36 | 13.39 | 22.6% |
| in_b (plaq_buf_x1) | b0 | b0_n | 9.98 | 8.95 | 10.4% |
| in_c (plaq_buf_x1) | c0 | c0_n | 4.52 | 4.96 | 8.9% |
| in_s (plaq_buf_x1) | s0 | s0_n | 3.65 | 2.80 | 23.3% |
| out_carry (plaq_or2_x1) | carry | carry_n | 5.65 | 5.64 | 0.1% |
| out_sum (plaq_xor2_x1) | y | y_n | 4.98 | 7.45 | 33.1% |
| pass_c (plaq_buf_x1) | c1 | c1_n | 8.71 | 7.68 | 11.8% |
| pick_carry (plaq_mux2_x1) | g2 | g2_n | 5.75 | 5.69 | 1.1% |
| propagate (plaq_and2_x1) | t2 | t2_n | 4.20 | 3.40 | 19.0% |
| rom_read (plaq_buf_x1) | r2 | r2_n | 3.84 | 3.64 | 5.1% |
| word (plaq_buf_x1) | wl | wl_n | 5.34 | 3.74 | 30.1% |
| rom column (BL, BL_N) | bl | bl_n | 4.43 | 4.25 | 4.1% |

## Second extraction

OpenRCX (`extract_parasitics` with the RC patterns of the flow's sky130hd platform) extracts the routed wires alone.
For the first pair, Magic's figure less the capacitance that each cell's own extraction (build/extracted) gives the pins of the net is set beside it.
OpenRCX sees no shape inside the cells, so the coupling of a route to the cells' own wiring under it is in Magic's figure alone, and the two are expected to differ by tens of percent but not by a factor of 2.

| net | Magic (fF) | in the cells (fF) | Magic, routed part (fF) | OpenRCX (fF) | ratio |
|---|---|---|---|---|---|
| s2 | 6.75 | 2.10 | 4.66 | 3.27 | 1.42 |
| s2_n | 4.67 | 2.10 | 2.57 | 1.84 | 1.40 |

# Routed block

The routed block plaq_block (block/plaq_block.v) is a four-phase dual-rail datapath.
Phase 0 registers the inputs a, b, c and s, phases 1 and 2 form the full sum and carry of a, b and c, and phase 3 masks the sum with the bit that s selects from a two-word ROM column (y) and forms the carry (carry).
Every slice reads slices of the phase before it, and the ROM column's wordline pair is driven on phase 1 and its bitlines are read on phase 2.
block/flow.tcl places and routes it with OpenROAD, and block/merge.py merges the DEF with the cells' GDS.
These figures come from `make block` and `build/venv/bin/python block/report.py` at commit 6d286be with uncommitted changes in the tree.

## Instances

| cell | instances |
|---|---|
| plaq_and2_x1 | 2 |
| plaq_bitline_x2 | 1 |
| plaq_buf_x1 | 4 |
| plaq_buf_x2 | 2 |
| plaq_end | 8 |
| plaq_fill_1 | 8 |
| plaq_fill_2 | 14 |
| plaq_mux2_x1 | 1 |
| plaq_or2_x1 | 2 |
| plaq_rombit0 | 1 |
| plaq_rombit1 | 1 |
| plaq_tap | 3 |
| plaq_xor2_x1 | 3 |

The core is 22.08 um wide and 4 rows (21.76 um) high, 480.5 um2.
Slices, taps and row ends cover 390.4 um2 of it, a utilisation of 81%, and fill slices the remaining 90.1 um2.

## Signal wiring

| layer | length (um) |
|---|---|
| met1 | 174.4 |
| met2 | 279.2 |
| met3 | 243.1 |
| met4 | 108.1 |
| total | 804.8 |

The phase band, the phase spines and the supply rails and straps are special wiring and are not counted.
block/access.py finds 82 of the 82 mcon landings on slice pins on a li1 track crossing of rows 1 to 8.

## Pair balance

Magic extracted the merged GDS, flattened, with `ext2spice cthresh 0`.
C is the sum of the capacitors on a net, to every other net and to substrate, so it contains the wiring inside the cells and no device junction or gate capacitance.
The router does not match the two nets of a pair (open item plan:review:19).

| driver | Y net | Y_N net | C of Y (fF) | C of Y_N (fF) | imbalance |
|---|---|---|---|---|---|
| full_sum (plaq_xor2_x1) | s2 | s2_n | 7.72 | 6.87 | 10.9% |
| half_carry (plaq_and2_x1) | g1 | g1_n | 5.44 | 5.19 | 4.5% |
| half_or (plaq_or2_x1) | o1 | o1_n | 4.99 | 4.99 | 0.0% |
| half_sum (plaq_xor2_x1) | p1 | p1_n | 5.95 | 7.16 | 16.9% |
| in_a (plaq_buf_x1) | a0 | a0_n | 10.44 | 15.04 | 30.6% |
| in_b (plaq_buf_x1) | b0 | b0_n | 6.82 | 9.64 | 29.3% |
| in_c (plaq_buf_x1) | c0 | c0_n | 3.04 | 2.32 | 23.5% |
| in_s (plaq_buf_x1) | s0 | s0_n | 2.63 | 2.75 | 4.3% |
| out_carry (plaq_or2_x1) | carry | carry_n | 7.90 | 8.48 | 6.8% |
| out_sum (plaq_xor2_x1) | y | y_n | 4.42 | 7.62 | 42.0% |
| pass_c (plaq_buf_x2) | c1 | c1_n | 11.80 | 10.32 | 12.5% |
| pick_carry (plaq_mux2_x1) | g2 | g2_n | 5.69 | 6.62 | 13.9% |
| propagate (plaq_and2_x1) | t2 | t2_n | 7.06 | 6.74 | 4.4% |
| word (plaq_buf_x2) | wl | wl_n | 7.13 | 5.30 | 25.7% |
| rom column (BL, BL_N) | bl | bl_n | 6.18 | 8.28 | 25.4% |

## Second extraction

OpenRCX (`extract_parasitics` with the RC patterns of the flow's sky130hd platform) extracts the routed wires alone.
For the first pair, Magic's figure less the capacitance that each cell's own extraction (build/extracted) gives the pins of the net is set beside it.
OpenRCX sees no shape inside the cells, so the coupling of a route to the cells' own wiring under it is in Magic's figure alone, and the two are expected to differ by tens of percent but not by a factor of 2.

| net | Magic (fF) | in the cells (fF) | Magic, routed part (fF) | OpenRCX (fF) | ratio |
|---|---|---|---|---|---|
| s2 | 7.72 | 2.10 | 5.62 | 4.65 | 1.21 |
| s2_n | 6.87 | 2.10 | 4.77 | 3.58 | 1.33 |

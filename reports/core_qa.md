# Core QA

Made by `python -m plaq.qa.core_report` on commit 6d286be with uncommitted changes in the tree, on the library that `make library` built into build/gds. Each command ran once, with the wall time of its whole process.

| command | judged | verdict | findings | counts | wall time (s) |
|---|---|---|---|---|---|
| plaq-grid | the eight row cells | pass | 0 | cells 12, pins 40, skipped pads 36, skipped squares 0, wires 80 | 1.9 |
| plaq-pins | the five slices with signal pins, each in four contexts | pass | 0 | access_points 76, cells 8, contexts 4, pc_stubs 6, pins 40 | 3.2 |
| plaq-abutment | the arrays it builds of the eight row cells | pass | 0 | VGND_junctions 2079, VGND_pairs 576, VPWR_junctions 2079, VPWR_pairs 576, arrays 10, rail_shapes_judged_directly 3232, side_junctions 5104, side_pairs 576, swapped_shapes_judged_directly 3576, vertical_junctions 4158 | 15.4 |
| plaq-balance | the eight row cells, from their extracted netlists | pass | 0 | cells 12, pairs 21, widest plaq_and2_x1 Y/Y_N 0.535% | 1.4 |

The least distance from a junction that plaq-abutment found for each layer, in nm (layers with none near an edge are left out): side li1 145, side tap 255, vertical npc 140, vertical nsdm 190, vertical poly 110, vertical psdm 190.

The kit's DRC inside signoff (its KLayout deck and Magic's full rules) on the same cells:

| signoff run | judged | drc | wall time (s) | QA command over signoff's drc |
|---|---|---|---|---|
| signoff/plaq.toml --only drc | the eight row cells | PASS | 7.0 | plaq-grid 0.28, plaq-pins 0.46 |
| signoff/arrays.toml --only drc | the arrays of plaq-abutment | PASS | 49.3 | plaq-abutment 0.31 |

Findings, if any, are listed in build/qa/plaq-grid.json, build/qa/plaq-pins.json, build/qa/plaq-abutment.json and build/qa/plaq-balance.json, and every pair of plaq-balance in reports/balance.md.

## Pin access against the routed block

Of the 84 mcon landings on slice pins in the routed block (build/block/plaq_block.def, read by block/access.py), 84 lie on an access point that plaq-pins reports for that pin and 0 do not.
The flow asks the router for one access point a pin, so the DEF shows the point the router used and not every point its pin access found, and the comparison runs from the router's side only.

## Wells

plaq-wells builds one array a slice: three rows, each from plaq_end to a tap 29440 nm on (twice the deck's reach on the site grid) and on to plaq_end again, with the slices upright and mirrored in turn. It also judged the arrays that plaq-abutment wrote.

| command | judged | verdict | findings | counts | wall time (s) |
|---|---|---|---|---|---|
| plaq-wells | its arrays of the five slices with diffusion | pass | 0 | arrays 9, ndiff 1896, ntaps 81, nwells 18, pdiff 852, ptaps 81 | 3.0 |
| plaq-wells build/arrays/plaq_abut_*.gds | the arrays of plaq-abutment | pass | 0 | arrays 10, ndiff 10714, ntaps 1103, nwells 19, pdiff 4550, ptaps 1103 | 5.0 |

| signoff run | judged | drc | wall time (s) | plaq-wells over signoff's drc |
|---|---|---|---|---|
| signoff/wells.toml --only drc | the arrays of plaq-wells | PASS | 8.6 | 0.34 |

The second method (`python -m plaq.qa.wells_magic`): the array of plaq_and2_x1 with its tap where tapcell puts it, and the same array with the tap one and two sites further from the row end, each judged by plaq-wells and by Magic's DRC (style drc(full), the kit's startup file). Agree means that every box of one lies in a box of the other of the same rule, both ways.

| array | sites further | plaq-wells | Magic | agree |
|---|---|---|---|---|
| plaq_wells_reach0_and2_x1 | 0 | nwell.4 0, LU.2 0, LU.3 0 | nwell.4 0, LU.2 0, LU.3 0 | yes |
| plaq_wells_reach1_and2_x1 | 1 | nwell.4 0, LU.2 0, LU.3 0 | nwell.4 0, LU.2 0, LU.3 0 | yes |
| plaq_wells_reach2_and2_x1 | 2 | nwell.4 0, LU.2 3, LU.3 0 | nwell.4 0, LU.2 3, LU.3 0 | yes |

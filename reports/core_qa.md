# Core QA

Made by `python -m plaq.qa.core_report` on commit 486df5b with uncommitted changes in the tree, on the library that `make library` built into build/gds. Each command ran once, with the wall time of its whole process.

| command | judged | verdict | findings | counts | wall time (s) |
|---|---|---|---|---|---|
| plaq-grid | the 13 row cells | pass | 0 | cells 13, pins 42, skipped pads 41, skipped squares 0, wires 83 | 0.8 |
| plaq-pins | the 9 cells with signal pins, each in four contexts | pass | 0 | access_points 80, cells 9, contexts 4, pc_stubs 7, pins 42 | 1.8 |
| plaq-abutment | the arrays it builds of the 13 row cells | pass | 0 | VGND_junctions 2375, VGND_pairs 676, VPWR_junctions 2375, VPWR_pairs 676, arrays 12, rail_shapes_judged_directly 3680, side_junctions 5882, side_pairs 676, swapped_shapes_judged_directly 4056, vertical_junctions 4750 | 9.8 |
| plaq-balance | the 13 row cells, from their extracted netlists | pass | 0 | cells 13, pairs 22, widest plaq_and2_x1 Y/Y_N 0.535% | 1.0 |

The least distance from a junction that plaq-abutment found for each layer, in nm (layers with none near an edge are left out): side li1 145, side tap 255, vertical npc 140, vertical nsdm 190, vertical poly 110, vertical psdm 190.

The kit's DRC inside signoff (its KLayout deck and Magic's full rules) on the same cells:

| signoff run | judged | drc | wall time (s) | QA command over signoff's drc |
|---|---|---|---|---|
| signoff/plaq.toml --only drc | the 13 row cells | PASS | 4.5 | plaq-grid 0.17, plaq-pins 0.39 |
| signoff/arrays.toml --only drc | the arrays of plaq-abutment | PASS | 45.6 | plaq-abutment 0.21 |

Findings, if any, are listed in build/qa/plaq-grid.json, build/qa/plaq-pins.json, build/qa/plaq-abutment.json and build/qa/plaq-balance.json, and every pair of plaq-balance in reports/balance.md.

## Pin access against the routed block

Of the 82 mcon landings on slice pins in the routed block (build/block/plaq_block.def, read by block/access.py), 82 lie on an access point that plaq-pins reports for that pin and 0 do not.
The flow asks the router for one access point a pin, so the DEF shows the point the router used and not every point its pin access found, and the comparison runs from the router's side only.

## Wells

plaq-wells builds one array a slice: three rows, each from plaq_end to a tap 29440 nm on (twice the deck's reach on the site grid) and on to plaq_end again, with the slices upright and mirrored in turn. It also judged the arrays that plaq-abutment wrote.

| command | judged | verdict | findings | counts | wall time (s) |
|---|---|---|---|---|---|
| plaq-wells | its arrays of the 9 cells with diffusion | pass | 0 | arrays 9, ndiff 1833, ntaps 81, nwells 18, pdiff 789, ptaps 81 | 2.3 |
| plaq-wells build/arrays/plaq_abut_*.gds | the arrays of plaq-abutment | pass | 0 | arrays 12, ndiff 12199, ntaps 1246, nwells 23, pdiff 5559, ptaps 1246 | 3.2 |

| signoff run | judged | drc | wall time (s) | plaq-wells over signoff's drc |
|---|---|---|---|---|
| signoff/wells.toml --only drc | the arrays of plaq-wells | PASS | 5.9 | 0.40 |

The second method (`python -m plaq.qa.wells_magic`): the array of plaq_and2_x1 with its tap where tapcell puts it, and the same array with the tap one and two sites further from the row end, each judged by plaq-wells and by Magic's DRC (style drc(full), the kit's startup file). Agree means that every box of one lies in a box of the other of the same rule, both ways.

| array | sites further | plaq-wells | Magic | agree |
|---|---|---|---|---|
| plaq_wells_reach0_and2_x1 | 0 | nwell.4 0, LU.2 0, LU.3 0 | nwell.4 0, LU.2 0, LU.3 0 | yes |
| plaq_wells_reach1_and2_x1 | 1 | nwell.4 0, LU.2 0, LU.3 0 | nwell.4 0, LU.2 0, LU.3 0 | yes |
| plaq_wells_reach2_and2_x1 | 2 | nwell.4 0, LU.2 3, LU.3 0 | nwell.4 0, LU.2 3, LU.3 0 | yes |

# Core QA

Made by `python -m plaq.qa.core_report` on commit d871d3f with uncommitted changes in the tree, on the library that `make library` built into build/gds. Each command ran once, with the wall time of its whole process.

| command | judged | verdict | findings | counts | wall time (s) |
|---|---|---|---|---|---|
| plaq-grid | the eight row cells | pass | 0 | cells 10, pins 36, skipped pads 31, skipped squares 0, wires 73 | 0.8 |
| plaq-pins | the five slices with signal pins, each in four contexts | pass | 0 | access_points 70, cells 7, contexts 4, pc_stubs 5, pins 36 | 1.4 |
| plaq-abutment | the arrays it builds of the eight row cells | pass | 0 | VGND_junctions 1504, VGND_pairs 400, VPWR_junctions 1504, VPWR_pairs 400, arrays 8, rail_shapes_judged_directly 2048, side_junctions 3665, side_pairs 400, swapped_shapes_judged_directly 2328, vertical_junctions 3008 | 6.2 |
| plaq-balance | the eight row cells, from their extracted netlists | pass | 0 | cells 10, pairs 19, widest plaq_and2_x1 Y/Y_N 0.535% | 0.9 |

The least distance from a junction that plaq-abutment found for each layer, in nm (layers with none near an edge are left out): side li1 145, side tap 255, vertical npc 140, vertical nsdm 190, vertical poly 110, vertical psdm 190.

The kit's DRC inside signoff (its KLayout deck and Magic's full rules) on the same cells:

| signoff run | judged | drc | wall time (s) | QA command over signoff's drc |
|---|---|---|---|---|
| signoff/plaq.toml --only drc | the eight row cells | PASS | 3.6 | plaq-grid 0.23, plaq-pins 0.40 |
| signoff/arrays.toml --only drc | the arrays of plaq-abutment | PASS | 20.4 | plaq-abutment 0.30 |

Findings, if any, are listed in build/qa/plaq-grid.json, build/qa/plaq-pins.json, build/qa/plaq-abutment.json and build/qa/plaq-balance.json, and every pair of plaq-balance in reports/balance.md.

## Pin access against the routed block

Of the 84 mcon landings on slice pins in the routed block (build/block/plaq_block.def, read by block/access.py), 84 lie on an access point that plaq-pins reports for that pin and 0 do not.
The flow asks the router for one access point a pin, so the DEF shows the point the router used and not every point its pin access found, and the comparison runs from the router's side only.

## Wells

plaq-wells builds one array a slice: three rows, each with taps 14720 nm apart (the deck's reach on the site grid) and the slices upright and mirrored in turn. It also judged the arrays that plaq-abutment wrote.

| command | judged | verdict | findings | counts | wall time (s) |
|---|---|---|---|---|---|
| plaq-wells | its arrays of the five slices with diffusion | pass | 0 | arrays 7, ndiff 1413, ntaps 42, nwells 14, pdiff 495, ptaps 42 | 1.3 |
| plaq-wells build/arrays/plaq_abut_*.gds | the arrays of plaq-abutment | pass | 0 | arrays 8, ndiff 8117, ntaps 691, nwells 15, pdiff 3292, ptaps 691 | 1.7 |

| signoff run | judged | drc | wall time (s) | plaq-wells over signoff's drc |
|---|---|---|---|---|
| signoff/wells.toml --only drc | the arrays of plaq-wells | PASS | 3.7 | 0.36 |

The second method (`python -m plaq.qa.wells_magic`): the array of plaq_and2_x1 with its first slices at the reach, and the same array with them one site further from the tap, each judged by plaq-wells and by Magic's DRC (style drc(full), the kit's startup file). Agree means that every box of one lies in a box of the other of the same rule, both ways.

| array | sites further | plaq-wells | Magic | agree |
|---|---|---|---|---|
| plaq_wells_reach0_and2_x1 | 0 | nwell.4 0, LU.2 0, LU.3 0 | nwell.4 0, LU.2 0, LU.3 0 | yes |
| plaq_wells_reach1_and2_x1 | 1 | nwell.4 0, LU.2 3, LU.3 3 | nwell.4 0, LU.2 3, LU.3 3 | yes |

# Core QA

Made by `python -m plaq.qa.core_report` on commit e19103b, on the library that `make library` built into build/gds. Each command ran once, with the wall time of its whole process.

| command | judged | verdict | findings | counts | wall time (s) |
|---|---|---|---|---|---|
| plaq-grid | the eight row cells | pass | 0 | cells 8, pins 22, skipped pads 20, skipped squares 0, wires 38 | 1.2 |
| plaq-abutment | the arrays it builds of the eight row cells | pass | 0 | VGND_junctions 870, VGND_pairs 256, VPWR_junctions 870, VPWR_pairs 256, arrays 5, least_side_diff None, least_side_li1 145, least_side_licon1 None, least_side_mcon None, least_side_met1 None, least_side_met2 None, least_side_npc None, least_side_nsdm None, least_side_nwell None, least_side_poly None, least_side_psdm None, least_side_tap 255, least_side_via None, least_vertical_diff None, least_vertical_li1 None, least_vertical_licon1 None, least_vertical_mcon None, least_vertical_met1 None, least_vertical_met2 None, least_vertical_npc 140, least_vertical_nsdm 190, least_vertical_nwell None, least_vertical_poly 110, least_vertical_psdm 190, least_vertical_tap None, least_vertical_via None, rail_shapes_judged_directly 1112, side_junctions 2148, side_pairs 256, swapped_shapes_judged_directly 1308, vertical_junctions 1740 | 7.1 |

The kit's DRC inside signoff (its KLayout deck and Magic's full rules) on the same cells:

| signoff run | judged | drc | wall time (s) | QA command over signoff's drc |
|---|---|---|---|---|
| signoff/plaq.toml --only drc | the eight row cells | PASS | 5.8 | plaq-grid 0.21 |
| signoff/arrays.toml --only drc | the arrays of plaq-abutment | PASS | 9.7 | plaq-abutment 0.73 |

Findings, if any, are listed in build/qa/plaq-grid.json and build/qa/plaq-abutment.json.

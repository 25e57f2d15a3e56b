# Copies of the built slices (build/gds) with every drawn shape moved into a child cell, for plaq-wells.
# tests/test_hierarchy.py builds each case into pytest's temporary folder and describes the keys in
# tests/cases/grid/hierarchy.toml. plaq-wells builds its own arrays of the copies.
#
# remove   the shapes of `layer` that lie inside every layer of `inside`
# judged   "all" where the command judges its own default cells and not `cell` alone
# rules    the rules of the findings

[[case]]
name = "child"
code = 0

[[case]]
name = "child_mirrored"
place = ["m90"]
code = 0

[[case]]
name = "child_in_child_turned"
place = ["m0", "r180"]
code = 0

[[case]]
name = "split_li1"
split = ["li1", "drawing"]
code = 0

[[case]]
name = "split_li1_pin"
split = ["li1", "pin"]
code = 0

[[case]]
name = "split_met1"
split = ["met1", "drawing"]
code = 0

[[case]]
name = "split_met1_pin"
split = ["met1", "pin"]
code = 0

# the licon of the N-tap, which ties the tap's nwell to VPWR; every array holds the tap, and its row
# ends still tie the nwell, so only the reach fails
[[case]]
name = "nwell_tie_without_licon"
cell = "plaq_tap"
judged = "all"
remove = {layer = "licon1", inside = ["tap", "nwell"]}
code = 1
rules = ["LU.3"]

# the same licon of the row end, which leaves the slices next to it two pitches from the tap's N-tap
[[case]]
name = "end_tie_without_licon"
cell = "plaq_end"
judged = "all"
remove = {layer = "licon1", inside = ["tap", "nwell"]}
code = 1
rules = ["LU.3"]

# Copies of the built slices (build/gds) with every drawn shape moved into a child cell, for plaq-abutment.
# tests/test_hierarchy.py builds each case into pytest's temporary folder and describes the keys in
# tests/cases/grid/hierarchy.toml.
#
# stretch  the shape of `layer` nearest to `edge` that does not touch it, drawn on to `past` nm beyond it

[[case]]
name = "child"
code = 0

[[case]]
name = "child_mirrored"
place = ["m90"]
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

[[case]]
name = "li1_past_side_edge"
cell = "plaq_buf_x1"
stretch = {layer = "li1", edge = "left", past = 20}
code = 1
rule = "outline"
says = "li1 of plaq_buf_x1 reaches 20 nm past its side edge"

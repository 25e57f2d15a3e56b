# Copies of the built slices (build/gds) with every drawn shape moved into a child cell, for plaq-pins.
# tests/test_hierarchy.py builds each case into pytest's temporary folder, judges the row cells with
# signal pins between neighbours that are nested the same way, and describes the keys in
# tests/cases/grid/hierarchy.toml.
#
# cut      the met1 and met1 pin of the PC stub taken away above `top`, within the stub's column, in nm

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

[[case]]
name = "label_in_child"
cell = "plaq_buf_x1"
label = "A"
code = 1
rule = "pins.port"
says = "li1 label A lies only in child cell body"

# the pad of the via1 onto pc3 (centre 4830) reaches 4990, so a stub that ends at 4985 cannot take it
[[case]]
name = "stub_short_of_pc3"
cell = "plaq_buf_x1"
cut = {top = 4985}
code = 1
rule = "pins.pc_stub"
says = "track pc3 (phase 3)"

[[kit_case]]
name = "hd_sparecell"
cell = "sky130_fd_sc_hd__macro_sparecell"
layout = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
ports = ["LO", "VGND", "VNB", "VPB", "VPWR"]
child_labels = ["A", "B", "Y", "HI"]
code = 1
miss = "the kit's cells carry their outline on 236/0, not on prBoundary 235/4, and are 2720 nm high, so plaq-pins cannot place the slice in a row and stops with exit 2"

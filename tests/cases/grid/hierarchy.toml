# Copies of the built slices (build/gds) with every drawn shape moved into a child cell, for plaq-grid.
# tests/test_hierarchy.py builds each case into pytest's temporary folder. The labels and the prBoundary
# stay in the top cell, and every slice's child is named body, so that the tiler meets the same name in
# every slice.
#
# place    the child's placement at each level, as KLayout transformation codes (default ["r0"]); the
#          shapes are drawn in the inverse, so that the slice is unchanged
# split    [layer, purpose]: every shape of it in the innermost child is cut across its length into two
#          pieces that overlap by two grid steps
# cell     the one slice that the edit below changes and the command judges (default: the library)
# label    a label moved from the top cell into the child
# shift    the shape of `layer` under `at` moved by `by`, in the slice's frame, in nm
# code     exit code, with the rule of a finding and a text that its message holds
# miss     the reason, where the case is a listed miss (signoff/pending)
#
# A kit case reads `cell` in place from `layout` under the kit named by the rule table. The ports that
# the command reads must be exactly `ports`, and no finding may name one of `child_labels`, the labels
# of the kit's cells placed inside it.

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
rule = "grid.port"
says = "li1 label A lies only in child cell body"

# the VGND strap on the contact column at x = 460, one grid step to the right
[[case]]
name = "li1_off_track"
cell = "plaq_buf_x1"
shift = {layer = "li1", at = [460, 300], by = [5, 0]}
code = 1
rule = "grid.li1"
says = "vertical li1 wire centred at x = 465 nm"

# a kit cell read in place, whose children are the kit's own cells
[[kit_case]]
name = "hd_sparecell"
cell = "sky130_fd_sc_hd__macro_sparecell"
layout = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
ports = ["LO", "VGND", "VNB", "VPB", "VPWR"]
child_labels = ["A", "B", "Y", "HI"]
code = 1
miss = "the kit's cells carry their outline on 236/0, not on prBoundary 235/4, so plaq-grid cannot place the crossings and stops with exit 2"

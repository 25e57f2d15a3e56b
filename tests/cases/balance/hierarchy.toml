# Copies of the built slices (build/gds) with every drawn shape moved into a child cell, for plaq-balance.
# tests/test_hierarchy.py builds each case into pytest's temporary folder, extracts the copies with
# `signoff extract` and describes the keys in tests/cases/grid/hierarchy.toml.
#
# widen    met1 drawn against the outer side of the met1 shape nearest to `edge`, from `bottom` to `top`
#          (below the band); its width is sized from two extractions so that the pair lands `margin`
#          percentage points past the rule table's limit, and it must land less than twice that past
# netlists "built" where the netlists of build/extracted stand for the copy's own, because signoff
#          extract refuses a copy whose port label is not in the top cell; the wiring is the same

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

# the Y latch strap, widened on its outer side
[[case]]
name = "y_past_the_limit"
cell = "plaq_and2_x1"
widen = {layer = "met1", edge = "left", bottom = 1050, top = 3250, margin = "0.25"}
code = 1
rule = "balance"
says = "Y is the larger"

# the Y label only in the child, so that the Y net, which runs under the band, has no name in the slice
[[case]]
name = "y_label_in_child"
cell = "plaq_and2_x1"
label = "Y"
netlists = "built"
code = 2
says = "an unlabelled net couples"

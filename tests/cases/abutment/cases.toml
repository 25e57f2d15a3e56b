# Edits of one slice of a freshly built library, and the exit code of plaq-abutment on the result.
# A move takes the shape of `layer` nearest to `edge` that does not touch it, and moves it square to the
# edge until its near side lies at `limit` plus `offset` nm from the edge. A limit that names a deck rule
# stands for half that rule's space; li1_grid.edge_clearance is the rule table's own value.
# A cut removes `depth` nm of the rails' met1 at `edge`.

[[case]]
name = "li1_side_at_half"
cell = "plaq_buf_x1"
edit = "move"
layer = "li1"
edge = "left"
limit = "li.3"
offset = 0
code = 0

[[case]]
name = "li1_side_past_half"
cell = "plaq_buf_x1"
edit = "move"
layer = "li1"
edge = "left"
limit = "li.3"
offset = -5
code = 1
rule = "li.3"

[[case]]
name = "li1_vertical_at_clearance"
cell = "plaq_buf_x1"
edit = "move"
layer = "li1"
edge = "bottom"
limit = "li1_grid.edge_clearance"
offset = 0
code = 0

[[case]]
name = "li1_vertical_past_clearance"
cell = "plaq_buf_x1"
edit = "move"
layer = "li1"
edge = "bottom"
limit = "li1_grid.edge_clearance"
offset = -5
code = 1
rule = "li1_grid.edge_clearance"

[[case]]
name = "poly_vertical_at_half"
cell = "plaq_buf_x1"
edit = "move"
layer = "poly"
edge = "bottom"
limit = "poly.2"
offset = 0
code = 0

[[case]]
name = "poly_vertical_past_half"
cell = "plaq_buf_x1"
edit = "move"
layer = "poly"
edge = "bottom"
limit = "poly.2"
offset = -5
code = 1
rule = "poly.2"

[[case]]
name = "rail_cut_short"
cell = "plaq_buf_x1"
edit = "cut"
layer = "met1"
edge = "left"
depth = 5
code = 1
rule = "rail"

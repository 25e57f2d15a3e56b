# Slices for plaq-grid, in nm. tests/test_grid.py draws each case into a GDS on the
# frame of the rule table (prBoundary, VGND and VPWR rails with their pins) and runs the
# check on it. With the table as committed, li1 column i lies at x = 230 + 460 i, li1 row j
# at y = 170 + 340 j, and met1 track k at y = 170 + 340 k. A pin is drawn on li1 and on the
# li1 pin layer, with its label at the centre of the box.
#
# sites   slice width in sites (default 2)
# width   prBoundary width in nm, when it differs from sites x 460
# pins    [name, x0, y0, x1, y1]
# li1     li1 boxes that are no pin, [x0, y0, x1, y1]
# met1    met1 boxes that are no rail, [x0, y0, x1, y1]
# code    expected exit code, with rule and box of the one finding expected

# design review row 11: the mcon square around (230, 1530) is x 145 to 315, y 1445 to 1615
[[case]]
name = "off_centre_pin"
pins = [["A", 145, 1445, 485, 1615]]
code = 0

[[case]]
name = "off_centre_pin_narrowed_left"
pins = [["A", 150, 1445, 485, 1615]]
code = 1
rule = "grid.pin"
box = [150, 1445, 485, 1615]

[[case]]
name = "off_centre_pin_narrowed_top"
pins = [["A", 145, 1445, 485, 1610]]
code = 1
rule = "grid.pin"
box = [145, 1445, 485, 1610]

# row 8 at y = 2890 is the last pin row, row 9 at y = 3230 lies in the pin zone cut by PC stubs
[[case]]
name = "pin_on_row_8"
pins = [["A", 145, 2720, 315, 3060]]
code = 0

[[case]]
name = "pin_on_row_9"
pins = [["A", 145, 3060, 315, 3400]]
code = 1
rule = "grid.pin"
box = [145, 3060, 315, 3400]

# a vertical li1 wire on column 1 (x = 690), and the same wire 5 nm to the right
[[case]]
name = "li1_wire_on_column"
pins = [["A", 145, 1445, 315, 1615]]
li1 = [[605, 2000, 775, 3000]]
code = 0

[[case]]
name = "li1_wire_off_column"
pins = [["A", 145, 1445, 315, 1615]]
li1 = [[610, 2000, 780, 3000]]
code = 1
rule = "grid.li1"
box = [695, 2000, 695, 3000]

# a horizontal li1 wire on row 6 (y = 2210), and the same wire 5 nm lower
[[case]]
name = "li1_wire_on_row"
pins = [["A", 145, 1445, 315, 1615]]
li1 = [[145, 2125, 775, 2295]]
code = 0

[[case]]
name = "li1_wire_off_row"
pins = [["A", 145, 1445, 315, 1615]]
li1 = [[145, 2120, 775, 2290]]
code = 1
rule = "grid.li1"
box = [145, 2205, 775, 2205]

# a horizontal met1 wire on track 5 (y = 1870), and the same wire 5 nm higher
[[case]]
name = "met1_wire_on_track"
pins = [["A", 145, 1445, 315, 1615]]
met1 = [[100, 1755, 820, 1985]]
code = 0

[[case]]
name = "met1_wire_off_track"
pins = [["A", 145, 1445, 315, 1615]]
met1 = [[100, 1760, 820, 1990]]
code = 1
rule = "grid.met1"
box = [100, 1875, 820, 1875]

# a vertical met1 wire on the contact column between li1 columns 0 and 1 (x = 460)
[[case]]
name = "met1_wire_on_contact_column"
pins = [["A", 145, 1445, 315, 1615]]
met1 = [[345, 1000, 575, 3000]]
code = 0

[[case]]
name = "met1_wire_off_contact_column"
pins = [["A", 145, 1445, 315, 1615]]
met1 = [[340, 1000, 570, 3000]]
code = 1
rule = "grid.met1"
box = [455, 1000, 455, 3000]

# a li1 bar whose lower edge lies on the edge clearance (255), and the same bar 5 nm lower
[[case]]
name = "li1_bar_on_edge_clearance"
pins = [["A", 145, 1445, 315, 1615]]
li1 = [[375, 255, 1465, 425]]
code = 0

[[case]]
name = "li1_bar_past_edge_clearance"
pins = [["A", 145, 1445, 315, 1615]]
li1 = [[375, 250, 1465, 420]]
code = 1
rule = "grid.li1"
box = [375, 335, 1465, 335]

[[case]]
name = "outline_one_step_wide"
width = 925
pins = [["A", 145, 1445, 315, 1615]]
code = 1
rule = "grid.outline"
box = [0, 0, 925, 5440]

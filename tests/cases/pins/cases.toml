# Slices for plaq-pins, in nm. tests/test_pins.py draws each case into a GDS on the frame of
# the rule table (prBoundary, VGND and VPWR rails with their pins), puts it into a copy of the
# built library and judges it between the library's row cells. With the table as committed,
# li1 column i lies at x = 230 + 460 i and li1 row j at y = 170 + 340 j.
#
# sites   slice width in sites (default 2)
# pins    [name, x0, y0, x1, y1], drawn on li1 and the li1 pin layer, labelled at the centre
# met1    met1 boxes that are no rail, [x0, y0, x1, y1]
# code    expected exit code
# points  the access points expected for pin A, [x, y]

# exactly the mcon square around (230, 1530), so one crossing and one access point
[[case]]
name = "one_point"
pins = [["A", 145, 1445, 315, 1615]]
code = 0
points = [[230, 1530]]

# design review row 5: the only crossing is at row 10 (y = 3570), inside the band
[[case]]
name = "row_ten"
pins = [["A", 145, 3485, 315, 3655]]
code = 1
points = []

# the same pin spread over rows 9 to 14 and two columns, all inside the band or cut by the stubs
[[case]]
name = "band_rows"
pins = [["A", 145, 3145, 775, 4975]]
code = 1
points = []

# a met1 ring 140 nm wide round the pad at (690, 1530): the narrow turn of the pad keeps exactly
# the met1 space to its inner edge, but no wire leaves the ring and the via1's met1 pad does not fit
[[case]]
name = "ring"
sites = 3
pins = [["A", 605, 1445, 775, 1615]]
met1 = [[295, 1105, 1085, 1245], [295, 1815, 1085, 1955], [295, 1245, 435, 1815], [945, 1245, 1085, 1815]]
code = 1
points = []
message = "no met1 path to a side edge and no via1"

# the same ring opened on the left, so a wire leaves it and runs round it to either edge
[[case]]
name = "ring_open"
sites = 3
pins = [["A", 605, 1445, 775, 1615]]
met1 = [[295, 1105, 1085, 1245], [295, 1815, 1085, 1955], [945, 1245, 1085, 1815]]
code = 0
points = [[690, 1530]]
ways = ["met1 left", "met1 right"]

# PC stubs of plaq_buf_x1, cut on a copy of the built slice, in nm. tests/test_pins.py takes the met1
# and its pin shape away above `top` or below `bottom` within the 260 nm stub column, or removes the PC
# pin and label. A via1 of 150 nm needs 55 nm of met1 beside it and 85 nm beyond its ends (via.4a and
# via.5a), so the pad onto pc3 (centre 4830) reaches 4990 and the pad onto pc0 (3450) starts at 3290.
#
# code     expected exit code
# message  part of the finding's message

[[case]]
name = "short_of_pc3"
top = 4985
code = 1
message = "track pc3 (phase 3)"

[[case]]
name = "meets_pc3"
top = 4990
code = 0

[[case]]
name = "above_pc0"
bottom = 3460
code = 1
message = "track pc0 (phase 0)"

[[case]]
name = "no_pc_pin"
remove = true
code = 1
message = "no met1 pin labelled PC"

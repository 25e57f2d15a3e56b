# Limit cases of plaq-wells, each drawn at test time by tests/test_wells.py.
# A tap of 410 x 410 nm at the origin holds a licon of 170 nm at `inset` nm inside its edges, under li1.
# The far side of the diffusion (420 x 420 nm) lies `gap` nm from the licon's right edge (or, with
# from = "tap", from the tap's right edge), level with the licon; with `diagonal` its far corner also
# lies as far above the licon's (or the tap's) top edge. The reach must hold every point of it.
# kind "ntap" is an N-tap and p-diffusion in one nwell (LU.3); kind "ptap" a P-tap and n-diffusion outside
# nwell (LU.2), with a small tied nwell aside so that the layer exists.
# `expect` lists the rules that plaq-wells and Magic's drc(full) must both report, and no other of
# nwell.4, LU.2 and LU.3.

[[case]]
name = "lu3_straight_14910"
kind = "ntap"
gap = 14910
expect = []

[[case]]
name = "lu3_straight_14920"
kind = "ntap"
gap = 14920
expect = ["LU.3"]

[[case]]
name = "lu3_diagonal_14910"
kind = "ntap"
gap = 14910
diagonal = true
expect = []

[[case]]
name = "lu3_diagonal_14920"
kind = "ntap"
gap = 14920
diagonal = true
expect = ["LU.3"]

[[case]]
name = "lu2_straight_14910"
kind = "ptap"
gap = 14910
expect = []

[[case]]
name = "lu2_straight_14920"
kind = "ptap"
gap = 14920
expect = ["LU.2"]

[[case]]
name = "lu2_diagonal_14910"
kind = "ptap"
gap = 14910
diagonal = true
expect = []

[[case]]
name = "lu2_diagonal_14920"
kind = "ptap"
gap = 14920
diagonal = true
expect = ["LU.2"]

# design review row 8: 14.95 um from the tap, whose licon sits 0.12 um inside it (15.07 um from the licon)
[[case]]
name = "review8_licon_inside_tap"
kind = "ntap"
gap = 14950
from = "tap"
inset = 120
expect = ["LU.3"]

# the same distance from the licon's edge with the licon at the tap's edge passes
[[case]]
name = "licon_at_tap_edge"
kind = "ntap"
gap = 14910
from = "tap"
inset = 0
expect = []

# p-diffusion within 4.71 um of the N-tap, but in another nwell 1.3 um away: the reach is clipped to the well
[[case]]
name = "other_well"
kind = "ntap"
gap = 4710
other_well = true
expect = ["nwell.4", "LU.3"]

# a tap with no licon ties nothing
[[case]]
name = "tap_without_licon"
kind = "ntap"
gap = 2000
licon = false
expect = ["nwell.4", "LU.3"]

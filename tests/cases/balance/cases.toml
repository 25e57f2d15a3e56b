# Cases of plaq-balance on a small slice drawn at test time by tests/test_balance.py: six sites wide, with
# nets Y and Y_N, each an li1 pad with an mcon and a met1 strap 140 nm wide and 2000 nm long. A strap at
# "low" runs from y = 300 to 2300 nm, clear of the band; at "band" it runs from y = 2950 to 4950 nm, under
# every band rail. `caps` is the extracted netlist written for the case (net, net, value), and `ports`
# its ports where they differ from the schematic's. `code` is the exit code, and `says` a text that the verdict must hold.

[[case]]
name = "row4_band_on_one_rail"
y = "band"
y_n = "low"
caps = [["Y", "VNB", "1.0f"], ["Y_N", "VNB", "1.0f"]]
code = 1
says = "Y is the larger"

[[case]]
name = "just_past"
caps = [["Y", "VNB", "1000a"], ["Y_N", "VNB", "979.9a"]]
code = 1
says = "differ by 2.010%"

[[case]]
name = "just_past_false_larger"
caps = [["Y", "VNB", "979.9a"], ["Y_N", "VNB", "1000a"]]
code = 1
says = "Y_N is the larger"

[[case]]
name = "at_the_limit"
caps = [["Y", "VNB", "1000a"], ["Y_N", "VNB", "980a"]]
code = 0

[[case]]
name = "just_inside"
caps = [["Y", "VNB", "1000a"], ["Y_N", "VNB", "980.1a"]]
code = 0

[[case]]
name = "just_inside_false_larger"
caps = [["Y", "VNB", "980.1a"], ["Y_N", "VNB", "1000a"]]
code = 0

# the coupling between the two nets of a pair counts on both sides
[[case]]
name = "coupling_within_the_pair"
caps = [["Y", "Y_N", "0.5f"], ["Y", "VNB", "0.5f"], ["Y_N", "VNB", "0.5f"]]
code = 0

[[case]]
name = "net_of_pair_missing"
ports = "Y VGND VPWR VPB VNB"
caps = [["Y", "VNB", "1.0f"]]
code = 2
says = "net Y_N of the pair Y/Y_N is missing"

# a port with no capacitor: a netlist written without parasitics
[[case]]
name = "net_of_pair_without_capacitor"
caps = [["Y", "VNB", "1.0f"]]
code = 2
says = "net Y_N of the pair Y/Y_N has no capacitor"

[[case]]
name = "garbled_value"
caps = [["Y", "VNB", "1.0q"], ["Y_N", "VNB", "1.0f"]]
code = 2
says = "cannot parse the value '1.0q'"

[[case]]
name = "garbled_line"
caps = [["Y", "VNB", "1.0f"], ["Y_N", "VNB", "1.0f extra"]]
code = 2
says = "cannot parse the capacitor line"

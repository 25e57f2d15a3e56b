# plaq_buf_x1 and plaq_and2_x1 as they were drawn before the routed block (design review row 28).
# tests/test_pins.py extracts plaq/ and rules/ of the commit with git archive, builds the cells
# with that commit's generators and judges them between the current library's row cells.
commit = "86682a2"
cells = ["plaq_buf_x1", "plaq_and2_x1"]

# pins whose every crossing is blocked, and the crossings named in the findings
[failing]
plaq_buf_x1 = ["A", "A_N", "Y", "Y_N"]
plaq_and2_x1 = ["A", "A_N", "Y", "Y_N"]

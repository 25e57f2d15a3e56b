# Cell areas

The areas of the library's slices are the figures CELL.area_um2 that `signoff run signoff/plaq.toml` printed on commit f985907 (the run in build/signoff/plaq). The kit's areas are the SIZE of each macro in sky130_fd_sc_hd.lef, read in place from $PDK_ROOT.

| cell | area (um²) | kit counterpart | kit area (um²) | ratio |
|---|---|---|---|---|
| plaq_buf_x1 | 15.014 | sky130_fd_sc_hd__buf_1 | 3.754 | 4.00 |
| plaq_and2_x1 | 22.522 | sky130_fd_sc_hd__and2_1 | 6.256 | 3.60 |
| plaq_or2_x1 | 22.522 | sky130_fd_sc_hd__or2_1 + sky130_fd_sc_hd__nor2_1 | 10.010 | 2.25 |
| plaq_xor2_x1 | 30.029 | sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__xnor2_1 | 17.517 | 1.71 |
| plaq_mux2_x1 | 30.029 | sky130_fd_sc_hd__mux2_1 + sky130_fd_sc_hd__mux2i_1 | 21.270 | 1.41 |
| plaq_buf_x2 | 15.014 | sky130_fd_sc_hd__buf_2 + sky130_fd_sc_hd__inv_2 | 8.758 | 1.71 |
| plaq_bitline_x2 | 15.014 | none in sky130_fd_sc_hd | | |
| plaq_rombit0 | 10.010 | none in sky130_fd_sc_hd | | |
| plaq_rombit1 | 10.010 | none in sky130_fd_sc_hd | | |
| plaq_tap | 5.005 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 | 4.00 |
| plaq_end | 5.005 | none in sky130_fd_sc_hd | | |

A slice is 16 tracks high against the kit's 8, and holds both rails of its function and the latch that stores them through the hold quarter, so it is compared with a single-rail gate that has no storage. The XOR2 slice gives both XOR and XNOR, so it stands beside the kit's two cells together. The OR2 slice gives OR2 and NOR2, and the MUX2 slice the multiplexer and its inverse, so each stands beside the kit's two cells together. Their areas are the figures that `signoff run signoff/plaq.toml` printed on the tree that added them. The ROM bit has no counterpart among the kit's standard cells.

plaq_buf_x2 draws the buffer's devices on strips twice as wide in the same six sites, so it has the area of plaq_buf_x1 and stands beside the kit's buf_2 and inv_2 together. Its area and that of plaq_end are the figures that `signoff run signoff/plaq.toml` printed on the tree that added them. The kit has no endcap among its standard cells. plaq_bitline_x2 keeps the six sites of plaq_buf_x2 without its tree, because in four sites the met1 straps of BL and BL_N leave no track column for an mcon pad, and its area is the figure that the same command printed on the tree that added it.

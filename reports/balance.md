# Balance

Made by `plaq-balance --report reports/balance.md` on commit 6d286be with uncommitted changes in the tree, from the layouts in build/gds, the netlists that `signoff extract` wrote to build/extracted and the schematics in cells.

Each net's capacitance is its wiring capacitance to every other net and to substrate (the extracted netlist) plus its coupling to the band rails (met2, 280 nm wide at y = 3450, 3910, 4370, 4830 nm), computed from its shapes under the band and the kit's coefficients in sky130A.tech. The imbalance is |C_true - C_false| / max(C_true, C_false), against the specification's limit of 2% (rules/plaq_slice.toml). Capacitances in aF.

| cell | pair | true: wiring | band | total | false: wiring | band | total | imbalance (%) | within the limit |
|---|---|---|---|---|---|---|---|---|---|
| plaq_buf_x1 | A/A_N | 274.17 | 0.00 | 274.17 | 274.17 | 0.00 | 274.17 | 0.000 | yes |
| plaq_buf_x1 | Y/Y_N | 1286.56 | 99.07 | 1385.63 | 1282.17 | 99.07 | 1381.24 | 0.317 | yes |
| plaq_and2_x1 | A/A_N | 361.10 | 0.00 | 361.10 | 360.02 | 0.00 | 360.02 | 0.299 | yes |
| plaq_and2_x1 | B/B_N | 301.27 | 0.00 | 301.27 | 299.70 | 0.00 | 299.70 | 0.521 | yes |
| plaq_and2_x1 | Y/Y_N | 1668.14 | 99.07 | 1767.21 | 1658.68 | 99.07 | 1757.75 | 0.535 | yes |
| plaq_or2_x1 | A/A_N | 360.02 | 0.00 | 360.02 | 361.10 | 0.00 | 361.10 | 0.299 | yes |
| plaq_or2_x1 | B/B_N | 299.70 | 0.00 | 299.70 | 301.27 | 0.00 | 301.27 | 0.521 | yes |
| plaq_or2_x1 | Y/Y_N | 1658.68 | 99.07 | 1757.75 | 1668.14 | 99.07 | 1767.21 | 0.535 | yes |
| plaq_xor2_x1 | A/A_N | 427.61 | 0.00 | 427.61 | 429.69 | 0.00 | 429.69 | 0.484 | yes |
| plaq_xor2_x1 | B/B_N | 1168.66 | 0.00 | 1168.66 | 1167.24 | 0.00 | 1167.24 | 0.122 | yes |
| plaq_xor2_x1 | Y/Y_N | 1667.82 | 99.07 | 1766.89 | 1670.28 | 99.07 | 1769.35 | 0.139 | yes |
| plaq_xor2_x1 | p/q | 399.98 | 0.00 | 399.98 | 399.78 | 0.00 | 399.78 | 0.050 | yes |
| plaq_mux2_x1 | A0/A0_N | 581.90 | 0.00 | 581.90 | 582.48 | 0.00 | 582.48 | 0.100 | yes |
| plaq_mux2_x1 | A1/A1_N | 582.47 | 0.00 | 582.47 | 581.90 | 0.00 | 581.90 | 0.098 | yes |
| plaq_mux2_x1 | S/S_N | 293.35 | 0.00 | 293.35 | 293.35 | 0.00 | 293.35 | 0.000 | yes |
| plaq_mux2_x1 | Y/Y_N | 1825.82 | 99.07 | 1924.89 | 1834.08 | 99.07 | 1933.15 | 0.427 | yes |
| plaq_mux2_x1 | p/q | 386.65 | 0.00 | 386.65 | 386.65 | 0.00 | 386.65 | 0.000 | yes |
| plaq_buf_x2 | A/A_N | 258.57 | 0.00 | 258.57 | 258.58 | 0.00 | 258.58 | 0.004 | yes |
| plaq_buf_x2 | Y/Y_N | 1314.66 | 179.01 | 1493.67 | 1310.40 | 179.01 | 1489.41 | 0.285 | yes |
| plaq_bitline_x2 | BL/BL_N | 1253.64 | 179.01 | 1432.65 | 1260.87 | 179.01 | 1439.88 | 0.502 | yes |
| plaq_rombit0 | BL/BL_N | 82.92 | 0.00 | 82.92 | 82.92 | 0.00 | 82.92 | 0.000 | yes |
| plaq_rombit1 | BL/BL_N | 82.92 | 0.00 | 82.92 | 82.92 | 0.00 | 82.92 | 0.000 | yes |

Cells with no true and false pair: plaq_tap, plaq_fill_1, plaq_fill_2, plaq_end.

## Band coupling against Magic

`python -m plaq.qa.balance_magic --cells plaq_buf_x1 plaq_and2_x1 plaq_or2_x1 plaq_xor2_x1 plaq_mux2_x1 plaq_buf_x2 plaq_bitline_x2`: the tiler draws each slice in a row under its band, the strap via is taken out so that each rail is a net of its own, and Magic (the kit's startup file) flattens and extracts it with every coupling capacitance. Its coupling of each net of a pair to the four rails stands beside the band coupling of plaq-balance, in aF.

| cell | net | plaq-balance | Magic | ratio |
|---|---|---|---|---|
| plaq_buf_x1 | A | 0.00 | 2.09 | - |
| plaq_buf_x1 | A_N | 0.00 | 2.09 | - |
| plaq_buf_x1 | Y | 99.07 | 61.70 | 1.61 |
| plaq_buf_x1 | Y_N | 99.07 | 77.83 | 1.27 |
| plaq_and2_x1 | A | 0.00 | 2.53 | - |
| plaq_and2_x1 | A_N | 0.00 | 2.53 | - |
| plaq_and2_x1 | B | 0.00 | 2.02 | - |
| plaq_and2_x1 | B_N | 0.00 | 2.02 | - |
| plaq_and2_x1 | Y | 99.07 | 72.78 | 1.36 |
| plaq_and2_x1 | Y_N | 99.07 | 87.83 | 1.13 |
| plaq_or2_x1 | A | 0.00 | 2.53 | - |
| plaq_or2_x1 | A_N | 0.00 | 2.53 | - |
| plaq_or2_x1 | B | 0.00 | 2.02 | - |
| plaq_or2_x1 | B_N | 0.00 | 2.02 | - |
| plaq_or2_x1 | Y | 99.07 | 87.83 | 1.13 |
| plaq_or2_x1 | Y_N | 99.07 | 72.78 | 1.36 |
| plaq_xor2_x1 | A | 0.00 | 4.37 | - |
| plaq_xor2_x1 | A_N | 0.00 | 4.92 | - |
| plaq_xor2_x1 | B | 0.00 | 12.24 | - |
| plaq_xor2_x1 | B_N | 0.00 | 5.19 | - |
| plaq_xor2_x1 | Y | 99.07 | 76.58 | 1.29 |
| plaq_xor2_x1 | Y_N | 99.07 | 90.92 | 1.09 |
| plaq_mux2_x1 | A0 | 0.00 | 3.66 | - |
| plaq_mux2_x1 | A0_N | 0.00 | 8.00 | - |
| plaq_mux2_x1 | A1 | 0.00 | 8.00 | - |
| plaq_mux2_x1 | A1_N | 0.00 | 3.66 | - |
| plaq_mux2_x1 | S | 0.00 | 3.14 | - |
| plaq_mux2_x1 | S_N | 0.00 | 3.14 | - |
| plaq_mux2_x1 | Y | 99.07 | 76.58 | 1.29 |
| plaq_mux2_x1 | Y_N | 99.07 | 82.05 | 1.21 |
| plaq_buf_x2 | A | 0.00 | 2.23 | - |
| plaq_buf_x2 | A_N | 0.00 | 2.23 | - |
| plaq_buf_x2 | Y | 179.01 | 79.46 | 2.25 |
| plaq_buf_x2 | Y_N | 179.01 | 94.86 | 1.89 |
| plaq_bitline_x2 | BL | 179.01 | 79.34 | 2.26 |
| plaq_bitline_x2 | BL_N | 179.01 | 94.74 | 1.89 |

The same pairs with Magic's coupling to the rails in place of the model's, added to the wiring of the extracted netlist, in aF:

| cell | pair | true | false | imbalance (%) |
|---|---|---|---|---|
| plaq_buf_x1 | A/A_N | 276.26 | 276.26 | 0.000 |
| plaq_buf_x1 | Y/Y_N | 1348.26 | 1360.00 | 0.863 |
| plaq_and2_x1 | A/A_N | 363.63 | 362.55 | 0.297 |
| plaq_and2_x1 | B/B_N | 303.29 | 301.72 | 0.518 |
| plaq_and2_x1 | Y/Y_N | 1740.92 | 1746.51 | 0.320 |
| plaq_or2_x1 | A/A_N | 362.55 | 363.63 | 0.297 |
| plaq_or2_x1 | B/B_N | 301.72 | 303.29 | 0.518 |
| plaq_or2_x1 | Y/Y_N | 1746.51 | 1740.92 | 0.320 |
| plaq_xor2_x1 | A/A_N | 431.98 | 434.61 | 0.605 |
| plaq_xor2_x1 | B/B_N | 1180.90 | 1172.43 | 0.717 |
| plaq_xor2_x1 | Y/Y_N | 1744.40 | 1761.20 | 0.954 |
| plaq_mux2_x1 | A0/A0_N | 585.56 | 590.48 | 0.833 |
| plaq_mux2_x1 | A1/A1_N | 590.47 | 585.56 | 0.832 |
| plaq_mux2_x1 | S/S_N | 296.49 | 296.49 | 0.000 |
| plaq_mux2_x1 | Y/Y_N | 1902.40 | 1916.13 | 0.717 |
| plaq_buf_x2 | A/A_N | 260.80 | 260.81 | 0.004 |
| plaq_buf_x2 | Y/Y_N | 1394.12 | 1405.26 | 0.793 |
| plaq_bitline_x2 | BL/BL_N | 1332.98 | 1355.61 | 1.669 |

# Specification rows

Made by `python -m plaq.spec_report` from build/signoff/plaq/spec/table.md, which `signoff run signoff/plaq.toml` wrote on commit 6d286be with uncommitted changes in the tree. Each row holds at tt, ss and ff on the netlists of `signoff extract`, and and2_errors_mismatch in each of 30 mismatch samples at tt.

| name | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| buf_errors | hold midpoints at which a rail disagrees with its datum | at most 0 | 0 |  | tt | 0 | 0 | met |
| buf_high | lowest high rail at the middle of hold | at least 0.95 | 0.99991 | of vdd | ss | 0.99991 | 0.99995 | met |
| buf_low | highest low rail at the middle of hold | at most 0.05 | -3.9146e-05 | of vdd | ff | -9.8949e-05 | -3.9146e-05 | met |
| buf_residual | highest old high rail when PC next starts to rise | at most 0.5 | 0.37629 | of vdd | tt | 0.37208 | 0.37629 | met |
| buf_energy | mean energy from PC a cycle over every transition | at most 1.64 | 4.1136 | fJ | ff | 3.5572 | 4.1136 | missed (stretch) |
| and2_errors | hold midpoints at which a rail disagrees with its datum | at most 0 | 0 |  | tt | 0 | 0 | met |
| and2_high | lowest high rail at the middle of hold | at least 0.95 | 0.99976 | of vdd | ss | 0.99976 | 0.99985 | met |
| and2_low | highest low rail at the middle of hold | at most 0.05 | -4.7062e-05 | of vdd | ff | -0.00012189 | -4.7062e-05 | met |
| and2_residual | highest old high rail when PC next starts to rise | at most 0.5 | 0.41572 | of vdd | tt | 0.40697 | 0.41572 | met |
| and2_energy | mean energy from PC a cycle over every transition | at most 1.42 | 4.1137 | fJ | ff | 3.6597 | 4.1137 | missed (stretch) |
| or2_errors | hold midpoints at which a rail disagrees with its datum | at most 0 | 0 |  | tt | 0 | 0 | met |
| or2_high | lowest high rail at the middle of hold | at least 0.95 | 0.99976 | of vdd | ss | 0.99976 | 0.99985 | met |
| or2_low | highest low rail at the middle of hold | at most 0.05 | -4.7062e-05 | of vdd | ff | -0.00012189 | -4.7062e-05 | met |
| or2_residual | highest old high rail when PC next starts to rise | at most 0.5 | 0.41595 | of vdd | tt | 0.40701 | 0.41595 | met |
| or2_energy | mean energy from PC a cycle over every transition | no limit | 4.012 | fJ | tt | 3.659 | 4.1137 | measured (stretch) |
| xor2_errors | hold midpoints at which a rail disagrees with its datum | at most 0 | 0 |  | tt | 0 | 0 | met |
| xor2_high | lowest high rail at the middle of hold | at least 0.95 | 0.99943 | of vdd | ss | 0.99943 | 0.99965 | met |
| xor2_low | highest low rail at the middle of hold | at most 0.05 | -0.00010934 | of vdd | ff | -0.00026045 | -0.00010934 | met |
| xor2_residual | highest old high rail when PC next starts to rise | at most 0.5 | 0.42703 | of vdd | ss | 0.41195 | 0.42703 | met |
| xor2_energy | mean energy from PC a cycle over every transition | at most 2.29 | 5.7891 | fJ | ff | 4.7797 | 5.7891 | missed (stretch) |
| mux2_errors | hold midpoints at which a rail disagrees with its datum | at most 0 | 0 |  | tt | 0 | 0 | met |
| mux2_high | lowest high rail at the middle of hold | at least 0.95 | 0.99943 | of vdd | ss | 0.99943 | 0.99966 | met |
| mux2_low | highest low rail at the middle of hold | at most 0.05 | -0.00011058 | of vdd | ff | -0.00026407 | -0.00011058 | met |
| mux2_residual | highest old high rail when PC next starts to rise | at most 0.5 | 0.42669 | of vdd | ss | 0.41189 | 0.42669 | met |
| mux2_energy | mean energy from PC a cycle over every transition | no limit | 5.479 | fJ | tt | 4.8637 | 5.7217 | measured (stretch) |
| buf2_errors | hold midpoints at which a rail disagrees with its datum | at most 0 | 0 |  | tt | 0 | 0 | met |
| buf2_high | lowest high rail at the middle of hold | at least 0.95 | 0.99996 | of vdd | ss | 0.99996 | 0.99998 | met |
| buf2_low | highest low rail at the middle of hold | at most 0.05 | -3.3167e-05 | of vdd | ff | -7.8306e-05 | -3.3167e-05 | met |
| buf2_residual | highest old high rail when PC next starts to rise | at most 0.5 | 0.36965 | of vdd | ff | 0.3407 | 0.36965 | met |
| buf2_energy | mean energy from PC a cycle over every transition | no limit | 4.6409 | fJ | tt | 3.9381 | 5.1597 | measured (stretch) |
| bitline_errors | hold midpoints at which a rail disagrees with its datum | at most 0 | 0 |  | tt | 0 | 0 | met |
| bitline_high | lowest high rail at the middle of hold | at least 0.95 | 1 | of vdd | ff | 1 | 1 | met |
| bitline_low | highest low rail at the middle of hold | at most 0.05 | -1.82e-05 | of vdd | ff | -3.978e-05 | -1.82e-05 | met |
| bitline_residual | highest old high rail when PC next starts to rise | at most 0.5 | 0.39392 | of vdd | tt | 0.38866 | 0.39392 | met |
| bitline_energy | mean energy from PC a cycle over every transition | no limit | 49.883 | fJ | tt | 43.461 | 53.475 | measured (stretch) |
| and2_errors_mismatch | hold midpoints at which a rail disagrees with its datum, in every mismatch sample | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met |
| rom_errors | bits of the 16 words read back unlike the programmed table | at most 0 |  |  |  |  |  | not measured |
| rom_energy_ned | (max - min) / max of the energy a read from the four phases, over every word after every word | at most 0.01 |  |  |  |  |  | not measured (stretch) |
| charge_and2_ned | (max - min) / max of the energy a cycle over every input transition | at most 0.01 |  |  |  |  |  | not measured (stretch) |
| charge_and2_nsd | standard deviation over mean of the energy a cycle | at most 0.002 |  |  |  |  |  | not measured (stretch) |
| charge_and2_pearson_hd | Pearson correlation of the charge a cycle with the Hamming distance of the inputs | at least -0.05, at most 0.05 |  |  |  |  |  | not measured (stretch) |
| charge_xor2_ned | (max - min) / max of the energy a cycle over every input transition | at most 0.01 |  |  |  |  |  | not measured (stretch) |
| charge_xor2_nsd | standard deviation over mean of the energy a cycle | at most 0.002 |  |  |  |  |  | not measured (stretch) |
| charge_xor2_pearson_hd | Pearson correlation of the charge a cycle with the Hamming distance of the inputs | at least -0.05, at most 0.05 |  |  |  |  |  | not measured (stretch) |

## Stretch rows missed

Missed: buf_energy (4.1136 fJ at ff), and2_energy (4.1137 fJ at ff), xor2_energy (5.7891 fJ at ff). The energy rows are stretch rows and gate nothing. The mean is taken over every transition, so half of the cycles are toggles, in which the tree discharges the old high rail from its residual to VGND during wait and PC must lift the other rail from 0 V. A repeat costs a fraction of that (reports/residual.md gives 6.68 fJ a toggle and 1.23 fJ a repeat for the buffer at tt). The limits lie below what the plain 2N-2N2P gate can reach while it leaks the Hamming distance of its outputs, and the variant that clears both rails in wait is a later family.

## Open rows

- rom_errors: not built yet: the ROM slice and its bench benches/rom_read.sp are not built; signoff reports that the deck is missing.

Rows marked not measured (stretch) belong to benches that are not written yet and gate nothing.

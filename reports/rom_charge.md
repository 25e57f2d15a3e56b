# Charge of plaq_rom16 over every address pair

plaq_rom16 was read at tt over all 256 successive address pairs of the de Bruijn order of plaq.views.rom.every_pair, through its extracted netlist (build/extracted/plaq_rom16.spice) with the sources, loads and judged points of benches/rom_read.sp (3 fF on every D rail, T = 40 ns). The order was split into 4 runs of 64, 64, 64, 64 pairs, each with one settling read of the address before its first pair and the walk's next address behind its last, and each run was one ngspice process on one thread.

Made by `python -m plaq.rom_bench --study --report reports/rom_charge.md` on commit 8a94881 with uncommitted changes in the tree, in 453 s of wall time on 4 CPUs. The figures describe the plain 2N-2N2P slice and none of them is a pass mark.

A read's period starts as pc1 starts to rise for its address and lasts one period, so it holds the predecoder, decoder, wordline and bitline evaluations of that read and the address register's evaluation of the next address. Charge and energy are drawn from the four PC sources together, net of what they recover in the same period. The output Hamming distance is taken between the S-box words of the previous and the present address, and repetition is 1 when the address equals the one before.

## Figures

| figure | value |
|---|---|
| reads | 256 |
| bits read wrong | 0 |
| mean energy a read (fJ) | 420.62 |
| energy NED, (max - min) / max | 0.7514 |
| energy NSD, std / mean | 0.2125 |
| mean charge a read (fC) | 261.60 |
| charge NED | 0.9590 |
| charge NSD | 0.3180 |
| Pearson's r, charge and output Hamming distance | 0.6998 |
| Pearson's r, charge and address repetition | -0.6776 |

Each r is computed with numpy.corrcoef and with the written formula, r = sum((x - mean x)(y - mean y)) / sqrt(sum((x - mean x)^2) sum((y - mean y)^2)), and the run stops if the two differ by more than 1e-9.

## Charge by output Hamming distance

A repeated address gives distance 0 and only a repeated address does, because the S-box is a permutation.

| distance | reads | mean charge (fC) |
|---|---|---|
| 0 | 16 | 43.24 |
| 1 | 64 | 244.62 |
| 2 | 96 | 258.89 |
| 3 | 64 | 306.17 |
| 4 | 16 | 385.95 |

## Against the hand figures

A least-squares fit of the charge to the output Hamming distance and to repetition gives 39.69 fC a bit and -148.24 fC for a repeated address. The architecture's figure of 14 to 18 fC a bit for each bitline pair is not met within a factor of 2 (7 to 36 fC). The fit takes the charge of the whole slice, so any part of the address register's and predecoders' charge that follows the output distance through the S-box is counted in the slope.

A changed address draws 436.18 fJ a read and a repeated one 187.30 fJ, 248.87 fJ apart. The hand figure of the wordline stage alone is 30.6 against 19.7 fJ, 10.9 fJ apart. The measured difference also holds the bitline pairs, whose outputs change with every changed address, so it is given for reference and is not the compared point.

## Runs

| run | pairs | ngspice (s) | folder |
|---|---|---|---|
| 0 | 64 | 439 | build/rom_bench/study_20261221_185939/rom_pairs_0_tt_pf6qcqf0 |
| 1 | 64 | 443 | build/rom_bench/study_20261221_185939/rom_pairs_1_tt_vsxvw_g1 |
| 2 | 64 | 450 | build/rom_bench/study_20261221_185939/rom_pairs_2_tt_mt6qwnkf |
| 3 | 64 | 453 | build/rom_bench/study_20261221_185939/rom_pairs_3_tt_x0zftic0 |

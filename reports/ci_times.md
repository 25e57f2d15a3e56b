# CI step times

Wall times printed by `bash .ci/run` on fresh clones with an empty HOME, on this machine (8 cores). The 8-core column is the run of commit c1a85a8. The 2-core column is the run of commit 81bfb61 (the same build with tests that fail rather than skip) under `taskset -c 0,1`, which holds every process of the run to two of the eight cores. It is not a run on a 2-core machine, so memory bandwidth and caches are those of the larger host, and OpenROAD still starts one thread a core of the host. For the first eight minutes of its characterisation another characterisation ran on the other six cores, so its characterisation time is an upper bound.

| step | plan budget, 8 cores (min) | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| install (apt, virtual environment and pinned packages) | 3 | 27 | 30 |
| build layouts and LEF | 2 | 1 | 1 |
| extract and characterise (`signoff extract`, `python -m plaq.charz`) | 15 | 414 | 1796 |
| routed block (`make block`) | 6 | 11 | 29 |
| pytest | 6 with the QA commands, proofs and defect set | 53 | 54 |
| QA commands and the arrays' DRC (`make qa`) | | 15 | 16 |
| stand-in, chain bench and phase timing (`make proofs`) | | 76 | 228 |
| charge study | 4 | not built | not built |
| `signoff run signoff/plaq.toml` | 15 with the spec benches and the ROM slice | 30 | 57 |
| whole run | 51 (60 less 15%) | 627 | 2212 |

The budget column is the plan's current one, whose shares add up to 51 minutes.

The characterisation takes 6.9 minutes on 8 cores, past its share of 6 minutes, and about 30 minutes under two cores; it stands in signoff/pending. The whole run stays inside the 60 minutes with more than 15% to spare in both columns. The defect set and the charge study are not built, so their columns are still open.

The run of commit 4062e02 on 8 cores, which adds plaq-wells and plaq-balance to `make qa` and their tests to pytest, printed 3 s for apt, 23 s for install, 2 s for the layouts, 1 s for extraction, 6 s for the routed block, 435 s to characterise, 86 s of pytest, 19 s for the QA commands, 53 s for the proofs and 28 s for signoff, 656 s in all.

## Spec check

The spec check runs the four-phase benches of plaq_buf_x1, plaq_and2_x1 and plaq_xor2_x1 at tt, ss and ff and the AND2's bench in 30 mismatch samples at tt, 40 ngspice runs in all. Medians of three whole-process runs each, on commit 57a47ca with the library built, the 2-core column pinned to cores 0 and 1:

| command | 8 cores (s) | 2 cores (s) |
|---|---|---|
| `signoff run signoff/plaq.toml --only spec` | 12.1 | 44.3 |
| `signoff sim signoff/plaq.toml phase_and2 --corner tt --samples 30` (the mismatch row, with its nominal run) | 11.6 | 40.1 |

The spec check adds well under a minute to the signoff step on either machine, so that step stays inside its 15-minute share. The benches of or2, mux2, buf2, the bitline stage and the ROM slice are not written yet, and each adds its own runs when it comes.

## Rebuilds after a change

`make` redoes only the stages whose inputs changed in content (README, Commands). Medians of whole-process runs of `make library` after touching one file, on a copy of the tree with the library built, on 8 cores while up to three other characterisations shared them (load average 8 to 25), so the longer figures are high:

| change | command | runs | median (s) | least to most (s) |
|---|---|---|---|---|
| a Verilog writer | `sh -c 'touch plaq/views/verilog.py && make library'` | 5 | 6.5 | 5.9 to 6.5 |
| a generator whose extraction stays the same | `sh -c 'touch plaq/cells/buf_x1.py && make library'` | 5 | 4.2 | 4.0 to 4.4 |
| a QA command | `sh -c 'touch plaq/qa/pins.py && make library'` | 5 | 0.03 | |
| one cell's extraction (the length of the XOR2's B_N poly loop, 1550 and 1500 nm in turn) | `make library` after the edit | 4 | 564 | 379 to 631 |

The last case characterises plaq_xor2_x1 alone and merges it into build/charz (2224 s in jobs against 4530 s for the whole core in the same conditions), and after a change and its reversal the merged CORNER.json, Liberty and Verilog files were byte-identical to those of a whole run. A change to the characteriser, the buffer or a shared input characterises the whole core, as before.

## Characterisation by job kind

`python -m plaq.charz` over the whole core (plaq_buf_x1, plaq_and2_x1, plaq_xor2_x1 and both ROM bits at tt, ss and ff), before and after every needed side state was screened in one deck a cell and job kind. The 8-core runs were made one after the other on a quiet machine, the earlier code (commit a15a9f3, one deck a corner holding every cell, one previous datum a datum) from a worktree of that commit and the new code (commit 41f5713) from the tree; both wrote their tables to other folders, and the new run's CORNER.json files are byte-identical to those committed. Job seconds are the sum over the sessions of the time in each job, apart from loading decks.

| job kind | before, 8 cores (s in jobs) | after, 8 cores (s in jobs) |
|---|---|---|
| setup_rise | 1554 | 1719 |
| setup_fall | 125 | 12 |
| hold_fall | 1559 | 1118 |
| enable | 2327 | 586 |
| enable_fall | 388 | 76 |
| pc_charge, capacitances and residual | 72 | 25 |
| all jobs | 6025 | 3535 |
| model loads | 139 (14 loads) | 1294 (131 loads) |
| wall time | 818 | 615 |

After the change the jobs of each cell took 161 s (plaq_buf_x1), 1037 s (plaq_and2_x1), 2290 s (plaq_xor2_x1) and 23 and 24 s (the ROM bits). The machine ran the earlier code in 818 s where the CI run of commit 4062e02 took 435 s, so this session's machine is about 1.9 times slower than that of the earlier runs, and the plan's share is judged on these figures.

Pinned to two cores (`taskset -c 0,1`, two sessions) the new code took 2397 s of wall time, 3610 s in jobs (setup_rise 1782, hold_fall 1132, enable 591, enable_fall 71, the rest 34) and 119 model loads (1174 s), while CI's run of commit e261081 shared the other six cores; its tables too are byte-identical to those committed. The earlier code was not run on two cores on this machine; the earlier CI run of commit 81bfb61 took 1796 s under two cores on the faster machine. CI's own run of commit e261081, on six cores beside the 2-core run, characterised in 953 s.

The four cells still to come, estimated from the per-cell figures: plaq_or2_x1 is the AND2 network under other names, about 1040 s. plaq_buf_x2 and plaq_bitline_x2 are latches of the buffer's size with at most two side states, about 200 s each. plaq_mux2_x1 has three pairs, so 32 side states against the XOR2's 8 and about 64 needed constraint lanes of each kind against 16, about 2.5 to 4 times the XOR2, 5700 to 9200 s. With about 100 more model loads (8 to 10 s each) the whole core would take about 13000 to 16500 s of session time, 27 to 34 minutes on 8 cores of this machine, against the plan's 15. The share does not hold on this machine. The largest parts are the constraint searches and the model loads, which now cost a third of the job time, because each table deck is loaded once for a handful of short jobs.

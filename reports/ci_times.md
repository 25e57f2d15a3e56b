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

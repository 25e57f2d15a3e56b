# CI step times

Wall times printed by `bash .ci/run` on fresh clones with an empty HOME, on this machine (8 cores). The 8-core column is the run of commit c1a85a8. The 2-core column is the run of commit 81bfb61 (the same build with tests that fail rather than skip) under `taskset -c 0,1`, which holds every process of the run to two of the eight cores. It is not a run on a 2-core machine, so memory bandwidth and caches are those of the larger host, and OpenROAD still starts one thread a core of the host. For the first eight minutes of its characterisation another characterisation ran on the other six cores, so its characterisation time is an upper bound.

| step | plan budget, 8 cores (min) | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| install (apt, virtual environment and pinned packages) | 3 | 27 | 30 |
| build layouts and LEF | 2 | 1 | 1 |
| extract and characterise (`signoff extract`, `python -m plaq.charz`) | 6 | 414 | 1796 |
| routed block (`make block`) | 6 | 11 | 29 |
| pytest | 4 with the defect set | 53 | 54 |
| QA commands and the arrays' DRC (`make qa`) | | 15 | 16 |
| stand-in, chain bench and phase timing (`make proofs`) | | 76 | 228 |
| charge study | 4 | not built | not built |
| `signoff run signoff/plaq.toml` | 25 | 30 | 57 |
| whole run | 60 | 627 | 2212 |

The characterisation takes 6.9 minutes on 8 cores, past its share of 6 minutes, and about 30 minutes under two cores; it stands in signoff/pending. The whole run stays inside the 60 minutes with more than 15% to spare in both columns. The defect set and the charge study are not built, so their columns are still open.

The run of commit 4062e02 on 8 cores, which adds plaq-wells and plaq-balance to `make qa` and their tests to pytest, printed 3 s for apt, 23 s for install, 2 s for the layouts, 1 s for extraction, 6 s for the routed block, 435 s to characterise, 86 s of pytest, 19 s for the QA commands, 53 s for the proofs and 28 s for signoff, 656 s in all.

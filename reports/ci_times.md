# CI step times

Wall times printed by `bash .ci/run` on a fresh clone of commit 8beb234 with an empty HOME, on this machine (8 cores). The 2-core column is the same run under `taskset -c 0,1`, which holds every process of the run to two of the eight cores. It is not a run on a 2-core machine, so memory bandwidth and caches are those of the larger host.

| step | plan budget, 8 cores (min) | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| install (apt, virtual environment and pinned packages) | 3 | 31 | 26 |
| build layouts and LEF | 2 | 1 | 1 |
| extract (`signoff extract`) | 6 with characterisation | 2 | 3 |
| routed block | 6 | not built | not built |
| pytest | 4 with the defect set | 9 | 12 |
| charge study | 4 | not built | not built |
| `signoff run signoff/plaq.toml` | 25 | 7 | 14 |
| whole run | 60 | 50 | 57 |

Characterisation, the routed block, the defect set and the charge study are not built, so their columns are still open and stand in signoff/pending. The signoff run covers drc, abutment, lvs, pex, lef, original and rebuilt on six slices, while logic, liberty, arcs and routed stop at once for want of their views.

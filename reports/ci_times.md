# CI step times

Wall times printed by `bash .ci/run` on fresh clones of commit 61a91e0 with an empty HOME, on this machine (8 cores). The 2-core column is the same run under `taskset -c 0,1`, which holds every process of the run to two of the eight cores. It is not a run on a 2-core machine, so memory bandwidth and caches are those of the larger host, and OpenROAD still starts one thread a core of the host.

| step | plan budget, 8 cores (min) | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| install (apt, virtual environment and pinned packages) | 3 | 27 | 27 |
| build layouts and LEF | 2 | 2 | 1 |
| extract (`signoff extract`) | 6 with characterisation | 1 | 3 |
| routed block (`make block`) | 6 | 10 | 23 |
| pytest | 4 with the defect set | 14 | 15 |
| charge study | 4 | not built | not built |
| `signoff run signoff/plaq.toml` | 25 | 10 | 15 |
| whole run | 60 | 63 | 85 |

Characterisation, the defect set and the charge study are not built, so their columns are still open and stand in signoff/pending. The signoff run covers drc, abutment, lvs, pex, lef, original, rebuilt and routed on eight cells and the block, while logic, liberty and arcs stop at once for want of their views. pytest holds five runs of the block flow on patched copies, which stop before routing or after one routing iteration.

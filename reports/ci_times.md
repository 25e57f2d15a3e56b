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

## Characterisation on two cores

`python -m plaq.charz` over the present core (plaq_buf_x1, plaq_and2_x1, plaq_xor2_x1 and both ROM bits at tt, ss and ff), run by the code of three commits: c2aa5cf (one screening point, whole-corner model sections), 394a922 (both corner points of every constraint table screened, the other states run once at each published value, holds no earlier than the PC's 90% point, and the narrow FET include) and 22b56a6 (seeded searches from a short preamble of the previous datum). The 8-core runs were made one at a time on this machine with nothing else heavy running. The 2-core runs were pinned with taskset: c2aa5cf to cores 6 and 7 and 394a922 to cores 4 and 5 at the same time, and 22b56a6 to cores 0 and 1 alone. Job seconds are summed over the sessions and leave out deck loads. Each run of a commit wrote the same CORNER.json files on 8 and 2 cores.

| figure | c2aa5cf, 8 cores | c2aa5cf, 2 cores | 394a922, 8 cores | 394a922, 2 cores | 22b56a6, 8 cores | 22b56a6, 2 cores |
|---|---|---|---|---|---|---|
| wall time (s) | 268 | 902 | 179 | 652 | 151 | 457 |
| seconds in jobs | 1485 | 1313 | 1315 | 1267 | 1081 | 865 |
| deck loads (count, s) | 130, 620 | 119, 491 | 246, 56 | 178, 36 | 340, 80 | 291, 49 |
| setup_rise | 747 | 624 | 636 | 641 | 486 | 328 |
| setup_fall | 6 | 5 | 6 | 7 | 5 | 4 |
| hold_fall | 444 | 400 | 370 | 348 | 244 | 165 |
| enable | 250 | 248 | 261 | 235 | 302 | 323 |
| enable_fall | 30 | 28 | 32 | 28 | 33 | 34 |
| pc_charge, capacitances and residual | 9 | 8 | 10 | 8 | 10 | 10 |
| plaq_buf_x1 | 69 | 66 | 64 | 62 | 55 | 55 |
| plaq_and2_x1 | 442 | 389 | 419 | 410 | 343 | 287 |
| plaq_xor2_x1 | 954 | 840 | 810 | 778 | 661 | 496 |
| plaq_rombit0 and plaq_rombit1 | 20 | 18 | 21 | 18 | 22 | 27 |

At 22b56a6 the job seconds split by role as screening searches 189 and 161 s (8 and 2 cores), seeded searches 535 and 329 s, single runs at the published value 11 and 7 s, enable and enable_fall runs 335 and 358 s, and the rest 11 and 10 s. The constraint searches are now 57% of the 2-core job time and the enable runs 41%. 337 of the 1288 seeded searches widened their first window. A job takes longer with eight sessions on the machine than with two, so the 8-core job seconds run above the 2-core ones. An earlier run of 05bc12c, whose seeds took no slope from the row, took 118 s on 8 cores with 845 s in jobs, and its 2-core run, made beside the QA work on cores 0 to 3, took 485 s.

Under `taskset -c 0,1` the present core takes 457 s (7.6 minutes), past the 6.5 minutes that would leave room for the rest of the library in the 22-minute share. The tables are those committed at 2fa88a7, and `python -m plaq.charz.compare` finds every delay and transition within 1% or 1 ps and every constraint within 5% or 2 ps of those of 394a922.

The projection for the whole library counts each new cell's lanes (its side states and the needed side states of its three constraint kinds) against a present cell of the same kind, at the 2-core job seconds of 22b56a6:

| cell | lanes | like | projected job seconds, 2 cores |
|---|---|---|---|
| plaq_buf_x1, plaq_and2_x1, plaq_xor2_x1, ROM bits | 8, 34, 48 | measured | 865 |
| plaq_or2_x1 | 34 | plaq_and2_x1, the same network | 287 |
| plaq_buf_x2 | 8 | plaq_buf_x1 | 55 |
| plaq_bitline_x2 | 8 | plaq_buf_x1 | 55 |
| plaq_mux2_x1 | about 216 (32 side states, 64, 56 and 64 constraint lanes) | plaq_xor2_x1 at 10.3 s a lane | 2230 |
| whole library | | | about 3490, and about 120 in deck loads |

That is about 1800 s of wall time on two cores, 30 minutes against the 22-minute share, so the share does not hold and plan:budget:charz keeps the figure. The present cells are about 25% of the projected work. plaq_mux2_x1 alone is almost two thirds of it, through its 32 side states.

## With plaq_or2_x1 and plaq_mux2_x1

The seven logic slices and ROM bits took 498 s on 8 cores (3594 s in jobs, 495 deck loads in 118 s), run by the tree that added the two cells, in which the sweep of a constraint table takes the first of the side states that tie at a screening point and leaves the rest to the single runs at the published value. By cell the jobs took plaq_buf_x1 48 s, plaq_and2_x1 235 s, plaq_or2_x1 225 s, plaq_xor2_x1 386 s, plaq_mux2_x1 2682 s and the ROM bits 19 s, and by role screening searches 1617 s, seeded searches 302 s, single runs at the published value and the searches behind them 1076 s and enable runs 556 s. The same run with every tied state swept took 4428 s in jobs for plaq_mux2_x1 alone (996 s of wall time for it and the buffer), 2792 s of them in seeded searches. No figure of the other cells moved past 1% or 1 ps (5% or 2 ps for constraints) between the two rules.

The stand-in now takes 477 s on 8 cores, because its setup and hold decks hold every high rail of every side state of plaq_mux2_x1, about 2100 s of ngspice time in all.

`bash .ci/run` on fresh clones with an empty HOME and CI=true measured the whole library:

| run | cores | total | characterise | pytest | QA | proofs | signoff |
|---|---|---|---|---|---|---|---|
| 235c9b3, `taskset -c 0,1` | 2 | 65 min 34 s | 2069 s | 275 s | 38 s | 1377 s | 109 s |
| 9a3b48b (the same tree with a record renamed), `taskset -c 2-7` beside it | 6 | 27 min 23 s | 712 s | 179 s | 46 s | 602 s | 51 s |

Both passed, with 682 tests passed and 3 expected failures and SIGNOFF OPEN. On two cores the run takes longer than the 60 minutes that CI may take, so a 2-core machine cannot land it as it stands (plan:budget:ci in signoff/pending). The characterisation of plaq_mux2_x1 and the stand-in's decks of its side states are most of the excess. The stand-in simulates the setup and hold of every high rail, including those that the datum does not need, and the single runs at the published value search a failing side state on the screening deck, which holds a lane for every needed side state.

## Whole run under two cores

`bash .ci/run` on a fresh clone of d871d3f with an empty HOME and CI=true, pinned with `taskset -c 0,1` (it printed "cpus: 2 of 8 on this host"), took 13 minutes 35 seconds. Its steps printed apt 2 s, install 23 s, layouts 1 s, extraction 2 s, routed block 4 s, characterisation 436 s, models 3 s, datasheets 2 s, pytest 176 s (659 passed, 2 expected failures), QA commands 19 s, proofs 87 s and signoff 59 s (SIGNOFF OPEN). Another clone of the same commit ran at the same time pinned to cores 2 to 7 ("cpus: 6 of 8") and took 10 minutes, with characterisation then pytest sharing those cores with other work. The 2-core run is inside the 25 minutes that the present core may take.

## Proofs step

`make proofs` (the stand-in, the chain bench and phase timing), timed as one shell command after the library was built. The 2-core runs were pinned to cores 6 and 7, each beside one characterisation on two other cores.

| commit | 8 cores (s) | 2 cores (s) | stand-in, chain bench (s, 2 cores) |
|---|---|---|---|
| c2aa5cf | 61 | 204 | 182, 19 |
| 394a922 (the stand-in and chain bench on the narrow include, pools from the CPU affinity), on 8 cores again at 2fa88a7 | 76 | 111 | 102, 6 |

The 8-core figures are single runs on a machine whose speed drifts by tens of percent from run to run, and the stand-in's longest deck sets them. Under two cores the proofs step now stays inside its 2-minute mark.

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

## Screening decks of eight lanes

A deck holds a lane for each side state, and ngspice evaluates every device of a deck at every time step, so a large deck makes each lane pay for the time steps of all the others. One check of plaq_mux2_x1 at PC 10 ns and data 5 ns took 7.6 s on its 64-lane screening deck with all lanes driven and 7.1 s with only 8 driven, against 0.4 s on a deck of 8 lanes (0.5 s a lane for 1 to 8 lanes, 0.08 s for 16, 0.09 s for 32 and 0.11 s for 64). Each constraint's screening deck now holds eight lanes, and its jobs run the needed side states in batches of eight, and the stand-in splits each part into decks of one cell and at most eight lanes, with setup and hold only on the rails that the datum needs.

| run | cores | wall | seconds in jobs | note |
|---|---|---|---|---|
| `python -m plaq.charz`, seven cells, commit a800bea | 8 | 498 s | 3594 | the screening deck of every needed side state |
| the same, commit 1d3526b | 8 | 211 s | 1558 | no other load on the host |
| the same, commit 1d3526b, `taskset -c 0,1` | 2 | 1102 s | 2106 | other work on cores 2 to 7 |
| `python -m plaq.standin`, commit a800bea | 8 | 477 s | | one deck a part and corner |
| the same, commit 1d3526b | 8 | 52 s | | |

`python -m plaq.charz.compare` found no entry of the seven cells outside 1% or 1 ps (5% or 2 ps for constraints) between a800bea and 1d3526b, and the 8-core and 2-core runs of 1d3526b wrote the same tables. The stand-in gave the same 296 figures within 1% or 2 ps.

`bash .ci/run` on a fresh clone of 6d286be (with plaq_buf_x2 and plaq_end) with an empty HOME and CI=true, pinned with `taskset -c 0,1` ("cpus: 2 of 8 on this host") while other work ran on cores 2 to 7, passed in 2548 s (42.5 minutes): apt 5 s, install 42 s, layouts 2 s, extraction 5 s, block 25 s, characterisation 1600 s, models 4 s, datasheets 3 s, pytest 327 s (720 passed, 3 expected failures), QA 62 s, proofs 337 s and signoff 135 s (SIGNOFF OPEN). The whole run is inside the 51 minutes that leave 15% of the hour, but the characterisation is past its 22-minute share and pytest, the QA commands and the proofs (12.1 minutes) past their 10.

`bash .ci/run` on a fresh clone of 486df5b (with plaq_bitline_x2), pinned with `taskset -c 0,1` while lighter work ran on cores 2 to 7, passed in 2257 s (37.6 minutes): apt 4 s, install 40 s, layouts 2 s, extraction 6 s, block 17 s, characterisation of the nine cells 1346 s, models 5 s, datasheets 2 s, pytest 381 s (776 passed, 5 expected failures), QA 59 s, proofs 279 s and signoff 115 s (SIGNOFF OPEN).

`bash .ci/run` on a fresh clone of 8a94881 (with plaq_rom16 and signoff logic over each of its words once), pinned with `taskset -c 0,1` while four ngspice runs and signoff simulations of other work ran on cores 4 to 7, passed in 3496 s (58.3 minutes): install 36 s, layouts 4 s, extraction 6 s, block 14 s, characterisation 1632 s, pytest 508 s (799 passed, 5 expected failures), QA 89 s, proofs 368 s and signoff 827 s (SIGNOFF OPEN). That is inside the hour but past the 51 minutes that leave 15% of it, so signoff logic on the slice was replaced by benches/rom_read.sp, which reads the same words.

## Every side state at every point of the enable tables

`python -m plaq.charz` with every side state at every point of the enable tables, the preamble on the enable runs and their steps following the PC ramp (commit 2a45999) took 369.8 s on 8 cores with nothing else heavy running, 2803 s in jobs: setup_rise 870, setup_fall 37, hold_fall 542, enable 641, enable_fall 679, the rest 34. The same code with the whole first cycle, a fiftieth of the ramp in both runs and no preamble had taken 455.7 s and 3484 s in jobs (enable 1101, enable_fall 996); the code before the change, 1994 s in jobs (enable 652, enable_fall 87).

`bash .ci/run` on a fresh clone of 859cfa9 with an empty HOME and CI=true, pinned with `taskset -c 0,1` ("cpus: 2 of 8 on this host") with nothing else heavy on the host, passed in 2350 s (39.2 minutes): apt 2 s, install 26 s, layouts 2 s, extraction 5 s, block 9 s, characterisation 1364 s (2606 s in jobs, 604 deck loads in 111 s), models 3 s, datasheets 2 s, pytest 268 s (857 passed, 5 expected failures), QA 64 s, proofs 281 s and signoff 323 s (SIGNOFF OPEN). That run's proofs step did not hold the re-simulation of the enable tables. `python -m plaq.charz.recheck` on the same build, alone under `taskset -c 0,1`, took 417 s of wall time (427 s for the whole process) and 827 s in jobs, so the proofs step with it takes about 12 minutes and the whole run about 46.

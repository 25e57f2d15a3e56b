# Energy and levels of the four-phase benches

Made by `python -m plaq.phase --report reports/phase_energy.md` on commit 6d286be with uncommitted changes in the tree, with ngspice in batch mode on one thread and the netlists of `signoff extract` in build/extracted. Each slice runs its own bench at the corner's supply and temperature, as signoff spec runs it.

energy_fj is the mean energy that PC gives a cycle over every judged cycle, energy_toggle_fj the mean over the cycles whose output differs from that of the cycle before, and energy_repeat_fj the mean over those that repeat it, all in fJ. high_min, low_max and residual_max are shares of the supply.

## plaq_buf_x1

benches/phase_buf.sp, 2 toggles and 2 repeats among the judged cycles.

| corner | supply (V) | temperature (C) | errors | high_min | low_max | residual_max | energy_fj | energy_toggle_fj | energy_repeat_fj | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0 | 0.99993 | -0.00006 | 0.37629 | 3.959 | 6.684 | 1.234 | build/benches/phase_buf_tt_n8bwa1tl |
| ss | 1.60 | 100 | 0 | 0.99991 | -0.00010 | 0.37271 | 3.557 | 5.889 | 1.225 | build/benches/phase_buf_ss_5lno3oyj |
| ff | 1.95 | -40 | 0 | 0.99994 | -0.00004 | 0.37208 | 4.114 | 7.036 | 1.191 | build/benches/phase_buf_ff_9n730f9k |

## plaq_and2_x1

benches/phase_and2.sp, 6 toggles and 10 repeats among the judged cycles.

| corner | supply (V) | temperature (C) | errors | high_min | low_max | residual_max | energy_fj | energy_toggle_fj | energy_repeat_fj | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0 | 0.99982 | -0.00007 | 0.41572 | 4.012 | 7.720 | 1.788 | build/benches/phase_and2_tt_mt6y9fz8 |
| ss | 1.60 | 100 | 0 | 0.99976 | -0.00012 | 0.41234 | 3.660 | 6.913 | 1.707 | build/benches/phase_and2_ss_75zepr9n |
| ff | 1.95 | -40 | 0 | 0.99985 | -0.00005 | 0.40697 | 4.114 | 7.983 | 1.792 | build/benches/phase_and2_ff_skwfxc5o |

## plaq_or2_x1

benches/phase_or2.sp, 6 toggles and 10 repeats among the judged cycles.

| corner | supply (V) | temperature (C) | errors | high_min | low_max | residual_max | energy_fj | energy_toggle_fj | energy_repeat_fj | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0 | 0.99982 | -0.00007 | 0.41595 | 4.012 | 7.719 | 1.787 | build/benches/phase_or2_tt_1wzv17rp |
| ss | 1.60 | 100 | 0 | 0.99976 | -0.00012 | 0.41303 | 3.659 | 6.913 | 1.707 | build/benches/phase_or2_ss_t6u889g4 |
| ff | 1.95 | -40 | 0 | 0.99985 | -0.00005 | 0.40701 | 4.114 | 7.983 | 1.792 | build/benches/phase_or2_ff_r2eua4cj |

## plaq_xor2_x1

benches/phase_xor2.sp, 8 toggles and 8 repeats among the judged cycles.

| corner | supply (V) | temperature (C) | errors | high_min | low_max | residual_max | energy_fj | energy_toggle_fj | energy_repeat_fj | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0 | 0.99957 | -0.00016 | 0.42495 | 5.456 | 8.127 | 2.784 | build/benches/phase_xor2_tt_dqknvb26 |
| ss | 1.60 | 100 | 0 | 0.99943 | -0.00026 | 0.42703 | 4.780 | 7.102 | 2.457 | build/benches/phase_xor2_ss_vvx2m86z |
| ff | 1.95 | -40 | 0 | 0.99965 | -0.00011 | 0.41195 | 5.789 | 8.566 | 3.012 | build/benches/phase_xor2_ff_xdimj4kj |

## plaq_mux2_x1

benches/phase_mux2.sp, 32 toggles and 32 repeats among the judged cycles.

| corner | supply (V) | temperature (C) | errors | high_min | low_max | residual_max | energy_fj | energy_toggle_fj | energy_repeat_fj | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0 | 0.99958 | -0.00016 | 0.42483 | 5.479 | 8.414 | 2.544 | build/benches/phase_mux2_tt_o00tws0p |
| ss | 1.60 | 100 | 0 | 0.99943 | -0.00026 | 0.42669 | 4.864 | 7.426 | 2.301 | build/benches/phase_mux2_ss_60teefet |
| ff | 1.95 | -40 | 0 | 0.99966 | -0.00011 | 0.41189 | 5.722 | 8.761 | 2.682 | build/benches/phase_mux2_ff_2oap6xnz |

## plaq_buf_x2

benches/phase_buf2.sp, 2 toggles and 2 repeats among the judged cycles.

| corner | supply (V) | temperature (C) | errors | high_min | low_max | residual_max | energy_fj | energy_toggle_fj | energy_repeat_fj | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0 | 0.99997 | -0.00005 | 0.36087 | 4.641 | 7.798 | 1.484 | build/benches/phase_buf2_tt_d4yxwar4 |
| ss | 1.60 | 100 | 0 | 0.99996 | -0.00008 | 0.34070 | 3.938 | 6.454 | 1.422 | build/benches/phase_buf2_ss_vh6a5h7r |
| ff | 1.95 | -40 | 0 | 0.99998 | -0.00003 | 0.36965 | 5.160 | 8.755 | 1.564 | build/benches/phase_buf2_ff_i678hvx9 |

## plaq_bitline_x2

benches/phase_bitline.sp, 10 toggles and 6 repeats among the judged cycles.
The stage reads bit 0 of the PRESENT S-box from a column of 16 bit cells on a shielded met3 bitline pair, which is its only load. Its levels are judged at its own pins.

| corner | supply (V) | temperature (C) | errors | high_min | low_max | residual_max | energy_fj | energy_toggle_fj | energy_repeat_fj | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0 | 1.00000 | -0.00003 | 0.39392 | 49.883 | 74.730 | 8.471 | build/benches/phase_bitline_tt_exzk50w_ |
| ss | 1.60 | 100 | 0 | 1.00000 | -0.00004 | 0.38866 | 43.461 | 64.511 | 8.377 | build/benches/phase_bitline_ss_4x2pzv0d |
| ff | 1.95 | -40 | 0 | 1.00000 | -0.00002 | 0.39167 | 53.475 | 80.415 | 8.575 | build/benches/phase_bitline_ff_gw7ryrte |

# Energy and levels of the four-phase benches

Made by `python -m plaq.phase --report reports/phase_energy.md` on commit 395a61c with uncommitted changes in the tree, with ngspice in batch mode on one thread and the netlists of `signoff extract` in build/extracted. Each slice runs its own bench at the corner's supply and temperature, as signoff spec runs it.

energy_fj is the mean energy that PC gives a cycle over every judged cycle, energy_toggle_fj the mean over the cycles whose output differs from that of the cycle before, and energy_repeat_fj the mean over those that repeat it, all in fJ. high_min, low_max and residual_max are shares of the supply.

## plaq_buf_x1

benches/phase_buf.sp, 2 toggles and 2 repeats among the judged cycles.

| corner | supply (V) | temperature (C) | errors | high_min | low_max | residual_max | energy_fj | energy_toggle_fj | energy_repeat_fj | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0 | 0.99993 | -0.00006 | 0.37629 | 3.959 | 6.684 | 1.234 | build/benches/phase_buf_tt_e430eu5t |
| ss | 1.60 | 100 | 0 | 0.99991 | -0.00010 | 0.37271 | 3.557 | 5.889 | 1.225 | build/benches/phase_buf_ss_ojuprwqx |
| ff | 1.95 | -40 | 0 | 0.99994 | -0.00004 | 0.37208 | 4.114 | 7.036 | 1.191 | build/benches/phase_buf_ff_ws7qvq5t |

## plaq_and2_x1

benches/phase_and2.sp, 6 toggles and 10 repeats among the judged cycles.

| corner | supply (V) | temperature (C) | errors | high_min | low_max | residual_max | energy_fj | energy_toggle_fj | energy_repeat_fj | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0 | 0.99982 | -0.00007 | 0.41572 | 4.012 | 7.720 | 1.788 | build/benches/phase_and2_tt_5v9tpfae |
| ss | 1.60 | 100 | 0 | 0.99976 | -0.00012 | 0.41234 | 3.660 | 6.913 | 1.707 | build/benches/phase_and2_ss_ii6_wxdk |
| ff | 1.95 | -40 | 0 | 0.99985 | -0.00005 | 0.40697 | 4.114 | 7.983 | 1.792 | build/benches/phase_and2_ff_1vc2tbgn |

## plaq_xor2_x1

benches/phase_xor2.sp, 8 toggles and 8 repeats among the judged cycles.

| corner | supply (V) | temperature (C) | errors | high_min | low_max | residual_max | energy_fj | energy_toggle_fj | energy_repeat_fj | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0 | 0.99957 | -0.00016 | 0.42495 | 5.456 | 8.127 | 2.784 | build/benches/phase_xor2_tt_macenbt4 |
| ss | 1.60 | 100 | 0 | 0.99943 | -0.00026 | 0.42703 | 4.780 | 7.102 | 2.457 | build/benches/phase_xor2_ss_qty1jg5p |
| ff | 1.95 | -40 | 0 | 0.99965 | -0.00011 | 0.41195 | 5.789 | 8.566 | 3.012 | build/benches/phase_xor2_ff__rh_ne1r |

# Second simulation of the tt models

Made by `python -m plaq.views.check` on commit 40557ec with uncommitted changes in the tree. The second simulation is benches/models_check.sp on the extracted plaq_buf_x1 (run build/benches/models_check_tt_jo6ux8bo), a deck apart from the characteriser's. The energy is that of a toggle in the residual bench (benches/residual.sp, run build/benches/residual_tt__qp0hcot), the mean of a 0 to 1 and a 1 to 0 cycle at 3 fF with a 10 ns PC ramp. The delay, the capacitance and the energy are read from lib/plaq_tt.lib, and the setup from the characterisation (build/charz/tt.json), because the Liberty file publishes the larger of the measured setup and zero.

| figure | models | second simulation | within tolerance |
|---|---|---|---|
| Z to 1 delay, PC to Y, 2 ns and 10 fF (ns) | 0.9751 | 0.9687 | yes |
| capacitance of Y (fF) | 3.006 | 2.635 | yes |
| measured setup of A rising, 2 ns and 0.1 ns at 30 fF (ns) | -5.059 | -5.114 | yes |
| energy of a toggle from PC, 6 ns and 3 fF (fJ) | 6.627 | 6.678 | yes |

The delay runs from the recovered opposite state with the datum early. The capacitance of Y is the charge of a 0.1 V step on Y with PC low and every device on Y off. The setup is the least lead of A's 50% point before the PC midpoint that still holds the datum at mid-hold.

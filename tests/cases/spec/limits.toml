kind = "cells"

[[spec]]
name = "buf_errors"
figure = "phase_buf.errors"
max = 0

[[spec]]
name = "buf_energy"
figure = "phase_buf.energy_fj"
max = 1.64
stretch = true

[[spec]]
name = "or2_errors"
figure = "phase_or2.errors"
max = 0

* plaq_buf_x1 second simulation of one delay, one setup and one output capacitance of the tt Liberty

.param vdd=1.80 tc=25
* PC transition 2 ns (20-80), data transition 0.1 ns, delay at 10 fF and setup at 30 fF
.param ramp=3.333n dfull=0.1667n
.temp {tc}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/plaq_buf_x1.spice

Vpwr vpwr 0 {vdd}

* power clock: cycle 1 latches datum 0, cycle 2 rises at 50 ns and holds for a 10 ns quarter
Vpc pc 0 PWL(0 0 10n 0 {10n+ramp} {vdd} 30n {vdd} {30n+ramp} 0 50n 0 {50n+ramp} {vdd} {60n+ramp} {vdd} {60n+2*ramp} 0)

* cycle 1 datum on A_N, returning to 00 while PC is high
Van a_n 0 PWL(0 0 2n 0 {2n+dfull} {vdd} 25n {vdd} {25n+dfull} 0)

* cycle 2 datum on A: its 50% point lies lead ns before the PC midpoint, and it returns to 00 after mid-hold
Vlead lead 0 8
Ba a 0 V = {vdd} * max(0, min(1, (time - (50n + {ramp} / 2 - v(lead) * 1n)) / {dfull} + 0.5)) * (1 - u(time - 68n))

X1 a a_n pc y y_n 0 vpwr vpwr 0 plaq_buf_x1
Cy y 0 10f
Cyn y_n 0 10f

* output capacitance: PC low, both rails of the datum at 0, Y_N held at 0 V, Y stepped by 0.1 V,
* so every device on Y stays off and the charge is C times the step
X2 0 0 0 y2 0 0 vpwr vpwr 0 plaq_buf_x1
Vy2 y2 0 PWL(0 0 5n 0 6n 0.1)

.control
set results = ( delay_rise setup_a cap_y )

* results and bisection bounds live in the const plot, which destroy all keeps
let delay_rise = 0
let cap_y = 0
let setup_a = 0
let judge = 50n + 3.333n + 5n
let early = 8
let late = -18
let middle = 0

* Z to 1 from the recovered opposite state, datum early
alter vlead dc = 8
tran 5p 80n 0 20p
meas tran clock when v(pc)=0.9 rise=2
meas tran output when v(y)=0.9 rise=1
let delay_rise = output - clock
meas tran drawn integ i(vy2) from=4n to=12n
let cap_y = -drawn / 0.1
destroy all

* setup of A at the largest load: the least lead that still holds the datum at mid-hold,
* with a window from 8 ns before the PC midpoint to past mid-hold
alter cy = 30f
alter cyn = 30f
repeat 12
  let middle = (early + late) / 2
  alter vlead dc = $&middle
  tran 5p 62n 0 20p
  meas tran high find v(y) at=$&judge
  meas tran low find v(y_n) at=$&judge
  if (high > 1.62) & (low < 0.18)
    let early = middle
  else
    let late = middle
  end
  destroy all
end
let setup_a = early * 1n

print $results > results.txt
print $results
.endc

.end

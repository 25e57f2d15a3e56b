* plaq_buf_x1 residual of the old high rail and charge per power-clock cycle

.param vdd=1.80 tc=25 cload=3f
.temp {tc}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/plaq_buf_x1.spice

* supplies and wells
Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}

* power clocks, 40 ns period in quarters of wait, evaluate, hold and recover
* the previous phase leads this one by a quarter
Vpc pc 0 PULSE(0 {vdd} 10n 10n 10n 10n 40n)
Vprev prev 0 PULSE(0 {vdd} 0 10n 10n 10n 40n)

* data of cycles 0 to 9: 0 1 1 0 0 1 0 1 1 0
* each bit changes while the previous phase is low
Vbit bit 0 PWL(0 0 34.9n 0 35.1n 1 114.9n 1 115.1n 0 194.9n 0 195.1n 1
+ 234.9n 1 235.1n 0 274.9n 0 275.1n 1 354.9n 1 355.1n 0)

* dual-rail inputs that follow the previous phase and return fully to 00
Ba a 0 V = v(prev) * v(bit)
Ban a_n 0 V = v(prev) * (1 - v(bit))

X1 a a_n pc y y_n 0 vpwr vpb 0 plaq_buf_x1
Cy y 0 {cload}
Cyn y_n 0 {cload}

.control
tran 10p 400n 0 50p
let supply = v(vpwr)[0]
let power = -v(pc) * i(vpc)
let drawn = -i(vpc)

* logic: each rail at the middle of hold against its datum
let bits = vector(10)
compose bits values 0 1 1 0 0 1 0 1 1 0
let logic_errors = 0
let cycle = 0
repeat 10
  let at = cycle * 40n + 25n
  meas tran yh find v(y) at=$&at
  meas tran ynh find v(y_n) at=$&at
  let high = bits[cycle] * yh + (1 - bits[cycle]) * ynh
  let low = bits[cycle] * ynh + (1 - bits[cycle]) * yh
  if high < 0.9 * supply
    let logic_errors = logic_errors + 1
  end
  if low > 0.1 * supply
    let logic_errors = logic_errors + 1
  end
  let cycle = cycle + 1
end

* residual in the middle of the next wait, where the next datum repeats
meas tran residual_y find v(y) at=325n
meas tran residual_y_n find v(y_n) at=165n

* whole cycles: toggles 5 (0 to 1) and 6 (1 to 0), repeats 8 (1) and 4 (0)
meas tran energy_toggle_1 integ power from=200n to=240n
meas tran energy_toggle_0 integ power from=240n to=280n
meas tran energy_repeat_1 integ power from=320n to=360n
meas tran energy_repeat_0 integ power from=160n to=200n
meas tran net_toggle_1 integ drawn from=200n to=240n
meas tran net_toggle_0 integ drawn from=240n to=280n
meas tran net_repeat_1 integ drawn from=320n to=360n
meas tran net_repeat_0 integ drawn from=160n to=200n

* charge leaving the clock while it rises and holds
meas tran delivered_toggle_1 integ drawn from=210n to=230n
meas tran delivered_toggle_0 integ drawn from=250n to=270n
meas tran delivered_repeat_1 integ drawn from=330n to=350n
meas tran delivered_repeat_0 integ drawn from=170n to=190n

let energy_toggle = (energy_toggle_1 + energy_toggle_0) / 2
let energy_repeat = (energy_repeat_1 + energy_repeat_0) / 2
let charge_toggle = (net_toggle_1 + net_toggle_0) / 2
let charge_repeat = (net_repeat_1 + net_repeat_0) / 2
let delivered_toggle = (delivered_toggle_1 + delivered_toggle_0) / 2
let delivered_repeat = (delivered_repeat_1 + delivered_repeat_0) / 2

set results = ( logic_errors residual_y residual_y_n energy_toggle energy_repeat charge_toggle charge_repeat delivered_toggle delivered_repeat )
print $results > results.txt
print $results
.endc

.end

* plaq_buf_x2 on one phase of the four-phase clock
* written by python -m plaq.phase from the description of plaq_buf_x2 in plaq/cells

.param vdd=1.80 cload=3f
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/plaq_buf_x2.spice

Vpwr vpwr 0 {vdd}

* this phase and the one before it, T = 40 ns in quarters of wait, evaluate, hold and recover
Vpc pc 0 PULSE(0 {vdd} 10n 10n 10n 10n 40n)
Vprev prev 0 PULSE(0 {vdd} 0 10n 10n 10n 40n)

* data A by cycle, of which cycle 0 settles: 0 0 1 1 0
Vbit_a bit_a 0 PWL(0 0
+ 34.9n 0 35.1n 0
+ 74.9n 0 75.1n 1
+ 114.9n 1 115.1n 1
+ 154.9n 1 155.1n 0)

* dual-rail inputs follow the previous phase and return to 00
Ba a 0 V = v(prev) * v(bit_a)
Ba_n a_n 0 V = v(prev) * (1 - v(bit_a))

X1 a a_n pc y y_n 0 vpwr vpwr 0 plaq_buf_x2
Cy y 0 {cload}
Cyn y_n 0 {cload}

.control
tran 10p 200n 0 50p

* a run that stopped early or lost a waveform exits 1
let reached = 0
let reached = time[length(time) - 1]
if reached < 199.99n
  echo "phase_buf2: the transient stopped at $&reached s"
  quit 1
end
linearize v(pc) i(vpc) v(vpwr) v(y) v(y_n)
let points = 0
let points = length(v(y)) + 0 * length(v(y_n)) + 0 * length(v(pc)) + 0 * length(i(vpc))
if points < 20001
  echo "phase_buf2: $&points linearised points, 20001 expected"
  quit 1
end

let supply = v(vpwr)[0]
let power = -v(pc) * i(vpc)
let drawn = integ(power)

* true output of each cycle's datum
compose expected values 0 0 1 1 0

let errors = 0
let high_min = 2
let low_max = -1
let residual_max = -1
let energy_sum = 0
let toggle_sum = 0
let repeat_sum = 0
let counted = 0
let high = 0
let low = 0
let old = 0
let step = 0
let cycle = 1
repeat 4
  unlet high low old step
  let middle = (cycle * 40 + 25) * 100
  let rising = (cycle * 40 + 11) * 100
  let true_rail = v(y)[middle] / supply
  let false_rail = v(y_n)[middle] / supply
  let high = expected[cycle] * true_rail + (1 - expected[cycle]) * false_rail
  let low = expected[cycle] * false_rail + (1 - expected[cycle]) * true_rail
  if high < 0.5
    let errors = errors + 1
  end
  if low > 0.5
    let errors = errors + 1
  end
  if high < high_min
    let high_min = high
  end
  if low > low_max
    let low_max = low
  end

  * the rail that the previous datum left high, as this PC starts to rise
  let before = expected[cycle - 1]
  let old = (before * v(y)[rising] + (1 - before) * v(y_n)[rising]) / supply
  if old > residual_max
    let residual_max = old
  end

  let step = drawn[(cycle + 1) * 4000] - drawn[cycle * 4000]
  let energy_sum = energy_sum + step
  * a toggle gives the other output than the cycle before
  let changed = abs(expected[cycle] - before)
  let toggle_sum = toggle_sum + changed * step
  let repeat_sum = repeat_sum + (1 - changed) * step

  * a cycle counts only when every figure of it was computed
  let counted = counted + 1 + 0 * (high + low + old + step)
  let cycle = cycle + 1
end
let energy_fj = energy_sum / 4 * 1e15
let energy_toggle_fj = toggle_sum / 2 * 1e15
let energy_repeat_fj = repeat_sum / 2 * 1e15

* figures
if counted < 4
  echo "phase_buf2: $&counted of 4 cycles were judged"
  quit 1
end
set figures = ( errors high_min low_max residual_max energy_fj energy_toggle_fj energy_repeat_fj )
print $figures
print $figures > results.txt
.endc

.end

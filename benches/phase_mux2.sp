* plaq_mux2_x1 on one phase of the four-phase clock
* written by python -m plaq.phase from the description of plaq_mux2_x1 in plaq/cells

.param vdd=1.80 cload=3f
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/plaq_mux2_x1.spice

Vpwr vpwr 0 {vdd}

* this phase and the one before it, T = 40 ns in quarters of wait, evaluate, hold and recover
Vpc pc 0 PULSE(0 {vdd} 10n 10n 10n 10n 40n)
Vprev prev 0 PULSE(0 {vdd} 0 10n 10n 10n 40n)

* data A0 A1 S by cycle, of which cycle 0 settles: 000 000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 001 010 001 011 001 100 001 101 001 110 001 111 010 010 011 010 100 010 101 010 110 010 111 011 011 100 011 101 011 110 011 111 100 100 101 100 110 100 111 101 101 110 101 111 110 110 111 111 000
Vbit_a0 bit_a0 0 PWL(0 0
+ 34.9n 0 35.1n 0
+ 74.9n 0 75.1n 0
+ 114.9n 0 115.1n 0
+ 154.9n 0 155.1n 0
+ 194.9n 0 195.1n 0
+ 234.9n 0 235.1n 0
+ 274.9n 0 275.1n 0
+ 314.9n 0 315.1n 1
+ 354.9n 1 355.1n 0
+ 394.9n 0 395.1n 1
+ 434.9n 1 435.1n 0
+ 474.9n 0 475.1n 1
+ 514.9n 1 515.1n 0
+ 554.9n 0 555.1n 1
+ 594.9n 1 595.1n 0
+ 634.9n 0 635.1n 0
+ 674.9n 0 675.1n 0
+ 714.9n 0 715.1n 0
+ 754.9n 0 755.1n 0
+ 794.9n 0 795.1n 0
+ 834.9n 0 835.1n 1
+ 874.9n 1 875.1n 0
+ 914.9n 0 915.1n 1
+ 954.9n 1 955.1n 0
+ 994.9n 0 995.1n 1
+ 1034.9n 1 1035.1n 0
+ 1074.9n 0 1075.1n 1
+ 1114.9n 1 1115.1n 0
+ 1154.9n 0 1155.1n 0
+ 1194.9n 0 1195.1n 0
+ 1234.9n 0 1235.1n 0
+ 1274.9n 0 1275.1n 1
+ 1314.9n 1 1315.1n 0
+ 1354.9n 0 1355.1n 1
+ 1394.9n 1 1395.1n 0
+ 1434.9n 0 1435.1n 1
+ 1474.9n 1 1475.1n 0
+ 1514.9n 0 1515.1n 1
+ 1554.9n 1 1555.1n 0
+ 1594.9n 0 1595.1n 0
+ 1634.9n 0 1635.1n 1
+ 1674.9n 1 1675.1n 0
+ 1714.9n 0 1715.1n 1
+ 1754.9n 1 1755.1n 0
+ 1794.9n 0 1795.1n 1
+ 1834.9n 1 1835.1n 0
+ 1874.9n 0 1875.1n 1
+ 1914.9n 1 1915.1n 1
+ 1954.9n 1 1955.1n 1
+ 1994.9n 1 1995.1n 1
+ 2034.9n 1 2035.1n 1
+ 2074.9n 1 2075.1n 1
+ 2114.9n 1 2115.1n 1
+ 2154.9n 1 2155.1n 1
+ 2194.9n 1 2195.1n 1
+ 2234.9n 1 2235.1n 1
+ 2274.9n 1 2275.1n 1
+ 2314.9n 1 2315.1n 1
+ 2354.9n 1 2355.1n 1
+ 2394.9n 1 2395.1n 1
+ 2434.9n 1 2435.1n 1
+ 2474.9n 1 2475.1n 1
+ 2514.9n 1 2515.1n 1
+ 2554.9n 1 2555.1n 0)
Vbit_a1 bit_a1 0 PWL(0 0
+ 34.9n 0 35.1n 0
+ 74.9n 0 75.1n 0
+ 114.9n 0 115.1n 0
+ 154.9n 0 155.1n 1
+ 194.9n 1 195.1n 0
+ 234.9n 0 235.1n 1
+ 274.9n 1 275.1n 0
+ 314.9n 0 315.1n 0
+ 354.9n 0 355.1n 0
+ 394.9n 0 395.1n 0
+ 434.9n 0 435.1n 0
+ 474.9n 0 475.1n 1
+ 514.9n 1 515.1n 0
+ 554.9n 0 555.1n 1
+ 594.9n 1 595.1n 0
+ 634.9n 0 635.1n 0
+ 674.9n 0 675.1n 1
+ 714.9n 1 715.1n 0
+ 754.9n 0 755.1n 1
+ 794.9n 1 795.1n 0
+ 834.9n 0 835.1n 0
+ 874.9n 0 875.1n 0
+ 914.9n 0 915.1n 0
+ 954.9n 0 955.1n 0
+ 994.9n 0 995.1n 1
+ 1034.9n 1 1035.1n 0
+ 1074.9n 0 1075.1n 1
+ 1114.9n 1 1115.1n 1
+ 1154.9n 1 1155.1n 1
+ 1194.9n 1 1195.1n 1
+ 1234.9n 1 1235.1n 1
+ 1274.9n 1 1275.1n 0
+ 1314.9n 0 1315.1n 1
+ 1354.9n 1 1355.1n 0
+ 1394.9n 0 1395.1n 1
+ 1434.9n 1 1435.1n 1
+ 1474.9n 1 1475.1n 1
+ 1514.9n 1 1515.1n 1
+ 1554.9n 1 1555.1n 1
+ 1594.9n 1 1595.1n 1
+ 1634.9n 1 1635.1n 0
+ 1674.9n 0 1675.1n 1
+ 1714.9n 1 1715.1n 0
+ 1754.9n 0 1755.1n 1
+ 1794.9n 1 1795.1n 1
+ 1834.9n 1 1835.1n 1
+ 1874.9n 1 1875.1n 1
+ 1914.9n 1 1915.1n 0
+ 1954.9n 0 1955.1n 0
+ 1994.9n 0 1995.1n 0
+ 2034.9n 0 2035.1n 0
+ 2074.9n 0 2075.1n 1
+ 2114.9n 1 2115.1n 0
+ 2154.9n 0 2155.1n 1
+ 2194.9n 1 2195.1n 0
+ 2234.9n 0 2235.1n 0
+ 2274.9n 0 2275.1n 1
+ 2314.9n 1 2315.1n 0
+ 2354.9n 0 2355.1n 1
+ 2394.9n 1 2395.1n 1
+ 2434.9n 1 2435.1n 1
+ 2474.9n 1 2475.1n 1
+ 2514.9n 1 2515.1n 1
+ 2554.9n 1 2555.1n 0)
Vbit_s bit_s 0 PWL(0 0
+ 34.9n 0 35.1n 0
+ 74.9n 0 75.1n 1
+ 114.9n 1 115.1n 0
+ 154.9n 0 155.1n 0
+ 194.9n 0 195.1n 0
+ 234.9n 0 235.1n 1
+ 274.9n 1 275.1n 0
+ 314.9n 0 315.1n 0
+ 354.9n 0 355.1n 0
+ 394.9n 0 395.1n 1
+ 434.9n 1 435.1n 0
+ 474.9n 0 475.1n 0
+ 514.9n 0 515.1n 0
+ 554.9n 0 555.1n 1
+ 594.9n 1 595.1n 1
+ 634.9n 1 635.1n 1
+ 674.9n 1 675.1n 0
+ 714.9n 0 715.1n 1
+ 754.9n 1 755.1n 1
+ 794.9n 1 795.1n 1
+ 834.9n 1 835.1n 0
+ 874.9n 0 875.1n 1
+ 914.9n 1 915.1n 1
+ 954.9n 1 955.1n 1
+ 994.9n 1 995.1n 0
+ 1034.9n 0 1035.1n 1
+ 1074.9n 1 1075.1n 1
+ 1114.9n 1 1115.1n 0
+ 1154.9n 0 1155.1n 0
+ 1194.9n 0 1195.1n 1
+ 1234.9n 1 1235.1n 0
+ 1274.9n 0 1275.1n 0
+ 1314.9n 0 1315.1n 0
+ 1354.9n 0 1355.1n 1
+ 1394.9n 1 1395.1n 0
+ 1434.9n 0 1435.1n 0
+ 1474.9n 0 1475.1n 0
+ 1514.9n 0 1515.1n 1
+ 1554.9n 1 1555.1n 1
+ 1594.9n 1 1595.1n 1
+ 1634.9n 1 1635.1n 0
+ 1674.9n 0 1675.1n 1
+ 1714.9n 1 1715.1n 1
+ 1754.9n 1 1755.1n 1
+ 1794.9n 1 1795.1n 0
+ 1834.9n 0 1835.1n 1
+ 1874.9n 1 1875.1n 1
+ 1914.9n 1 1915.1n 0
+ 1954.9n 0 1955.1n 0
+ 1994.9n 0 1995.1n 1
+ 2034.9n 1 2035.1n 0
+ 2074.9n 0 2075.1n 0
+ 2114.9n 0 2115.1n 0
+ 2154.9n 0 2155.1n 1
+ 2194.9n 1 2195.1n 1
+ 2234.9n 1 2235.1n 1
+ 2274.9n 1 2275.1n 0
+ 2314.9n 0 2315.1n 1
+ 2354.9n 1 2355.1n 1
+ 2394.9n 1 2395.1n 0
+ 2434.9n 0 2435.1n 0
+ 2474.9n 0 2475.1n 1
+ 2514.9n 1 2515.1n 1
+ 2554.9n 1 2555.1n 0)

* dual-rail inputs follow the previous phase and return to 00
Ba0 a0 0 V = v(prev) * v(bit_a0)
Ba0_n a0_n 0 V = v(prev) * (1 - v(bit_a0))
Ba1 a1 0 V = v(prev) * v(bit_a1)
Ba1_n a1_n 0 V = v(prev) * (1 - v(bit_a1))
Bs s 0 V = v(prev) * v(bit_s)
Bs_n s_n 0 V = v(prev) * (1 - v(bit_s))

X1 a0 a0_n a1 a1_n s s_n pc y y_n 0 vpwr vpwr 0 plaq_mux2_x1
Cy y 0 {cload}
Cyn y_n 0 {cload}

.control
tran 10p 2600n 0 50p

* a run that stopped early or lost a waveform exits 1
let reached = 0
let reached = time[length(time) - 1]
if reached < 2599.99n
  echo "phase_mux2: the transient stopped at $&reached s"
  quit 1
end
linearize v(pc) i(vpc) v(vpwr) v(y) v(y_n)
let points = 0
let points = length(v(y)) + 0 * length(v(y_n)) + 0 * length(v(pc)) + 0 * length(i(vpc))
if points < 260001
  echo "phase_mux2: $&points linearised points, 260001 expected"
  quit 1
end

let supply = v(vpwr)[0]
let power = -v(pc) * i(vpc)
let drawn = integ(power)

* true output of each cycle's datum
compose expected values 0 0 0 0 0 0 1 0 1 0 0 0 1 0 1 0 0 0 0 1 0 1 0 0 0 1 0 1 0 0 1 0 1 0 0 0 1 0 1 1 1 1 1 0 1 1 1 1 1 1 0 1 1 1 1 0 0 1 0 1 1 1 1 1 0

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
repeat 64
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
let energy_fj = energy_sum / 64 * 1e15
let energy_toggle_fj = toggle_sum / 32 * 1e15
let energy_repeat_fj = repeat_sum / 32 * 1e15

* figures
if counted < 64
  echo "phase_mux2: $&counted of 64 cycles were judged"
  quit 1
end
set figures = ( errors high_min low_max residual_max energy_fj energy_toggle_fj energy_repeat_fj )
print $figures
print $figures > results.txt
.endc

.end

* plaq_rom16 reading the PRESENT S-box on the four-phase clock
* written by python -m plaq.rom_bench from plaq.rom.SBOX

.param vdd=1.80 cload=3f
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/plaq_rom16.spice

Vpwr vpwr 0 {vdd}

* phases 0 to 3, T = 40 ns in quarters of wait, evaluate, hold and recover
Vpc0 pc0 0 PULSE(0 {vdd} 10n 10n 10n 10n 40n)
Vpc1 pc1 0 PULSE(0 {vdd} 20n 10n 10n 10n 40n)
Vpc2 pc2 0 PULSE(0 {vdd} 30n 10n 10n 10n 40n)
Vpc3 pc3 0 PULSE(0 {vdd} 0n 10n 10n 10n 40n)

* addresses by cycle: 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 1
* The first settles and the last only loads the address register in the last judged period.
Vbit_a0 bit_a0 0 PWL(0 0
+ 34.9n 0 35.1n 1
+ 74.9n 1 75.1n 0
+ 114.9n 0 115.1n 1
+ 154.9n 1 155.1n 0
+ 194.9n 0 195.1n 1
+ 234.9n 1 235.1n 0
+ 274.9n 0 275.1n 1
+ 314.9n 1 315.1n 0
+ 354.9n 0 355.1n 1
+ 394.9n 1 395.1n 0
+ 434.9n 0 435.1n 1
+ 474.9n 1 475.1n 0
+ 514.9n 0 515.1n 1
+ 554.9n 1 555.1n 0
+ 594.9n 0 595.1n 1
+ 634.9n 1 635.1n 0
+ 674.9n 0 675.1n 1)
Vbit_a1 bit_a1 0 PWL(0 0
+ 34.9n 0 35.1n 0
+ 74.9n 0 75.1n 1
+ 114.9n 1 115.1n 1
+ 154.9n 1 155.1n 0
+ 194.9n 0 195.1n 0
+ 234.9n 0 235.1n 1
+ 274.9n 1 275.1n 1
+ 314.9n 1 315.1n 0
+ 354.9n 0 355.1n 0
+ 394.9n 0 395.1n 1
+ 434.9n 1 435.1n 1
+ 474.9n 1 475.1n 0
+ 514.9n 0 515.1n 0
+ 554.9n 0 555.1n 1
+ 594.9n 1 595.1n 1
+ 634.9n 1 635.1n 0
+ 674.9n 0 675.1n 0)
Vbit_a2 bit_a2 0 PWL(0 0
+ 34.9n 0 35.1n 0
+ 74.9n 0 75.1n 0
+ 114.9n 0 115.1n 0
+ 154.9n 0 155.1n 1
+ 194.9n 1 195.1n 1
+ 234.9n 1 235.1n 1
+ 274.9n 1 275.1n 1
+ 314.9n 1 315.1n 0
+ 354.9n 0 355.1n 0
+ 394.9n 0 395.1n 0
+ 434.9n 0 435.1n 0
+ 474.9n 0 475.1n 1
+ 514.9n 1 515.1n 1
+ 554.9n 1 555.1n 1
+ 594.9n 1 595.1n 1
+ 634.9n 1 635.1n 0
+ 674.9n 0 675.1n 0)
Vbit_a3 bit_a3 0 PWL(0 0
+ 34.9n 0 35.1n 0
+ 74.9n 0 75.1n 0
+ 114.9n 0 115.1n 0
+ 154.9n 0 155.1n 0
+ 194.9n 0 195.1n 0
+ 234.9n 0 235.1n 0
+ 274.9n 0 275.1n 0
+ 314.9n 0 315.1n 1
+ 354.9n 1 355.1n 1
+ 394.9n 1 395.1n 1
+ 434.9n 1 435.1n 1
+ 474.9n 1 475.1n 1
+ 514.9n 1 515.1n 1
+ 554.9n 1 555.1n 1
+ 594.9n 1 595.1n 1
+ 634.9n 1 635.1n 0
+ 674.9n 0 675.1n 0)

* dual-rail address follows pc3 and returns to 00
Ba0 a0 0 V = v(pc3) * v(bit_a0)
Ba0_n a0_n 0 V = v(pc3) * (1 - v(bit_a0))
Ba1 a1 0 V = v(pc3) * v(bit_a1)
Ba1_n a1_n 0 V = v(pc3) * (1 - v(bit_a1))
Ba2 a2 0 V = v(pc3) * v(bit_a2)
Ba2_n a2_n 0 V = v(pc3) * (1 - v(bit_a2))
Ba3 a3 0 V = v(pc3) * v(bit_a3)
Ba3_n a3_n 0 V = v(pc3) * (1 - v(bit_a3))

X1 a0 a1 a2 a3 a0_n a1_n a2_n a3_n d0 d1 d2 d3 d0_n d1_n d2_n d3_n pc0 pc1 pc2 pc3 0 vpwr plaq_rom16
Cd0 d0 0 {cload}
Cd0_n d0_n 0 {cload}
Cd1 d1 0 {cload}
Cd1_n d1_n 0 {cload}
Cd2 d2 0 {cload}
Cd2_n d2_n 0 {cload}
Cd3 d3 0 {cload}
Cd3_n d3_n 0 {cload}

.control
save v(pc0) v(pc1) v(pc2) v(pc3) i(vpc0) i(vpc1) i(vpc2) i(vpc3) v(vpwr) v(d0) v(d1) v(d2) v(d3) v(d0_n) v(d1_n) v(d2_n) v(d3_n)
tran 10p 720n 0 100p

* a run that stopped early or lost a waveform exits 1
let reached = 0
let reached = time[length(time) - 1]
if reached < 719.99n
  echo "rom_read: the transient stopped at $&reached s"
  quit 1
end
linearize v(pc0) v(pc1) v(pc2) v(pc3) i(vpc0) i(vpc1) i(vpc2) i(vpc3) v(vpwr) v(d0) v(d1) v(d2) v(d3) v(d0_n) v(d1_n) v(d2_n) v(d3_n)
let points = 0
let points = length(v(d0)) + 0 * length(v(d1)) + 0 * length(v(d2)) + 0 * length(v(d3)) + 0 * length(v(d0_n)) + 0 * length(v(d1_n)) + 0 * length(v(d2_n)) + 0 * length(v(d3_n)) + 0 * length(v(pc0)) + 0 * length(v(pc1)) + 0 * length(v(pc2)) + 0 * length(v(pc3)) + 0 * length(i(vpc0)) + 0 * length(i(vpc1)) + 0 * length(i(vpc2)) + 0 * length(i(vpc3))
if points < 72001
  echo "rom_read: $&points linearised points, 72001 expected"
  quit 1
end

let supply = v(vpwr)[0]
let power = -(v(pc0) * i(vpc0) + v(pc1) * i(vpc1) + v(pc2) * i(vpc2) + v(pc3) * i(vpc3))
let drawn = integ(power)
let current = -(i(vpc0) + i(vpc1) + i(vpc2) + i(vpc3))
let taken = integ(current)

* word bits of each cycle's address
compose word_0 values 0 1 0 1 1 0 0 1 1 0 1 0 0 1 1 0 0 1
compose word_1 values 0 0 1 1 0 0 1 0 1 1 1 0 0 1 0 1 0 0
compose word_2 values 1 1 1 0 0 0 0 1 0 1 1 0 1 1 0 0 1 1
compose word_3 values 1 0 0 1 1 0 1 1 0 1 1 1 0 0 0 0 1 0

let errors = 0
let high_min = 2
let low_max = -1
let energy_sum = 0
let counted = 0
let high = 0
let low = 0
let step = 0
let charge = 0
let cycle = 1
repeat 16
  unlet high low step charge
  let middle = (cycle * 40 + 65) * 100
  let wrong_bits = 0
  let high_read = 2
  let low_read = -1
  let true_rail = v(d0)[middle] / supply
  let false_rail = v(d0_n)[middle] / supply
  let high = word_0[cycle] * true_rail + (1 - word_0[cycle]) * false_rail
  let low = word_0[cycle] * false_rail + (1 - word_0[cycle]) * true_rail
  let wrong = 0
  if high < 0.5
    let wrong = 1
  end
  if low > 0.5
    let wrong = 1
  end
  let wrong_bits = wrong_bits + wrong
  if high < high_read
    let high_read = high
  end
  if low > low_read
    let low_read = low
  end
  let true_rail = v(d1)[middle] / supply
  let false_rail = v(d1_n)[middle] / supply
  let high = word_1[cycle] * true_rail + (1 - word_1[cycle]) * false_rail
  let low = word_1[cycle] * false_rail + (1 - word_1[cycle]) * true_rail
  let wrong = 0
  if high < 0.5
    let wrong = 1
  end
  if low > 0.5
    let wrong = 1
  end
  let wrong_bits = wrong_bits + wrong
  if high < high_read
    let high_read = high
  end
  if low > low_read
    let low_read = low
  end
  let true_rail = v(d2)[middle] / supply
  let false_rail = v(d2_n)[middle] / supply
  let high = word_2[cycle] * true_rail + (1 - word_2[cycle]) * false_rail
  let low = word_2[cycle] * false_rail + (1 - word_2[cycle]) * true_rail
  let wrong = 0
  if high < 0.5
    let wrong = 1
  end
  if low > 0.5
    let wrong = 1
  end
  let wrong_bits = wrong_bits + wrong
  if high < high_read
    let high_read = high
  end
  if low > low_read
    let low_read = low
  end
  let true_rail = v(d3)[middle] / supply
  let false_rail = v(d3_n)[middle] / supply
  let high = word_3[cycle] * true_rail + (1 - word_3[cycle]) * false_rail
  let low = word_3[cycle] * false_rail + (1 - word_3[cycle]) * true_rail
  let wrong = 0
  if high < 0.5
    let wrong = 1
  end
  if low > 0.5
    let wrong = 1
  end
  let wrong_bits = wrong_bits + wrong
  if high < high_read
    let high_read = high
  end
  if low > low_read
    let low_read = low
  end
  let errors = errors + wrong_bits
  if high_read < high_min
    let high_min = high_read
  end
  if low_read > low_max
    let low_max = low_read
  end

  * the read's period starts as pc1 starts to rise for its address
  let start = (cycle * 40 + 20) * 100
  let finish = start + 4000
  let step = drawn[finish] - drawn[start]
  let charge = taken[finish] - taken[start]
  let energy_sum = energy_sum + step

  * a read counts only when every figure of it was computed
  let counted = counted + 1 + 0 * (high + low + step + charge)
  let cycle = cycle + 1
end
let energy_fj = energy_sum / 16 * 1e15

* figures
if counted < 16
  echo "rom_read: $&counted of 16 reads were judged"
  quit 1
end
set figures = ( errors high_min low_max energy_fj )
print $figures
print $figures > results.txt
.endc

.end

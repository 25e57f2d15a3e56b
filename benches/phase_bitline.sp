* plaq_bitline_x2 reading a column of 16 ROM bits on phase 0 of the four-phase clock
* written by python -m plaq.phase from the descriptions of plaq_bitline_x2, plaq_rombit0 and plaq_rombit1 in plaq/cells

.param vdd=1.80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/plaq_bitline_x2.spice
.include ../build/extracted/plaq_rombit0.spice
.include ../build/extracted/plaq_rombit1.spice

Vpwr vpwr 0 {vdd}

* the stage's phase pc0 and the wordline phase pc3, T = 40 ns in quarters of wait, evaluate, hold and recover
Vpc pc 0 PULSE(0 {vdd} 10n 10n 10n 10n 40n)
Vpc3 pc3 0 PULSE(0 {vdd} 0 10n 10n 10n 40n)

* The column holds bit 0 of the PRESENT S-box, word w in row w + 1 above the stage,
* as plaq_rombit1 where the bit is 1 and plaq_rombit0 where it is 0.
* bits of words 0 to 15: 0 1 0 1 1 0 0 1 1 0 1 0 0 1 1 0
* words read by cycle, of which cycle 0 settles: 15 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

* one true wordline per read, which rises and falls with pc3
Vread_0 read_0 0 PWL(0 0 34.9n 0 35.1n 1 74.9n 1 75.1n 0)
Vread_1 read_1 0 PWL(0 0 74.9n 0 75.1n 1 114.9n 1 115.1n 0)
Vread_2 read_2 0 PWL(0 0 114.9n 0 115.1n 1 154.9n 1 155.1n 0)
Vread_3 read_3 0 PWL(0 0 154.9n 0 155.1n 1 194.9n 1 195.1n 0)
Vread_4 read_4 0 PWL(0 0 194.9n 0 195.1n 1 234.9n 1 235.1n 0)
Vread_5 read_5 0 PWL(0 0 234.9n 0 235.1n 1 274.9n 1 275.1n 0)
Vread_6 read_6 0 PWL(0 0 274.9n 0 275.1n 1 314.9n 1 315.1n 0)
Vread_7 read_7 0 PWL(0 0 314.9n 0 315.1n 1 354.9n 1 355.1n 0)
Vread_8 read_8 0 PWL(0 0 354.9n 0 355.1n 1 394.9n 1 395.1n 0)
Vread_9 read_9 0 PWL(0 0 394.9n 0 395.1n 1 434.9n 1 435.1n 0)
Vread_10 read_10 0 PWL(0 0 434.9n 0 435.1n 1 474.9n 1 475.1n 0)
Vread_11 read_11 0 PWL(0 0 474.9n 0 475.1n 1 514.9n 1 515.1n 0)
Vread_12 read_12 0 PWL(0 0 514.9n 0 515.1n 1 554.9n 1 555.1n 0)
Vread_13 read_13 0 PWL(0 0 554.9n 0 555.1n 1 594.9n 1 595.1n 0)
Vread_14 read_14 0 PWL(0 0 594.9n 0 595.1n 1 634.9n 1 635.1n 0)
Vread_15 read_15 0 PWL(0 1 34.9n 1 35.1n 0 634.9n 0 635.1n 1)
Bwl_0 wl_0 0 V = v(pc3) * v(read_0)
Bwl_1 wl_1 0 V = v(pc3) * v(read_1)
Bwl_2 wl_2 0 V = v(pc3) * v(read_2)
Bwl_3 wl_3 0 V = v(pc3) * v(read_3)
Bwl_4 wl_4 0 V = v(pc3) * v(read_4)
Bwl_5 wl_5 0 V = v(pc3) * v(read_5)
Bwl_6 wl_6 0 V = v(pc3) * v(read_6)
Bwl_7 wl_7 0 V = v(pc3) * v(read_7)
Bwl_8 wl_8 0 V = v(pc3) * v(read_8)
Bwl_9 wl_9 0 V = v(pc3) * v(read_9)
Bwl_10 wl_10 0 V = v(pc3) * v(read_10)
Bwl_11 wl_11 0 V = v(pc3) * v(read_11)
Bwl_12 wl_12 0 V = v(pc3) * v(read_12)
Bwl_13 wl_13 0 V = v(pc3) * v(read_13)
Bwl_14 wl_14 0 V = v(pc3) * v(read_14)
Bwl_15 wl_15 0 V = v(pc3) * v(read_15)

* The bitlines are met3 0.3 um wide at 0.3 um spacing, with a grounded met3 shield
* 0.3 um outside each, over 17 rows of 5.44 um (the stage's row and 16 bit rows).
* Each row is one segment. Its capacitance sits on the tap of its row, and the resistance of one row
* joins the taps of adjacent rows.
* Resistance (0.047 ohm/sq, RESISTANCE RPERSQ) and area capacitance to ground (1.23729e-05 pF/um2,
* CAPACITANCE CPERSQDIST), width and spacing are read from LAYER met3 of sky130_fd_sc_hd__nom.tlef.
* Coupling follows magic's sidewall model, C = 74 aF x run / (spacing + 0.4 um), from the
* defaultsidewall allm3 metal3 line of the nominal extract style in sky130A.tech (line 5240).
* It joins each bitline to its shield and bl to bl_n. Every edge faces a neighbour at minimum spacing,
* which takes its fringe, so EDGECAPACITANCE is not added to ground.
.param rrow=0.85227 cground=0.020193f cshield=0.57509f cpair=0.57509f
Cgbl bl 0 {cground}
Csbl bl 0 {cshield}
Cgbl_n bl_n 0 {cground}
Csbl_n bl_n 0 {cshield}
Cp0 bl bl_n {cpair}
Rbl_1 bl bl_1 {rrow}
Rbl_n_1 bl_n bl_n_1 {rrow}
Cgbl_1 bl_1 0 {cground}
Csbl_1 bl_1 0 {cshield}
Cgbl_n_1 bl_n_1 0 {cground}
Csbl_n_1 bl_n_1 0 {cshield}
Cp1 bl_1 bl_n_1 {cpair}
Rbl_2 bl_1 bl_2 {rrow}
Rbl_n_2 bl_n_1 bl_n_2 {rrow}
Cgbl_2 bl_2 0 {cground}
Csbl_2 bl_2 0 {cshield}
Cgbl_n_2 bl_n_2 0 {cground}
Csbl_n_2 bl_n_2 0 {cshield}
Cp2 bl_2 bl_n_2 {cpair}
Rbl_3 bl_2 bl_3 {rrow}
Rbl_n_3 bl_n_2 bl_n_3 {rrow}
Cgbl_3 bl_3 0 {cground}
Csbl_3 bl_3 0 {cshield}
Cgbl_n_3 bl_n_3 0 {cground}
Csbl_n_3 bl_n_3 0 {cshield}
Cp3 bl_3 bl_n_3 {cpair}
Rbl_4 bl_3 bl_4 {rrow}
Rbl_n_4 bl_n_3 bl_n_4 {rrow}
Cgbl_4 bl_4 0 {cground}
Csbl_4 bl_4 0 {cshield}
Cgbl_n_4 bl_n_4 0 {cground}
Csbl_n_4 bl_n_4 0 {cshield}
Cp4 bl_4 bl_n_4 {cpair}
Rbl_5 bl_4 bl_5 {rrow}
Rbl_n_5 bl_n_4 bl_n_5 {rrow}
Cgbl_5 bl_5 0 {cground}
Csbl_5 bl_5 0 {cshield}
Cgbl_n_5 bl_n_5 0 {cground}
Csbl_n_5 bl_n_5 0 {cshield}
Cp5 bl_5 bl_n_5 {cpair}
Rbl_6 bl_5 bl_6 {rrow}
Rbl_n_6 bl_n_5 bl_n_6 {rrow}
Cgbl_6 bl_6 0 {cground}
Csbl_6 bl_6 0 {cshield}
Cgbl_n_6 bl_n_6 0 {cground}
Csbl_n_6 bl_n_6 0 {cshield}
Cp6 bl_6 bl_n_6 {cpair}
Rbl_7 bl_6 bl_7 {rrow}
Rbl_n_7 bl_n_6 bl_n_7 {rrow}
Cgbl_7 bl_7 0 {cground}
Csbl_7 bl_7 0 {cshield}
Cgbl_n_7 bl_n_7 0 {cground}
Csbl_n_7 bl_n_7 0 {cshield}
Cp7 bl_7 bl_n_7 {cpair}
Rbl_8 bl_7 bl_8 {rrow}
Rbl_n_8 bl_n_7 bl_n_8 {rrow}
Cgbl_8 bl_8 0 {cground}
Csbl_8 bl_8 0 {cshield}
Cgbl_n_8 bl_n_8 0 {cground}
Csbl_n_8 bl_n_8 0 {cshield}
Cp8 bl_8 bl_n_8 {cpair}
Rbl_9 bl_8 bl_9 {rrow}
Rbl_n_9 bl_n_8 bl_n_9 {rrow}
Cgbl_9 bl_9 0 {cground}
Csbl_9 bl_9 0 {cshield}
Cgbl_n_9 bl_n_9 0 {cground}
Csbl_n_9 bl_n_9 0 {cshield}
Cp9 bl_9 bl_n_9 {cpair}
Rbl_10 bl_9 bl_10 {rrow}
Rbl_n_10 bl_n_9 bl_n_10 {rrow}
Cgbl_10 bl_10 0 {cground}
Csbl_10 bl_10 0 {cshield}
Cgbl_n_10 bl_n_10 0 {cground}
Csbl_n_10 bl_n_10 0 {cshield}
Cp10 bl_10 bl_n_10 {cpair}
Rbl_11 bl_10 bl_11 {rrow}
Rbl_n_11 bl_n_10 bl_n_11 {rrow}
Cgbl_11 bl_11 0 {cground}
Csbl_11 bl_11 0 {cshield}
Cgbl_n_11 bl_n_11 0 {cground}
Csbl_n_11 bl_n_11 0 {cshield}
Cp11 bl_11 bl_n_11 {cpair}
Rbl_12 bl_11 bl_12 {rrow}
Rbl_n_12 bl_n_11 bl_n_12 {rrow}
Cgbl_12 bl_12 0 {cground}
Csbl_12 bl_12 0 {cshield}
Cgbl_n_12 bl_n_12 0 {cground}
Csbl_n_12 bl_n_12 0 {cshield}
Cp12 bl_12 bl_n_12 {cpair}
Rbl_13 bl_12 bl_13 {rrow}
Rbl_n_13 bl_n_12 bl_n_13 {rrow}
Cgbl_13 bl_13 0 {cground}
Csbl_13 bl_13 0 {cshield}
Cgbl_n_13 bl_n_13 0 {cground}
Csbl_n_13 bl_n_13 0 {cshield}
Cp13 bl_13 bl_n_13 {cpair}
Rbl_14 bl_13 bl_14 {rrow}
Rbl_n_14 bl_n_13 bl_n_14 {rrow}
Cgbl_14 bl_14 0 {cground}
Csbl_14 bl_14 0 {cshield}
Cgbl_n_14 bl_n_14 0 {cground}
Csbl_n_14 bl_n_14 0 {cshield}
Cp14 bl_14 bl_n_14 {cpair}
Rbl_15 bl_14 bl_15 {rrow}
Rbl_n_15 bl_n_14 bl_n_15 {rrow}
Cgbl_15 bl_15 0 {cground}
Csbl_15 bl_15 0 {cshield}
Cgbl_n_15 bl_n_15 0 {cground}
Csbl_n_15 bl_n_15 0 {cshield}
Cp15 bl_15 bl_n_15 {cpair}
Rbl_16 bl_15 bl_16 {rrow}
Rbl_n_16 bl_n_15 bl_n_16 {rrow}
Cgbl_16 bl_16 0 {cground}
Csbl_16 bl_16 0 {cshield}
Cgbl_n_16 bl_n_16 0 {cground}
Csbl_n_16 bl_n_16 0 {cshield}
Cp16 bl_16 bl_n_16 {cpair}

* the stage in row 0 and the bit cells above it
X1 bl bl_n pc 0 vpwr vpwr 0 plaq_bitline_x2
Xword0 bl_1 bl_n_1 wl_0 0 vpwr vpwr 0 plaq_rombit0
Xword1 bl_2 bl_n_2 wl_1 0 vpwr vpwr 0 plaq_rombit1
Xword2 bl_3 bl_n_3 wl_2 0 vpwr vpwr 0 plaq_rombit0
Xword3 bl_4 bl_n_4 wl_3 0 vpwr vpwr 0 plaq_rombit1
Xword4 bl_5 bl_n_5 wl_4 0 vpwr vpwr 0 plaq_rombit1
Xword5 bl_6 bl_n_6 wl_5 0 vpwr vpwr 0 plaq_rombit0
Xword6 bl_7 bl_n_7 wl_6 0 vpwr vpwr 0 plaq_rombit0
Xword7 bl_8 bl_n_8 wl_7 0 vpwr vpwr 0 plaq_rombit1
Xword8 bl_9 bl_n_9 wl_8 0 vpwr vpwr 0 plaq_rombit1
Xword9 bl_10 bl_n_10 wl_9 0 vpwr vpwr 0 plaq_rombit0
Xword10 bl_11 bl_n_11 wl_10 0 vpwr vpwr 0 plaq_rombit1
Xword11 bl_12 bl_n_12 wl_11 0 vpwr vpwr 0 plaq_rombit0
Xword12 bl_13 bl_n_13 wl_12 0 vpwr vpwr 0 plaq_rombit0
Xword13 bl_14 bl_n_14 wl_13 0 vpwr vpwr 0 plaq_rombit1
Xword14 bl_15 bl_n_15 wl_14 0 vpwr vpwr 0 plaq_rombit1
Xword15 bl_16 bl_n_16 wl_15 0 vpwr vpwr 0 plaq_rombit0

.control
tran 10p 680n 0 50p

* a run that stopped early or lost a waveform exits 1
let reached = 0
let reached = time[length(time) - 1]
if reached < 679.99n
  echo "phase_bitline: the transient stopped at $&reached s"
  quit 1
end
linearize v(pc) i(vpc) v(vpwr) v(bl) v(bl_n)
let points = 0
let points = length(v(bl)) + 0 * length(v(bl_n)) + 0 * length(v(pc)) + 0 * length(i(vpc))
if points < 68001
  echo "phase_bitline: $&points linearised points, 68001 expected"
  quit 1
end

let supply = v(vpwr)[0]
let power = -v(pc) * i(vpc)
let drawn = integ(power)

* true output of each cycle's datum
compose expected values 0 0 1 0 1 1 0 0 1 1 0 1 0 0 1 1 0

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
repeat 16
  unlet high low old step
  let middle = (cycle * 40 + 25) * 100
  let rising = (cycle * 40 + 11) * 100
  let true_rail = v(bl)[middle] / supply
  let false_rail = v(bl_n)[middle] / supply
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
  let old = (before * v(bl)[rising] + (1 - before) * v(bl_n)[rising]) / supply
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
let energy_fj = energy_sum / 16 * 1e15
let energy_toggle_fj = toggle_sum / 10 * 1e15
let energy_repeat_fj = repeat_sum / 6 * 1e15

* figures
if counted < 16
  echo "phase_bitline: $&counted of 16 cycles were judged"
  quit 1
end
set figures = ( errors high_min low_max residual_max energy_fj energy_toggle_fj energy_repeat_fj )
print $figures
print $figures > results.txt
.endc

.end

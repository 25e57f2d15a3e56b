* plaq_buf_x1 setup of a new datum before the power-clock rise, from the old datum and from 0 V

.param vdd=1.80 tc=25 cload=3f slew=0.2n
.param start=1 datum=0 lead=0
.temp {tc}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/plaq_buf_x1.spice

* supplies and wells
Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}

* knobs as sources, so that the bisection alters them without a reset, which reloads the models
* state 1 latches the opposite datum in cycle 0, state 0 leaves both rails at 0 V
* lead is the arrival of the new datum before the rise of PC, in ns
Vstate state 0 {start}
Vdatum datum 0 {datum}
Vlead lead 0 {lead*1e9}

* power clock: cycle 0 only in state 1, then the cycle under test rising at 50 ns
Vclock clock 0 PULSE(0 {vdd} 10n 10n 10n 10n 40n)
Bpc pc 0 V = v(clock) * max(u(time - 40n), v(state))

* old datum in cycle 0, new datum arriving as a single edge
Bold old 0 V = v(state) * pwl(time, 0, 0, 10n, {vdd}, 20n, {vdd}, 30n, 0)
Bnew new 0 V = {vdd} * max(0, min(1, (time - 50n + v(lead) * 1n) / {slew} + 0.5))
Ba a 0 V = (1 - v(datum)) * v(old) + v(datum) * v(new)
Ban a_n 0 V = v(datum) * v(old) + (1 - v(datum)) * v(new)

X1 a a_n pc y y_n 0 vpwr vpb 0 plaq_buf_x1
Cy y 0 {cload}
Cyn y_n 0 {cload}

* both rails start at 0 V, because with PC low the operating point leaves them at the leakage balance
.ic v(y)=0 v(y_n)=0

.control
set results = ( bracket_errors )
let bracket_errors = 0

foreach datum 0 1
  if $datum = 0
    set pin = a_n
  else
    set pin = a
  end
  alter vdatum dc = $datum
  let wanted = $datum

  foreach start 1 0
    if $start = 1
      set state = residual
    else
      set state = zero
    end
    alter vstate dc = $start

    foreach load 3f 10f 30f
      alter cy = $load
      alter cyn = $load

      * bounds: arrival with the start of wait, then with the end of evaluate
      let early_latched = 0
      let late_latched = 0
      foreach lead 10 -10
        alter vlead dc = $lead
        tran 10p 60n 0 20p
        let last = length(time) - 1
        let high = wanted * v(y)[last] + (1 - wanted) * v(y_n)[last]
        let low = wanted * v(y_n)[last] + (1 - wanted) * v(y)[last]
        if (high > 0.9 * v(vpwr)[0]) & (low < 0.1 * v(vpwr)[0])
          if $lead > 0
            let early_latched = 1
          else
            let late_latched = 1
          end
        end
        destroy all
      end

      * a datum that arrives too late for any evaluation still latches when
      * the latch resolves to it unaided, so the setup has no limit there
      let early = 10
      let late = -10
      let unbounded = late_latched
      if early_latched = 0
        let bracket_errors = bracket_errors + 1
      end

      if unbounded = 0
        repeat 12
          let middle = (early + late) / 2
          alter vlead dc = $&middle
          tran 10p 60n 0 20p
          let last = length(time) - 1
          let high = wanted * v(y)[last] + (1 - wanted) * v(y_n)[last]
          let low = wanted * v(y_n)[last] + (1 - wanted) * v(y)[last]
          if (high > 0.9 * v(vpwr)[0]) & (low < 0.1 * v(vpwr)[0])
            let early = middle
          else
            let late = middle
          end
          destroy all
        end
      else
        let early = late
      end

      let setup_{$pin}_{$state}_{$load} = early * 1n
      let unbounded_{$pin}_{$state}_{$load} = unbounded
      set results = ( $results setup_{$pin}_{$state}_{$load} unbounded_{$pin}_{$state}_{$load} )
    end
  end
end

print $results > results.txt
print $results
.endc

.end

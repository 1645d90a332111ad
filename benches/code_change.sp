shrike-spot output settling after trim code changes and after the shifters' release at power-up

.include top/shrike_channel.spice
.include benches/rig.inc
.include benches/idle_inject.inc
.include benches/nodeset.inc

* SUPPLIES
* The code changes run on the dc values. The release run gives the sources its own
* waveforms from the control section.
Vdd VDD 0 dc {vdd}
Vddd VDDD 0 dc {vddd}
Vref REFSRC 0 dc 1.2
Rref REFSRC VREF 1k

* PHOTODIODES
* 1 nA spot at position 2.25 (0.75 nA on input 2, 0.25 nA on input 3) over 200 pA.
Iph0 ROW0 0 200p
Iph1 ROW1 0 200p
Iph2 ROW2 0 950p
Iph3 ROW3 0 450p
Iph4 ROW4 0 200p
Iph5 ROW5 0 200p
Iph6 ROW6 0 200p
Iph7 ROW7 0 200p

* CHANNEL
Xchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 shrike_channel

.control
save v(VDD) v(VDDD) v(VOUT) v(VREF) v(xchan.xopen.strhi) v(xchan.xopen.strlo)

* results, one entry a change
* Created before the first analysis, these vectors sit in the constants plot, which
* every later plot can read and write. Changes: 16 to 0, 0 to 31, 16 to 31, release.
let step_at = vector(4)
let step_at[0] = 20e-6
let step_at[1] = 1220e-6
let step_at[2] = 20e-6
let step_at[3] = 1000e-6
let settle = vector(4)
let excursion = vector(4)
let overshoot = vector(4)
let step = vector(4)
let state = vector(3)
let state[1] = 1e3
let levels = vector(2)
let change = vector(2)

* 16 to 0 at 20 us, then 0 to 31
alter @vcode[pwl] = [ 0 16 20u 16 20.1u 0 1220u 0 1220.1u 31 ]
tran 0.5u 2420u 0 2u
set sequence = $curplot
let levels[0] = v(VDD)[0]
let levels[1] = v(VDDD)[0]

* 16 to 31 from its own operating point
alter @vcode[pwl] = [ 0 16 20u 16 20.1u 31 ]
tran 0.5u 1220u 0 2u
set single = $curplot

* release of the trim shifters
* VDD and VREF ramp from 0 V at 10 us over 10 us as in startup.sp, with VDDD held at
* 0 V, so the shifters hold code 0 while the channel comes up. VDDD then rises over
* 10 us from 1 ms, and code 16 reaches the legs through the shifters.
let vdd_level = levels[0]
let vddd_level = levels[1]
let vref_at = 10e-6 + 10e-6*0.9/vdd_level
alter @vcode[pwl] = [ 0 16 1 16 ]
alter @vdd[pwl] = [ 0 0 10u 0 20u $&vdd_level ]
alter @vref[pwl] = [ 0 0 10u 0.3 $&vref_at 1.2 ]
alter @vddd[pwl] = [ 0 0 1000u 0 1010u $&vddd_level ]

* The first time point of a transient from 0 V needs the plain Newton iteration that
* nodeset.inc turns off for operating points.
option noopiter=0
tran 0.5u 2200u 0 2u uic
set release = $curplot

* Drift of VOUT over the 100 us before the release shows that start-up is over.
let held = (time gt 900e-6) and (time lt 1000e-6)
let release_drift_mv = (vecmax(v(VOUT)*held - 10*(1 - held)) + vecmax(-v(VOUT)*held - 10*(1 - held)))*1e3
set drift = "$&release_drift_mv"

* each change
* Final value from the last 100 us of its 1.2 ms window, starting value from the
* 10 us before it. The state is judged over the 20 us before the change, which holds
* the operating point of the first two runs, and over the final window. A release
* swings VOUT by some 400 mV for a moment, which is no state of the channel.
foreach run $sequence $sequence $single $release
  setplot $run
  let index = change[0]
  let t0 = step_at[$&index]
  let t1 = t0 + 1.2e-3
  let ta = t0 - 10e-6
  let tb = t1 - 100e-6
  let early = (time ge ta) and (time le t0)
  let settled = (time ge tb) and (time le t1)
  let before = mean(v(VOUT)*early)/mean(early)
  let final = mean(v(VOUT)*settled)/mean(settled)

  let judged = ((time ge t0 - 20e-6) and (time le t0)) or settled
  let away = vecmax(abs(v(VOUT) - v(VREF))*judged)*1e3
  let span = (v(xchan.xopen.strhi) - v(xchan.xopen.strlo))*1e3
  let span_low = vecmin(span*judged + 1e3*(1 - judged))
  let span_high = vecmax(span*judged)
  let state[0] = (state[0] + away + abs(state[0] - away))/2
  let state[1] = (state[1] + span_low - abs(state[1] - span_low))/2
  let state[2] = (state[2] + span_high + abs(state[2] - span_high))/2

  let during = (time gt t0) and (time lt t1)
  let outside = (abs(v(VOUT) - final) gt 0.5e-3) and during
  let settle[$&index] = (vecmax(time*outside) - t0)*1e6*(vecmax(outside) gt 0)
  let excursion[$&index] = vecmax(abs(v(VOUT) - final)*during)*1e3
  let high = (before + final + abs(before - final))/2
  let low = (before + final - abs(before - final))/2
  let above = vecmax((v(VOUT) - high)*during)
  let below = vecmax((low - v(VOUT))*during)
  let overshoot[$&index] = (above + below + abs(above - below))/2*1e3
  let step[$&index] = (final - before)*1e3
  let change[0] = index + 1
end

* figures
let state_vout_mv = state[0]
let state_span_low_mv = state[1]
let state_span_high_mv = state[2]
print state_vout_mv state_span_low_mv state_span_high_mv
let release_drift_mv = $drift
let step_16_0_mv = step[0]
let step_0_31_mv = step[1]
let step_16_31_mv = step[2]
let step_release_mv = step[3]
let settle_16_0_us = settle[0]
let settle_0_31_us = settle[1]
let settle_16_31_us = settle[2]
let settle_release_us = settle[3]
let disturbance_16_0_mv = excursion[0]
let disturbance_0_31_mv = excursion[1]
let disturbance_16_31_mv = excursion[2]
let disturbance_release_mv = excursion[3]
let settle_us = vecmax(settle)
let disturbance_mv = vecmax(excursion)
let overshoot_mv = vecmax(overshoot)
print step_16_0_mv step_0_31_mv step_16_31_mv step_release_mv release_drift_mv
print settle_16_0_us settle_0_31_us settle_16_31_us settle_release_us
print disturbance_16_0_mv disturbance_0_31_mv disturbance_16_31_mv disturbance_release_mv
print settle_us disturbance_mv overshoot_mv
.endc
.end

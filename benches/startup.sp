shrike-spot start-up from a supply ramp, off-centre spot over background

.include top/shrike_channel.spice
.include benches/rig.inc
.include benches/idle_inject.inc
.include benches/nodeset.inc

* SUPPLY RAMP
* The dc values give the live operating point; the transient ramps both supplies
* from 0 V at 10 us over TRAMP. VREF leads VDD by the 0.3 V that its rating allows
* until it reaches 1.2 V.
.param tramp=10u
Vdd VDD 0 dc {vdd} PWL(0 0 10u 0 {10u+tramp} {vdd})
Vddd VDDD 0 dc {vddd} PWL(0 0 10u 0 {10u+tramp} {vddd})
Vref REFSRC 0 dc 1.2 PWL(0 0 10u 0.3 {10u+tramp*0.9/vdd} 1.2)
Rref REFSRC VREF 1k
Vtramp TRAMP 0 {tramp}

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
save v(TRAMP) v(VDD) v(VOUT) v(VREF) v(xchan.xopen.strhi) v(xchan.xopen.strlo) v(ROW0) v(ROW1) v(ROW2) v(ROW3) v(ROW4) v(ROW5) v(ROW6) v(ROW7)

* live operating point, printed against the ideal moment at position 2.25
* A trim code other than 16 moves it by up to 30 mV, so it is not judged here. A live
* point far from the transient's final value leaves the output outside 2 mV of it to
* the end, which fails the start-up time.
op
let state_vout_mv = abs(v(VOUT) - v(VREF))*1e3
let state_span_low_mv = (v(xchan.xopen.strhi) - v(xchan.xopen.strlo))*1e3
let state_span_high_mv = state_span_low_mv
print state_vout_mv state_span_low_mv state_span_high_mv
let live = v(VOUT)
let ramp_end = 10e-6 + v(TRAMP)
let tstop = ramp_end + 1.2e-3
let ideal = v(VREF) + (200e-12*(-45e-3*8 + 90e-3*28/7) + 0.75e-9*(-45e-3 + 90e-3*2/7) + 0.25e-9*(-45e-3 + 90e-3*3/7))/2.6e-9
let live_error_mv = (live - ideal)*1e3
let setpoint = vector(8)
let setpoint[0] = v(ROW0)
let setpoint[1] = v(ROW1)
let setpoint[2] = v(ROW2)
let setpoint[3] = v(ROW3)
let setpoint[4] = v(ROW4)
let setpoint[5] = v(ROW5)
let setpoint[6] = v(ROW6)
let setpoint[7] = v(ROW7)

* ramp from 0 V
* The first time point of a transient from 0 V needs the plain Newton iteration that
* nodeset.inc turns off for operating points.
option noopiter=0
tran 0.5u $&tstop 0 2u uic
let ramp_end = op1.ramp_end
let tstop = op1.tstop
let late = time gt ramp_end
let outside = (abs(v(VOUT) - op1.live) gt 2e-3) and late
let last_outside = vecmax(time*outside)

* zero where the output already holds at the ramp's end
let start_us = 0
if last_outside > ramp_end
  let start_us = (last_outside - ramp_end)*1e6
end
if last_outside > tstop - 20e-6
  let start_us = 1e6
end
let row_peak_mv = -1000
let n = 0
foreach row v(ROW0) v(ROW1) v(ROW2) v(ROW3) v(ROW4) v(ROW5) v(ROW6) v(ROW7)
  let peak = vecmax($row*late - 10*(1 - late))
  let above = (peak - op1.setpoint[n])*1e3
  echo "row $&n peak above its set point $&above mV"
  if above > row_peak_mv
    let row_peak_mv = above
  end
  let n = n + 1
end
let vref_over_vdd_mv = vecmax(v(VREF) - v(VDD))*1e3
let live_error_mv = op1.live_error_mv
print vref_over_vdd_mv live_error_mv start_us row_peak_mv
.endc
.end

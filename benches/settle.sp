shrike-spot settling after an end-to-end spot jump, 200 pA background

.include top/shrike_channel.spice
.include benches/supplies.inc
.include benches/rig.inc
.include benches/idle_inject.inc
.include benches/nodeset.inc

* PHOTODIODES
* The 1 nA spot jumps from input 0 to input 7 at 20 us and back at 620 us, 1 us edges.
Iph0 ROW0 0 PWL(0 1.2n 20u 1.2n 21u 200p 620u 200p 621u 1.2n)
Iph1 ROW1 0 200p
Iph2 ROW2 0 200p
Iph3 ROW3 0 200p
Iph4 ROW4 0 200p
Iph5 ROW5 0 200p
Iph6 ROW6 0 200p
Iph7 ROW7 0 PWL(0 200p 20u 200p 21u 1.2n 620u 1.2n 621u 200p)

* CHANNEL
Xchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 shrike_channel

.control
save v(VOUT) v(VREF) v(xchan.xopen.strhi) v(xchan.xopen.strlo)
tran 0.2u 1220u 0 0.5u

* state from the operating point on
let state_vout_mv = vecmax(abs(v(VOUT) - v(VREF)))*1e3
let span = (v(xchan.xopen.strhi) - v(xchan.xopen.strlo))*1e3
let state_span_low_mv = vecmin(span)
let state_span_high_mv = vecmax(span)
print state_vout_mv state_span_low_mv state_span_high_mv

* each jump: final value from the last 40 us of its window, then the last
* time the output lay outside 5% of the step from it
let vout = v(VOUT)
meas tran start_0 avg v(VOUT) from=10u to=20u
meas tran final_7 avg v(VOUT) from=580u to=620u
meas tran final_0 avg v(VOUT) from=1180u to=1220u
let step_up = final_7 - start_0
let step_down = final_0 - final_7
let outside_up = (abs(vout - final_7) gt 0.05*abs(step_up)) and (time gt 20u) and (time lt 620u)
let outside_down = (abs(vout - final_0) gt 0.05*abs(step_down)) and (time gt 620u)
let settle_up_us = (vecmax(time*outside_up) - 20u)*1e6
let settle_down_us = (vecmax(time*outside_down) - 620u)*1e6
let settle_us = settle_up_us
if settle_down_us > settle_up_us
  let settle_us = settle_down_us
end
let step_up_mv = step_up*1e3
let step_down_mv = step_down*1e3
print step_up_mv step_down_mv settle_up_us settle_down_us settle_us

* waveform for the datasheet's step plot
wrdata settle_vout.txt v(VOUT) v(VREF)
.endc
.end

shrike-spot trim sweep, codes 0 to 31, centred spot over background

.include top/shrike_channel.spice
.include benches/supplies.inc
.include benches/rig.inc
.include benches/idle_inject.inc
.include benches/nodeset.inc

* PHOTODIODES
* 1 nA spot split over inputs 3 and 4, 200 pA on every row.
Iph0 ROW0 0 200p
Iph1 ROW1 0 200p
Iph2 ROW2 0 200p
Iph3 ROW3 0 700p
Iph4 ROW4 0 700p
Iph5 ROW5 0 200p
Iph6 ROW6 0 200p
Iph7 ROW7 0 200p

* CHANNEL
Xchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 shrike_channel

.control
save v(VOUT) v(VREF) v(xchan.xopen.strhi) v(xchan.xopen.strlo)
let output = vector(32)
let state_vout_mv = 0
let state_span_low_mv = 1e3
let state_span_high_mv = 0

* Each code gets an operating point of its own, searched from the nodesets. In a dc
* sweep the first point takes a plain Newton step and each code step flips trim
* switches at once, and both run into a singular matrix on some dies.
let k = 0
while k < 32
  alter Vcode dc = $&k
  op
  let output[k] = v(VOUT)
  let away = abs(v(VOUT) - v(VREF))*1e3
  let span = (v(xchan.xopen.strhi) - v(xchan.xopen.strlo))*1e3
  if away > state_vout_mv
    let state_vout_mv = away
  end
  if span < state_span_low_mv
    let state_span_low_mv = span
  end
  if span > state_span_high_mv
    let state_span_high_mv = span
  end
  let k = k + 1
end
print state_vout_mv state_span_low_mv state_span_high_mv

* range each way from code 16, largest step, and one direction at every step
let steps = (output[1,31] - output[0,30])*1e3
let range_up_mv = (output[0] - output[16])*1e3
let range_down_mv = (output[16] - output[31])*1e3
let step_mv = vecmax(abs(steps))
let monotonic = (vecmax(steps) lt 0) or (vecmin(steps) gt 0)
print range_up_mv range_down_mv step_mv monotonic
print output
.endc
.end

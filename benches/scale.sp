shrike-spot centroid shift with all currents scaled by 0.5 and 2

.include top/shrike_channel.spice

.include benches/supplies.inc
.include benches/rig.inc
.include benches/idle_inject.inc
.include benches/nodeset.inc

* PHOTODIODES
* A 1 nA spot split between the two inputs next to position POS, over 200 pA on every row,
* all scaled by LIGHT.
.param light=1
* max(0, 1 - |POS - n|) is written as (a + |a|)/2.
Vpos POS 0 0
Bph0 ROW0 0 I = {light}*(200p + 0.5n*((1-abs(v(POS)-0)) + abs(1-abs(v(POS)-0))))
Bph1 ROW1 0 I = {light}*(200p + 0.5n*((1-abs(v(POS)-1)) + abs(1-abs(v(POS)-1))))
Bph2 ROW2 0 I = {light}*(200p + 0.5n*((1-abs(v(POS)-2)) + abs(1-abs(v(POS)-2))))
Bph3 ROW3 0 I = {light}*(200p + 0.5n*((1-abs(v(POS)-3)) + abs(1-abs(v(POS)-3))))
Bph4 ROW4 0 I = {light}*(200p + 0.5n*((1-abs(v(POS)-4)) + abs(1-abs(v(POS)-4))))
Bph5 ROW5 0 I = {light}*(200p + 0.5n*((1-abs(v(POS)-5)) + abs(1-abs(v(POS)-5))))
Bph6 ROW6 0 I = {light}*(200p + 0.5n*((1-abs(v(POS)-6)) + abs(1-abs(v(POS)-6))))
Bph7 ROW7 0 I = {light}*(200p + 0.5n*((1-abs(v(POS)-7)) + abs(1-abs(v(POS)-7))))

* CHANNEL
Xchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 shrike_channel

.control
save v(POS) v(VOUT) v(VREF) v(xchan.xopen.strhi) v(xchan.xopen.strlo)
let state_vout_mv = 0
let state_span_low_mv = 1e3
let state_span_high_mv = 0
foreach scale 1 0.5 2
  alterparam light = $scale
  reset
  dc Vpos 0 7 0.25

  * worst state of every point so far
  let away = vecmax(abs(v(VOUT) - v(VREF)))*1e3
  let span = (v(xchan.xopen.strhi) - v(xchan.xopen.strlo))*1e3
  if away > state_vout_mv
    let state_vout_mv = away
  end
  if vecmin(span) < state_span_low_mv
    let state_span_low_mv = vecmin(span)
  end
  if vecmax(span) > state_span_high_mv
    let state_span_high_mv = vecmax(span)
  end
end
print state_vout_mv state_span_low_mv state_span_high_mv

* largest move at any position against the unscaled transfer
let shift_half_mv = vecmax(abs(dc2.vout - dc1.vout))*1e3
let shift_double_mv = vecmax(abs(dc3.vout - dc1.vout))*1e3
let shift_mv = shift_half_mv
if shift_double_mv > shift_half_mv
  let shift_mv = shift_double_mv
end
print shift_half_mv shift_double_mv shift_mv
.endc
.end

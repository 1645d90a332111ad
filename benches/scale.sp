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
save v(VOUT) v(VREF) v(xchan.xopen.strhi) v(xchan.xopen.strlo)
let x = vector(29)/4
let output = vector(87)
let away = vector(87)
let spans = vector(87)

* Each position gets an operating point of its own, searched from the nodesets, as in
* transfer.sp.
let k = 0
foreach scale 1 0.5 2
  alterparam light = $scale
  reset
  let n = 0
  while n < 29
    let position = x[n]
    alter Vpos dc = $&position
    op
    let output[k] = v(VOUT)
    let away[k] = abs(v(VOUT) - v(VREF))*1e3
    let spans[k] = (v(xchan.xopen.strhi) - v(xchan.xopen.strlo))*1e3
    let k = k + 1
    let n = n + 1
  end
end
let state_vout_mv = vecmax(away)
let state_span_low_mv = vecmin(spans)
let state_span_high_mv = vecmax(spans)
print state_vout_mv state_span_low_mv state_span_high_mv

* largest move at any position against the unscaled transfer
let unscaled = output[0,28]
let shift_half_mv = vecmax(abs(output[29,57] - unscaled))*1e3
let shift_double_mv = vecmax(abs(output[58,86] - unscaled))*1e3
let shift_mv = shift_half_mv
if shift_double_mv > shift_half_mv
  let shift_mv = shift_double_mv
end
print shift_half_mv shift_double_mv shift_mv
.endc
.end

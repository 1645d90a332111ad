shrike-spot centroid transfer, 29 spot positions at code 16

.include top/shrike_channel.spice

.include benches/supplies.inc
.include benches/rig.inc
.include benches/idle_inject.inc
.include benches/nodeset.inc

* PHOTODIODES
* A 1 nA spot split between the two inputs next to position POS, over 200 pA on every row.
* max(0, 1 - |POS - n|) is written as (a + |a|)/2.
Vpos POS 0 0
Bph0 ROW0 0 I = 200p + 0.5n*((1-abs(v(POS)-0)) + abs(1-abs(v(POS)-0)))
Bph1 ROW1 0 I = 200p + 0.5n*((1-abs(v(POS)-1)) + abs(1-abs(v(POS)-1)))
Bph2 ROW2 0 I = 200p + 0.5n*((1-abs(v(POS)-2)) + abs(1-abs(v(POS)-2)))
Bph3 ROW3 0 I = 200p + 0.5n*((1-abs(v(POS)-3)) + abs(1-abs(v(POS)-3)))
Bph4 ROW4 0 I = 200p + 0.5n*((1-abs(v(POS)-4)) + abs(1-abs(v(POS)-4)))
Bph5 ROW5 0 I = 200p + 0.5n*((1-abs(v(POS)-5)) + abs(1-abs(v(POS)-5)))
Bph6 ROW6 0 I = 200p + 0.5n*((1-abs(v(POS)-6)) + abs(1-abs(v(POS)-6)))
Bph7 ROW7 0 I = 200p + 0.5n*((1-abs(v(POS)-7)) + abs(1-abs(v(POS)-7)))

* CHANNEL
Xchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 shrike_channel

.control
save v(VOUT) v(VREF) v(xchan.xopen.strhi) v(xchan.xopen.strlo)
let x = vector(29)/4
let output = vector(29)
let reference = vector(29)
let spans = vector(29)

* Each position gets an operating point of its own, searched from the nodesets. The
* first point of a dc sweep takes a plain Newton step, which runs into a singular
* matrix on some dies.
let k = 0
while k < 29
  let position = x[k]
  alter Vpos dc = $&position
  op
  let output[k] = v(VOUT)
  let reference[k] = v(VREF)
  let spans[k] = (v(xchan.xopen.strhi) - v(xchan.xopen.strlo))*1e3
  let k = k + 1
end
let state_vout_mv = vecmax(abs(output - reference))*1e3
let state_span_low_mv = vecmin(spans)
let state_span_high_mv = vecmax(spans)
print state_vout_mv state_span_low_mv state_span_high_mv

* ideal moment over the specified positions VREF + (-45 + 90 n/7) mV
let num = 0*x
let den = 0*x
let n = 0
repeat 8
  let t = 1 - abs(x - n)
  let in = 200e-12 + 0.5e-9*(t + abs(t))
  let num = num + in*(-45e-3 + 90e-3*n/7)
  let den = den + in
  let n = n + 1
end
let ideal = reference + num/den
let err = (output - ideal)*1e3
let offset_mv = mean(err)
let error_mv = vecmax(abs(err - offset_mv))
let span_mv = mean(spans)
print offset_mv error_mv span_mv
print x err
.endc
.end

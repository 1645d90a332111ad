shrike-spot trim sweep, codes 0 to 31, centred spot over background

.include top/shrike_channel.spice
.include benches/supplies.inc
.include benches/rig.inc
.include benches/idle_inject.inc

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
save v(VOUT) v(CODE)
dc Vcode 0 31 1
let vout = v(VOUT)

* range each way from code 16, largest step, and one direction at every step
let steps = (vout[1,31] - vout[0,30])*1e3
let range_up_mv = (vout[0] - vout[16])*1e3
let range_down_mv = (vout[16] - vout[31])*1e3
let step_mv = vecmax(abs(steps))
let monotonic = (vecmax(steps) lt 0) or (vecmin(steps) gt 0)
print range_up_mv range_down_mv step_mv monotonic
print v(CODE) vout
.endc
.end

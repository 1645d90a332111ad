shrike-spot supply current from a transient, centred spot over background

.include top/shrike_channel.spice
.include benches/supplies.inc
.include benches/rig.inc
.include benches/idle_inject.inc
.include benches/nodeset.inc

* PHOTODIODES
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
save i(Vdd) i(Vddd) i(Vref) v(VOUT) v(VREF) v(xchan.xopen.strhi) v(xchan.xopen.strlo)
tran 1u 300u

* state from the operating point on
let state_vout_mv = vecmax(abs(v(VOUT) - v(VREF)))*1e3
let span = (v(xchan.xopen.strhi) - v(xchan.xopen.strlo))*1e3
let state_span_low_mv = vecmin(span)
let state_span_high_mv = vecmax(span)
print state_vout_mv state_span_low_mv state_span_high_mv

meas tran idd avg i(Vdd) from=200u to=300u
meas tran iddd avg i(Vddd) from=200u to=300u
let idd_ua = -idd*1e6
let iddd_na = -iddd*1e9
print idd_ua iddd_na
.endc
.end

shrike-spot small-signal bandwidth, spot modulated between inputs 3 and 4

.include top/shrike_channel.spice
.include benches/supplies.inc
.include benches/rig.inc
.include benches/idle_inject.inc
.include benches/nodeset.inc

* PHOTODIODES
* 1 nA spot over 200 pA; the AC part moves light from input 3 to input 4.
Iph0 ROW0 0 200p
Iph1 ROW1 0 200p
Iph2 ROW2 0 200p
Iph3 ROW3 0 dc 700p ac 100p 0
Iph4 ROW4 0 dc 700p ac 100p 180
Iph5 ROW5 0 200p
Iph6 ROW6 0 200p
Iph7 ROW7 0 200p

* CHANNEL
Xchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 shrike_channel

.control
save v(VOUT) v(VREF) v(xchan.xopen.strhi) v(xchan.xopen.strlo)
op
let state_vout_mv = abs(v(VOUT) - v(VREF))*1e3
let state_span_low_mv = (v(xchan.xopen.strhi) - v(xchan.xopen.strlo))*1e3
let state_span_high_mv = state_span_low_mv
print state_vout_mv state_span_low_mv state_span_high_mv

ac dec 20 10 10meg
let gain_db = db(v(VOUT))
meas ac low_db find gain_db at=10
let corner_db = low_db - 3
meas ac bandwidth_hz when gain_db=corner_db fall=1
meas ac peak_db max gain_db
let peaking_db = peak_db - low_db
let bandwidth_khz = bandwidth_hz*1e-3
print bandwidth_khz peaking_db

* response for the datasheet's plot
let phase_deg = 180/pi*cph(v(VOUT))
wrdata ac_response.txt gain_db phase_deg
.endc
.end

shrike-spot buffer loop gain as a follower, probe at its inverting input

.include top/shrike_channel.spice
.include benches/supplies.inc
.include benches/rig.inc
.include benches/idle_inject.inc
.include benches/nodeset_open.inc

* PHOTODIODES
* 1 nA spot split between inputs 3 and 4, over 200 pA on every input
Iph0 ROW0 0 200p
Iph1 ROW1 0 200p
Iph2 ROW2 0 200p
Iph3 ROW3 0 700p
Iph4 ROW4 0 700p
Iph5 ROW5 0 200p
Iph6 ROW6 0 200p
Iph7 ROW7 0 200p

* CHANNEL WITH THE PROBE
* The probe opens the follower between VOUT and the buffer's inverting input. The
* centroid loop stays closed through the buffer's open-loop gain, so the loop gain
* is below 0 dB at low frequency and the margin is read at the last crossing, with
* the phase taken modulo 360.
Xchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 FB VOUT RXT RXT shrike_channel_open
Vprobe FB VOUT dc 0 ac 1

.control
save v(VOUT) v(FB) v(VOUT) v(VREF) v(xchan.strhi) v(xchan.strlo)
op
let state_vout_mv = abs(v(VOUT) - v(VREF))*1e3
let state_span_low_mv = (v(xchan.strhi) - v(xchan.strlo))*1e3
let state_span_high_mv = state_span_low_mv
print state_vout_mv state_span_low_mv state_span_high_mv

ac dec 40 1 100meg
let loop = -v(VOUT)/v(FB)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac dc_gain_db find loop_db at=1
meas ac crossover_hz when loop_db=0 fall=last
meas ac phase_deg find loop_phase at=crossover_hz
let phase_wrapped = phase_deg
while phase_wrapped > 0
let phase_wrapped = phase_wrapped - 360
end
while phase_wrapped <= -360
let phase_wrapped = phase_wrapped + 360
end
let pm_deg = 180 + phase_wrapped
print crossover_hz
print pm_deg
.endc
.end

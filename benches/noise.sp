shrike-spot output noise, 1 nA spot at input 3.5 over 200 pA, typical

.include top/shrike_channel.spice
.include benches/supplies.inc
.include benches/rig.inc
.include benches/idle_inject.inc
.include benches/nodeset.inc

* PHOTODIODES
* The bench sources are noiseless, so the figure holds the channel's own noise only and
* leaves out the photocurrent's shot noise.
Iph0 ROW0 0 200p
Iph1 ROW1 0 200p
Iph2 ROW2 0 200p
Iph3 ROW3 0 dc 700p ac 1
Iph4 ROW4 0 700p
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

* Output noise from 1 Hz to 1 MHz, well past the centroid loop's crossover near 4 kHz.
* Row 3's source names the analysis; its gain is not used.
save all
noise v(VOUT) Iph3 dec 10 1 1meg
* Ten points a decade from 1 Hz put 10 Hz and 1 kHz at points 10 and 30.
setplot noise1
let density_10_hz = frequency[10]
let density_10_nv = onoise_spectrum[10]*1e9
let density_1k_hz = frequency[30]
let density_1k_nv = onoise_spectrum[30]*1e9
print density_10_hz density_10_nv density_1k_hz density_1k_nv
setplot noise2
let vout_uv = onoise_total*1e6
print vout_uv
.endc
.end

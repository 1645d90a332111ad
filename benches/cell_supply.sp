shrike-spot cell supply current from a transient, centred spot, 25 pA a pixel

.include top/shrike_cell.spice
.include benches/cell_supplies.inc
.include benches/cell_rig.inc
.include benches/idle_inject.inc
.include benches/pixels.inc

* SPOT
* Centred: 250 pA on each of pixels (3, 3), (3, 4), (4, 3) and (4, 4).
.param light=1 k=0
Vposx POSX 0 3.5
Vposy POSY 0 3.5

* CELL
Xcell VDD 0 VDDD VREF VOUTX VOUTY ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4
+ TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4 shrike_cell

.control
save i(Vdd) i(Vddd) i(Vref) v(VOUTX) v(VOUTY) v(VREF) v(xcell.xopen.strhix) v(xcell.xopen.strlox) v(xcell.xopen.strhiy) v(xcell.xopen.strloy)
tran 1u 1.3m 0 10u uic
let late = time gt 1m

* state after the power-up from 0 V, which replaces an operating point from nodesets
let state_vout_mv = vecmax(abs(v(VOUTX) - v(VREF))*late)*1e3
let span = (v(xcell.xopen.strhix) - v(xcell.xopen.strlox))*1e3
let state_span_low_mv = vecmin(span + 1e3*(1 - late))
let state_span_high_mv = vecmax(span*late)
print state_vout_mv state_span_low_mv state_span_high_mv
let state_vout_mv = vecmax(abs(v(VOUTY) - v(VREF))*late)*1e3
let span = (v(xcell.xopen.strhiy) - v(xcell.xopen.strloy))*1e3
let state_span_low_mv = vecmin(span + 1e3*(1 - late))
let state_span_high_mv = vecmax(span*late)
print state_vout_mv state_span_low_mv state_span_high_mv


meas tran idd avg i(Vdd) from=1m to=1.3m
meas tran iddd avg i(Vddd) from=1m to=1.3m
meas tran iref avg i(Vref) from=1m to=1.3m
let idd_ua = -idd*1e6
let iddd_na = -iddd*1e9
let iref_na = -iref*1e9
print idd_ua iddd_na iref_na
.endc
.end

shrike-spot cell settling after a corner-to-corner spot jump, 25 pA a pixel

.include top/shrike_cell.spice
.include benches/cell_supplies.inc
.include benches/cell_rig.inc
.include benches/idle_inject.inc
.include benches/pixels.inc

* SPOT
* The cell powers up from 0 V with 1 nA on pixel (0, 0), because an operating point of
* the cell from nodesets is not found at every corner. The spot jumps to pixel (7, 7) at
* 1.02 ms and back at 1.62 ms, 1 us edges.
.param light=1 k=0
Vposx POSX 0 PWL(0 0 1.02m 0 1.021m 7 1.62m 7 1.621m 0)
Vposy POSY 0 PWL(0 0 1.02m 0 1.021m 7 1.62m 7 1.621m 0)

* CELL
Xcell VDD 0 VDDD VREF VOUTX VOUTY ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4
+ TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4 shrike_cell

.control
save v(VOUTX) v(VOUTY) v(VREF) v(xcell.xopen.strhix) v(xcell.xopen.strlox) v(xcell.xopen.strhiy) v(xcell.xopen.strloy)
tran 0.5u 2.22m 0 2u uic
let late = time gt 1m

* state after the power-up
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

* each axis and jump: final value from the last 40 us of its window, then the last
* time the output lay outside 5% of the step from it
let vout = v(VOUTX)
meas tran start_x avg v(VOUTX) from=1.01m to=1.02m
meas tran far_x avg v(VOUTX) from=1.58m to=1.62m
meas tran back_x avg v(VOUTX) from=2.18m to=2.22m
let step_x_mv = (far_x - start_x)*1e3
let outside_up = (abs(vout - far_x) gt 0.05*abs(far_x - start_x)) and (time gt 1.02m) and (time lt 1.62m)
let outside_down = (abs(vout - back_x) gt 0.05*abs(back_x - far_x)) and (time gt 1.62m)
let settle_up_x_us = (vecmax(time*outside_up) - 1.02m)*1e6
let settle_down_x_us = (vecmax(time*outside_down) - 1.62m)*1e6
let settle_x_us = settle_up_x_us
if settle_down_x_us > settle_up_x_us
  let settle_x_us = settle_down_x_us
end
print step_x_mv settle_up_x_us settle_down_x_us settle_x_us

let vout = v(VOUTY)
meas tran start_y avg v(VOUTY) from=1.01m to=1.02m
meas tran far_y avg v(VOUTY) from=1.58m to=1.62m
meas tran back_y avg v(VOUTY) from=2.18m to=2.22m
let step_y_mv = (far_y - start_y)*1e3
let outside_up = (abs(vout - far_y) gt 0.05*abs(far_y - start_y)) and (time gt 1.02m) and (time lt 1.62m)
let outside_down = (abs(vout - back_y) gt 0.05*abs(back_y - far_y)) and (time gt 1.62m)
let settle_up_y_us = (vecmax(time*outside_up) - 1.02m)*1e6
let settle_down_y_us = (vecmax(time*outside_down) - 1.62m)*1e6
let settle_y_us = settle_up_y_us
if settle_down_y_us > settle_up_y_us
  let settle_y_us = settle_down_y_us
end
print step_y_mv settle_up_y_us settle_down_y_us settle_y_us

.endc
.end

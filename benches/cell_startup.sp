shrike-spot cell start-up from a supply ramp, 100 pA a line

.include top/shrike_cell.spice
.include benches/cell_rig.inc
.include benches/idle_inject.inc
.include benches/pixels.inc

* SUPPLY RAMP
* As for the channel: both supplies ramp from 0 V at 10 us over TRAMP, and VREF leads
* VDD by the 0.3 V that its rating allows until it reaches 1.2 V.
.param tramp=10u
Vdd VDD 0 dc {vdd} PWL(0 0 10u 0 {10u+tramp} {vdd})
Vddd VDDD 0 dc {vddd} PWL(0 0 10u 0 {10u+tramp} {vddd})
Vref REFSRC 0 dc 1.2 PWL(0 0 10u 0.3 {10u+tramp*0.9/vdd} 1.2)
Rref REFSRC VREF 1k
Vtramp TRAMP 0 {tramp}
.tran 0.5u {10u+tramp+1.5m} 0 2u uic

* LIGHT
* 12.5 pA a pixel, 100 pA a line, with the spot off the array and no deep current.
.param light=0.5 k=0
Vposx POSX 0 -5
Vposy POSY 0 -5

* CELL
Xcell VDD 0 VDDD VREF VOUTX VOUTY ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4
+ TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4 shrike_cell

.control
save v(TRAMP) v(VDD) v(VOUTX) v(VOUTY) v(VREF) v(xcell.xopen.xhold.hold)
+ v(xcell.xopen.strhix) v(xcell.xopen.strlox) v(xcell.xopen.strhiy) v(xcell.xopen.strloy)
+ v(ROW0) v(ROW1) v(ROW2) v(ROW3) v(ROW4) v(ROW5) v(ROW6) v(ROW7)
+ v(COL0) v(COL1) v(COL2) v(COL3) v(COL4) v(COL5) v(COL6) v(COL7)

* ramp from 0 V, 1.5 ms past the ramp's end
run
let ramp_end = 10e-6 + v(TRAMP)[0]
let tstop = time[length(time) - 1]
let late = time gt ramp_end

* state at the end, where both outputs are judged against their final values
let final = time gt (tstop - 50e-6)
let finalx = mean(v(VOUTX)*final)/mean(final)
let finaly = mean(v(VOUTY)*final)/mean(final)
let vref_end = v(VREF)[length(time) - 1]
let state_vout_mv = abs(finalx - vref_end)*1e3
let state_span_low_mv = (v(xcell.xopen.strhix) - v(xcell.xopen.strlox))[length(time) - 1]*1e3
let state_span_high_mv = state_span_low_mv
print state_vout_mv state_span_low_mv state_span_high_mv
let state_vout_mv = abs(finaly - vref_end)*1e3
let state_span_low_mv = (v(xcell.xopen.strhiy) - v(xcell.xopen.strloy))[length(time) - 1]*1e3
let state_span_high_mv = state_span_low_mv
print state_vout_mv state_span_low_mv state_span_high_mv

* start-up: the last time either output lay outside 2 mV of its final value, from the
* ramp's end; zero where both already hold at the ramp's end
let outside = ((abs(v(VOUTX) - finalx) gt 2e-3) or (abs(v(VOUTY) - finaly) gt 2e-3)) and late
let last_outside = vecmax(time*outside)
let start_us = 0
if last_outside > ramp_end
  let start_us = (last_outside - ramp_end)*1e6
end
if last_outside > tstop - 20e-6
  let start_us = 1e6
end

* release: HOLD falls through VREF, where the line switches are off
let held = v(xcell.xopen.xhold.hold) gt v(VREF)
let release = vecmax(time*held)
let release_us = (release - ramp_end)*1e6
let after = time gt release
let line_mv = 0
foreach line v(ROW0) v(ROW1) v(ROW2) v(ROW3) v(ROW4) v(ROW5) v(ROW6) v(ROW7) v(COL0) v(COL1) v(COL2) v(COL3) v(COL4) v(COL5) v(COL6) v(COL7)
  let peak = vecmax(($line - v(VREF))*after)*1e3
  let dip = vecmin(($line - v(VREF))*after)*1e3
  echo "$line after the release: peak $&peak mV, dip $&dip mV against VREF"
  if peak > line_mv
    let line_mv = peak
  end
  if -dip > line_mv
    let line_mv = -dip
  end
end
if release > tstop - 20e-6
  echo "the lines were never released"
  let line_mv = 1000
end
print release_us start_us line_mv
.endc
.end

shrike-spot input mirror loop gain on input 3, probe between the row and its sense input

.include top/shrike_channel.spice
.include benches/supplies.inc
.include benches/rig.inc
.include benches/idle_inject.inc
.include benches/nodeset_open.inc

* PHOTODIODES
* Input 3 is stepped from 0.1 to 2.4 nA below, the others sit at 200 pA.
Iph0 ROW0 0 200p
Iph1 ROW1 0 200p
Iph2 ROW2 0 200p
Iph3 ROW3 0 1n
Iph4 ROW4 0 200p
Iph5 ROW5 0 200p
Iph6 ROW6 0 200p
Iph7 ROW7 0 200p

* CHANNEL WITH THE PROBE
* SENSE3 drives only the amplifier gate, so the series source sees an open input.
Xchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ROW0 ROW1 ROW2 SENSE3 ROW4 ROW5 ROW6 ROW7 VOUT VOUT RXT RXT shrike_channel_open
Vprobe SENSE3 ROW3 dc 0 ac 1

.control
save v(ROW3) v(SENSE3) v(VOUT) v(VREF) v(xchan.strhi) v(xchan.strlo)
let state_vout_mv = 0
let state_span_low_mv = 1e3
let state_span_high_mv = 0
let worst = 1000
foreach light 100p 300p 1000p 2400p
  alter Iph3 dc = $light

  * worst state so far
  op
  let away = abs(v(VOUT) - v(VREF))*1e3
  let span = (v(xchan.strhi) - v(xchan.strlo))*1e3
  if away > state_vout_mv
    let state_vout_mv = away
  end
  if span < state_span_low_mv
    let state_span_low_mv = span
  end
  if span > state_span_high_mv
    let state_span_high_mv = span
  end

  ac dec 40 1 10meg
  let loop = -v(ROW3)/v(SENSE3)
  let loop_db = db(loop)
  let loop_phase = 180*cph(loop)/pi
  let crossover_hz = 0
  let phase_deg = 0
  meas ac crossover_hz when loop_db=0 fall=last
  meas ac phase_deg find loop_phase at=crossover_hz
  let phase_wrapped = phase_deg
  while phase_wrapped > 0
    let phase_wrapped = phase_wrapped - 360
  end
  while phase_wrapped <= -360
    let phase_wrapped = phase_wrapped + 360
  end
  let margin = 180 + phase_wrapped
  * A failed meas keeps the old value, so a missing crossover sets the figure to fail.
  if crossover_hz <= 0
    let margin = -999
  end
  echo "margin_deg_$light = $&margin"
  echo "crossover_hz_$light = $&crossover_hz"
  if margin < worst
    let worst = margin
  end
end
let pm_deg = worst
print state_vout_mv state_span_low_mv state_span_high_mv
print pm_deg
.endc
.end

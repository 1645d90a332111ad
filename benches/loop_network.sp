shrike-spot centroid loop gain through VC and the buffer, probe at the B gates

.include top/shrike_channel.spice

.include benches/supplies.inc
.include benches/rig.inc
.include benches/idle_inject.inc
.include benches/nodeset_open.inc

* PHOTODIODES
* 1 nA spot on inputs 3 and 4 over 200 pA, all scaled by LIGHT. BRIGHT = 1 puts
* 2.4 nA on every input in its place, the largest pair current of the loop.
.param light=1 bright=0
Iph0 ROW0 0 {bright*2.4n + (1-bright)*200p*light}
Iph1 ROW1 0 {bright*2.4n + (1-bright)*200p*light}
Iph2 ROW2 0 {bright*2.4n + (1-bright)*200p*light}
Iph3 ROW3 0 {bright*2.4n + (1-bright)*700p*light}
Iph4 ROW4 0 {bright*2.4n + (1-bright)*700p*light}
Iph5 ROW5 0 {bright*2.4n + (1-bright)*200p*light}
Iph6 ROW6 0 {bright*2.4n + (1-bright)*200p*light}
Iph7 ROW7 0 {bright*2.4n + (1-bright)*200p*light}

* CHANNEL WITH THE PROBE
* The probe sits between the buffer output and the B gates, which draw no current.
Xchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 VOUT GATEB RXT RXT shrike_channel_open
Vprobe GATEB VOUT dc 0 ac 1

.control
save v(VOUT) v(GATEB) v(VREF) v(xchan.strhi) v(xchan.strlo)
let state_vout_mv = 0
let state_span_low_mv = 1e3
let state_span_high_mv = 0
let worst = 1000
let worst_bright = 1000

* Codes 0, 16 and 31 set the mirror ratio from 0.6 to 1.6, and with it the A side's
* share of the loop. Each code runs at half, once and twice the test light, and then
* in the bright field, which scale 0 stands for.
foreach code 0 16 31
  alterparam code = $code
  foreach scale 0.5 1 2 0
    if $scale = 0
      alterparam light = 1
      alterparam bright = 1
    else
      alterparam light = $scale
      alterparam bright = 0
    end
    reset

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

    ac dec 20 1 10meg
    let loop = -v(VOUT)/v(GATEB)
    let loop_db = db(loop)
    let loop_phase = 180*cph(loop)/pi

    * A failed meas keeps the old value, so each is cleared first and a missing
    * crossover sets the figure to fail.
    let crossover_hz = 0
    let phase_deg = 0
    meas ac crossover_hz when loop_db=0 fall=1
    meas ac phase_deg find loop_phase at=crossover_hz
    let margin = 180 + phase_deg
    if crossover_hz <= 0
      let margin = -999
    end
    echo "code $code light $scale margin_deg = $&margin crossover_hz = $&crossover_hz"
    if $scale = 0
      if margin < worst_bright
        let worst_bright = margin
      end
    else
      if margin < worst
        let worst = margin
      end
    end
  end
end

let pm_deg = worst
let pm_bright_deg = worst_bright
print state_vout_mv state_span_low_mv state_span_high_mv
print pm_deg pm_bright_deg
.endc
.end

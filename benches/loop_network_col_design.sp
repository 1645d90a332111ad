shrike-spot column centroid loop gain through VC and the buffer, probe at the B gates

.include benches/col_loop.inc

* The probe sits between the buffer output and the B gates, which draw no current.
Vgate GATEB VOUT dc 0 ac 1
Vfb FB VOUT 0

.control
set num_threads=1
save VOUT GATEB VREF
let worst = 1000
let worst_bright = 1000
let crossover_high_hz = 0

* Codes 0, 16 and 31 set the mirror ratio from 1.7 to 0.6. Each code runs at half, once
* and twice the test light, and then with 2.4 nA on every input, which scale 0 stands for.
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
    op
    let vout_dc = v(VOUT)
    set vout_dc = "$&vout_dc"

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
    echo "code $code light $scale vout $vout_dc margin_deg $&margin crossover_hz $&crossover_hz"
    if crossover_hz > crossover_high_hz
      let crossover_high_hz = crossover_hz
    end
    if $scale = 0
      if margin < worst_bright
        let worst_bright = margin
      end
    else
      if margin < worst
        let worst = margin
      end
    end
    destroy all
  end
end

let pm_deg = worst
let pm_bright_deg = worst_bright
print pm_deg pm_bright_deg crossover_high_hz
.endc
.end

shrike-spot buffer loop gain as a follower on the column core's VC, probe at its inverting input

.include benches/col_loop.inc

* The probe opens the follower between VOUT and the buffer's inverting input. The
* centroid loop stays closed through the buffer's open-loop gain, so the loop gain
* is below 0 dB at low frequency and the margin is read at the last crossing, with
* the phase taken modulo 360.
Vgate GATEB VOUT 0
Vfb FB VOUT dc 0 ac 1

.control
set num_threads=1
save VOUT FB VC
let worst = 1000
let worst_bright = 1000
let gbw_low_hz = 1e12

* The test light, and the bright field as a record, at codes 0, 16 and 31
foreach code 0 16 31
  alterparam code = $code
  foreach bright 0 1
    alterparam bright = $bright
    reset
    op
    let vc_dc = v(VC)
    set vc_dc = "$&vc_dc"

    ac dec 40 1 100meg
    let loop = -v(VOUT)/v(FB)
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
    if crossover_hz <= 0
      let margin = -999
    end
    echo "code $code bright $bright vc $vc_dc margin_deg $&margin crossover_hz $&crossover_hz"
    if $bright = 1
      if margin < worst_bright
        let worst_bright = margin
      end
    else
      if margin < worst
        let worst = margin
      end
    end
    if crossover_hz < gbw_low_hz
      let gbw_low_hz = crossover_hz
    end
    destroy all
  end
end

let pm_deg = worst
let pm_bright_deg = worst_bright
let crossover_low_hz = gbw_low_hz
print pm_deg pm_bright_deg crossover_low_hz
.endc
.end

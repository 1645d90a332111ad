shrike-spot tester input receiver, output edges, thresholds and idle current

* The load is the input of sg13g2_buf_2, the largest first cell on an input of the routed
* logic (the clock root buffer), from the kit's netlist, with 20 fF of wire.

* SUPPLIES
* Each receiver has its own source, so that its current can be read alone.
Vfast VFAST 0 {vddd}
Vslow VSLOW 0 {vddd}
Vnoisy VNOISY 0 {vddd}
Vlow VLOW 0 {vddd}
Vhigh VHIGH 0 {vddd}
Vlogic VLOGIC 0 {vddd}

* TESTER EDGES
* 5 ns edges at VDDD levels through 100 Ohm, two periods.
Vtest T 0 PULSE(0 {vddd} 20n 5n 5n 95n 200n)
Rtest T A 100
Xfast VFAST 0 A Y shrike_receiver
Xload YL Y VLOGIC 0 sg13g2_buf_2
Cwire Y 0 20f

* SLOW RAMPS
* 2 us ramps up and down, clean for the thresholds, and with bounded noise stepping every
* 2 ns to catch a second edge. The noise spans +-0.1 V (0.2 V peak to peak), below the
* hysteresis at every corner, and trrandom repeats with the run's seed.
Vramp R 0 PWL(0 0 0.5u 0 2.5u {vddd} 3u {vddd} 5u 0 5.5u 0)
Rslow R AS 100
Xslow VSLOW 0 AS YS shrike_receiver
Xloads YSL YS VLOGIC 0 sg13g2_buf_2
Cwires YS 0 20f
* The noise steps start 0.3 ns late, because a step on the same instant as a corner of
* the tester's PULSE stops the transient with a time step too small.
Vnoise RN R dc 0 trrandom(1 2n 0.3n 0.1 0)
Rnoisy RN AN 100
Xnoisy VNOISY 0 AN YN shrike_receiver
Xloadn YNL YN VLOGIC 0 sg13g2_buf_2
Cwiren YN 0 20f

* IDLE
* Input held at each rail for the idle current.
Xlow VLOW 0 0 YLOW shrike_receiver
Xhigh VHIGH 0 VHIGH YHIGH shrike_receiver

.control
set num_threads=1

* TESTER EDGES
save v(VFAST) v(T) v(A) v(Y) i(Vlow) i(Vhigh)
tran 20p 420n
let vddd = mean(v(VFAST))
meas tran rise1 TRIG v(Y) VAL=0.2*vddd RISE=1 TARG v(Y) VAL=0.8*vddd RISE=1
meas tran rise2 TRIG v(Y) VAL=0.2*vddd RISE=2 TARG v(Y) VAL=0.8*vddd RISE=2
meas tran fall1 TRIG v(Y) VAL=0.8*vddd FALL=1 TARG v(Y) VAL=0.2*vddd FALL=1
meas tran fall2 TRIG v(Y) VAL=0.8*vddd FALL=2 TARG v(Y) VAL=0.2*vddd FALL=2
let rise_ns = max(rise1, rise2)*1e9
let fall_ns = max(fall1, fall2)*1e9
let slew_ns = max(rise_ns, fall_ns)
print rise_ns fall_ns slew_ns

meas tran delay_rise TRIG v(A) VAL=0.5*vddd RISE=1 TARG v(Y) VAL=0.5*vddd RISE=1
meas tran delay_fall TRIG v(A) VAL=0.5*vddd FALL=1 TARG v(Y) VAL=0.5*vddd FALL=1
let delay_ns = max(delay_rise, delay_fall)*1e9
print delay_ns

* Idle current late in the run, long after the last settling.
meas tran idle_low AVG i(Vlow) FROM=200n TO=420n
meas tran idle_high AVG i(Vhigh) FROM=200n TO=420n
let idle_low_pa = -idle_low*1e12
let idle_high_pa = -idle_high*1e12
print idle_low_pa idle_high_pa

* Every input edge opens a window up to the next one. In it, Y must cross 20, 50 and
* 80 % of VDDD exactly once, and it must end within 10 % of the tester's level, which
* prints edges = 0 where it does not. A failed meas keeps its old value, so each result
* is removed after use.
let last = length(time) - 1
let before = length(time) - 2
foreach start 20e-9 120e-9 220e-9 320e-9
  let inside = (time ge $start) & (time lt $start + 100e-9)
  let inside = inside[1,$&last]
  foreach share 0.2 0.5 0.8
    let above = v(Y) gt $share*vddd
    let edges = mean(abs(above[1,$&last] - above[0,$&before])*inside)*last
    print edges
    unlet above edges
  end
  unlet inside
end
foreach stop 119e-9 219e-9 319e-9 419e-9
  meas tran settled FIND v(Y) AT=$stop
  meas tran tester FIND v(T) AT=$stop
  let edges = abs(settled - tester) le 0.1*vddd
  print edges
  unlet settled tester edges
end

* SLOW RAMPS
save v(VSLOW) v(AS) v(YS) v(R) v(YN)
tran 0.5n 5.5u
let vddd = mean(v(VSLOW))
meas tran vth_high FIND v(AS) WHEN v(YS)=0.5*vddd RISE=1
meas tran vth_low FIND v(AS) WHEN v(YS)=0.5*vddd FALL=1
let vth_high_v = vth_high
let vth_low_v = vth_low
let hysteresis_mv = (vth_high - vth_low)*1e3
print vth_high_v vth_low_v hysteresis_mv

let last = length(time) - 1
let before = length(time) - 2
foreach output v(YS) v(YN)
  foreach start 0.5e-6 3e-6
    let inside = (time ge $start) & (time lt $start + 2.5e-6)
    let inside = inside[1,$&last]
    foreach share 0.2 0.5 0.8
      let above = $output gt $share*vddd
      let edges = mean(abs(above[1,$&last] - above[0,$&before])*inside)*last
      print edges
      unlet above edges
    end
    unlet inside
  end
  foreach stop 2.999e-6 5.499e-6
    meas tran settled FIND $output AT=$stop
    meas tran ramp FIND v(R) AT=$stop
    let edges = abs(settled - ramp) le 0.1*vddd
    print edges
    unlet settled ramp edges
  end
end
.endc
.end

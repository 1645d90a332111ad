shrike-spot core alone, centroid at code 16 against the ideal first moment

* SUPPLIES AND REFERENCE
Vdd VDD 0 {vdd}
Vrefs VREFS 0 1.2
Rref VREFS VREF 1k

* STRING CURRENT
* 0.2 uA at typical, set through one replica unit so that the span stays 90 mV at
* every corner, as R_X in shrike_bias makes it in the channel.
Vrep REP 0 {90m/14}
Vsense REP REPR 0
XRrep REPR 0 0 rppd w=0.5u l=63.02u
Fhi VDD STRHI Vsense 1
Flo STRLO 0 Vsense 1

* TAILS
* Five times a 1 nA spot split between the two inputs next to POS, over 200 pA.
* max(0, 1 - |POS - n|) is written as (a + |a|)/2.
Vpos POS 0 0
Bt0 VDD TAIL0 I = 5*(200p + 0.5n*((1-abs(v(POS)-0)) + abs(1-abs(v(POS)-0))))
Bt1 VDD TAIL1 I = 5*(200p + 0.5n*((1-abs(v(POS)-1)) + abs(1-abs(v(POS)-1))))
Bt2 VDD TAIL2 I = 5*(200p + 0.5n*((1-abs(v(POS)-2)) + abs(1-abs(v(POS)-2))))
Bt3 VDD TAIL3 I = 5*(200p + 0.5n*((1-abs(v(POS)-3)) + abs(1-abs(v(POS)-3))))
Bt4 VDD TAIL4 I = 5*(200p + 0.5n*((1-abs(v(POS)-4)) + abs(1-abs(v(POS)-4))))
Bt5 VDD TAIL5 I = 5*(200p + 0.5n*((1-abs(v(POS)-5)) + abs(1-abs(v(POS)-5))))
Bt6 VDD TAIL6 I = 5*(200p + 0.5n*((1-abs(v(POS)-6)) + abs(1-abs(v(POS)-6))))
Bt7 VDD TAIL7 I = 5*(200p + 0.5n*((1-abs(v(POS)-7)) + abs(1-abs(v(POS)-7))))

* ERROR NODE AND B GATES
* VC is held where it rests in the channel (1.18 to 1.22 V over the span at tt).
Vvc VC 0 1.2
Vout VOUT 0 1.2

* TRIM CODE 16
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 0
Vtrim3 TRIM3 0 0
Vtrim4 TRIM4 0 {vdd}
Vtrimb0 TRIMB0 0 {vdd}
Vtrimb1 TRIMB1 0 {vdd}
Vtrimb2 TRIMB2 0 {vdd}
Vtrimb3 TRIMB3 0 {vdd}
Vtrimb4 TRIMB4 0 0

Xcore VDD 0 VREF VC VOUT STRHI STRLO
+ TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 TAIL6 TAIL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4
+ shrike_core

.control
set num_threads=1
let worst = 0
let sane = 1
foreach pos 0 2.25 3.5 7
  alter vpos dc = $pos
  dc vout 1.13 1.27 0.1m

  * ideal moment over the specified positions VREF + (-45 + 90 n/7) mV
  let num = 0
  let den = 0
  let n = 0
  repeat 8
    let t = 1 - abs($pos - n)
    let in = 200e-12 + 0.5e-9*(t + abs(t))
    let num = num + in*(-45e-3 + 90e-3*n/7)
    let den = den + in
    let n = n + 1
  end
  let ideal = mean(v(VREF)) + num/den

  * the single sign change of the current into VC, interpolated
  let iv = i(vvc)
  let vo = v(vout)
  let npts = length(iv)
  let below = iv lt 0
  let flips = abs(below[1,npts-1] - below[0,npts-2])
  let crossings = floor(mean(flips)*(npts - 1) + 0.5)
  let k = floor(mean(flips*vector(npts - 1))*(npts - 1) + 0.5)
  if crossings ne 1
    let sane = 0
    let k = 0
  end
  let centroid = vo[k] + (vo[k+1] - vo[k])*iv[k]/(iv[k] - iv[k+1])
  if abs(centroid - ideal) gt 20e-3
    let sane = 0
  end
  foreach tail TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 TAIL6 TAIL7
    if vecmax(v($tail)) gt vecmax(v(VDD)) - 0.2
      let sane = 0
    end
  end
  let err = (centroid - ideal)*1e3
  echo "position $pos: centroid $&centroid V, ideal $&ideal V, error $&err mV"
  if abs(err) gt worst
    let worst = abs(err)
  end
end

if sane
  let error_mv = worst
  print error_mv
else
  echo "core: no single crossing near the ideal moment, or a tail at the supply"
end
.endc
.end

shrike-spot column core levels and saturation margins

.include benches/col_loop.inc

Vgate GATEB VOUT 0
Vfb FB VOUT 0

.control
set num_threads=1
save all

* The end positions put the whole spot on one pair, and the end codes move the
* mirror ratio from 0.6 to 1.7.
let tail_low_v = 10
let tail_high_v = 0
let ia_low_v = 10
let vsg_diode_high_v = 0
let vc_low_v = 10
let vc_high_v = 0
let vc_vout_mv = 0
let margin_mv = 1e4
foreach code 0 16 31
  alterparam code = $code
  foreach pos 0 3.5 7 -1
    if $pos < 0
      alterparam pos = 3.5
      alterparam bright = 1
    else
      alterparam pos = $pos
      alterparam bright = 0
    end
    reset
    op

    let tails = vector(8)
    let tails[0] = v(TAIL0)
    let tails[1] = v(TAIL1)
    let tails[2] = v(TAIL2)
    let tails[3] = v(TAIL3)
    let tails[4] = v(TAIL4)
    let tails[5] = v(TAIL5)
    let tails[6] = v(TAIL6)
    let tails[7] = v(TAIL7)
    let tail_low = vecmin(tails)
    let tail_high = vecmax(tails)

    * drain to source of every saturated device of the core and the column bias
    let legs = vector(5)
    let legs[0] = v(VDD) - v(xcore.leg0)
    let legs[1] = v(VDD) - v(xcore.leg1)
    let legs[2] = v(VDD) - v(xcore.leg2)
    let legs[3] = v(VDD) - v(xcore.leg3)
    let legs[4] = v(VDD) - v(xcore.leg4)
    let margins = vector(8)
    let margins[0] = v(xcore.ia) - tail_high
    let margins[1] = v(VC) - tail_high
    let margins[2] = v(VDD) - v(VC)
    let margins[3] = vecmin(legs)
    let margins[4] = tail_low
    let margins[5] = v(VDD) - v(STRHI)
    let margins[6] = v(STRLO)
    let margins[7] = v(VDD) - v(IBBUF)
    let margin = vecmin(margins)*1e3

    let ia = v(xcore.ia)
    let vc = v(VC)
    let vout = v(VOUT)
    echo "code $code pos $pos tails $&tail_low $&tail_high ia $&ia vc $&vc vout $&vout margin $&margin"
    if tail_low < tail_low_v
      let tail_low_v = tail_low
    end
    if tail_high > tail_high_v
      let tail_high_v = tail_high
    end
    if v(xcore.ia) < ia_low_v
      let ia_low_v = v(xcore.ia)
    end
    if v(VDD) - v(xcore.ia) > vsg_diode_high_v
      let vsg_diode_high_v = v(VDD) - v(xcore.ia)
    end
    if v(VC) < vc_low_v
      let vc_low_v = v(VC)
    end
    if v(VC) > vc_high_v
      let vc_high_v = v(VC)
    end
    if abs(v(VC) - v(VOUT))*1e3 > vc_vout_mv
      let vc_vout_mv = abs(v(VC) - v(VOUT))*1e3
    end
    if margin < margin_mv
      let margin_mv = margin
    end
  end
end

print tail_low_v tail_high_v ia_low_v vsg_diode_high_v
print vc_low_v vc_high_v vc_vout_mv margin_mv
.endc
.end

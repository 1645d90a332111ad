shrike-spot column test source into columns held at 1.2 V

.include cells/shrike_bias.spice
.include cells/shrike_bias_col.spice
.include cells/shrike_inject_col.spice

Vdd VDD 0 {vdd}
Vref REFSRC 0 1.2
Rref REFSRC VREF 1k

* COLUMNS
* Each column held at 1.2 V, as its input stage holds it; the sources' currents are
* what the test source pushes into each.
Vc0 COL0 0 1.2
Vc1 COL1 0 1.2
Vc2 COL2 0 1.2
Vc3 COL3 0 1.2
Vc4 COL4 0 1.2
Vc5 COL5 0 1.2
Vc6 COL6 0 1.2
Vc7 COL7 0 1.2

* SELECT
* SEL at VDD levels, one column by SELECT (0 to 7), none for any other value
.param select=-1
Vs0 SEL0 0 {vdd*(select==0)}
Vs1 SEL1 0 {vdd*(select==1)}
Vs2 SEL2 0 {vdd*(select==2)}
Vs3 SEL3 0 {vdd*(select==3)}
Vs4 SEL4 0 {vdd*(select==4)}
Vs5 SEL5 0 {vdd*(select==5)}
Vs6 SEL6 0 {vdd*(select==6)}
Vs7 SEL7 0 {vdd*(select==7)}

* TEST SOURCE
* Xinj takes an exact 10 nA. Xreal takes IBINJ from the biases, and its columns
* are a ninth source held at 1.2 V.
Ib IBX 0 10n
Xinj VDD 0 IBX COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 shrike_inject_col
Xbias VDD 0 VREF RXT RXT RSTRHI RSTRLO
+ 0 0 0 0 0 0 0 0 0 0 BG shrike_bias
Xbiascol VDD 0 BG STRHI STRLO
+ VDD VDD VDD VDD VDD VDD VDD VDD 0 IBINJ 0 shrike_bias_col
Vcr COLR 0 1.2
Xreal VDD 0 IBINJ COLR COLR COLR COLR COLR COLR COLR COLR
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 shrike_inject_col
.nodeset v(RXT)=1.2 v(BG)={vdd-0.86}

.control
set num_threads=1
save all

let source_low_na = 10
let source_high_na = 0
let real_low_na = 10
let real_high_na = 0
let leak_fa = 0
let idle_fa = 0
let index = -1
while index < 8
  alterparam select = $&index
  reset
  op
  let into = vector(8)
  let into[0] = i(vc0)
  let into[1] = i(vc1)
  let into[2] = i(vc2)
  let into[3] = i(vc3)
  let into[4] = i(vc4)
  let into[5] = i(vc5)
  let into[6] = i(vc6)
  let into[7] = i(vc7)
  let real = i(vcr)
  let source = v(xinj.source)
  if index < 0
    * none selected: every column, either way
    let idle_fa = vecmax(abs(into))*1e15
    let real_idle = real
    echo "none source $&source idle_fa $&idle_fa"
  else
    let on = into[index]*1e9
    let into[index] = 0
    let off = vecmax(abs(into))*1e15
    let real_na = real*1e9
    echo "column $&index on_na $&on real_na $&real_na off_fa $&off source $&source"
    if on < source_low_na
      let source_low_na = on
    end
    if on > source_high_na
      let source_high_na = on
    end
    if real_na < real_low_na
      let real_low_na = real_na
    end
    if real_na > real_high_na
      let real_high_na = real_na
    end
    if off > leak_fa
      let leak_fa = off
    end
  end
  let index = index + 1
end

print source_low_na source_high_na real_low_na real_high_na leak_fa idle_fa
.endc
.end

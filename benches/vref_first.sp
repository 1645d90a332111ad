shrike-spot VREF applied with VDD and VDDD held at 0 V

.include top/shrike_channel.spice
.include benches/idle_inject.inc

* SUPPLIES
* Both are switched to 0 V below, before any analysis.
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}

* REFERENCE
* 1.2 V through 1 kOhm as in operation, then from a stiff source.
Vref REFSRC 0 1.2
Rref REFSRC VREF 1k

* TRIM CODE
* The logic that drives it is off too.
Rt0 0 TRIM0 100
Rt1 0 TRIM1 100
Rt2 0 TRIM2 100
Rt3 0 TRIM3 100
Rt4 0 TRIM4 100

* PHOTODIODES AND LOAD
* Dark rows.
Cr0 ROW0 0 2p
Cr1 ROW1 0 2p
Cr2 ROW2 0 2p
Cr3 ROW3 0 2p
Cr4 ROW4 0 2p
Cr5 ROW5 0 2p
Cr6 ROW6 0 2p
Cr7 ROW7 0 2p
Cload VOUT 0 10p

* CHANNEL
Xchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 shrike_channel

.control
save i(Vref) i(Vdd) v(VREF)
alter Vdd dc = 0
alter Vddd dc = 0

* through 1 kOhm
op
let vref_ua = -i(Vref)*1e6
let vref_pin_v = v(VREF)
let into_vdd_ua = i(Vdd)*1e6
print vref_ua vref_pin_v into_vdd_ua

* stiff
alter Rref = 1m
op
let vref_stiff_ua = -i(Vref)*1e6
let into_vdd_stiff_ua = i(Vdd)*1e6
print vref_stiff_ua into_vdd_stiff_ua
.endc
.end

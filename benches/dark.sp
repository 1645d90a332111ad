shrike-spot all-dark power-up, every row against its set point

.include top/shrike_channel.spice
.include benches/rig.inc
.include benches/idle_inject.inc

* SUPPLY RAMP
* VREF leads VDD by the 0.3 V that its rating allows until it reaches 1.2 V.
Vdd VDD 0 PWL(0 0 10u 0 20u {vdd})
Vddd VDDD 0 PWL(0 0 10u 0 20u {vddd})
Vref REFSRC 0 PWL(0 0 10u 0.3 {10u+10u*0.9/vdd} 1.2)
Rref REFSRC VREF 1k

* PHOTODIODES
* Dark: no current on any row, only the 2 pF of each photodiode.

* CHANNEL
Xchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 shrike_channel

.control
save v(VREF) v(VOUT) v(ROW0) v(ROW1) v(ROW2) v(ROW3) v(ROW4) v(ROW5) v(ROW6) v(ROW7)
tran 0.5u 3m 0 5u uic
let late = time gt 2e-3
let row_mv = 0
foreach row v(ROW0) v(ROW1) v(ROW2) v(ROW3) v(ROW4) v(ROW5) v(ROW6) v(ROW7)
  let away = vecmax(abs($row - v(VREF))*late)*1e3
  echo "$row lies up to $&away mV from VREF after 2 ms"
  if away > row_mv
    let row_mv = away
  end
end
print row_mv
.endc
.end

shrike-spot cell all-dark power-up, every row and column against VREF

.include top/shrike_cell.spice
.include benches/cell_rig.inc
.include benches/idle_inject.inc
.include benches/pixels.inc

* SUPPLY RAMP
* VREF leads VDD by the 0.3 V that its rating allows until it reaches 1.2 V.
Vdd VDD 0 PWL(0 0 10u 0 20u {vdd})
Vddd VDDD 0 PWL(0 0 10u 0 20u {vddd})
Vref REFSRC 0 PWL(0 0 10u 0.3 {10u+10u*0.9/vdd} 1.2)
Rref REFSRC VREF 1k

* LIGHT
* Dark: the pixel diodes' own leakage only.
.param light=0 k=0
Vposx POSX 0 3.5
Vposy POSY 0 3.5

* CELL
Xcell VDD 0 VDDD VREF VOUTX VOUTY ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4
+ TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4 shrike_cell

.control
save v(VREF) v(ROW0) v(ROW1) v(ROW2) v(ROW3) v(ROW4) v(ROW5) v(ROW6) v(ROW7)
+ v(COL0) v(COL1) v(COL2) v(COL3) v(COL4) v(COL5) v(COL6) v(COL7)
tran 0.5u 3m 0 5u uic
let late = time gt 2e-3
let line_mv = 0
foreach line v(ROW0) v(ROW1) v(ROW2) v(ROW3) v(ROW4) v(ROW5) v(ROW6) v(ROW7) v(COL0) v(COL1) v(COL2) v(COL3) v(COL4) v(COL5) v(COL6) v(COL7)
  let away = vecmax(abs($line - v(VREF))*late)*1e3
  echo "$line lies up to $&away mV from VREF after 2 ms"
  if away > line_mv
    let line_mv = away
  end
end
print line_mv
.endc
.end

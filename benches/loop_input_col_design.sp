shrike-spot coupled input loops on the pixel network, both axes closed

.include benches/supplies.inc
.include benches/pixels.inc
.include benches/input_harness.inc

* LIGHT
* Spot position in pixels, -10 for none.
.param light=1 k=0 posx=3 posy=3
Vposx POSX 0 {posx}
Vposy POSY 0 {posy}

* CELL
* input_harness has the ports of shrike_cell_open, which can take its place.
* No injection, both trim codes at 16.
Xcell VDD 0 VDDD VREF VOUTX VOUTY ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ 0 0 0 0 0 0 0 0 0 0 0 0 VDDD 0 0 0 0 VDDD
+ SENSER0 SENSER1 SENSER2 SENSER3 SENSER4 SENSER5 SENSER6 SENSER7
+ SENSEC0 SENSEC1 SENSEC2 SENSEC3 SENSEC4 SENSEC5 SENSEC6 SENSEC7
+ VOUTX VOUTY VOUTX VOUTY RXT RXT input_harness
Cloadx VOUTX 0 10p
Cloady VOUTY 0 10p

* PROBES
* Every line reaches its sense input through a source, so any set of loops can be
* broken with one injected signal.
Vsr0 SENSER0 ROW0 dc 0 ac 0
Vsr1 SENSER1 ROW1 dc 0 ac 0
Vsr2 SENSER2 ROW2 dc 0 ac 0
Vsr3 SENSER3 ROW3 dc 0 ac 0
Vsr4 SENSER4 ROW4 dc 0 ac 0
Vsr5 SENSER5 ROW5 dc 0 ac 0
Vsr6 SENSER6 ROW6 dc 0 ac 0
Vsr7 SENSER7 ROW7 dc 0 ac 0
Vsc0 SENSEC0 COL0 dc 0 ac 0
Vsc1 SENSEC1 COL1 dc 0 ac 0
Vsc2 SENSEC2 COL2 dc 0 ac 0
Vsc3 SENSEC3 COL3 dc 0 ac 0
Vsc4 SENSEC4 COL4 dc 0 ac 0
Vsc5 SENSEC5 COL5 dc 0 ac 0
Vsc6 SENSEC6 COL6 dc 0 ac 0
Vsc7 SENSEC7 COL7 dc 0 ac 0

* LINE CURRENT STEPS
Iir ROW3 0 dc 0 ac 0
Iic 0 COL3 dc 0 ac 0

* STARTING POINT
.nodeset v(ROW0)=1.2 v(ROW1)=1.2 v(ROW2)=1.2 v(ROW3)=1.2 v(ROW4)=1.2 v(ROW5)=1.2 v(ROW6)=1.2 v(ROW7)=1.2
.nodeset v(COL0)=1.2 v(COL1)=1.2 v(COL2)=1.2 v(COL3)=1.2 v(COL4)=1.2 v(COL5)=1.2 v(COL6)=1.2 v(COL7)=1.2

.control
save v(VREF) v(ROW0) v(SENSER0) v(ROW1) v(SENSER1) v(ROW2) v(SENSER2) v(ROW3) v(SENSER3) v(ROW4) v(SENSER4) v(ROW5) v(SENSER5) v(ROW6) v(SENSER6) v(ROW7) v(SENSER7)
save v(COL0) v(SENSEC0) v(COL1) v(SENSEC1) v(COL2) v(SENSEC2) v(COL3) v(SENSEC3) v(COL4) v(SENSEC4) v(COL5) v(SENSEC5) v(COL6) v(SENSEC6) v(COL7) v(SENSEC7)
let tau_row_us = 0
let tau_column_us = 0
let worst_row = 1000
let worst_column = 1000
let worst_pair = 1000
let worst_all = 1000
let worst_split = 1000
let line_offset_mv = 0

* LIGHT CASES
* light, k and spot: every line at 0.1 and 0.2 nA; row 3 and column 3 at 0.6, 1.2 and
* 2.4 nA over 0.1 or 0.2 nA; row 3 at 2.4 and 4.8 nA with k = 1; a spot split over four
* pixels.
foreach case 1 2 3 4 5 6 7 8
  if $case = 1
    alterparam light=0.5
    alterparam k=0
    alterparam posx=-10
    alterparam posy=-10
  end
  if $case = 2
    alterparam light=1
    alterparam k=0
    alterparam posx=-10
    alterparam posy=-10
  end
  if $case = 3
    alterparam light=0.5
    alterparam k=0
    alterparam posx=3
    alterparam posy=3
  end
  if $case = 4
    alterparam light=1
    alterparam k=0
    alterparam posx=3
    alterparam posy=3
  end
  if $case = 5
    alterparam light=1
    alterparam k=1
    alterparam posx=3
    alterparam posy=3
  end
  if $case = 6
    alterparam light=2
    alterparam k=0
    alterparam posx=3
    alterparam posy=3
  end
  if $case = 7
    alterparam light=2
    alterparam k=1
    alterparam posx=3
    alterparam posy=3
  end
  if $case = 8
    alterparam light=1
    alterparam k=0
    alterparam posx=3.5
    alterparam posy=3.5
  end
  reset

  * operating point, every line against VREF
  op
  let lines = vector(16)
  let lines[0] = v(ROW0)
  let lines[1] = v(ROW1)
  let lines[2] = v(ROW2)
  let lines[3] = v(ROW3)
  let lines[4] = v(ROW4)
  let lines[5] = v(ROW5)
  let lines[6] = v(ROW6)
  let lines[7] = v(ROW7)
  let lines[8] = v(COL0)
  let lines[9] = v(COL1)
  let lines[10] = v(COL2)
  let lines[11] = v(COL3)
  let lines[12] = v(COL4)
  let lines[13] = v(COL5)
  let lines[14] = v(COL6)
  let lines[15] = v(COL7)
  let away = vecmax(abs(lines - v(VREF)))*1e3
  if away > line_offset_mv
    let line_offset_mv = away
  end

  * probes: row 3, column 3, row 3 and column 3 together, every line together, rows
  * against columns
  foreach probe 1 2 3 4 5
    if $probe = 1
      alter Vsr3 ac = 1
    end
    if $probe = 2
      alter Vsc3 ac = 1
    end
    if $probe = 3
      alter Vsr3 ac = 1
      alter Vsc3 ac = 1
    end
    if $probe >= 4
      alter Vsr0 ac = 1
      alter Vsr1 ac = 1
      alter Vsr2 ac = 1
      alter Vsr3 ac = 1
      alter Vsr4 ac = 1
      alter Vsr5 ac = 1
      alter Vsr6 ac = 1
      alter Vsr7 ac = 1
      alter Vsc0 ac = 1
      alter Vsc1 ac = 1
      alter Vsc2 ac = 1
      alter Vsc3 ac = 1
      alter Vsc4 ac = 1
      alter Vsc5 ac = 1
      alter Vsc6 ac = 1
      alter Vsc7 ac = 1
    end
    if $probe = 5
      alter Vsc0 ac = -1
      alter Vsc1 ac = -1
      alter Vsc2 ac = -1
      alter Vsc3 ac = -1
      alter Vsc4 ac = -1
      alter Vsc5 ac = -1
      alter Vsc6 ac = -1
      alter Vsc7 ac = -1
    end

    ac dec 20 10 2meg
    let rows = v(ROW0) + v(ROW1) + v(ROW2) + v(ROW3) + v(ROW4) + v(ROW5) + v(ROW6) + v(ROW7)
    let columns = v(COL0) + v(COL1) + v(COL2) + v(COL3) + v(COL4) + v(COL5) + v(COL6) + v(COL7)
    let sense_rows = v(SENSER0) + v(SENSER1) + v(SENSER2) + v(SENSER3) + v(SENSER4) + v(SENSER5) + v(SENSER6) + v(SENSER7)
    let sense_columns = v(SENSEC0) + v(SENSEC1) + v(SENSEC2) + v(SENSEC3) + v(SENSEC4) + v(SENSEC5) + v(SENSEC6) + v(SENSEC7)
    if $probe = 1
      let loop = -v(ROW3)/v(SENSER3)
    end
    if $probe = 2
      let loop = -v(COL3)/v(SENSEC3)
    end
    if $probe = 3
      let loop = -(v(ROW3) + v(COL3))/(v(SENSER3) + v(SENSEC3))
    end
    if $probe = 4
      let loop = -(rows + columns)/(sense_rows + sense_columns)
    end
    if $probe = 5
      let loop = -(rows - columns)/(sense_rows - sense_columns)
    end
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
    * A failed meas keeps the old value, so a missing crossover sets the figure to fail.
    if crossover_hz <= 0
      let margin = -999
    end
    echo "case $case probe $probe: margin $&margin deg at $&crossover_hz Hz"
    if $probe = 1
      let worst_row = min(worst_row, margin)
    end
    if $probe = 2
      let worst_column = min(worst_column, margin)
    end
    if $probe = 3
      let worst_pair = min(worst_pair, margin)
    end
    if $probe = 4
      let worst_all = min(worst_all, margin)
    end
    if $probe = 5
      let worst_split = min(worst_split, margin)
    end

    alter Vsr0 ac = 0
    alter Vsr1 ac = 0
    alter Vsr2 ac = 0
    alter Vsr3 ac = 0
    alter Vsr4 ac = 0
    alter Vsr5 ac = 0
    alter Vsr6 ac = 0
    alter Vsr7 ac = 0
    alter Vsc0 ac = 0
    alter Vsc1 ac = 0
    alter Vsc2 ac = 0
    alter Vsc3 ac = 0
    alter Vsc4 ac = 0
    alter Vsc5 ac = 0
    alter Vsc6 ac = 0
    alter Vsc7 ac = 0
  end
end

* SETTLING AT 200 PA A LINE
* A small current step on one line, every loop closed: the line's closed-loop bandwidth.
alterparam light=1
alterparam k=0
alterparam posx=-10
alterparam posy=-10
reset
op
alter Iir ac = 1
ac dec 20 10 2meg
let response = mag(v(ROW3))
let half_power = response[0]/sqrt(2)
let bandwidth_hz = 0
meas ac bandwidth_hz when response=half_power fall=1
* A failed meas leaves 1 s, which fails.
let tau_row_us = 1e6
if bandwidth_hz > 0
  let tau_row_us = 1e6/(2*pi*bandwidth_hz)
end
alter Iir ac = 0
alter Iic ac = 1
ac dec 20 10 2meg
let response = mag(v(COL3))
let half_power = response[0]/sqrt(2)
let bandwidth_hz = 0
meas ac bandwidth_hz when response=half_power fall=1
let tau_column_us = 1e6
if bandwidth_hz > 0
  let tau_column_us = 1e6/(2*pi*bandwidth_hz)
end

let pm_row_deg = worst_row
let pm_column_deg = worst_column
let pm_pair_deg = worst_pair
let pm_common_deg = worst_all
let pm_split_deg = worst_split
let pm_deg = min(min(min(worst_row, worst_column), min(worst_pair, worst_all)), worst_split)
print line_offset_mv
print pm_row_deg pm_column_deg pm_pair_deg pm_common_deg pm_split_deg pm_deg
print tau_row_us tau_column_us
.endc
.end

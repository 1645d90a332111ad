# Design failures

Each failure met while designing the channel and drawing its core, with its cause and fix.
Figures are from schematic simulations in ngspice unless a note says otherwise. Those marked
(block run) come from short runs of one block with its neighbours, made outside CI and not
kept; the others name the bench of `signoff run signoff/shrike.toml` that shows them.

## Dark-row pull-down as a comparator

- Failure: a sense node driving a switch from ROW to VSS, as first planned, made a slow limit
  cycle with the 2 pF row in the dark (about 1.5 ms period, the mirror swinging from 0 to
  0.4 pA, block run).
- Cause: the switch turned fully on and off around the threshold, with the row capacitance as
  the only memory.
- Fix: the shortfall of a 90x copy of the mirror current against a 116 pA sink runs through a
  diode from VREF and is mirrored 1:15 from the row, so the pull-down grows smoothly as the
  mirror current falls. A dark row now settles within about 20 mV of VREF (bench `dark`).

## Input amplifier gain at low light

- Failure: a diode at the mirror gate carrying a fixed multiple of the mirror current gives an
  amplifier conductance that falls with light, which put the gate pole under the row crossover
  at 0.1 nA (block run).
- Cause: both the conductance and the row crossover scale with current, but the gate pole must
  stay above a crossover set by the amplifier's transconductance.
- Fix: a translinear partner device draws about 0.8 nA^2 over the mirror current and holds the
  conductance up at low light; the worst input-loop margin is now at 1 nA (bench `loop_input`).
  A long triode resistor was weighed and not taken, because 16 MOhm costs about 1000 squares
  and 0.5 pF on the gate.

## String-current start-up overshoot

- Failure: without extra gate capacitance the string current overshot by 80% at ff_hot on a
  10 us supply ramp (block run).
- Cause: the start-up device pulls the output gate down hard while the amplifier's own tail
  is still starting.
- Fix: 1.9 pF from the output gate to VDD beside the 1 pF Miller capacitor. The overshoot is
  under 1.5% at every corner (block run).

## Level shifter outputs overlapping

- Failure: with one output inverter two SEL lines overlapped for about 10 ns at each step of
  the controller, so two rows were injected at once (block run).
- Cause: the output rose as fast as it fell.
- Fix: two inverters per output, fed so that each output falls fast and rises slowly. The
  static current rose from 8.6 pA to 12 pA at ff_hot (block run).

## Level shifter state at power-up

- Failure: with VDDD absent, Y and YB both came up high, so every trim leg and every row
  switch could be on during a supply ramp (block run).
- Cause: the cross-coupled pair has no preferred state without its inputs.
- Fix: 37 fF cap_cmim from one latch node to VDD and from the other to VSS, so Y comes up low.

## Operating points with dark rows

- Failure: an operating point with most rows dark does not converge at tt and ss_cold.
  ngspice falls back to a transient operating point that leaves the rows near 0 V and VOUT
  near VDD (run of the whole channel by hand).
- Cause: a dark row is held only by the slow pull-down loop, so gmin and source stepping find
  no path to it.
- Fix: every bench with dark rows (dark, error, inject) starts from a power-up in transient
  from 0 V node voltages and waits for the rows to settle. The session module counts a
  transient operating point as a failure.

## One co-simulation per process

- Failure: the controller in d_cosim gave all-zero outputs in a second analysis, and ngspice
  only warned.
- Cause: the Icarus simulation behind d_cosim runs once per process.
- Fix: the inject bench runs its trim search on a load of the channel with the tester's own
  select sources, and the controller's one transient on a second load. The header's seed
  draws the same mismatch sample at each load, and the bench compares threshold draws of four
  core devices to make sure.

## Operating point of a lit die at ss_cold

- Failure: in `error` at ss_cold, mismatch sample 9, the dc sweep of the 29 spot positions
  found no operating point after the trim search, and ngspice fell back to a transient one.
- Cause: as with dark rows, the slow regulation loops leave gmin and source stepping without
  a path on some dies.
- Fix: `error` takes the 29 positions from a staircase in transient, a quarter step every
  300 us after a 1 ms power-up. The same sample then gives 1.45 mV.

## Time step too small in a long transient

- Failure: in `error` at ff_hot, mismatch sample 4, ngspice stopped with a time step too small
  5 ms into the injection sequence at 27 C.
- Cause: not found; the step was at no edge of a source.
- Fix: a transient that stops this way is repeated once with a quarter of the largest time
  step, and the bench prints that it did. The same sample then gives 2.02 mV.

## False operating point at ss, 3.0 V, 70 C

- Failure: the dc sweep of `trim` at code 0 landed on a state with the string current off
  (RXT 0.39 V, VOUT 2.63 V) and printed a trim step of 1399 mV. ngspice only warned (singular
  matrix, pivot not found, rppd past vmax), and the sign-off took the figures.
- Cause: gmin and source stepping both failed, and the transient operating point settled the
  string-current amplifier in its zero-current state.
- Fix: nodesets at the sane state, gmin stepping only (`noopiter gminfactor=2`), and
  `benches/check_state.py` after every deck, which voids a run that ngspice flagged or whose
  VOUT or string span is far from sane. The same run now gives a step of 1.92 mV.

## Flags on operating points that do converge

- Failure: the first Newton step of an operating point, the first point of a dc sweep and each
  code step of the trim sweep drove the rppd nodes of the string and of the buffer's zero
  resistor into singular-matrix and vmax warnings, although the end state was sound. Eight of
  ten transfer samples at tt were flagged.
- Cause: the plain first iteration from the nodesets, and dc sweeps stepping the trim switches
  at once.
- Fix: `noopiter gminfactor=2`, and one operating point a position or code in `transfer`,
  `trim` and `scale`. The transfer bench costs about 24 s a run instead of 3 s.

## A transient from 0 V with `noopiter`

- Failure: `startup` stopped with "timestep too small; initial timepoint".
- Cause: `noopiter` also removes the plain iteration that a transient from 0 V (uic) needs.
- Fix: `option noopiter=0` before the start-up transient; the command benches load no nodesets.

## Negative start-up time

- Failure: `startup` printed -1010 us where the output already held at the ramp's end.
- Cause: with no sample outside 2 mV after the ramp, the last time outside was 0.
- Fix: the time is 0 then. The own row `startup_slow_ramp` (3 ms ramp) keeps the case.

## Current from VREF before VDD

- Failure: with VDD at 0 V, 311 uA (tt) to 370 uA (ff_hot) flow from VREF through 1 kOhm, and
  1.6 to 2.2 mA from a stiff source (bench `vref_first`). The README had put it at about 2 uA.
- Cause: the source-to-well junctions of the pull-down diodes (XMQ, source at VREF, well at VDD)
  are forward-biased.
- Fix: none in the circuit. VREF at most VDD + 0.3 V is an absolute maximum rating, and the
  start-up benches ramp VREF within it.

## Vector written over in the trim loop

- Failure: ngspice crashed with a double free in the stepped trim bench.
- Cause: `let vout[k]` wrote into the operating point's own one-element `vout` vector.
- Fix: the codes' outputs go into a vector of another name.

## Circuit fault too weak to catch

- Failure: the string amplifier's Miller capacitor typed 100 times too small only brought its
  margin to 43 to 48 deg, and ff_hot still passed 45 deg.
- Cause: the amplifier's second pole lies well above its crossover even without most of the
  capacitor.
- Fix: the planted circuit fault is the buffer's Miller capacitor 100 times too small, which
  gives 1.4 to 1.7 deg against 60 deg.

## Layout rule faults of the first core

Each was found by the kit's DRC deck in `signoff run signoff/core.toml`.

- NW.e1: the ntap1 PCell's well encloses its tap by 0.24 um, but a thick-oxide well needs
  0.62 um. The script draws NWell 0.62 um around each tap.
- TGO.e: the thick-oxide regions of the mirror array and pair row 0 lay 0.78 um apart (0.86 um
  minimum). The array's ThickGateOx stops 0.3 um past its rails.
- pSD.b: the pSD of neighbouring pmosHV halves left 0.26 um gaps (0.31 um minimum). One pSD
  covers each pair row.
- pSD.j1: the NMOS gates lay 0.2 um from the rail tap's pSD (0.4 um minimum in thick oxide).
  The active area starts 1.0 um from the rail centre.
- M1.d: the Metal1 of each switch's gate pad and via was under 0.09 um2. A 0.4 x 0.3 um pad
  is drawn.
- M1.a: dummy strips reaching past the end of the tap's Metal1 left a sliver. The rail's Metal1
  runs over the whole array width.

## Model block decks without their neighbours

- Failure: the input stage alone found no operating point (source stepping failed, then a
  transient operating point), and gmin stepping failed in the buffer and inject decks.
- Cause: a dark or lightly lit row has no defined level in an operating point, and without
  the core the bias block's string outputs had no load, so STRHI ran to VDD and STRLO to 0.
- Fix: the input stage powers up from 0 V in a transient and is stepped through 0.2, 1 and
  2 nA, and the other decks hold the string ends at 1.245 and 1.155 V.

## Model operating point at high background

- Failure: 102 of the 2102 sweep points, all with 0.7 nA or more of background, stopped on a
  singular matrix at a row.
- Cause: far from the set point the clamped mirror and the saturated pull-down both had zero
  slope, so nothing set the row voltage.
- Fix: an Early conductance (`va_in`) on the model's mirror input and pull-down.

## Model sweep outliers

- Failure: isolated sweep points lay about 1 mV off their neighbours.
- Cause: ngspice's default reltol of 1e-3 allows 1.2 mV on a 1.2 V output.
- Fix: the model runs use reltol=1e-6, abstol=1e-15 and vntol=1e-9.

## Model tail gain low

- Failure: the model's tails carried 4% less than the transistors' at the same row current.
- Cause: the mirror's Early factor was counted in the row current but not in the tail.
- Fix: the tail takes the same current, with the Early factor normalised at VREF.

## Trim word reset to 0

- Failure: an update with no shift after trim_rst_n gave code 0, the end of the trim range
  (logic testbench, case "update straight after a trim reset").
- Cause: the shift word reset to 0 while the code reset to 16.
- Fix: the word resets to the reset code as well.

## Output disturbed by a code change

- Failure: a code update from 16 to 9 overshoots VOUT by 58 to 81 mV (ss_cold to ff_hot) and
  settles within 0.1 mV after 205 to 352 us. The change from code 0 to 16 when VDDD comes up
  reaches 598 mV and takes 696 us at ff_hot (bench `reload`).
- Cause: each trim leg's drain swings between IA (0.22 V) and VC (1.19 V), and its wiring
  capacitance in the extracted core shares charge with VC. VC drops 57 mV within 40 ns. With
  the schematic core it moved only about 1 mV.
- Not fixed: holding each leg's drain at a fixed voltage would remove it. The code is loaded
  once after power-up, so the datasheet asks the host to wait 1 ms after an update.

## Noise analysis on the channel

- Failure: the noise bench stopped with "Too many iterations without convergence", then with
  "no data saved", although an operating point and an ac analysis of the same deck ran.
- Cause: ngspice refuses a noise input source without an AC value (VREF's source has none)
  and reports it through the convergence message; a `save` of node voltages also leaves the
  noise analysis nothing to keep.
- Fix: row 3's photodiode source carries `ac 1` and names the analysis, and the deck saves
  all before the noise analysis.

## Hold repair in the flow

- Failure: a hold margin of 0.2 ns inserted 39 hold buffers, 181 cells in all.
- Cause: the repair adds the margin to the hold requirement of every endpoint.
- Fix: a margin of 0.1 ns inserts 6 buffers (148 cells) and leaves 0.091 ns of hold slack
  after routing.

## Flow reports

- Failure: OpenROAD stopped with STA-0562 on `report_worst_slack -corner`, and the flow's
  metrics give only the worst slack over both corners.
- Cause: this OpenROAD calls corners scenes.
- Fix: a hook after the final report writes each corner's worst through `find_timing_paths
  -scenes`, and the flow bench checks it against the flow's own worst. The router's DRC
  report and the antenna log are empty when clean, so the bench requires both files and
  checks the DRC count against the router's metric.

## Fill cells of the stock platform

- Failure: the platform's default fill list holds decap cells.
- Fix: FILL_CELLS lists sg13g2_fill_1 and sg13g2_fill_2 only.

## Tester edges into the standard cells

- Failure: the flow reported 7 max-slew violations, on the first cell of each of the six data
  inputs and on the clock root buffer (bench `flow`).
- Cause: the tester's 5 ns edges are 3.0 ns between 20% and 80%, and every input of the kit's
  standard cells is characterised to 2.5074 ns. No buffer from the library helps, because its
  own input sees the same edge. A slow edge on the clock is also a double-clocking hazard.
- Fix: a Schmitt receiver on VDDD (cells/shrike_receiver.spice, sg13_hv MOS) sits in each
  tester input. It gives 0.21 to 0.47 ns edges into a buffer input and 20 fF with 334 to
  551 mV of hysteresis (bench `receiver`), and the flow's input transition is 0.5 ns.

## Noise in the receiver bench

- Failure: the receiver bench stopped with "Timestep too small" at 20 and 25 ns.
- Cause: the seeded noise source stepped at the same instants as the corners of the tester's
  PULSE.
- Fix: the noise starts 0.3 ns late, so no step meets a PULSE or PWL corner.

## Vectors after a second transient

- Failure: the receiver bench's measurements failed after its second `tran`, and a loop
  variable named `end` broke ngspice's control loop.
- Cause: a control-block vector does not carry over to the new plot, and `end` is a keyword
  of ngspice's control loops.
- Fix: VDDD is taken again from a saved node after each transient, and the loop variable is
  named `stop`.

## Receivers in the co-simulated power-up run

- Failure: with the seven receivers in front of the logic, the `reload` run at tt had not
  finished its co-simulated transient after 14 minutes, against 3.5 minutes without them.
- Cause: every 5 ns clock edge through a transistor-level receiver forces sub-nanosecond time
  steps, 400 times in a 4 ms run.
- Fix: the receivers are judged in their own bench at every corner, against the load of a
  standard-cell input, and the co-simulated benches feed the logic from the tester directly.

## make sim on a fresh clone

- Failure: `make sim` stopped on a fresh clone with the plot script's "no transfer run log
  under build/signoff", while the sign-off's own message ("there is no file
  build/gds/shrike_core.gds") scrolled past.
- Cause: the target did not draw the core that the sign-off simulates, and make ran each
  recipe line in sh, where a pipeline through `tee` takes the exit status of `tee`.
- Fix: `sim` depends on `layout`, and the Makefile runs bash with pipefail, so the first
  failing command stops the target. The record targets keep each run's status in a variable
  instead of relying on the last command.

## Trim procedure accepting a dead channel

- Failure: eight readings at VREF gave code 16, readings in reverse order gave code 16, and
  input 0 reading VREF gave code 21, all as in range and without a message. Offsets of 0 on
  seven inputs and +9 mV on input 7 gave code 17, which leaves 7.75 mV on input 7 where
  code 20 leaves 5.00 mV.
- Cause: the procedure looked only at the mean offset of the eight readings.
- Fix: the readings are checked as a working channel's (each neighbour step within 0.8
  nominal steps of 90/7 mV, each reading within one step of the median offset), and the
  code is the minimax one over the eight predicted reading errors. The benches that trim
  call one function, which also takes the second sequence (tests/test_trim.py).

## Model output stage

- Failure: with 1 uA drawn from VOUT the model's VDD current stayed at 3.68559 uA.
- Cause: VOUT was a resistor to an internal node VB, referred to ground, so the load
  returned through VSS. The model had no drive limit, and i_bias was a design value.
- Fix: the model carries the buffer's output stage, a pull-up from VDD and the class-A sink
  to VSS, limited at the drive that a shrike_buffer run gives at the corner (2.40 mA source
  and 1.669 uA sink at tt), and i_bias comes from block runs at the corner
  (tests/test_model.py, bench `model`).

## Placement not seen by any check

- Failure: the core's own row gives 1.4446 mV extracted and 1.4430 mV on the schematic, so
  neither it nor LVS would see one A half swapped with a B half.
- Cause: the extraction carries capacitance only, and the layout test checked the script's
  plan instead of the drawn positions.
- Fix: layout/placement.py reads the devices and their roles from the GDS and applies linear
  gradients to the drawn positions. The swap gives pair 3 an offset of 0.49 mV at
  0.05 mV/um, which tests/test_placement.py refuses (limit 0.07 mV).

## Model operating point with a capacitive load

- Failure: after the model gained its output stage, every one of the 2102 points of
  `make sweeps` was refused with "ngspice flagged the operating point" (singular matrix at
  VOUT), while the model bench still passed.
- Cause: VOUT was joined to the model only through the pull-up and the class-A sink. Where
  Newton's first steps put the pull-up at either end of its range, and with XM7 saturated,
  VOUT had no conductance at all. The model bench skips the first direct iteration
  (noopiter), and the load tests held VOUT through 1 TOhm, so neither saw it.
- Fix: 1 nS from VB to VOUT beside the stage. A test takes the model's operating point with
  only 10 pF on VOUT, lit and dark, and refuses any flag.

## Trim rows over mismatch left at typical

- Failure: with the corners key taken out of trim_step_samples and trim_monotonic_samples,
  a CI run still judged them on the 10 samples at tt alone (2.23 mV, tt sample 10).
- Cause: the sign-off runs a row's mismatch samples at the typical corner unless the row
  names its corners.
- Fix: both rows name tt, ss_cold and ff_hot. `signoff sim signoff/shrike.toml trim` then
  gives 30 samples, the largest step 2.42 mV at ff_hot sample 10.

## Trim code stepped in a transient

- Failure: the first `code_change` run stopped with a time step too small at node TRIM0,
  27 ns into the 100 ns edge that steps the code from 16 to 0.
- Cause: each trim bit of the rig was a floor of the CODE voltage, which jumps as the edge
  crosses a code. Shrinking the step does not make a jump any smaller.
- Fix: each edge of a bit is a ramp from 0.1 to 0.01 of a code below the code where it
  switches (rig.inc). The bits are exact within 0.01 of every integer code, so the benches
  that hold the code still give the same figures.

## Trim leg shorted at the shifters' release

- Failure: when VDDD comes up with code 16 waiting, VOUT falls by 434 mV at tt and 544 mV at
  ff_hot, and settles within 0.5 mV only after 172 and 208 us (bench `code_change`, schematic
  core). At ss_cold it does not dip at all. A code change with VDDD up moves VOUT by at most
  111 mV.
- Cause: the latch of TRIM4's shifter flips slowly while VDDD is near 0.73 V, and both latch
  nodes sit near 1.3 V for a moment. Both output buffers then read them as high, so TRIMH4
  and TRIMHB4 are high together for about 10 ns. Leg 4 then joins VC to IA, VC falls from
  1.22 V to 0.50 V and IA rises by 69 mV, so the whole mirror sinks several times its
  current until the centroid loop recovers.
- Not fixed: the output buffers need thresholds far enough apart that the slow flip still
  breaks before it makes. The release settles well inside the 1 ms that the datasheet asks
  the host to wait.

## Flagged operating points in the transfer benches

- Failure: `signoff sim signoff/shrike.toml transfer --corner tt` left untrimmed_offset not
  measured, because check_state rejected sample 4. ngspice had printed vmax warnings for
  xcore.xrs13 during the gmin steps of position 5.25, though the point ended in the sane
  state. ff_hot sample 1 failed the same way.
- Cause: about one operating point in 600 from the nodesets passes through a state with a
  string node beyond the resistor's vmax, or a singular matrix, on its way down the gentle
  gmin steps. A dc sweep is worse (its first point takes a plain Newton step, 3 of 11 runs
  flagged), and no single gmin factor was clean on every die.
- Fix: transfer, trim and scale are command benches on the channel session. Channel.op
  repeats a flagged point at gminfactor 3, then 1.5, then 5, restores the deck's factor
  afterwards and prints a "retry:" line naming the point. A point flagged on every path fails
  the bench with each path's flags. Sample 4 at tt now takes position 5.25 clean at
  gminfactor 3, with the figures of the flagged deck (error_mv 1.5515 mV). Sample 1 at ff_hot
  is flagged at 2 and at 3 on position 0.75 and is clean at 1.5, so one extra path is not
  enough.

## Centroid loop at 4 kHz

- Failure: the small-signal bandwidth was 4.03 kHz at ff_hot with the extracted core, against
  the 10 kHz stretch goal, and the step response moved the wrong way for about 20 us.
- Cause: three poles within a decade. VC carried 5 pF and 0.55 pF of wiring against about
  130 nS of pair transconductance, the mirror gate at IA sat near 6 kHz, and the input node
  near 11 kHz.
- Fix: VC's cap_cmim is 0.34 pF and its wiring 0.27 pF, so the centroid loop crosses over
  near 15 kHz, and each input amplifier's tail is doubled to 240 nA, which puts the row loop
  near 20 kHz at 1 nA. The mirror stays diode-connected, so IA keeps a conductance that grows
  with light and the brightest field still keeps 45 deg (own row `stability_network_bright`).
  A run of `signoff sim signoff/shrike.toml ac --corner ff_hot` on the extracted core gives
  13.9 kHz.

## Trim step at 70 C

- Failure: thirty mismatch samples at ss, 3.0 V, 70 C gave a largest trim step of 2.61 mV,
  above 2.5 mV, with the range at +29.2/-27.3 mV.
- Cause: the step is nU_T times the log of one leg unit's ratio, so it grows with absolute
  temperature, and 40 fixed units left the nominal LSB near 1.6 mV at 70 C with unit
  mismatch on top.
- Fix: 48 fixed units a side, M = (48 + c)/(80 - c). The LSB is about 12 % finer and the
  range still exceeds 15 mV each way. Over 30 samples at ss_3v0_70c the largest step is now
  1.94 mV (doc/montecarlo.md, commit 4b64e5a, extracted core).

## VC coupled to IA and the legs in the drawing

- Failure: the extraction gave VC 299 fF to IA and 162 fF to LEG4, and a code change moved
  VOUT by up to 81 mV.
- Cause: VC's Metal2 track ran between IA and LEG4 at 0.22 um in all 14 mirror rows.
- Fix: VC runs on Metal5 over the VSS rails with VSS below it, and IA and the legs run on
  Metal3 under VSS plates. The extraction now gives 10 fF to IA and 3 fF to all legs.

## Code change slower than its aim

- Failure: with the small VC, a change from code 16 to 0 still moves VOUT by 344 mV and the
  change from 0 to 31 settles within 0.5 mV after 258 us at ff_hot, above the 200 us aim
  (`signoff sim signoff/shrike.toml code_change --corner ff_hot`, extracted core). The
  row's 1 ms limit is met.
- Cause: each leg's drain wiring (24 fF for leg 0 up to 237 fF for leg 4) swings by about
  0.7 V between the diode side and VC when its switch moves, and that charge now meets
  0.6 pF at VC in place of 5.5 pF.
- Not fixed: an amplifier that holds IA at VREF would leave each leg a swing of only
  VOUT - VREF, but it adds a loop whose crossover scales with light (design review N1), and
  the code is loaded once after power-up, with a 1 ms wait.

## Column centroid loop short of margin in the bright field

- Failure: the first column core kept 38.2 deg at code 0 and 42.0 deg at code 16 with
  2.4 nA on every input at 27 C, against 45 deg, and only 64 to 68 deg at the test light
  (`make col_design`, loop_network_col_design, tails from ideal sinks).
- Cause: the A half of a step at the B gates reaches VC through the PMOS mirror, whose pole
  at IA sits close to the loop crossover at every light because both scale with the tails.
  The pole and its zero at (1 + M) times the pole take 19 to 27 deg near the crossover. The
  row core in the same rig gives 39 deg, and in the channel its input stages' output
  capacitance on the tails hides the dip.
- Fix: 0.3 pF of cap_cmim on each tail. Above the tail's pole the A half stays on the
  tail capacitor, so the mirror carries little of the loop signal where it lags. The worst
  bright margin is now 61.8 deg at ss_cold and the test light keeps 80 deg or more.

## Flagged operating points in the column benches

- Failure: operating points of the column loop printed vmax warnings on the buffer's zero
  resistors, and a dc sweep of the trim code a singular matrix, although most points
  ended in the sane state.
- Cause: with noopiter every point went straight into gmin stepping, where the buffer's
  X1 swings far. In a dc sweep of the code each switch change left a leg's drain floating
  or joined IA to VC, and Newton failed on steps of 0.05 of a code.
- Fix: the column rig takes plain Newton from its nodesets first (no noopiter), with
  nodesets on the buffer's inner nodes, IA and the tails. The trim bench takes one
  operating point a code from the nodesets after a reset, and the transfer sweeps only
  the spot position. Every run at the three corners is now free of flags.

## Column test source at 1.15 nA

- Failure: the first shrike_inject_col gave 1.145 nA at tt, 1.178 nA at ss_cold and
  1.095 nA at ff_hot from an exact 10 nA.
- Cause: a 1u/10u source against a 10u/10u diode, with the narrow device's threshold
  shifted by its width.
- Fix: ten 2u/10u diode units and one source unit of the same shape. It now gives 1.002 to
  1.004 nA at the three corners.

## Coupled input loops on the pixel network

- Failure: with shrike_input on the rows, shrike_input_col on the columns and only the pixel
  network's own capacitance, the loop gain with every line broken at once kept 2.5 deg of
  margin at tt, one row alone -0.3 deg, and a 2 mV step of VREF overshot by about 100% on
  the lines watched (loop_input_col_design with the line capacitors taken out).
- Cause: 1.71 pF of each line's capacitance runs to the lines of the other axis. When rows
  and columns move together, a row has only its 0.25 pF well to ground and a column almost
  nothing, against the 2 pF that the input loops were designed for.
- Fix: shrike_linecap puts 1.74 pF of cap_cmim from every line to ground. The worst margin is
  now 52.5 deg (every line together, ff_hot), the VREF step overshoots by 11 to 18%, and the
  line time constants at 200 pA are 21 to 47 us.

## Column translinear partner at its limit

- Failure: the first column stage kept 25 deg of loop margin at 0.1 nA on 2 pF (block run).
- Cause: its translinear bias device gave 1.0 nA in place of 0.6 nA, because the PMOS copy
  ratio differs from the row stage's NMOS one. The partner device then wanted more than its
  20 nA limit, and the gate conductance fell.
- Fix: XMSB is 12 um long, for 0.56 nA.

## Diode leakage from gmin

- Failure: one ddnwpsub at 1.2 V leaked 4.8 pA at tt against 0.02 pA with gmin lowered, so a
  row with one n-well diode a pixel would carry 38 pA of dark current (pixel check).
- Cause: ngspice puts gmin (1 pS) across every diode junction, and ddnwpsub has four.
- Fix: one n-well diode a row, which is also how the wells are drawn. 4.8 pA a row remains
  at every corner and moves the row moment of a corner spot by about 0.02 pixel (0.26 mV)
  at tt. The real leakage is 8.8 pA a row at ff_hot.

## Power-up hold timer on the wrong net

- Failure: in the first cell every output sat within 0.7 mV of VREF wherever the spot was
  (cell_settle at tt, a step of 0.09 mV for a jump from pixel (0, 0) to (7, 7)).
- Cause: shrike_hold charged its timer cap on an inner net, while the bias current came in
  on IB, so HOLD never fell and every line stayed switched to VREF.
- Fix: the timer cap and the inverter sit on IB. The jump is now 37.5 mV on X and 36.0 mV
  on Y.

## Slow start-up of the cell at 100 pA a line

The row start-up of the cell stayed above its 1000 us limit after a 10 us ramp at tt and
ss_cold through four attempts (cell_startup, 100 pA a line, k = 0). The fifth meets it.

- Attempt 1: with the lines held at VREF until a 1 pF timer released them, the row output
  took 1330 us at tt. Both error nodes fell to VSS during the ramp while the tails were off,
  and the eight tails, 4 nA together, brought VC back at about 2 mV/us.
- Attempt 2: shrike_hold also holds VCX and VCY at VREF until the release. 1052 us at tt.
- Attempt 3: a timer of 0.5 pF releases 75 us earlier. 979 us at tt, but 1299 us at
  ss_cold, and a 1 ms ramp released the lines at VDD = 1.5 V, where the loops did not run,
  so the rows settled 100 mV high and VOUTX 360 mV off.
- Attempt 4: the timer charges through a PMOS diode and a PMOS gated by VREF, so it waits
  until VDD is about VREF plus two thresholds. The 1 ms ramp now starts in 413 us at tt,
  664 us at ss_cold and 227 us at ff_hot, and the 10 us ramp in 856 us at ff_hot, but in
  1034 us at tt and 1444 us at ss_cold, where the gate delays the release to 376 us.
- Cause of what remains: while a line is switched to VREF its amplifier sees no error, so
  its mirror sits at the amplifier's balance and not at the line's current. After the
  release each input loop pulls its mirror to the line's current with a time constant of
  about C nU_T/(A0 i), some 200 us at 100 pA on the 3.7 pF that a line sees, and the outputs
  swing by up to 100 mV meanwhile.
- Attempt 5: the waveforms of attempt 4 showed that the input mirrors come up within about
  100 us of the release. What follows is the core. With the mirrors off during the hold, every
  tail drifts 0.5 to 0.8 V away from its working point (row tails fall to 0.85 V against 1.60
  to 1.65 V, column tails rise to 1.2 V against 0.67 to 0.71 V), and 500 pA a tail then needs
  some 400 us to bring them back. Only after that does the subtracting mirror's gate node IA
  (0.17 V held, 0.30 V final on the row core) charge at the A-side current. Both output
  excursions of 50 to 100 mV came from that. shrike_hold now keeps each tail near its
  working voltage during the hold with one follower a tail (NMOS sourcing into the row tails,
  PMOS in its own well sinking from the column tails). The gate lines KY and KX come from
  replicas of four pair devices at 2.5 nA each, fed by a 10 nA output of shrike_bias_col. A
  follower drives in one direction only, so a mirror with more current lifts its tail off the
  keeper, and HOLD cuts both gate lines off at the release. An exploratory deck that kept the
  lines switched as before but held VCX and VCY to 500 to 700 us gave no gain (1021 to 1066 us
  at tt), which pointed to the tails.
- Result of attempt 5 (cell_startup, --samples 0, schematic with the extracted core):

  | corner | 10 us ramp | 1 ms ramp | lines after the release |
  |---|---|---|---|
  | tt | 848 us | 353 us | 2.75 mV |
  | ss_cold | 891 us | 603 us | 2.46 mV |
  | ff_hot | 800 us | 231 us | 3.44 mV |

  The row is met at all three corners and both ramps. The hold still releases 378 us after
  the 10 us ramp at ss_cold, so most of the margin there is in that gate. At tt cell_settle
  (97.5 us X, 75.0 us Y), cell_dark (9.3 mV) and cell_supply (8.91 uA, 8.87 uA before) still
  pass. No Monte Carlo or crossing run of the start-up was made. Commit d44caa8.

## Flagged operating points of the cell

- Failure: operating points of the cell from nodesets gave vmax warnings on the string
  resistors during the gmin steps, and at code 0 and half light gmin and source stepping
  both failed (loop_cell_network, an early deck).
- Cause: the cell has about 9500 equations, two strings fed by current sources and two
  centroid loops, and the gmin steps swing the strings far from their state.
- Fix: benches/cell_session.py powers the cell up from 0 V in a 2 ms transient and finds the
  operating point by plain Newton steps from every node's final voltage, the devices' inner
  nodes included (without them a resistor's inner node at 0 V still gave vmax on the first
  step). A point from the last settled state that ngspice flags is settled afresh.

## Newton limits of the cell's operating points

- Failure: an operating point of the cell from the nodesets of a settled power-up was not
  found at code 16, tt (gmin stepping ended in a singular matrix at an rppd inner node of
  the column string, source stepping failed, and ngspice fell back to a transient
  operating point), and the loop bench of the CI run of c2fdc5c ran past its 40 minutes
  settling again and again.
- Cause: from the settled state plain Newton needs a few hundred iterations at the cell's pA
  currents, more than ngspice's limits of 100 for an operating point and 50 for each point of
  a dc sweep.
- Fix: SettledCell sets `itl1=2000 itl2=500`. The same point then converged in 3 s with no
  warning. With it, the error and scale benches move the spot in dc sweeps from a settled
  point, each position starting from the one before (29 positions in about 36 s), where the
  transient staircases held each position for 300 us.
- Newton from the settled state of other params failed where it was tried (code 16 to 17 at
  tt, k = 0 to k = 1 at twice the light at ss_cold, the first point of a sweep settled at
  another position at ss_cold), and the gmin steps, source steps and transient operating
  point that ngspice then tried took minutes each without giving a point that could be taken.
  Every point is therefore settled at its own params, sweeps start at the settled position,
  and `optran 1 0 0 0 1u 0` leaves plain Newton alone, so a failed point is settled again at
  once (about 12 s instead of several minutes).

## Power-ups stopping at the hold release

- Failure: at ss_cold most power-ups of the cell stopped with a time step too small at the
  release of the hold (code 0 of the trim sweep with the 10 us, 1 ns, 100 us and 300 us ramps,
  each at 604 us on the 300 us ramp), ngspice naming the row well diode of row 0.
- Cause: numerical, in second-order gear at the release, where every line's switch opens
  and the tail keepers turn off. A batch run of a deck at the same code and ramp passed, and
  itl4 = 100 in the session stopped at the same 604.363 us.
- Fix: a power-up that stops so is repeated with backward Euler (`maxord=1`), which passed
  with the 10 us and 300 us ramps at about three times the CPU time, and the next point of
  the bench starts with what passed.

## Newton failing from settled power-ups at ss_cold

- Failure: in signoff sim at ss_cold (schematic blocks, extracted core), cell_scale found no
  operating point at twice the light on the diagonal: Newton from the settled power-up failed
  after each ramp and order but the last, and the dc sweep from the point that passed failed
  at its first value. cell_trim failed the same way at codes 0 to 3 and stopped.
- Cause: not found. The power-up's end is settled (it lay within 0.003 mV of the operating
  point wherever Newton passed: light 1, 0.5 and both crossings at ss_cold), so Newton starts
  close to the solution and still does not converge at some points.
- Fix: benches that read only the two outputs and the string ends (cell_trim, cell_error,
  cell_scale) take the power-up's end where Newton fails, only where both outputs moved at
  most 0.02 mV in its last 100 us and the state is sane, and step the spot in a transient,
  500 us a position, where a dc sweep cannot start or fails. Each such fallback prints a
  `retry:` line. The loop bench still needs a converged operating point for its ac analysis
  and is unchanged. With it cell_scale at ss_cold gave 0.10 mV (X) and 0.17 mV (Y) of shift and
  0.0004 and 0.0009 mV of crossing move (signoff sim cell_scale --corner ss_cold --samples 0,
  21 minutes, two staircases), and cell_loops at ss_cold kept at least 48.0 deg (network_y
  bright) in 33 minutes, so its pending row is gone.
- Still open: the trim sweep at ss_cold then runs, but each of its 32 power-ups needs
  backward Euler (second-order gear stops at the hold release), about 3 minutes each, some 95
  minutes against the bench's 40. A staircase of codes in one backward-Euler transient
  (500 us a code after a 1 ms power-up) stopped with a time step too small on the row 0 well
  diode at the change from code 4 to 5. Starting each code's transient from the last code's
  end (.ic of every node, uic) did not hold the state: VOUTY fell 346 mV from VREF within
  500 us and the transient then stopped on the same diode. In the CI run of fff4246 the sweep
  also ran out of its 40 minutes at ff_hot (code 21 of 31 reached; ss_cold reached code 14),
  where second-order gear stopped at the hold release too and the power-ups ran in backward
  Euler. cell_trim's rows at ss_cold and ff_hot stay in signoff/pending; tt met them.

## Cell sessions holding every plot

- Failure: in the clean-clone CI run of 25167ae the three cell_trim runs, one cell_loops run
  and one cell_scale run held 2.5 to 6 GB each, the machine's 23 GB were used up, and the run
  was stopped before its end.
- Cause: a cell session loads the circuit again for every power-up, and ngspice kept every
  circuit and every transient plot, each with all of the cell's nodes, until the session closed.
- Fix: Cell.load removes the session's circuits and plots before it loads (SpiceSession.clear);
  every bench reads what it needs before the next load. A trim sweep at tt then stayed at
  180 MB after six codes.

## Trim staircase stalls on the well diodes

- Failure: a transient that stepped both codes every 300 us stopped with a time step too
  small at a code change, ngspice naming the row well diode (the cell's trim bench at tt), also with the
  codes changed over 50 us. Power-ups of the cell from 0 V stopped the same way at random
  codes and supply ramps, and a run that stopped at one point passed with another largest
  step or ramp.
- Cause: numerical. The same power-up passed with the trim bits from the rig's sources and
  stopped with plain sources of the same levels.
- Fix: the cell's transients are repeated with other largest steps (Cell.tran), and its
  settling power-ups with other supply ramps (SettledCell.settled_op), each retry printed.
  A staircase of codes with 500 us steps still stopped at the change from code 2 to 3 at
  every largest step, at tt and ff_hot. One operating point a code from a settled power-up
  passed at code 0, but at code 1 (tt) Newton from the settled state failed after the 1 ns,
  10 us and 100 us ramps and the 300 us ramp stalled again.
- Not fixed: the trim rows of the cell (cell_trim) give no figure and stand in
  signoff/pending. The column core's 32 codes were run in its design deck
  (benches/trim_col_design.sp, `make col_design`, ideal tails) and the error and
  injection benches trim both axes of the whole cell from two sequences.

## Cell injection bench of 18 minutes

- Failure: the cell's injection steps with the controller in d_cosim took 18 minutes of CPU
  at tt, 14 of them in the 9.3 ms transient.
- Cause: the tester clock's analog source put about 3700 breakpoints into the transient, and
  each costs the whole cell some small steps.
- Fix: the cell bench clocks the controller from a digital oscillator inside
  cell_ctrl_cosim.inc, since the clock reaches no analog block. Its outputs have 5 ns
  edges, as the tester's, because 1 ns edges after 2 us steps stalled the transient at the
  first step. The run takes 8 minutes.

## Row centroid loop in the cell's bright field

- Failure: with 300 pA on every pixel and k = 1, every row carries 4.8 nA, and the row
  centroid loop of the cell kept 35.2 deg at code 0 (crossover 201 kHz) and 45.2 deg at
  code 16 (cell_loops at tt), against 45 deg. The channel's brightest field, 2.4 nA a row,
  keeps 52.5 deg.
- Cause: twice the pair current puts the crossover near 200 kHz, where the buffer's
  250 kHz GBW adds its phase.
- Fix: shrike_linecap puts 1 pF of cap_cmim at VCY in the cell, beside the core's 0.6 pF.
  0.6 pF gave 48.5 deg at tt, too close to the limit. shrike_core and shrike_buffer stay as the channel has them.

## Channel benches over the CI budget

- Failure: the channel's command benches alone took about 190 of the 180 CPU-minutes that
  CI may use. Under full load error took 4930 s for its 30 runs, trim 3522 s, inject
  1913 s, reload 1234 s, transfer 1181 s and scale 790 s.
- Cause: transfer and scale took one operating point a spot position, each by about 500
  gmin iterations from the nodesets. error took its 29 positions from a 9.7 ms staircase in
  transient after the trim search. In inject and reload the tester's analog clock put two
  breakpoints into the co-simulated transient at each of its edges.
- Fix: transfer, scale and error take one operating point from the nodesets, load the
  channel again with every node's voltage of that point as a nodeset (the devices' inner
  nodes too), raise ngspice's iteration limits (itl1 2000, itl2 500) and sweep the spot in
  dc, each point from the one before. A sweep that ngspice flags, that ends early or that
  holds a point far from the sane state is refused, and the bench falls back to its former
  method with a "retry:" line. The controller in inject and the logic in reload take the
  clock from a digital oscillator on the tester's edges, and their outputs have 5 ns edges,
  because with 1 ns edges and no clock edge nearby the transient stopped with a time step
  too small. A largest step of 10 us in place of 2 us stopped inject with a time reversal
  in the co-simulation. At tt on the nominal die the CPU time fell from 50 to 9 s
  (transfer), 182 to 16 s (scale), 105 to 69 s (error), 509 to 185 s (inject) and 274 to
  156 s (reload). Every figure stayed within 0.01 mV of the former one at tt, ss_cold and
  ff_hot and on two mismatch samples at tt. The largest moves were in transfer, whose
  single operating points had ended up to 18 uV (ss_cold) from the point that the sweep
  and the staircase both find.
- Not fixed: trim keeps one operating point a code by gmin steps, about 56 s a run at tt.
  Plain Newton from the settled state of code 16 did not finish at codes 15, 17, 0 and 31
  and fell back to gmin steps after 17 to 22 s a code. With the shifters' nodes left out
  of the nodesets it finished at two of four codes, in 3.7 s, twice the time of the gmin
  steps. A gmin factor of 10 took 76 s and one of 5 took 91 s for the 32 codes, against
  56 s at 2.

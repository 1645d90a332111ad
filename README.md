# shrike-spot

shrike-spot is a one-axis centroid channel for a Shack-Hartmann wavefront-sensor chip in
IHP SG13G2. It takes eight row-summed photodiode currents and gives one voltage equal to
their first moment over the taps of a resistor string, within 4 mV after a one-time trim on
the production tester, on 6 uA of supply. Every analog block is built from sg13_hv MOS,
cap_cmim and rppd at transistor level.

Each photocurrent enters a regulated PMOS current mirror with a gain of 5. An amplifier
holds the row at VREF by driving the mirror's gate, so the row sees a resistance A0 times
lower than a plain mirror would give it and a 2 pF row settles at 200 pA. The 5x copy
feeds the tail of a subthreshold PMOS pair whose A gate sits at the row's position on an
rppd string (VREF - 45 mV to VREF + 45 mV). The A drains are summed into a subtracting
NMOS mirror whose output meets the summed B drains at the error node VC, and a two-stage
Miller follower drives VOUT and every B gate. The loop settles VOUT where
sum i_n tanh((VOUT - P_n)/2nU_T) = 0, which is the first moment for small spans. Binary
legs steered between the two sides of the subtracting mirror trim its ratio
M = (48 + c)/(80 - c), with M = 1 at the reset code 16.

The two-axis subaperture cell, shrike_cell, reads both projections of an 8 x 8 pixel
subaperture from the same photodiodes. A pixel is a p+ diffusion in its row's n-well, so its
shallow photocurrent leaves the row line and enters the column line, and the deep current of
the well leaves the row only. The row channel above gives VOUTY. The column channel is its
complement and gives VOUTX: a regulated NMOS mirror sinks each column, NMOS pairs sit on a
string of their own, and a PMOS subtracting mirror carries the trim legs, steered so that a
code moves both outputs the same way. Both channels share the string-current reference, and
a timer from that bias holds every line and both error nodes at VREF through switches
during power-up. Each line has 1.74 pF of cap_cmim to ground, because most of its junction
capacitance runs to the lines of the other axis.

## Block diagram

```
ROW0..7 ──[shrike_input x8]── TAIL0..7 = 5 x I(ROWn)
 2 pF,        regulated PMOS mirror, amplifier to VREF,
 photocurrent  output clamp, dark-row pull-down
                                   │
            VREF ──┬── [shrike_core] 8 PMOS pairs, A gates on the string taps,
                   │     14-unit rppd string, subtracting mirror with 5-bit legs,
   STRHI/STRLO ────┘     cap_cmim at VC
   [shrike_bias]                   │ VC
   I_S = VREF/R_X                [shrike_buffer] two-stage Miller follower ── VOUT (10 pF)
   amplifier, biases,              └──────────── back to every B gate
   start-up
   [shrike_inject] 1 nA sink into one row
   [shrike_shifter] x13  VDDD → VDD for INJ0..7 and TRIM0..4
   [shrike_receiver] x7  Schmitt receivers on VDDD for the tester's logic inputs

  TWO-AXIS CELL (shrike_cell): the row channel above on ROW0..7 gives VOUTY, and
  COL0..7 ──[shrike_input_col x8]── regulated NMOS mirror sinking the column, gain 5
           [shrike_core_col]  8 NMOS pairs, own string, PMOS subtracting mirror,
                              TRIMk high steers leg k to the diode side
           [shrike_buffer]    the same follower ── VOUTX (10 pF)
           [shrike_bias_col]  column biases and string current, mirrored from shrike_bias
           [shrike_inject_col] 1 nA source into one column, selected with its row
           [shrike_hold]      lines and both VCs at VREF until a timer from the bias releases them,
                              every core tail kept near its working voltage meanwhile
           [shrike_linecap]   1.74 pF of cap_cmim from every row and column to ground,
                              1 pF more at the row channel's VC
           [shrike_shifter] x18  INJ0..7, TRIMX0..4 and TRIMY0..4
   shrike_logic (SystemVerilog, 1.2 V cells): shrike_ctrl steps INJ one-hot on the
   tester clock, shrike_trim holds the serially loaded codes of both axes (trim_x, trim_y)
   and shifts the old word out on trim_out
```

## Layout

Only shrike_core is drawn, by layout/shrike_core.py from the PDK's PCells, in 148 x 166 um.
Each pair is placed as dummy, A, B, B, A, dummy in 5u/8.5u halves, in its own n-well tied to
its tail, and the pairs stand in position order beside their taps. The 14 string units lie
side by side with a shorted dummy at each end. The 49 diode units, 48 output units and the
31 leg units of the subtracting mirror form one point-symmetric 8 x 16 array inside a ring
of shorted dummies. Every channel bench simulates the extracted core, and the other blocks
stay schematic with estimated wire loads.

We keep VC away from IA and the legs along its whole run:

- in the mirror, each output drain drops below its device to a Metal5 track over the VSS
  rail, with VSS on Metal2 under it, VSS plates on Metal2 over the output units and VSS on
  Metal4 between the rails and the IA and leg tracks, which run on Metal3
- in the pair rows, the VC and IA tracks run on Metal3 over a VSS plate on Metal2, with a
  VSS track between them
- the VC trunk runs on Metal5 over a VSS band on Metal4, under which the other tracks reach
  their trunks

The 15 um cap_cmim lies beside the array, level with its centre and over no device, and its
Metal5 plate is on VSS. A substrate tap ring on VSS surrounds the string and the pair block,
with a column between them, and an n-well ring on VDD surrounds the mirror array. The whole
core is covered on VSS against light, because every tail's well junction sits on a node of
about 1 nA. The cover is TopMetal2 in 4.4 um stripes with 2.2 um gaps (69% of the core),
backed under every gap by TopMetal1 on VSS (64%), which stays 1.7 um clear of the cap's
TopMetal1 plate on VC.

The extraction of signoff run signoff/core.toml on commit 5e6bf50 gives these wiring
capacitances (the 0.34 pF cap itself not included):

| net or pair | extracted |
|---|---|
| VC, total | 265 fF |
| VC to IA | 10.1 fF |
| VC to the five legs together | 2.9 fF |
| IA, total | 988 fF |

Most of the 10 fF from VC to IA lies inside the 48 output units, between each drain's first
metal and its own gate poly.

![drawn core](doc/core_layout.png)

An extraction with capacitance only cannot see the placement (the core's own row gives
1.445 mV on the extracted core in the run above), so layout/placement.py checks it from
the GDS. It traces every MOS and rppd of the core through the drawn layers, names the nets
from the pins, and gives each device its role (pair half A or B, mirror unit D, O or leg k,
string unit in order from STRLO). Under linear gradients applied to the drawn positions,
with each unit's current scaled as in weak inversion, `make placement` gives these figures:

| figure | gradient | worst | limit in tests/test_placement.py |
|---|---|---|---|
| mirror step error over the 31 code steps | 0.05 mV/um in x and y | 0.017 LSB (3 to 4) | 0.05 LSB |
| mirror ratio error at codes 15, 16 and 17 | 0.05 mV/um in x and y | 0.025 LSB (code 17) | 0.05 LSB |
| offset of each pair, A less B | 0.05 mV/um in x | 0.006 mV | 0.07 mV, a tenth of the pair's 0.7 mV sigma |
| bow of the string's taps | 1 %/100 um of sheet resistance in y | 0.076 mV (VREF) | 0.2 mV |

These come from `make placement` on commit 5e6bf50.

The pair offset is the curvature of the exponential over the A B B A row and is zero to first
order. The test also draws a copy patched to swap one A and one B half of pair 3
(tests/faults/pair_half_swap.patch), which LVS passes, and finds 0.49 mV on that pair alone.

## Results

The channel's figures below come from the CI run (`.ci/run`, whose `make check` runs
`signoff run` on signoff/core.toml and signoff/shrike.toml) on a clean clone of commit fff4246
with an empty HOME, on an otherwise idle 8-core machine; the paragraph before the cell's table
gives that run's time. The channel rows simulate the extracted shrike_core with the other blocks
schematic, which the sign-off prints as "on the schematic". Each figure is the worst over the
corners tt, ss_cold and ff_hot, and over the 10 fixed mismatch samples where a row has them.
The rows after the locked ones are the project's own, from the design reviews. Every channel
row, the stretch goals included, is met in that run, and signoff/core.toml gave SIGNOFF PASS.
The run of 59bcf40, before the channel's benches took their spot positions in dc sweeps and
their logic clock from a digital oscillator, gave the same figures to the digits printed here
except three: 0.990 mV of typical transfer error, 0.0912 ns of hold slack and 0.00079 mV of
reload error. doc/datasheet.md still gives the figures of 59bcf40 with their margins.

The two-axis cell's own rows come from the CI run of commit fff4246 on a clean clone (empty
HOME), on an otherwise idle 8-core machine. It ended SIGNOFF PASS for signoff/core.toml and
SIGNOFF OPEN for signoff/shrike.toml (exit 0): every row was met except the cell's trim rows at
ss_cold and ff_hot, which ran into their time-out and stand in signoff/pending. It took
82.7 minutes and 480 CPU-minutes (28662 s user, 112 s system, as `/usr/bin/time -v` printed
them), far over the 30 minutes and 180 CPU-minutes that CI is meant to stay within; signoff/pending
lists that too. The cell rows simulate the extracted shrike_core and every other block as a
schematic on the bench's pixel network, each axis against its own ideal moment. Figures are the
worst over tt, ss_cold and ff_hot unless a corner is named.

| cell row | limit | X (columns, VOUTX) | Y (rows, VOUTY) | status |
|---|---|---|---|---|
| error after trim, 29 diagonal positions, k = 0 and k = 1, three corners | at most 4 mV (stretch 3 mV) | 2.41 mV (ss_cold) | 1.21 mV (ss_cold) | met, stretch met |
| error after trim over 3 fixed mismatch samples at tt | at most 4 mV | 2.75 mV (sample 2) | 1.49 mV (sample 3) | met |
| shift with every current scaled by 0.5 and by 2 | at most 2 mV | 0.52 mV (ff_hot) | 0.59 mV (ff_hot) | met |
| move while the spot crosses the other axis, own position held at 2.25 | at most 1 mV | 0.0006 mV (ff_hot) | 0.0009 mV (ss_cold) | met |
| settling to 5% after a spot jump from pixel (0, 0) to (7, 7) and back | at most 200 us | 109 us (ff_hot) | 99 us (ff_hot) | met |
| output at the end of each 1 ms injection step after trim, controller acting | at most 5 mV | 1.83 mV (ff_hot) | 4.22 mV (ff_hot) | met |
| trim range and step at tt | at least +-15 mV, at most 2.5 mV, monotonic | +18.7/-17.6 mV, 1.21 mV, monotonic | +22.0/-20.6 mV, 1.43 mV, monotonic | met at tt; ss_cold and ff_hot not measured (pending) |
| phase margin, centroid loop, normal and bright field | at least 45 deg | 81.1 / 63.7 deg (ss_cold) | 69.3 / 48.0 deg (ss_cold) | met |
| phase margin, coupled input loops (row, column, pair, common, split) | at least 45 deg | 51.7 deg (common, ff_hot) | | met |
| supply current of the cell at tt | at most 12 uA | 8.91 uA for both axes | | met |
| start-up after 10 us and 1 ms ramps, 100 pA a line | at most 1000 us | 891 us (ss_cold, 10 us ramp) | | met |
| every line against VREF after the power-up hold is released | at most 20 mV | 3.44 mV (ff_hot) | | met |
| every line against VREF 2 ms after an all-dark power-up | at most 50 mV | 10.9 mV (ff_hot) | | met |

At ss_cold plain Newton from a settled power-up fails at some points. There the error and
scale benches read the settled end of the power-up and step the spot in a transient, 500 us a
position, and the trim bench reads each power-up's end, each only where both outputs moved at
most 0.02 mV in the last 100 us; each such reading prints a `retry:` line in the run's
command.log (2 in cell_error, 4 in cell_scale, 6 in cell_trim at ss_cold in that run). Where
Newton passed, the power-up's end lay within 0.003 mV of the operating point.

The Y injection figure at ff_hot is close to its limit because the row well diodes leak
about 9 pA a row at 70 C (and ngspice adds 4.8 pA of gmin across each), which is a dark
current on the rows that the trim at 27 C does not see.

The Monte Carlo record of the cell (doc/montecarlo_cell.md, commit c2fdc5c) holds 19 of the
30 samples asked at tt, stopped to give the CI run the machine: the worst error after trim is
2.53 mV on X and 2.19 mV on Y, within the 3 mV stretch.

The drawn core alone (signoff/core.toml, extracted layout):

| row | limit | worst | where | status |
|---|---|---|---|---|
| DRC errors, KLayout deck of the PDK | 0 | 0 | | met |
| LVS against cells/shrike_core.spice | match | match, 169 devices and 25 ports | | met |
| core alone at code 16, largest centroid error over spot positions 0, 2.25, 3.5 and 7 (tanh compression 1.70 mV plus half a trim step 0.90 mV) | at most 2.6 mV | 1.45 mV | ss_cold | met on the extracted core |
| area of the bounding box | none | 24,598 um2 | | 148 x 166 um |

The channel (signoff/shrike.toml, extracted core, other blocks schematic):

| row | limit | worst | where | status |
|---|---|---|---|---|
| centroid transfer error, offset removed, typical | at most 4 mV | 0.997 mV | tt | met |
| centroid transfer error, offset removed, every corner | at most 4 mV | 1.14 mV | ss_cold | met |
| centroid error against the ideal first moment, every spot position, after trim, across mismatch seeds | at most 4 mV | 2.73 mV | ss_cold sample 3 | met |
| stretch: error after trim at most 3 mV | at most 3 mV | 2.73 mV | ss_cold sample 3 | met (stretch) |
| trim range above the untrimmed code | at least 15 mV | 20.3 mV | ss_cold | met |
| trim range below the untrimmed code | at least 15 mV | 19.0 mV | ss_cold | met |
| largest output step between neighbouring trim codes | at most 2.5 mV | 1.62 mV | ff_hot | met |
| 1 where the output moves one way at every code step | at least 1 | 1 | every corner | met |
| untrimmed offset, printed | no limit | -1.37 to +0.22 mV | tt, 10 samples | measured (stretch) |
| centroid shift when all currents are scaled by 0.5 and by 2 | at most 2 mV | 0.274 mV | ss_cold | met |
| settling to 5% of the step after an end-to-end spot jump, 200 pA background | at most 200 us | 82 us | tt | met |
| output at the end of each 1 ms injection step, dark inputs, after trim, controller acting, against its position | at most 5 mV | 1.26 mV | ff_hot | met |
| supply current, typical, 3.3 V, 27 C | at most 6 uA | 4.61 uA | tt | met |
| stretch: small-signal bandwidth, 1 nA spot over 200 pA background | at least 10 kHz | 13.9 kHz | ff_hot | met (stretch) |
| phase margin of the regulated input mirror's loop, 0.1 to 2.4 nA per input | at least 45 deg | 54.8 deg | ff_hot | met |
| phase margin of the centroid loop through the error node and the buffer, at every light level, codes 0, 16 and 31 | at least 45 deg | 71.1 deg | ss_cold | met |
| phase margin of the Miller buffer as a follower into 10 pF | at least 60 deg | 71.8 deg | ff_hot | met |
| phase margin of the amplifier that sets the string current from VREF | at least 45 deg | 62.0 deg | tt | met |
| from the end of a supply ramp until the output holds within 2 mV of its final value, 1 nA spot over 200 pA | at most 1000 us | 270 us | ff_hot tramp=1e-05 | met |
| Verilog-A model against transistors on the centroid transfer | at most 1.5 mV | 0.187 mV | ss_cold | met |
| self-checking bench failures | at most 0 | 0 | tt | met |
| outputs unknown after reset | at most 0 | 0 | tt | met |
| worst setup slack, slow and fast corners | at least 0 ns | 5997 ns | tt (slow library) | met |
| worst hold slack, slow and fast corners | at least 0 ns | 0.0961 ns | tt (fast library) | met |
| routing, DRC and antenna violations | at most 0 | 0 | tt | met |
| every row against VREF 2 ms after an all-dark power-up (dark-row pull-down) | at most 50 mV | 12.6 mV | ff_hot | met |
| each row's peak above its set point after a supply ramp (input clamp and pull-down) | at most 20 mV | 1.39 mV | ff_hot tramp=1e-05 | met |
| start-up after a 3 ms supply ramp, which the output already follows at the ramp's end | at most 1000 us | 0 us | every corner | met |
| current from VREF through 1 kOhm, VDD and VDDD at 0 V, beyond the rating | no limit | 281 to 370 uA | ff_hot highest | measured (stretch) |
| current from a stiff 1.2 V VREF, VDD and VDDD at 0 V, beyond the rating | no limit | 1636 to 2169 uA | ff_hot highest | measured (stretch) |
| 20-80 % output transition of a tester input receiver into a buffer input and 20 fF | at most 2.5 ns | 0.473 ns | ss_cold | met |
| output edges of a tester input receiver per input edge | exactly 1 | 1 | every corner | met |
| integrated output noise from 1 Hz to 1 MHz, estimate from .noise | no limit | 205 uV | tt | measured (stretch) |
| phase margin of the centroid loop with 2.4 nA on every input, codes 0, 16 and 31 | at least 45 deg | 52.5 deg | ss_cold | met |
| largest trim step over fixed mismatch seeds, every corner | at most 2.5 mV | 1.84 mV | ff_hot sample 6 | met |
| trim monotonic over fixed mismatch seeds, every corner | at least 1 | 1 | every corner and sample | met |
| output after a power-up and a reload of the code through the logic block, against the same code applied directly | at most 0.3 mV | 0.00077 mV | ff_hot | met |
| time from a code change (16 to 0, 0 to 31, 16 to 31, and 0 to 16 at the shifters' release) until the output is within 0.5 mV of its final value | at most 1000 us | 291 us | ff_hot (release) | met |
| largest output disturbance during those code changes, printed | no limit | 631 mV | ff_hot (release) | measured (stretch) |

The flow's violations count routing DRC, antenna, and max slew, capacitance and fanout. The
KLayout deck of the routed logic block also fails 15 density and coverage rules, which judge
the filled chip, and the flow bench prints them apart as `density_rules`.

All four planted faults were caught in that run: the buffer's Miller capacitor 100 times too
small fails the buffer's phase margin (1.2 deg), a trim leg drawn onto the wrong drain track
fails LVS of the core, an input amplifier tail ten times too wide fails the supply row at
20.9 uA, and the trim register reset by the controller's reset fails the logic bench with 10
failures. In the same run the pytest tests applied the placement fault (one A and one B half
of pair 3 swapped) to a copy of the layout script and found 0.49 mV on that pair, which LVS
does not see.

The code change meets its 1 ms row but not the 200 us that we aim at. The change from 0 to 31
settles in 258 us and the release of the shifters in 291 us at ff_hot, because each trim
leg's drain wiring swings by about 0.7 V between the mirror's sides and shares its charge
with the 0.6 pF at VC (doc/failures.md).

The plot below is the transfer error at tt after the mean offset is taken out, from
`make sim` on the same circuits (extracted core). The datasheet's curves come from
`make plots`.

![transfer at tt](doc/transfer_tt.png)

## Setup

The project needs these tools on the PATH or in the named variables. CI (.ci/run) checks
for each of them and installs only make, patch, git and the Python packages.

| tool | what it is used for |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2) | models, PCells, DRC and LVS decks, standard cells |
| ngspice 45 with libngspice | every bench; the command benches drive libngspice from Python |
| OpenVAF | compiles the Verilog-A model to OSDI |
| Icarus Verilog (iverilog, vvp) | the logic's testbenches and its d_cosim co-simulation |
| Yosys with read_slang | synthesis of the logic |
| OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` | the logic block's flow |
| KLayout, and its Python module in `$PYTHON_EXE` and in python3 | draws the core, DRC and the layout tests |
| Magic and Netgen | extraction and LVS within the sign-off |
| `signoff` | the project's sign-off; only its last line SIGNOFF PASS is signed off |
| Python 3.11 with the packages in requirements.txt | benches, trim procedure, plots and tests |
| make, patch, git | the build and the planted faults |

The Python packages are installed with

    python3 -m pip install -r requirements.txt

The main job draws the core, compiles the RTL and the model, runs the channel's transfer at
typical on the extracted core and plots it into build/transfer_tt.png:

    make sim

The tests, which CI runs, build everything from source, run the logic's self-checking
benches, its reset test and synthesis, the pytest tests, and `signoff run` whole on each
configuration in signoff/, then print signoff/pending:

    make check

Other targets: `make layout` draws the core into build/gds/shrike_core.gds, and `make plot`
redraws doc/core_layout.png from it. `make flow` runs the logic block through the OpenROAD
flow into build/flow, and `make plot_logic` redraws doc/logic_layout.png from it.
`make plots` runs the benches behind the datasheet's curves at the three corners and redraws
them from those runs and the records' runs. Every recipe runs its pipelines with pipefail, so
the first failing command stops the target.

## Records outside CI

Three make targets run what is too long for CI and write their records, failures too, with the
commit and netlist they come from.

- `make crossings` runs the shortest benches of every block once at the crossings of the
  supply and temperature ranges (records/crossings.toml) and writes doc/crossings.md. The
  tester input receiver, added later, has its own record of the same runs in
  doc/crossings_receiver.md.
- `make sweeps` runs the Verilog-A model, with the parameters that the model bench takes at
  tt, over spot position in steps of 1/64 of a pitch, spot width and background, and writes
  doc/sweeps.md.
- `make montecarlo` runs `error` over 100 fixed-seed samples at tt and 30 at ss_cold and
  ff_hot, and `trim` over 100 at tt and 30 at the crossing ss_3v0_70c (records/crossings.toml),
  and writes doc/montecarlo.md. It took 2 hours 24 minutes with `JOBS=5` on a machine that
  also ran CI and the crossings.
  doc/montecarlo_schematic.md is the same record of the channel before the core was drawn.

For the two-axis cell, `make montecarlo MC_RUNS="cell_error:tt:30" MC_RECORD=doc/montecarlo_cell.md`
runs the cell's error after trim over 30 fixed-seed samples at tt, and
`make crossings CROSSING_BENCHES="cell_settle cell_startup cell_dark" CROSSING_RECORD=doc/crossings_cell.md`
runs its shortest benches at the eight crossings. Both are in the default lists of their
targets.

The Monte Carlo record (commit 4b64e5a, extracted core) holds every sample within 4 mV and
within the 3 mV stretch goal after trim. The worst error is 2.75 mV at tt (sample 41 of 100),
2.73 mV at ss_cold and 2.54 mV at ff_hot (sample 3 of 30 at each), with a mean of 1.51 to
1.70 mV and a sigma of 0.41 to 0.44 mV. The untrimmed offset is -0.42 mV on average at tt
with a sigma of 0.37 mV. The largest trim step is 2.05 mV over 100 samples at tt (sample 72)
and 1.94 mV over 30 samples at ss, 3.0 V, 70 C (sample 22), monotonic in every sample. The
rows trim_step_samples and trim_monotonic_samples run at all three corners of CI.

The crossing record (commit 0a61c0e, extracted core) holds every row at all eight crossings,
the stretch bandwidth too (12.8 to 18.1 kHz). The worst figures there are an input-loop
margin of 52.4 deg, a string-amplifier margin of 59.6 deg and a start-up of 357 us (ss, bcs
passives, 3.0 V, 0 C), and a bright-field centroid-loop margin of 51.4 deg, settling in
103 us, a code change settling in 301 us and an injection error of 1.44 mV (ff, wcs
passives, 3.6 V, 70 C). doc/datasheet.md takes these where they are worse than CI.

## Sign-off

The project needs `signoff`, installed on the machine image, which judges the benches
against the locked limits in signoff/shrike.limits.toml and, for the drawn core, in
signoff/core.limits.toml (DRC, LVS, extraction and the core's own row). Only its last line SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its
reason. What is not built yet and every figure not yet met is listed there, and CI prints
that list.

## Ports

| cell | ports, in order |
|---|---|
| shrike_channel | VDD VSS VDDD VREF VOUT ROW0..7 INJ0..7 TRIM0..4 |
| shrike_input | VDD VSS VREF ROW SENSE TAIL IB |
| shrike_core | VDD VSS VREF VC VOUT STRHI STRLO TAIL0..7 TRIM0..4 TRIMB0..4 |
| shrike_buffer | VDD VSS VIN VFB VOUT IB |
| shrike_bias | VDD VSS VREF RXT RXS STRHI STRLO IBIN0..7 IBBUF IBINJ BG |
| shrike_inject | VDD VSS IB ROW0..7 SEL0..7 |
| shrike_shifter | VDD VSS VDDD A Y YB |
| shrike_receiver | VDDD VSS A Y |
| shrike_logic | clk rst_n start trim_rst_n trim_shift trim_data trim_update inj[7:0] busy done trim_x[4:0] trim_y[4:0] trim_out, parameter HOLD_CYCLES = 100 |
| shrike_ctrl | clk rst_n start inj[7:0] busy done, parameter HOLD_CYCLES = 100 |
| shrike_trim | clk trim_rst_n shift data update code_x[4:0] code_y[4:0] data_out, parameter RESET_CODE = 16 |
| shrike_channel_model | the ports of shrike_channel, in the same order (Verilog-A) |
| shrike_cell | VDD VSS VDDD VREF VOUTX VOUTY ROW0..7 COL0..7 INJ0..7 TRIMX0..4 TRIMY0..4 |
| shrike_input_col | VDD VSS VREF COL SENSE TAIL IB |
| shrike_core_col | VDD VSS VREF VC VOUT STRHI STRLO TAIL0..7 TRIM0..4 TRIMB0..4 |
| shrike_inject_col | VDD VSS IB COL0..7 SEL0..7 |
| shrike_bias_col | VDD VSS BG STRHI STRLO IBIN0..7 IBBUF IBINJ IBHOLD IBKEEP |
| shrike_hold | VDD VSS VREF IB ROW0..7 COL0..7 VCX VCY TAILY0..7 TAILX0..7 IBK |
| shrike_linecap | VSS ROW0..7 COL0..7 VCY |

SENSE (the input amplifier's input), VFB (the buffer's inverting input) and RXS (the string
amplifier's sense input) are separate ports so that each loop can be opened by a probe.
top/shrike_channel.spice joins them to ROW, VOUT and RXT in shrike_channel; the loop
benches use shrike_channel_open, which leaves them apart. INJ and TRIM are at VDDD levels
and the shifters bring them to VDD levels. TRIMk high steers leg k (2^k units) to the output
side of the subtracting mirror.

In shrike_cell, INJn selects row n's sink and column n's source together, which lights
pixel (n, n). shrike_cell_open brings out SENSER0..7, SENSEC0..7, FBX, FBY, GATEBX, GATEBY,
RXT and RXS for the loop probes. In shrike_core_col TRIMk high steers leg k to the diode
side, so M = (80 - c)/(48 + c) and the code moves VOUTX as it moves VOUTY. The IB of
shrike_input_col and shrike_inject_col is a current that the bias sinks, and BG is the gate
line of the shared bias's PMOS mirrors.

## Conditions

| quantity | range |
|---|---|
| VDD | 3.0 to 3.6 V (3.3 V typical) |
| VDDD | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| VREF | 1.20 V through 1 kOhm |
| photocurrent per row | 0 to 2.4 nA, 2 pF per row |
| cell: light per pixel | 25 pA background, a 1 nA spot over the 2 x 2 pixels next to its position, scaled by 0.5 and 2, deep current k = 0 to 1 times the shallow |
| tester clock | 100 kHz at VDDD levels, 5 ns edges, through 100 Ohm |

The trim code is chosen per die at 27 C and 3.3 V from the eight readings of an injection
sequence (trim/), then held at every corner. The code is not stored on the die, so the host
must load it after every power-up. Until VDDD is up the shifters give code 0, not 16.

The one-axis channel takes trim_y, the row axis. In the two-axis cell, trim.trim_cell trims
both axes from the same injection sequences, each axis by the procedure of trim_die, and a
refusal names its axis.

## Absolute maximum ratings

| quantity | rating |
|---|---|
| VREF | at most VDD + 0.3 V |

VREF must not be applied ahead of VDD. With VDD and VDDD at 0 V the source-to-well junctions
of the pull-down diodes (XMQ, source at VREF) conduct, and the bench `vref_first` measures
311 uA at tt and 370 uA at ff_hot from 1.2 V through 1 kOhm (the VREF pin then sits at
0.83 to 0.92 V), and 1.6 to 2.2 mA from a stiff 1.2 V source (schematic, CI run named under
Results). The start-up benches ramp VREF as min(1.2 V, VDD + 0.3 V).

## Layout of the repository

- cells/ holds one leaf block a file, hand-written SPICE with the reasons for sizes beside the devices
- layout/ holds the KLayout script that draws shrike_core, the placement check that reads it back
  from the GDS, and the script of its plot
- top/shrike_channel.spice joins the blocks of the one-axis channel, top/shrike_cell.spice those
  of the two-axis cell
- benches/pixels.inc is the bench's 8 x 8 pixel network (dpantenna a pixel, ddnwpsub a row
  well), and the cell's benches are benches/cell_*.py, cell_*.sp and the column design decks
  benches/*_col_design.sp, which `make col_design` runs at the three corners
- benches/ holds the ngspice decks, their shared includes and the command benches (transfer.py,
  scale.py, trim_codes.py, error.py, inject.py, model.py, logic.py, reload.py, flow.py)
- rtl/ holds the controller and the trim register, their self-checking benches, the reset test
  and the d_cosim wrappers
- model/ holds the Verilog-A model of the channel, which `make model` compiles with OpenVAF
- flow/ holds the configuration, constraints and script of the logic block's OpenROAD flow
- trim/ holds the trim procedure, tested from tests/
- signoff/ holds shrike.toml and core.toml, the copies of the locked limits and the pending list
- records/ holds the crossing configuration and the generators of the records outside CI
- tests/faults/ holds the planted faults, each a patch applied to a copy by the sign-off or, for
  pair_half_swap.patch, by the placement test
- requirements.txt names the Python packages of the benches, plots and tests
- doc/ holds the datasheet, the model's note, design_review.rst, failures.md, the records and
  the plots (made by records/plots.py, layout/plot_core.py and flow/plot_layout.py)

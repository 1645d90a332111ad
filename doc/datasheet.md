# shrike-spot centroid channel

shrike-spot gives the first moment of eight photodiode row currents as one voltage. It is one
axis of a Shack-Hartmann subaperture in IHP SG13G2, built from sg13_hv MOS, cap_cmim and rppd,
and runs from 3.0 to 3.6 V on under 6 uA. After a one-time trim on the production tester, the
output lies within 4 mV of the ideal moment over every spot position, at every corner and
across mismatch.

## How it works

Each row current enters a regulated PMOS mirror with a gain of 5. An amplifier holds the row
near VREF by driving the mirror's gate, so the 2 pF row sees a resistance about six times lower
than a plain mirror would give it and settles at 200 pA. The 5x copy is the tail of a
subthreshold PMOS pair whose A gate sits on tap n of an rppd string, at
P_n = VREF + (-45 + 90 n/7) mV. The string current is VREF over an rppd resistor matched to the
string, so the span is 90 mV times a resistor ratio at every corner and scales with VREF.

The A drains are summed into a subtracting NMOS mirror, whose copy meets the summed B drains at
the error node VC. A two-stage Miller follower drives VOUT and every B gate, so the loop settles
where

    sum i_n tanh((VOUT - P_n) / 2nU_T) = -(M - 1)/(M + 1) sum i_n

With the mirror ratio M = 1 and a span small against 2nU_T, this is VOUT = sum(i_n P_n)/sum(i_n),
which does not depend on the light level. The buffer sits inside the loop, so its offset and
gain error drop out. The tanh compression that remains bends the transfer by about 1 mV at the
ends of the range, which the trim centres.

The 5-bit trim steers binary-weighted legs between the two sides of the subtracting mirror,
M = (48 + c)/(80 - c), with M = 1 at the reset code 16. A code moves the output by
-nU_T ln M with one input lit, so the correction scales with light instead of adding a fixed
voltage. A 1 nA test source can be steered into any one row, which the trim procedure uses.

The test controller and the trim register form the logic block shrike_logic on 1.2 V standard
cells. The controller steps the test source through the eight inputs on the tester clock, 1 ms
each. The trim register takes the codes of both axes of the subaperture cell serially as one
10-bit word and holds them through controller resets. It shifts its old word out on trim_out
as a new one shifts in, so the registers of many cells chain. The channel takes trim_y.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 V | ground |
| VDDD | supply | 1.08 to 1.32 V | logic supply, also the level of INJ and TRIM |
| VREF | input | 1.20 V through 1 kOhm | string centre and span reference |
| VOUT | output | VREF +-45 mV in use | centroid, drives up to 10 pF |
| ROW0..ROW7 | input | near VREF | photodiode rows, each photocurrent flowing from the row to VSS, 2 pF each |
| INJ0..INJ7 | input | VDDD logic | steers 1 nA out of one row; one-hot or none |
| TRIM0..TRIM4 | input | VDDD logic | trim code, TRIM4 the most significant bit |

The logic block shrike_logic drives INJ and TRIM on the chip.

| port | direction | function |
|---|---|---|
| clk | input | tester clock, 100 kHz |
| rst_n | input | controller reset, asynchronous, active low |
| start | input | starts the injection sequence when the controller is idle |
| trim_rst_n | input | trim register reset to code 16, asynchronous, active low |
| trim_shift | input | shifts trim_data in on each rising clock edge while high |
| trim_data | input | serial word {trim_x, trim_y}, trim_x[4] first and trim_y[0] last |
| trim_update | input | copies the shifted word to both codes on a rising clock edge |
| inj[7:0] | output | to INJ0..7 |
| busy, done | output | sequence running, sequence finished |
| trim_x[4:0] | output | column (X) code, to the column channel's TRIM4..0 in the cell |
| trim_y[4:0] | output | row (Y) code, to TRIM4..0 |
| trim_out | output | oldest bit of the shifted word, which the next shift pushes out, to the next cell's trim_data or the tester |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| VREF, through 1 kOhm | | 1.20 | | V |
| photocurrent per row | 0 | | 2.4 | nA |
| row capacitance | | 2 | | pF |
| VOUT load | | | 10 | pF |
| tester clock, at VDDD levels through 100 Ohm | | 100 | | kHz |
| tester edges | | 5 | | ns |

## Absolute maximum ratings

| quantity | rating |
|---|---|
| VREF | at most VDD + 0.3 V, also during power-up and power-down |

VREF must not be applied ahead of VDD. With VDD and VDDD at 0 V the source-to-well junctions of
the dark-row pull-down diodes conduct from VREF. The currents measured beyond the rating are
given under Electrical characteristics.

## Electrical characteristics

Every figure in this section comes from the CI run (`make check`, which runs `signoff run`
on signoff/core.toml and signoff/shrike.toml) on a clean clone of commit 59bcf40, where both gave SIGNOFF PASS. The channel's
rows simulate the extracted shrike_core with the other analog blocks schematic, which the
sign-off prints as "on the schematic". Each figure is the worst over the corners tt, ss_cold and
ff_hot (3.0 V, 0 C, wcs passives and 3.6 V, 70 C, bcs passives), and over 10 fixed mismatch
samples where the row has them. The margin is the distance to the limit. Where the crossing
record doc/crossings.md (`make crossings`, commit 0a61c0e, extracted core, no mismatch) is
worse than CI, the row gives the crossing's figure and says so.

### Centroid

| parameter | limit | result | margin | worst at | from |
|---|---|---|---|---|---|
| centroid error against the ideal first moment after trim, every spot position, 10 mismatch samples | at most 4 mV | 2.73 mV | 1.27 mV | ss_cold, sample 3 | extracted core |
| the same, stretch goal | at most 3 mV | 2.73 mV | 0.27 mV | ss_cold, sample 3 | extracted core |
| transfer error with the mean offset removed, code 16, typical | at most 4 mV | 0.99 mV | 3.01 mV | tt | extracted core |
| transfer error with the mean offset removed, code 16, every corner | at most 4 mV | 1.23 mV | 2.77 mV | ff, 3.6 V, 0 C (crossings record) | extracted core |
| untrimmed offset, 10 mismatch samples | printed | -1.37 to +0.22 mV | | tt | extracted core |
| centroid shift with every current scaled by 0.5 and by 2 | at most 2 mV | 0.27 mV | 1.73 mV | ss_cold | extracted core |
| output at the end of each 1 ms injection step, dark inputs, after trim, controller acting | within 5 mV | 1.44 mV | 3.56 mV | ff, wcs, 3.6 V, 70 C (crossings record) | extracted core, RTL in co-simulation |
| model against transistors on the transfer, 29 positions, code 16 | within 1.5 mV | 0.19 mV | 1.31 mV | ss_cold | model and extracted core |

### Trim

| parameter | limit | result | margin | worst at | from |
|---|---|---|---|---|---|
| trim range above the untrimmed code | at least 15 mV | 20.0 mV | 5.0 mV | ff, 3.6 V, 0 C (crossings record) | extracted core |
| trim range below the untrimmed code | at least 15 mV | 18.7 mV | 3.7 mV | ff, 3.6 V, 0 C (crossings record) | extracted core |
| largest step between neighbouring codes | at most 2.5 mV | 1.65 mV | 0.85 mV | ss, 3.0 V, 70 C (crossings record) | extracted core |
| largest step, 10 mismatch samples at each corner | at most 2.5 mV | 1.84 mV | 0.66 mV | ff_hot, sample 6 | extracted core |
| monotonic, nominal die and 10 mismatch samples | monotonic | monotonic | | every corner and sample | extracted core |
| output after power-up and a reload through the logic, against the code applied directly | within 0.3 mV | 0.0008 mV | 0.30 mV | tt | extracted core, RTL in co-simulation |

### Dynamics and supply

| parameter | limit | result | margin | worst at | from |
|---|---|---|---|---|---|
| settling to 5% after an end-to-end spot jump, 200 pA background | at most 200 us | 103 us | 97 us | ff, wcs, 3.6 V, 70 C (crossings record) | extracted core |
| settling within 0.5 mV after a code change (16 to 0, 0 to 31, 16 to 31) or the shifters' release (0 to 16) | at most 1000 us | 301 us | 699 us | ff, wcs, 3.6 V, 70 C (crossings record) | extracted core |
| largest output disturbance during those code changes | printed | 631 mV | | ff_hot, release | extracted core |
| small-signal bandwidth, 1 nA spot over 200 pA (stretch goal) | at least 10 kHz | 12.8 kHz | 2.8 kHz | ff, wcs, 3.6 V, 70 C (crossings record) | extracted core |
| supply current, tt, 3.3 V, 27 C | at most 6 uA | 4.61 uA | 1.39 uA | tt | extracted core |
| output noise, 1 Hz to 1 MHz (estimate from .noise) | printed | 205 uV rms | | tt | extracted core |

### Stability and start-up

| parameter | limit | result | margin | worst at | from |
|---|---|---|---|---|---|
| phase margin of the input mirror's loop, 0.1 to 2.4 nA | at least 45 deg | 52.4 deg | 7.4 deg | ss, bcs, 3.0 V, 0 C (crossings record) | extracted core |
| phase margin of the centroid loop, half to twice the test light, codes 0, 16 and 31 | at least 45 deg | 70.9 deg | 25.9 deg | ff, wcs, 3.6 V, 70 C (crossings record) | extracted core |
| phase margin of the centroid loop, 2.4 nA on every input, codes 0, 16 and 31 | at least 45 deg | 51.4 deg | 6.4 deg | ff, wcs, 3.6 V, 70 C (crossings record) | extracted core |
| phase margin of the buffer as a follower into 10 pF | at least 60 deg | 71.8 deg | 11.8 deg | ff_hot | extracted core |
| phase margin of the string-current amplifier | at least 45 deg | 59.6 deg | 14.6 deg | ss, bcs, 3.0 V, 0 C (crossings record) | extracted core |
| start-up after 10 us and 1 ms supply ramps, output within 2 mV of its final value | at most 1000 us | 357 us | 643 us | ss, bcs, 3.0 V, 0 C (crossings record) | extracted core |
| start-up after a 3 ms ramp | at most 1000 us | 0 us | 1000 us | every corner | extracted core |
| each row's peak above its set point after a supply ramp | at most 20 mV | 1.44 mV | 18.6 mV | ss, bcs, 3.0 V, 0 C (crossings record) | extracted core |
| every row against VREF 2 ms after an all-dark power-up | within 50 mV | 12.6 mV | 37.4 mV | ff_hot | extracted core |

### Logic

| parameter | limit | result | margin | worst at | from |
|---|---|---|---|---|---|
| self-checking bench failures (Icarus testbench, and the logic in co-simulation around the model) | 0 | 0 | | | RTL and model |
| outputs unknown after reset (Icarus) | 0 | 0 | | | RTL |
| worst setup slack, slow and fast corners, 5% derate, 100 kHz clock | at least 0 ns | 5997 ns | 5997 ns | slow | routed logic block |
| worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.091 ns | 0.091 ns | fast | routed logic block |
| routing, DRC and antenna violations, and max slew, capacitance and fanout | 0 | 0 | | | routed logic block |
| receiver output edge, 20% to 80%, into a buffer input and 20 fF | at most 2.5 ns | 0.47 ns | 2.03 ns | ss_cold | schematic |
| receiver output edges per input edge, 5 ns edges and noisy 2 us ramps | exactly 1 | 1 | | every corner | schematic |

The drawn core alone (signoff/core.toml) has zero DRC errors in the PDK's KLayout deck, matches
its schematic in LVS (169 devices, 25 ports), and keeps its own row, the centroid error of the
core alone at code 16, at 1.45 mV against 2.6 mV at ss_cold. The KLayout deck of the routed
logic block fails 15 density and coverage rules, which judge the filled chip and are printed
apart from the violations. The four planted faults were caught in the same run. The buffer's
Miller capacitor 100 times too small gives 1.2 deg of buffer margin, a trim leg drawn onto the
wrong track fails LVS, an input amplifier tail ten times too wide draws 20.9 uA of supply, and
the trim register reset by the controller's reset gives 10 logic bench failures.

Beyond the rating, the bench `vref_first` measures 281 to 370 uA from VREF through 1 kOhm
(311 uA at tt) and 1.6 to 2.2 mA from a stiff 1.2 V source into the unpowered chip.

## Trim procedure

The code is chosen once per die on the tester at 27 C, VDD = 3.3 V and VDDD = 1.2 V, with
VREF at 1.20 V through 1 kOhm and every row dark. The procedure is trim_die in
trim/procedure.py; the error, inject and reload benches run it whole.

1. Power up, pulse trim_rst_n low, and wait 1 ms. The code is now 16.
2. Pulse start. The controller injects 1 nA into input 0 for 100 clocks, then into inputs 1
   to 7 in turn. Read VOUT at the end of each 1 ms step and VREF once.
3. Check the eight readings, and refuse the die where they are not a working channel's:
   - a step VOUT_(n+1) - VOUT_n more than 0.8 nominal steps (10.3 mV) from the nominal
     90/7 mV x VREF/1.2 V;
   - a reading more than one nominal step (12.9 mV) from its position
     VREF + (-45 + 90 n/7) mV plus the common offset, the median over the inputs of
     VOUT_n minus its position.
   A die with one input 9 mV off the others passes both. A dead channel, readings in
   reverse order, or an input reading VREF in place of its end position does not.
   Readings more than 200 mV from VREF, a wrong count, and a reading that is not a number
   are refused too.
4. Choose the code c whose shift -nU_T (ln M(c) - ln M(16)), with nU_T = 34.9 mV at 27 C,
   gives the smallest largest error over the eight readings (minimax). It does not
   cancel the mean. For inputs at 0, 0, 0, 0, 0, 0, 0 and +9 mV, code 20 leaves at most
   5.00 mV. Code 17, which cancels the mean, would leave 7.75 mV.
5. If c is not 16, load c and run the sequence again. Check it as in step 3. Take the trim
   slope from the mean offsets of the two sequences, and refuse a slope more than a factor
   of 2 from nU_T. Choose the code again from the second sequence as in step 4, and load
   that code.
6. Store the code in the host. It is lost at every power-down.

The procedure returns the code, the offsets of each input in each sequence, and the slope
used. It also returns the predicted error of each reading at the code: the reading minus
its position, after the trim shift. The benches report the largest of these errors as
predicted_mv. A code that would need more than the trim range is reported and clamped to
the end code. A die is flagged when its best code still leaves a predicted error above
the 5 mV injection limit. Flagged and out-of-range dies are not refused. The bench prints
them and the sign-off rows judge them.

In the two-axis cell, trim_cell trims both axes from the same sequences. With pixel (n, n)
lit on step n, one sequence gives eight VOUTX and eight VOUTY readings. Both codes are chosen
from the sequence at (16, 16) as in steps 3 and 4, and a code moves both axes the same way.
Where either code is not 16, one more sequence at the chosen pair gives each axis that moved
its own slope and final code as in step 5. An axis left at 16 keeps that code, but its second
readings are still checked as in step 3. A refusal names the axis.

## Power-up and trim reload

The trim register is not kept through a power-down, and until VDDD is up the level shifters
give code 0 (M = 48/80) to the mirror. The host must load the code after every power-up:

1. Bring up VDD, then VREF (never above VDD + 0.3 V), then VDDD.
2. Hold rst_n and trim_rst_n low until VDDD is up and the clock runs, then release both.
   The code is 16.
3. Shift the ten bits of {trim_x, trim_y} in, trim_x[4] first, with trim_shift high for ten
   clocks, then raise trim_update for one clock. Both codes change on that clock edge. The
   one-axis channel reads only trim_y.
4. Wait 1 ms before the first reading.

In a chain of cells the far cell's word goes first, and N cells take 10 N clocks with one
update. The old words leave the far cell's trim_out in the same order, one bit before each
shifting edge, so the host reads the codes back while it loads new ones. The register keeps
the last ten bits it took, so a load of too few bits leaves the newest bits of the old word
in front of the new ones, which the readback of the next load shows.

A code change or the release of the shifters disturbs VOUT for a while, because each trim
leg's drain wiring (24 fF for leg 0 up to 237 fF for leg 4) swings by about 0.7 V between the
mirror's two sides and shares its charge with the 0.6 pF at VC. The bench `code_change` times
each change until VOUT lies within 0.5 mV of its final value, with a 1 nA spot at position
2.25 over 200 pA:

| change | tt | ss_cold | ff_hot |
|---|---|---|---|
| 16 to 0 | 133 us, 249 mV | 121 us, 219 mV | 166 us, 344 mV |
| 0 to 31 | 145 us, 194 mV | 125 us, 148 mV | 258 us, 354 mV |
| 16 to 31 | 132 us, 130 mV | 100 us, 68 mV | 158 us, 167 mV |
| 0 to 16 as the shifters come up | 223 us, 452 mV | 130 us, 152 mV | 291 us, 631 mV |

Each entry gives the settling time and the largest distance of VOUT from its final value, from
the CI run above (extracted core). Every change settles well inside the 1 ms wait.

The bench `reload` runs this sequence on the transistor channel at every corner, with the
logic block in co-simulation and a 1 nA spot over 200 pA on the rows. While VDDD is down the pins read code 0 and VOUT sits 16.7 to 22.0 mV above
VREF. After trim_rst_n and after the reload it sits at -7.0 mV, within 0.0005 mV of the same
die with the code applied directly, and a check code of 9 loaded through the same path gives
the directly applied output within 0.0005 mV as well.

A controller reset (rst_n) never changes the codes. The logic bench loads x = 24 and
y = 9, pulses rst_n, starts the sequence, and checks that both codes hold while inj steps
through all eight inputs.

## Curves

The curves come from `make plots`, which runs the benches at the three corners with
`signoff sim` and draws them with records/plots.py. Each plot names its commit. They
simulate the extracted core with the other blocks schematic.

![error after trim](error_after_trim.png)

The error after trim against spot position, nominal die. The slope is the tanh compression,
and the trim has centred it.

![step](step.png)

The output for a 1 nA spot jumping from input 0 to input 7 and back, 200 pA background, tt.

![trim codes](trim_codes.png)

The output against the trim code, 1 nA spot at position 3.5 over 200 pA.

![response](response.png)

The small-signal response with the spot modulated between inputs 3 and 4.

## Noise

The output noise is an estimate from an ngspice .noise analysis at the operating point, at tt
with a 1 nA spot at position 3.5 over 200 pA (bench `noise`). ngspice has no periodic noise
analysis, and the channel holds no clocked circuit in normal operation. The bench sources are
noiseless, so the figure holds the channel's own noise and leaves out the photocurrents' shot
noise. The rppd resistors do make thermal noise in this analysis: a test in tests/ gives one
string unit the same output noise as an ideal resistor of its value.

The integrated output noise from 1 Hz to 1 MHz is 205 uV rms (CI run above). The spectral
density is 0.82 uV/sqrt(Hz) at 10 Hz and 0.69 uV/sqrt(Hz) at 1 kHz, and the centroid loop cuts
it off above about 15 kHz. It is small against the 4 mV limit on the centroid error.

## Mismatch and crossing corners

These records run outside CI and name their own commit.

![montecarlo](montecarlo.png)

The record doc/montecarlo.md (`make montecarlo`, commit 4b64e5a, extracted core) ran the
`error` bench over 100 fixed-seed mismatch samples at tt and 30 at ss_cold and ff_hot. Every
sample lies within 4 mV and within the 3 mV stretch goal after trim. The worst error is
2.75 mV at tt, 2.73 mV at ss_cold and 2.54 mV at ff_hot, with a mean of 1.51 to 1.70 mV and a
sigma of 0.41 to 0.44 mV. The tt worst of this record lies above the 2.73 mV of the 10 samples
in CI. Over 100 samples of `trim` at tt the largest step is 2.05 mV, over 30 samples at ss,
3.0 V, 70 C it is 1.94 mV, and every sample is monotonic.

![crossings](crossings.png)

The record doc/crossings.md (`make crossings`, commit 0a61c0e, extracted core) ran every
block's shortest bench once at the eight crossings of process, passives, supply and
temperature. Every row holds at every crossing, the stretch bandwidth too (12.8 to 18.1 kHz).
The plot gives the main figures against their limits. The tightest are an input-loop margin
of 52.4 deg and a start-up of 357 us at ss, bcs passives, 3.0 V, 0 C, and a bright-field
centroid-loop margin of 51.4 deg, settling in 103 us and an injection error of 1.44 mV at ff,
wcs passives, 3.6 V, 70 C. The receiver's crossings are in doc/crossings_receiver.md (commit
2fc8a37), with output edges of at most 0.47 ns and one clean edge at every crossing.

## Model

The Verilog-A model model/shrike_channel.va takes its parameters from block simulations at each
corner (doc/model.md) and covers the sweeps that are too long for transistors (doc/sweeps.md).
Against the transistors on the 29 positions of the transfer at code 16 it lies within
0.13 mV at tt, 0.19 mV at ss_cold and 0.11 mV at ff_hot (row `model`, CI run above). With the
tt parameters, the sweeps at code 16 give a worst error against the ideal moment of 1.50 mV
over spot positions in steps of 1/64 of a pitch, 1.44 mV over Gaussian spots of sigma 0.3 to
2 pitches, and 1.86 mV over backgrounds of 0 to 1 nA, each at the end of the range
(`make sweeps`, commit 0155ab2, model). The trim centres this shape, as the error plot shows.

## Layout

The aggregation core (the eight pairs, the string and the subtracting mirror with its legs) is
drawn by layout/shrike_core.py from the PDK's PCells in 148 x 166 um. Each pair is
common-centroid with dummies, the pairs stand in position order beside their taps, and the
mirror with its legs is one point-symmetric 8 x 16 array inside shorted dummies and an
n-well guard ring on VDD. The 15 um VC capacitor lies beside the array over no device. VC
runs on Metal5 over the VSS rails and is shielded on VSS from IA and the legs along its
whole run, so the extraction gives 10.1 fF from VC to IA and 2.9 fF from VC to the five
legs together (signoff run signoff/core.toml on commit 5e6bf50, extracted). A substrate tap
ring surrounds the string and the pairs, and TopMetal2 stripes on VSS, backed by TopMetal1
under their gaps, cover the core against light. Only the core is drawn. The other analog
blocks are simulated from their schematics with estimated wire loads.

![core layout](core_layout.png)

The logic block goes through the PDK's stock OpenROAD flow (flow/, bench `flow`), with the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries timed together and a 5% derate. With
the two-axis trim register it has 200 cells in a 116 x 116 um die and 0.096 ns of hold slack
(`signoff sim signoff/shrike.toml flow --corner tt`, not yet a CI run). Its inputs are driven
through the Schmitt receivers, whose 0.47 ns worst edge is the flow's input transition,
because the tester's 5 ns edges lie beyond the 2.5 ns to which the standard cells are
characterised. The routed block below comes from `make plot_logic`.

![logic layout](logic_layout.png)

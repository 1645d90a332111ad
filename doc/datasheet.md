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
gain error drop out. The residual tanh compression is 1.1 to 1.7 mV over the temperature range.

The 5-bit trim steers binary-weighted legs between the two sides of the subtracting mirror,
M = (40 + c)/(72 - c), with M = 1 at the reset code 16. A code moves the output by
-nU_T ln M with one input lit, so the correction scales with light instead of adding a fixed
voltage. A 1 nA test source can be steered into any one row, which the trim procedure uses.

The test controller and the trim register form the logic block shrike_logic on 1.2 V standard
cells. The controller steps the test source through the eight inputs on the tester clock, 1 ms
each. The trim register takes the code serially and holds it through controller resets.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 V | ground |
| VDDD | supply | 1.08 to 1.32 V | logic supply, also the level of INJ and TRIM |
| VREF | input | 1.20 V through 1 kOhm | string centre and span reference |
| VOUT | output | VREF +-45 mV in use | centroid, drives up to 10 pF |
| ROW0..ROW7 | input | near VREF | photodiode rows, current into the photodiode, 2 pF each |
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
| trim_data | input | serial code, most significant bit first |
| trim_update | input | copies the shifted word to the code on a rising clock edge |
| inj[7:0] | output | to INJ0..7 |
| busy, done | output | sequence running, sequence finished |
| trim[4:0] | output | to TRIM4..0 |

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
the dark-row pull-down diodes conduct from VREF. Beyond the rating the bench `vref_first`
measures VREF_FIRST from 1.2 V through 1 kOhm (the VREF pin then sits near 0.9 V) and
VREF_STIFF from a stiff 1.2 V source.

## Electrical characteristics

RESULTS_INTRO

RESULTS_TABLE

## Trim procedure

The code is chosen once per die on the tester at 27 C, VDD = 3.3 V and VDDD = 1.2 V, with
VREF at 1.20 V through 1 kOhm and every row dark. The procedure is trim/procedure.py.

1. Power up, pulse trim_rst_n low, and wait 1 ms. The code is now 16.
2. Pulse start. The controller injects 1 nA into input 0 for 100 clocks, then into inputs 1
   to 7 in turn. Read VOUT at the end of each 1 ms step and VREF once.
3. Take the offset as the mean over the eight inputs of VOUT_n - (VREF + (-45 + 90 n/7) mV).
4. Choose the code c whose shift -nU_T (ln M(c) - ln M(16)) best cancels the offset, with
   nU_T = 34.9 mV at 27 C.
5. If c is not 16, load c, run the sequence again, take the trim slope from the two
   sequences, and choose the code again from the second offset. Load that code.
6. Store the code in the host. It is lost at every power-down.

A code that would need more than the trim range is reported, and the nearest end code is
kept. The procedure refuses readings more than 200 mV from VREF, a wrong count, and a trim
slope more than a factor of 2 from nU_T.

## Power-up and trim reload

The trim register is not kept through a power-down, and until VDDD is up the level shifters
give code 0 (M = 40/72) to the mirror. The host must load the code after every power-up:

1. Bring up VDD, then VREF (never above VDD + 0.3 V), then VDDD.
2. Hold rst_n and trim_rst_n low until VDDD is up and the clock runs, then release both.
   The code is 16.
3. Shift the five bits in, most significant first, with trim_shift high for five clocks,
   then raise trim_update for one clock. The code changes on that clock edge.
4. Wait 1 ms before the first reading.

A code change or the release of the shifters disturbs VOUT for a while, because each trim
leg's drain swings between the mirror's two sides and its wiring capacitance shares charge
with VC. RELOAD_DISTURB

The bench `reload` runs this sequence on the transistor channel at every corner, with the
logic block in co-simulation and a 1 nA spot over 200 pA on the rows. RELOAD_FIGURES

A controller reset (rst_n) never changes the code. The logic bench loads code 9, pulses
rst_n, starts the sequence, and checks that the code stays 9 while inj steps through all
eight inputs.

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

NOISE_TEXT

## Mismatch and crossing corners

These records run outside CI and name their own commit.

![montecarlo](montecarlo.png)

MONTECARLO_TEXT

![crossings](crossings.png)

CROSSINGS_TEXT

## Model

The Verilog-A model model/shrike_channel.va takes its parameters from block simulations at each
corner (doc/model.md) and covers the sweeps that are too long for transistors (doc/sweeps.md).
MODEL_TEXT

## Layout

The aggregation core (the eight pairs, the string and the subtracting mirror with its legs) is
drawn by layout/shrike_core.py from the PDK's PCells in 146 x 149 um. Each pair is
common-centroid with dummies, the pairs stand in position order beside their taps, and the
mirror with its legs is one point-symmetric array under the VC capacitor. The other analog
blocks are not drawn yet, so their figures come from the schematic with estimated wire
loads.

![core layout](core_layout.png)

LOGIC_LAYOUT_TEXT

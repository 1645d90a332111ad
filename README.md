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
M = (40 + c)/(72 - c), with M = 1 at the reset code 16.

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
   shrike_ctrl (SystemVerilog) steps INJ one-hot on the tester clock
```

## Results

Schematic figures from the sign-off run `signoff run signoff/shrike.toml` (worst value over
the corners tt, ss_cold and ff_hot, and over mismatch samples where a row has them).
RESULTS_TABLE

## Use

The test command, which CI runs:

    make check

It builds the controller from source, runs its self-checking bench and synthesis, runs the
pytest tests, and runs `signoff run` whole on each configuration in signoff/. One bench at
one corner while designing:

    make sim

runs the channel's transfer at typical and writes build/transfer_tt.png.

## Sign-off

The project needs `signoff`, installed on the machine image, which judges the benches
against the locked limits in signoff/shrike.limits.toml. Only its last line SIGNOFF PASS is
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
| shrike_bias | VDD VSS VREF RXT RXS STRHI STRLO IBIN0..7 IBBUF IBINJ |
| shrike_inject | VDD VSS IB ROW0..7 SEL0..7 |
| shrike_shifter | VDD VSS VDDD A Y YB |
| shrike_ctrl | clk rst_n start inj[7:0] busy done, parameter HOLD_CYCLES = 100 |

SENSE (the input amplifier's input), VFB (the buffer's inverting input) and RXS (the string
amplifier's sense input) are separate ports so that each loop can be opened by a probe.
top/shrike_channel.spice joins them to ROW, VOUT and RXT in shrike_channel; the loop
benches use shrike_channel_open, which leaves them apart. INJ and TRIM are at VDDD levels
and the shifters bring them to VDD levels. TRIMk high steers leg k (2^k units) to the output
side of the subtracting mirror.

## Conditions

| quantity | range |
|---|---|
| VDD | 3.0 to 3.6 V (3.3 V typical) |
| VDDD | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| VREF | 1.20 V through 1 kOhm |
| photocurrent per row | 0 to 2.4 nA, 2 pF per row |
| tester clock | 100 kHz at VDDD levels, 5 ns edges, through 100 Ohm |

The trim code is chosen per die at 27 C and 3.3 V from the eight readings of an injection
sequence (trim/), then held at every corner. The code is not stored on the die, so the host
must load it after every power-up.

## Layout of the repository

- cells/ holds one leaf block a file, hand-written SPICE with the reasons for sizes beside the devices
- top/shrike_channel.spice joins the blocks
- benches/ holds the ngspice decks, their shared includes and the command benches (error.py, inject.py)
- rtl/ holds the controller, its self-checking bench and its d_cosim wrapper
- trim/ holds the trim procedure, tested from tests/
- signoff/ holds shrike.toml, the copy of the locked limits and the pending list
- doc/ holds design_review.rst, failures.md and plots

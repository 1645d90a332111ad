# Channel model

The Verilog-A model shrike_channel_model (model/shrike_channel.va) describes the whole
channel in continuous time, with the ports of shrike_channel in the same order. `make model`
compiles it with OpenVAF into build/model/shrike_channel.osdi, which signoff/shrike.toml
loads into every ngspice run. An instance takes its parameters from its .model line, and the
defaults are the values extracted at tt.

## Equations

Each row is held near its set point by the regulated mirror. The mirror current follows

    i_n = I_max / (1 + (I_max/1 nA - 1) exp((V(ROWn) - VREF - row_offset)/(n_in U_T/a0)))

so the row sees n_in U_T/(a0 i_n), and a 2 pF row settles with tau = C_row n_in U_T/(a0 i).
A dark row is held by the pull-down, which carries the shortfall of 90 i_n against 116 pA.
The tail T_n = gain_in i_n follows with the time constant tau_tail.

The taps sit at P_n = VREF + (2n - 7) u, where u is span/14 times (1 - span_skew) below VREF
and (1 + span_skew) above it, and span = span_ratio x 90 mV x VREF/1.2 V. Pair n gives its A
side T_n/2 (1 + tanh((VOUT - P_n - vos_core)/(2 n_pair U_T))) and its B side the rest, with U_T
from the simulation temperature. The error node VC carries c_vc and integrates

    sum I_B (1 - dV/va_vc) - M sum I_A (1 + dV/va_vc),  dV = VC - VREF,
    M = (40 + c)/(72 - c) (1 + m_error)

with c the code on TRIM4..0. The buffer is a follower of VC + vos_buf, clamped smoothly to
vout_min and VDD - vout_headroom, with the time constant tau_buf and the output resistance
r_out. INJn selects the row that the i_inj source sinks from, and several selected rows
share it. INJ and TRIM switch at VDDD/2 through a tanh of width v_logic. VDD supplies i_bias
and (1 + gain_in) times every row current.

## Parameters from the blocks

The model bench (benches/model.py) takes the parameters from block simulations at its corner
through benches/model_parameters.py, which the sweeps and other benches can call as well.
Each block is fed by shrike_bias and held by the testbench where its neighbours would be.

| parameter | block simulation | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| span_ratio, span_skew | bias and core, STRHI and STRLO against VREF | 1.0008, -0.0010 | 1.0007, -0.0009 | 1.0010, -0.0011 |
| m_error | core, every tail at 1.6 nA steered to A and then to B, VC held at VREF | 0.0060 | 0.0059 | 0.0101 |
| n_pair, vos_core | core, B gates swept over VREF +-75 mV, fit of the tanh sum | 1.543, -0.094 mV | 1.540, -0.073 mV | 1.567, +0.073 mV |
| va_vc | core, VC moved by +-20 mV at balance | 180 V | 181 V | 162 V |
| gain_in, a0, row_offset | one input stage, 0.2, 1 and 2 nA in transient | 4.999, 6.29, -7.6 mV | 4.998, 6.11, -7.6 mV | 4.995, 6.24, -7.8 mV |
| vos_buf | buffer as a follower at 1.2 V into 10 pF | -0.013 mV | -0.011 mV | -0.015 mV |
| i_inj | inject block, row 0 selected and held at 1.2 V | 0.972 nA | 0.891 nA | 1.065 nA |

The figures are those that the model bench printed in the CI run named in the README, with
the extracted core and the other blocks schematic. a0 is given for
n_in = 1.3, because the row measurement fixes only n_in U_T/a0. The pairs fitted at 5 nA a
tail give n_pair 1.551 at tt, close to the 1.6 nA fit.

## Agreement with the transistors

The model bench runs the 29 spot positions of the transfer (1 nA spot over 200 pA, code 16)
on the transistor channel and on the model, and the locked row `model` holds the largest
difference to 1.5 mV. In the same CI run it gave:

| corner | largest difference |
|---|---|
| tt | 0.126 mV |
| ss_cold | 0.185 mV |
| ff_hot | 0.105 mV |

doc/sweeps.md holds the model's sweeps of spot position, width and background at tt.

## Limits

- The model has no mismatch. It is compared on the nominal die only.
- The row, tail, error node and buffer give the main poles. The input amplifier's own pole,
  slewing and noise are not modelled.
- The dark-row pull-down and the supply current (i_bias is not extracted) follow the
  schematic's design values, not a simulation at the corner.

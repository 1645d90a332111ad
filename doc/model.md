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
    M = (48 + c)/(80 - c) (1 + m_error)

with c the code on TRIM4..0. The buffer's amplifier sets the internal node VB to VC + vos_buf,
clamped smoothly to vout_min and VDD - vout_headroom, with the time constant tau_buf. The
output stage is that of shrike_buffer. XM7 sinks i_sink from VOUT to VSS, and XM6 sources from
VDD what XM7 and the load need to hold VOUT at VB through r_out:

    I_XM6 = i_sink + (VB - VOUT)/r_out,  limited smoothly to 0 ... i_source

A load drawn from VOUT therefore comes from VDD, and a current pushed into VOUT leaves through
XM7 in place of part of XM6's. Beyond i_source - i_sink drawn or i_sink pushed, the stage
holds its limit and VOUT leaves its target. XM7 leaves saturation within v_sink_sat of VSS.
A conductance g_hold of 1 nS from VB to VOUT keeps VOUT defined where the pull-up sits at
either end of its range, which Newton steps far from the follower's state reach. It carries
under 1 pA at the follower's state.
Every internal node (TAILn, VC, VB) is referred to VSS.

INJn selects the row that the i_inj source sinks from, and several selected rows share it.
With no row selected the dump carries i_inj from VDD. INJ and TRIM switch at VDDD/2 through a
tanh of width v_logic.

VDD supplies i_bias, (1 + gain_in) times every row current, XM6's current, the dump, and in
each input amplifier the current of XMX,

    I_XMX = i_gate_limit i_translinear^2 / (i_translinear^2 + i_gate_limit i_n)

which is i_translinear^2/i_n in a lit row and the 20 nA limit of XML in a dark one.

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
| r_out | buffer as a follower, 1 uA drawn from VOUT and 1 uA pushed in | 116 Ohm | 117 Ohm | 127 Ohm |
| i_source, i_sink | buffer with VOUT held at 1.2 V, VFB 100 mV below VIN and then above | 2.40 mA, 1.669 uA | 1.84 mA, 1.529 uA | 2.88 mA, 1.828 uA |
| i_translinear | input stage's own supply at 0.2, 1 and 2 nA, fit of q + i_translinear^2/i | 0.864 nA | 0.709 nA | 1.064 nA |
| i_bias | see below | 1.983 uA | 1.838 uA | 2.139 uA |
| i_inj | inject block, row 0 selected and held at 1.2 V | 0.972 nA | 0.891 nA | 1.065 nA |

i_bias is the supply current without light, less what the model carries apart (XM6, XMX and
the dump). It adds three block readings of VDD current. The bias block's is taken in the core
run, less its eight tail sources, where every bias output is loaded and the string is the
core's own. Each input stage adds its q from the fit above, which is what VDD gives it beyond
the bias block, its row and its tail. The buffer adds its follower run less the bias block
and less i_sink, which is XM6's current there.

The figures up to vos_buf and i_inj are those that the model bench printed in the CI run named
in the README, with the extracted core and the other blocks schematic. The rows r_out to
i_bias come from the model bench at commit b298fc9 on the same circuits
(`signoff sim signoff/shrike.toml model --corner CORNER -j 2`), which printed the same figures
for the other rows. a0 is given for n_in = 1.3, because the row measurement fixes only
n_in U_T/a0. The pairs fitted at 5 nA a tail give n_pair 1.551 at tt, close to the 1.6 nA fit.

The load tests in tests/test_model.py run the model at its tt defaults with the light of the
supply bench (rows 3 and 4 at 700 pA, the others at 200 pA, code 16, 3.3 V). Unloaded, that
deck draws 3.689 uA from VDD in the model, against 3.69 uA in the supply row of the CI run
(transistors).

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
- The row, tail, error node and buffer give the main poles, and the output stage limits the
  load current. The input amplifier's own pole, the Miller stage's slew rate and noise are not
  modelled.
- The dark-row pull-down, the 20 nA limit of XML (i_gate_limit), the saturation of XM7
  (v_sink_sat) and the rounding of the drive limits follow the schematic's design values, not
  a simulation at the corner. So does c_vc (0.75 pF), which counts the 0.34 pF cap_cmim, the
  0.27 pF of extracted wiring and about 0.15 pF of drain junctions and overlaps on VC.
- r_out is the follower's own output resistance. In the channel the centroid loop integrates
  at VC, so a steady load within the drive does not move VOUT.
- VC is not held between the supplies. With VOUT held off its target, as beyond the drive, the
  model's VC runs out towards VREF +- va_vc (181 V in the source-limit load test), where the
  transistors' VC would stop at a rail.
- The level shifters are taken to draw no static current from VDD.

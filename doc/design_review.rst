Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. A second
review of the plan found four more cases (C1 to C4), and a review of the first whole channel
found L1 to L4 in runs of its benches. D1 is the drawn core, and T1 and T2 are findings of the
runs of the model, the logic and its flow. A review of the finished channel as its users
pick it up (a fresh clone, the tester's trim, the model, the drawn core) found U1 to U5. N1
comes from the review of the plan for a faster centroid loop, and S1 to S7 from the runs of the
channel and its drawn core that preceded it. N2 to N4 concern the two-axis subaperture cell,
and X1 to X3 come from the runs of the cell.
Each finding is kept here with the bench or run that covers it. Figures for these benches are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ratio trim does not cancel voltage offsets away from the trim condition. A
       die with 5 mV of buffer offset, trimmed dark at 27 C, errs by 3.6 mV at ff_hot.
     - serious
     - The B gates are driven from VOUT, so the buffer sits inside the centroid loop and
       its offset drops out. The subtracting mirror is sized for a small dVth.
     - ``error`` with 10 mismatch samples at every corner, printing each sample's
       untrimmed offset; ``loop_network`` with the buffer inside the loop.
   * - R2
     - Code 16 gives M = 48/47 with 32 legs and no fixed unit, so a perfect die keeps
       -0.72 mV after trim.
     - serious
     - One fixed unit on the diode side and N = 40, so M = (N + c)/(N + 32 - c) and
       code 16 gives M = 1.
     - ``trim`` at every corner; ``error`` printing the chosen code's residual.
   * - R3
     - A row above its set point recovers only through its photocurrent, which takes
       10 to 20 ms after a supply ramp.
     - serious
     - The input amplifier's output swing is clamped so the mirror sources at most
       about 50 nA, and a pull-down that conducts only while the mirror input is cut off
       brings the row back.
     - ``startup`` at both ramps and every corner, printing each row's peak above its
       set point (own row ``startup_rows``).
   * - R4
     - A dark row has no defined level, so every injection step misses.
     - serious
     - The same pull-down holds a dark row near its set point and is off in normal
       operation.
     - ``inject`` printing every row against its set point; ``dark``, an all-dark
       power-up of the channel (own row ``dark_rows``).
   * - R5
     - A PTAT string current makes the span drift to +-41 mV at 0 C and +-51 mV at 70 C.
     - serious
     - I_S is VREF over an rppd resistor built from the string's own unit, forced by a
       small amplifier, so the span is 90 mV times a resistor ratio.
     - ``transfer`` printing the end-tap span at every corner; ``loop_string``.
   * - R6
     - The error budget recomputes over 4 mV at ff_hot.
     - serious
     - Pairs of 85 um2 per device, mirror units of 100 um2, R1, R2 and R5.
     - ``transfer`` at every corner; ``error`` with samples at every corner.
   * - R7
     - The input loop's phase margin is thin at the highest current.
     - minor
     - 60 nA per amplifier side. The gate conductance comes from a diode carrying 12 times
       the mirror current, which also clamps the mirror, and a translinear partner that
       holds it up at low light, so the gate pole stays above the row crossover from 0.1
       to 2.4 nA.
     - ``loop_input`` at every corner from 0.1 to 2.4 nA. A block run outside CI at tt with
       the amplifier bias at -20% and +20% gave 66.7 and 64.7 deg (schematic, not kept).
   * - R8
     - A controller reset would return the trim code to 16.
     - minor
     - The trim register (rtl/shrike_trim.sv) has its own reset, trim_rst_n, which sets
       code 16, and the controller's rst_n does not reach it. Start re-arms the
       controller from done.
     - ``logic``: the Icarus testbench and the co-simulation on the model both load code 9,
       pulse rst_n, start, and check that the code stays 9 while inj steps through inputs
       0 to 7. The planted fault ``fault_logic`` wires the trim register's reset to rst_n,
       and ``logic_bench`` fails with it.
   * - C1
     - Errors judged against the simulated taps let a wrong string span pass every row.
     - serious
     - Every bench takes the ideal moment from VREF + (-45 + 90 n/7) mV at the VREF pin,
       and the trim procedure sees only VOUT and VREF. String and R_X mismatch enter
       through the mismatch samples of ``error``.
     - ``transfer``, ``error``, ``inject``, ``startup``; the trim procedure's tests.
   * - C2
     - Trim legs at 5.9 um2 per unit reverse the code 15 to 16 step on about 2% of dies,
       and the trim rows run without mismatch.
     - serious
     - Mirror unit of 30 um2, a step sigma of about 0.21 LSB by hand. The centroid loop was
       rechecked with the added capacitance at IA (``loop_network``).
     - Own rows ``trim_step_samples`` and ``trim_monotonic_samples``: ``trim`` over 10
       fixed mismatch seeds at typical.
   * - C3
     - The start-up bench passes a channel that never starts, because a stuck output is
       already at its final value.
     - serious
     - The final value comes from the live operating point with an off-centre spot and is
       checked against the ideal moment; the ramped output must reach and hold it.
     - ``startup``
   * - C4
     - The trim code is lost at every power-down, and nothing generates the register's
       power-on reset.
     - serious
     - The host stores the code and reloads it after every power-up. The host drives
       trim_rst_n, which sets code 16, then shifts the code in serially and updates it.
       The datasheet gives the sequence and asks for 1 ms before the first reading.
     - ``reload`` at every corner: the supplies ramp, VDDD comes up last, the host resets
       and loads the code through shrike_logic in co-simulation, and the output is held
       to the output of the same die with the code applied directly (own row ``reload``).
       The printout shows code 0 from the shifters while VDDD is down.
   * - L1
     - False operating points become figures. At ss, 3.0 V, 70 C the dc sweep of ``trim``
       started at code 0 on a state with VOUT at 2.63 V and the string current off, which
       ngspice flagged (singular matrix, pivot not found, rppd past vmax), and the bench
       printed a trim step of 1399 mV. With code 0 the same corner gave ``startup`` a live
       point 700 mV off.
     - serious
     - Operating points start from nodesets at the sane state and go by gmin stepping
       only. ``transfer``, ``trim`` and ``scale`` take one operating point a position or
       code instead of a dc sweep, and every deck prints its worst VOUT against VREF and
       its string span. ``benches/check_state.py`` runs after each deck and voids the run
       on any of the flags or on a state far from sane. The command benches take no
       operating point, and their session refuses a flagged one.
     - ``check_state.py`` after every operating-point deck, with its tests; ``trim`` at
       ss, 3.0 V, 70 C and ``startup`` there with code 0 (``make crossings``, and a run of
       the repaired benches: step 1.92 mV, start-up 400 us).
   * - L2
     - ``startup`` printed -1010 us where the output already held at the ramp's end
       (1 ms ramp at ss with bcs passives, and at fs, 3.0 V, 0 C).
     - serious
     - The time is zero when the output holds from the ramp's end.
     - Own row ``startup_slow_ramp``: a 3 ms ramp, which gives zero at every corner.
   * - L3
     - VREF before VDD. With VDD and VDDD at 0 V, 311 uA (tt) to 370 uA (ff_hot) flow
       from VREF through 1 kOhm into VDD through the source-to-well junctions of the
       pull-down diodes (XMQ in each input stage), and 1.6 to 2.2 mA from a stiff source.
       ``startup`` applied VREF from t = 0.
     - serious
     - Not tolerated by the circuit. VREF at most VDD + 0.3 V is an absolute maximum
       rating, and ``startup`` and ``dark`` ramp VREF within it.
     - ``vref_first``, printed at every corner by the own rows ``vref_first`` and
       ``vref_first_stiff``.
   * - L4
     - ``loop_network`` kept the last light level's crossover when a later level had none.
     - minor
     - The crossover and phase are cleared before each measurement, and a level with no
       crossover gives a margin of -999 deg.
     - ``loop_network``
   * - D1
     - The core's matching rests on the layout, which the schematic does not show.
     - serious
     - The core is drawn common-centroid by ``layout/shrike_core.py``: each pair A B B A in
       halves with end dummies in its own well tied to its tail, the string in order with
       end dummies, the mirror and its legs in one point-symmetric array inside a ring of
       dummies. Every channel bench simulates the extracted core.
     - ``signoff/core.toml`` (DRC, LVS, extraction, own row ``core_centroid``), and every
       row of ``signoff/shrike.toml`` on the extracted core.
   * - T1
     - A code update from 16 to 9 overshoots VOUT by 58 to 81 mV and takes 205 to 352 us
       to settle within 0.1 mV, and the change from code 0 to 16 when VDDD comes up
       reaches 598 mV and 696 us at ff_hot. Each trim leg's drain swings between the
       mirror's two sides, and its extracted wiring capacitance shares charge with VC.
     - minor
     - Not fixed in the circuit, because the code is loaded once after power-up. The
       datasheet asks the host to wait 1 ms after an update. Holding each leg's drain at
       a fixed voltage would remove it.
     - ``reload`` reads the output at the end of each 1 ms phase and prints how long each
       change took to settle. Since S3 the own row ``code_change`` holds it to 1 ms.
   * - T2
     - The tester's 5 ns edges reach the logic block's inputs as 3.0 ns between 20% and
       80%, beyond the 2.5074 ns to which every standard-cell input is characterised. The
       flow reported 7 max-slew violations, and a slow clock edge can clock twice on noise.
     - serious
     - A Schmitt receiver on VDDD (``shrike_receiver``) sits in each of the seven tester
       inputs, and the flow takes its worst output edge of 0.47 ns, rounded up to 0.5 ns,
       as the input transition.
     - Own rows ``receiver_slew`` and ``receiver_edges`` at every corner (one clean output
       edge per input edge, also with seeded noise on a slow ramp); ``flow_violations``.
       The benches with the logic in co-simulation feed it from the tester directly.
   * - U1
     - ``make sim`` fails on a fresh clone: it does not draw the core that the sign-off
       simulates, and its ``tee`` hid the sign-off's message ("there is no file
       build/gds/shrike_core.gds") behind the plot script's. The README named no setup
       step and no tool besides ``signoff``.
     - minor
     - ``sim`` depends on ``layout``, every recipe runs under bash with pipefail, and the
       records' loops keep each run's status without stopping. The README has a Setup
       section with every tool, requirements.txt, ``make sim`` and ``make check``.
     - ``make sim`` on a fresh clone, and ``.ci/run`` on a clean clone with an empty HOME.
   * - U2
     - The trim procedure accepted a dead or miswired channel. Eight readings at VREF gave
       code 16, readings in reverse order gave code 16, and input 0 reading VREF gave
       code 21, each without a word. Offsets of 0, 0, 0, 0, 0, 0, 0 and +9 mV gave code 17
       (worst reading 7.75 mV, where code 20 leaves 5.00 mV) with no residuals reported.
       ``inject`` and ``reload`` kept one sequence's code and never looked at in_range.
     - serious
     - ``trim_die`` runs the tester's whole sequence, with the second sequence when the
       code moves. It refuses a neighbour step more than 0.8 nominal steps from 90/7 mV
       and a reading more than one step from the common (median) offset, chooses the
       minimax code, returns each input's predicted error, and flags a die whose best code
       leaves one above the 5 mV injection limit. ``error``, ``inject`` and ``reload`` all
       trim through it and report ``predicted_mv``.
     - tests/test_trim.py, with each bad input above as its exact readings; ``error``,
       ``inject`` and ``reload`` at every corner.
   * - U3
     - The model's output stage took its load from VSS. With 1 uA drawn from VOUT the
       model's VDD current stayed at 3.68559 uA. It had no drive limit, VB was referred to
       ground, and i_bias was a design value.
     - minor
     - The model has the buffer's output stage, a pull-up from VDD and the class-A sink to
       VSS, limited at the source and sink drive of a shrike_buffer run at the corner. VB
       and the tails are referred to VSS, and i_bias comes from block runs at the corner.
     - tests/test_model.py on the compiled model (1 uA drawn and pushed, both limits);
       ``model`` at every corner.
   * - U4
     - Nothing checked the placement of the drawn core. The core row gives 1.4446 mV
       extracted and 1.4430 mV on the schematic, tests/test_layout.py checked centroids on
       the plan's grid indices, and no test looked at the A B B A order or the string
       order. A swapped A and B half passes LVS.
     - serious
     - layout/placement.py traces every device of the GDS with its role and applies
       linear gradients to the drawn positions (mirror ratio and step error in LSB, each
       pair's offset, the string's bow), held to limits set in the test.
     - tests/test_placement.py on the drawn core (0.018 LSB, 0.006 mV, 0.076 mV) and on a
       copy patched by tests/faults/pair_half_swap.patch, whose pair 3 shows 0.49 mV.
   * - U5
     - The trim step over mismatch was judged at typical only. Thirty samples at ss,
       3.0 V, 70 C give 2.61 mV (sample 13), above 2.5 mV.
     - serious
     - Own rows ``trim_step_samples`` and ``trim_monotonic_samples`` run at all three
       corners. The crossing at ss, 3.0 V, 70 C is not a corner of CI. The mirror's
       finer LSB (S2) is judged there by ``make montecarlo``.
     - ``trim`` over 10 fixed mismatch seeds at tt, ss_cold and ff_hot (1.84 mV at most,
       ff_hot sample 6, CI run named in the README); ``trim`` over 30 samples at
       ss_3v0_70c in doc/montecarlo.md (1.94 mV at most, commit 4b64e5a).
   * - N1
     - An amplifier that drives the mirror's gate bus and holds IA at VC (or VOUT) makes IA
       follow VC, and the mirror copies M C_IA d(VC)/dt back into VC, a negative
       capacitance that leaves the centroid loop 13 to 58 deg at code 31. IA also becomes
       an integrator whose crossover scales with light.
     - serious
     - Not applicable as built. The faster loop keeps the mirror diode-connected, so no
       amplifier holds IA and IA keeps the diode's conductance at every light level. The
       loop is made faster at VC and at the input instead (S1).
     - ``loop_network`` at codes 0, 16 and 31, at half, once and twice the test light
       (row ``stability_network``) and with 2.4 nA on every input (own row
       ``stability_network_bright``).
   * - S1
     - The small-signal bandwidth was 4.03 kHz at ff_hot against the 10 kHz stretch goal.
       Three poles sat within a decade: VC (5 pF and 0.55 pF of wiring against about
       130 nS), the mirror gate at IA, and the input node. The step response first moved
       the wrong way.
     - minor
     - VC's cap_cmim is 0.34 pF, with 0.27 pF of shielded wiring, so the centroid loop
       crosses over near 15 kHz and the IA pole stays far enough above it in the brightest
       field. Each input amplifier's tail is doubled to 240 nA, which puts the row loop
       near 20 kHz at 1 nA. The supply stays under 5 uA.
     - ``ac`` (row ``bandwidth``) at every corner and at the crossings of the record;
       ``loop_network``, ``loop_input``, ``loop_buffer``, ``startup``, ``dark``, ``scale``,
       ``settle``, ``noise`` and ``supply`` rerun on the new circuit.
   * - S2
     - Thirty mismatch samples at ss, 3.0 V, 70 C gave a largest trim step of 2.61 mV,
       above 2.5 mV, with a trim range of +29.2/-27.3 mV, far above 15 mV.
     - serious
     - 48 fixed mirror units a side in place of 40, so M = (48 + c)/(80 - c), the LSB is
       about 12 % finer and the range still exceeds 15 mV. The trim procedure's LEGS and
       the model follow.
     - ``trim`` over 10 samples at tt, ss_cold and ff_hot in CI; ``make montecarlo``
       runs ``trim`` over 30 samples at ss_3v0_70c of records/crossings.toml beside the
       100 at tt (doc/montecarlo.md, commit 4b64e5a, largest step 1.94 mV and 2.05 mV).
   * - S3
     - A code change disturbed VOUT by up to 81 mV (16 to 9), 598 mV at the shifters'
       release (0 to 16), and settled within 0.1 mV only after up to 696 us. VC's Metal2
       track lay 0.22 um from IA and LEG4 in every mirror row (299 fF to IA, 162 fF to
       LEG4).
     - minor
     - VC runs on Metal5 over the VSS rails with VSS beneath it, IA and the legs on Metal3
       under VSS plates, which leaves 10 fF from VC to IA and 3 fF to all legs. The
       smaller VC now takes the charge of each leg's own wiring as the leg moves between
       the mirror's sides, so a change still disturbs VOUT by some hundred mV. The host
       waits 1 ms after an update.
     - Own row ``code_change`` (16 to 0, 0 to 31, 16 to 31 and the shifters' release from
       0 to 16, within 0.5 mV, at most 1 ms at every corner) and the printed row
       ``code_change_disturbance``; the crossings of the record.
   * - S4
     - The cap_cmim's centre lay 2.2 um below the array's, so row 14 was uncovered while
       its point-symmetric partner row 1 was covered.
     - minor
     - The 15 x 15 um cap sits beside the array, level with its centre, and covers no unit.
     - ``signoff/core.toml`` (DRC, LVS, row ``core_centroid``); tests/test_placement.py.
   * - S5
     - The string and the eight pair wells lay up to 75 um from the nearest substrate tap.
     - minor
     - One substrate tap ring runs round the string and the pair block, with a shared
       column between them.
     - ``signoff/core.toml`` (DRC and LVS of the drawn core).
   * - S6
     - The core's VDD pin was a 1 x 1 um Metal1 island joined to nothing.
     - minor
     - VDD is drawn as an n-well guard ring round the NMOS mirror array, and LVS matches the
       port.
     - ``signoff/core.toml`` (LVS); tests/test_layout.py (ports).
   * - S7
     - Nothing covered the core against light, while each tail's 462 um2 n-well junction
       sits on a node of about 1 nA (10 pA on tail 7 moved the centroid by 0.035 mV).
     - minor
     - The whole core is covered on VSS with TopMetal2 stripes 4.4 um wide at 2.2 um
       gaps, with TopMetal1 on VSS under every gap.
     - ``signoff/core.toml`` (DRC of the covered core).
   * - N2
     - The pixel junction puts 1.6 to 1.8 pF of each line's 2 pF between a row and the
       columns and only 0.1 to 0.4 pF to ground, so with today's input loop on both axes
       the common mode has a damping of 0.18 to 0.37.
     - serious
     - shrike_linecap puts 1.74 pF of cap_cmim from every row and column to ground, so each
       input loop again sees the 2 pF it was designed for when rows and columns move
       together. Without it the probe that breaks every line at once found 2.5 deg.
     - ``cell_loops`` on the whole cell (shrike_cell_open on the pixel network), rows
       ``cell_stability_input_row``, ``_column``, ``_pair`` (row 3 and column 3 broken
       together), ``_common`` (every line) and ``_split``, rows 0.1 to 4.8 nA and
       columns 0.1 to 2.4 nA, at the three corners.
   * - N3
     - On a supply ramp with 100 pA a line, the columns are left low with their mirrors
       cut off and recover through photocurrent in about 1.8 ms.
     - serious
     - shrike_hold holds every row and column at VREF through a switch until a timer,
       charged from the shared bias once it runs, releases them. It holds both error
       nodes at VREF as well: left alone, each fell to VSS while the tails were off and
       slewed back at about 2 mV/us, which kept the row output out for 1.3 ms.
     - ``cell_startup`` rows ``cell_startup`` and ``cell_startup_lines`` (10 us and 1 ms
       ramps, each line's peak and dip after the release printed) and ``cell_dark``.
   * - N4
     - The complementary column core moves VOUT by +nU_T ln M, so the trim procedure would
       double a column offset instead of cancelling it.
     - serious
     - In shrike_core_col TRIMk high steers leg k to the diode side, with 49 fixed units
       on the output side and 48 on the diode side, so M = (80 - c)/(48 + c) and a code
       moves VOUTX the same way as VOUTY.
     - ``cell_error_x`` and ``cell_inject_x`` (the column axis trimmed by trim_cell,
       whose two-sequence slope would come out negative and be refused with the wrong
       law); tests/test_trim.py (column offsets of each sign); benches/trim_col_design.sp
       (all 32 codes of the column core with ideal tails, ``make col_design``);
       ``cell_trim`` (codes 0 to 31 of both axes on the whole cell, rows
       ``cell_trim_monotonic_x`` and ``_y``; met at tt in the CI run of fff4246, ss_cold and
       ff_hot past the bench's time and in signoff/pending).
   * - X1
     - In a harness with ideal tail sinks, the column centroid loop kept 38 deg in the
       bright field: the PMOS mirror's pole at IA sits near the crossover at every light,
       because both scale with the tails.
     - serious
     - 0.3 pF of cap_cmim on each column tail, so the A half of the loop signal stays on
       the tail above the tail's pole.
     - ``cell_loops`` rows ``cell_stability_network_x`` and
       ``cell_stability_network_bright_x`` (codes 0, 16 and 31).
   * - X2
     - A row of the cell carries (1 + k) times its line's light, up to 4.8 nA, and with the
       row channel's error node as in the channel the row centroid loop kept 35.2 deg in
       that bright field at code 0.
     - serious
     - 1 pF of cap_cmim more at VCY in the cell (shrike_linecap).
     - ``cell_loops`` row ``cell_stability_network_bright_y`` (4.8 nA on every row and
       2.4 nA on every column, codes 0, 16 and 31).
   * - X3
     - While the lines are held at VREF the input mirrors are off, and every core tail
       drifts about 0.8 V from its working voltage (row tails down, column tails up). At
       100 pA a line the tails then need some 400 us after the release, and start-up after
       a 10 us ramp took 1034 us at tt and 1444 us at ss_cold.
     - serious
     - shrike_hold keeps each tail near its working voltage during the hold with a
       one-way follower set by a replica of four pair devices, cut off hard at the release
       (NMOS sourcing into the row tails, PMOS in its own well sinking from the column
       tails).
     - ``cell_startup`` row ``cell_startup`` (10 us and 1 ms ramps, 100 pA a line, three
       corners).

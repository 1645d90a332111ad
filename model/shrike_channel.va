`include "constants.vams"
`include "disciplines.vams"

// INPUT STAGE
// The regulated mirror holds ROW at VREF + row_offset through 1/(a0 gm), so the row
// current follows exp(-(V(ROW) - VREF)/row_slope) up to the clamp. A dark row is held by
// the pull-down, which carries the shortfall of a 90x mirror copy against i_dark.
// The Early conductance of the mirror input and of the pull-down keeps ROW defined
// where either saturates, which Newton steps far from the row's set point reach.
// XMX draws i_translinear^2 over the mirror current from VDD, up to the limit of XML,
// so a dark row costs its amplifier up to 20 nA more.
`define INPUT_STAGE(row, tail, mirror, pulldown) \
    mirror = supply_on * i_row_max * logistic(-(V(row, VREF) - row_offset) / row_slope - ln(i_row_max / 1e-9 - 1)) \
        * (1 + V(VREF, row) / va_in); \
    pulldown = supply_on * i_pd_max * logistic(V(row, VREF) / (n_dark * $vt) \
        + ln(i_dark / (20 * dark_mirror * i_pd_max)) + ln_softplus(20 * (1 - dark_copy * mirror / i_dark))) \
        * (1 + V(row, VREF) / va_in); \
    I(VDD, row) <+ mirror; \
    I(row, VSS) <+ pulldown; \
    I(VDD, VSS) <+ supply_on * i_gate_limit * i_translinear * i_translinear \
        / (i_translinear * i_translinear + i_gate_limit * mirror); \
    I(tail, VSS) <+ V(tail, VSS) - 1e9 * gain_in * mirror; \
    I(tail, VSS) <+ ddt(tau_tail * V(tail, VSS));

// PAIR
// Tail current in nA on the internal node, split by the pair against tap P.
`define PAIR(tail, tap) \
    tanh_arg = (V(VOUT, VSS) - (tap) - vos_core) / (2 * n_pair * $vt); \
    sum_a = sum_a + 0.5e-9 * V(tail, VSS) * (1 + tanh(tanh_arg)); \
    sum_b = sum_b + 0.5e-9 * V(tail, VSS) * (1 - tanh(tanh_arg));

module shrike_channel_model(VDD, VSS, VDDD, VREF, VOUT,
    ROW0, ROW1, ROW2, ROW3, ROW4, ROW5, ROW6, ROW7,
    INJ0, INJ1, INJ2, INJ3, INJ4, INJ5, INJ6, INJ7,
    TRIM0, TRIM1, TRIM2, TRIM3, TRIM4);

inout VDD, VSS, VDDD, VREF, VOUT;
inout ROW0, ROW1, ROW2, ROW3, ROW4, ROW5, ROW6, ROW7;
inout INJ0, INJ1, INJ2, INJ3, INJ4, INJ5, INJ6, INJ7;
inout TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
electrical VDD, VSS, VDDD, VREF, VOUT;
electrical ROW0, ROW1, ROW2, ROW3, ROW4, ROW5, ROW6, ROW7;
electrical INJ0, INJ1, INJ2, INJ3, INJ4, INJ5, INJ6, INJ7;
electrical TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;

// internal: tail currents in nA, error node, follower's unloaded output
electrical TAIL0, TAIL1, TAIL2, TAIL3, TAIL4, TAIL5, TAIL6, TAIL7;
electrical VC, VB;

// INPUT MIRRORS
// Defaults are the values that the model bench extracts at tt.
parameter real gain_in = 4.999 from (0:inf);         // TAIL over ROW current
parameter real n_in = 1.3 from (0:inf);              // mirror input slope factor
parameter real a0 = 6.29 from (0:inf);               // gain of the row regulation loop
parameter real row_offset = -7.6e-3;                 // row against VREF at 1 nA, V
parameter real i_row_max = 11e-9 from (1e-9:inf);    // mirror clamp
parameter real va_in = 50 from (0:inf);              // Early voltage of mirror input and pull-down, V
parameter real tau_tail = 2e-6 from (0:inf);
parameter real i_dark = 116e-12 from (0:inf);        // pull-down sink
parameter real dark_copy = 90 from (0:inf);
parameter real dark_mirror = 15 from (0:inf);
parameter real n_dark = 1.3 from (0:inf);
parameter real i_pd_max = 20e-9 from (0:inf);
parameter real i_translinear = 864e-12 from [0:inf); // XMX draws its square over the mirror current, A
parameter real i_gate_limit = 20e-9 from (0:inf);    // XML, A

// STRING AND PAIRS
parameter real span_ratio = 1.0008 from (0:inf);     // end-tap span over 90 mV x VREF/1.2 V
parameter real span_skew = -0.001 from (-1:1);       // upper half over lower half, as (hi - lo)/(hi + lo)
parameter real n_pair = 1.543 from (0:inf);          // tanh width 2 n_pair U_T
parameter real vos_core = -94e-6;                    // pair crossing against its tap, V

// SUBTRACTING MIRROR
parameter real m_units = 48 from (0:inf);            // fixed units each side
parameter real m_error = 0.006 from (-1:inf);        // ratio error at the reset code
parameter real va_vc = 180 from (0:inf);             // Early voltage at VC, V
parameter real c_vc = 0.75e-12 from (0:inf);         // 0.34 pF cap_cmim, wiring and junctions
parameter real g_leak = 1e-14 from [0:inf);

// BUFFER
parameter real vos_buf = -13e-6;                     // VOUT - VIN as a follower, V
parameter real tau_buf = 0.64e-6 from (0:inf);       // s
parameter real r_out = 116.3 from (0:inf);           // follower's output resistance, Ohm
parameter real i_source = 2.4e-3 from (0:inf);       // XM6 with its gate pulled down, A
parameter real i_sink = 1.669e-6 from (0:inf);       // XM7, the class-A sink, A
parameter real i_round = 50e-9 from (0:inf);         // rounding of the drive limits, A
parameter real v_sink_sat = 0.1 from (0:inf);        // XM7 leaves saturation below this, V
parameter real g_hold = 1e-9 from (0:inf);           // VB to VOUT beside the stage, S
parameter real vout_min = 0.15;
parameter real vout_headroom = 0.35;                 // below VDD
parameter real v_clamp = 0.02 from (0:inf);          // rounding of the clamp

// INJECTION, SUPPLY, LOGIC
parameter real i_inj = 0.972e-9 from [0:inf);        // A
parameter real i_bias = 1.983e-6 from [0:inf);       // supply without light, less output stage, XMX and dump, A
parameter real vdd_on = 2.0;
parameter real v_supply = 0.1 from (0:inf);
parameter real v_logic = 0.02 from (0:inf);          // rounding of the VDDD/2 threshold

analog function real logistic;
    input x;
    real x;
    logistic = 0.5 * (1 + tanh(0.5 * x));
endfunction

analog function real softplus;
    input x;
    real x;
    if (x > 0)
        softplus = x + ln(1 + exp(-x));
    else
        softplus = ln(1 + exp(x));
endfunction

// ln(softplus(x)), finite far below zero
analog function real ln_softplus;
    input x;
    real x;
    if (x < -30)
        ln_softplus = x;
    else
        ln_softplus = ln(softplus(x));
endfunction

analog function real clamp;
    input x, low, high, width;
    real x, low, high, width;
    clamp = low + width * (softplus((x - low) / width) - softplus((x - high) / width));
endfunction

analog function real bit;
    input v, threshold, width;
    real v, threshold, width;
    bit = 0.5 * (1 + tanh((v - threshold) / width));
endfunction

real supply_on, row_slope, half_logic;
real mirror0, mirror1, mirror2, mirror3, mirror4, mirror5, mirror6, mirror7;
real pulldown0, pulldown1, pulldown2, pulldown3, pulldown4, pulldown5, pulldown6, pulldown7;
real sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7, selected, share;
real code, ratio;
real span, unit_low, unit_high;
real tanh_arg, sum_a, sum_b, dvc;
real target, sink, pull_up;

analog begin
    supply_on = logistic((V(VDD, VSS) - vdd_on) / v_supply);
    row_slope = n_in * $vt / a0;
    half_logic = 0.5 * V(VDDD, VSS);

    // BIAS
    I(VDD, VSS) <+ supply_on * i_bias;

    // INPUT STAGES
    `INPUT_STAGE(ROW0, TAIL0, mirror0, pulldown0)
    `INPUT_STAGE(ROW1, TAIL1, mirror1, pulldown1)
    `INPUT_STAGE(ROW2, TAIL2, mirror2, pulldown2)
    `INPUT_STAGE(ROW3, TAIL3, mirror3, pulldown3)
    `INPUT_STAGE(ROW4, TAIL4, mirror4, pulldown4)
    `INPUT_STAGE(ROW5, TAIL5, mirror5, pulldown5)
    `INPUT_STAGE(ROW6, TAIL6, mirror6, pulldown6)
    `INPUT_STAGE(ROW7, TAIL7, mirror7, pulldown7)

    // INJECTION
    // Two rows selected at once share the source.
    sel0 = bit(V(INJ0, VSS), half_logic, v_logic);
    sel1 = bit(V(INJ1, VSS), half_logic, v_logic);
    sel2 = bit(V(INJ2, VSS), half_logic, v_logic);
    sel3 = bit(V(INJ3, VSS), half_logic, v_logic);
    sel4 = bit(V(INJ4, VSS), half_logic, v_logic);
    sel5 = bit(V(INJ5, VSS), half_logic, v_logic);
    sel6 = bit(V(INJ6, VSS), half_logic, v_logic);
    sel7 = bit(V(INJ7, VSS), half_logic, v_logic);
    selected = sel0 + sel1 + sel2 + sel3 + sel4 + sel5 + sel6 + sel7;
    share = supply_on * i_inj / (0.5 * (1 + selected + sqrt((selected - 1) * (selected - 1) + 1e-4)));
    I(ROW0, VSS) <+ share * sel0;
    I(ROW1, VSS) <+ share * sel1;
    I(ROW2, VSS) <+ share * sel2;
    I(ROW3, VSS) <+ share * sel3;
    I(ROW4, VSS) <+ share * sel4;
    I(ROW5, VSS) <+ share * sel5;
    I(ROW6, VSS) <+ share * sel6;
    I(ROW7, VSS) <+ share * sel7;

    // With no row selected the dump carries the sink from VDD.
    I(VDD, VSS) <+ supply_on * i_inj - share * selected;

    // STRING
    span = span_ratio * 0.09 * V(VREF, VSS) / 1.2;
    unit_low = span / 14 * (1 - span_skew);
    unit_high = span / 14 * (1 + span_skew);

    // PAIRS
    // P_n = VREF + (2n - 7) units
    sum_a = 0;
    sum_b = 0;
    `PAIR(TAIL0, V(VREF, VSS) - 7 * unit_low)
    `PAIR(TAIL1, V(VREF, VSS) - 5 * unit_low)
    `PAIR(TAIL2, V(VREF, VSS) - 3 * unit_low)
    `PAIR(TAIL3, V(VREF, VSS) - 1 * unit_low)
    `PAIR(TAIL4, V(VREF, VSS) + 1 * unit_high)
    `PAIR(TAIL5, V(VREF, VSS) + 3 * unit_high)
    `PAIR(TAIL6, V(VREF, VSS) + 5 * unit_high)
    `PAIR(TAIL7, V(VREF, VSS) + 7 * unit_high)

    // SUBTRACTING MIRROR
    // M = (48 + c)/(80 - c), straight binary code from TRIM4..0
    code = bit(V(TRIM0, VSS), half_logic, v_logic) + 2 * bit(V(TRIM1, VSS), half_logic, v_logic)
        + 4 * bit(V(TRIM2, VSS), half_logic, v_logic) + 8 * bit(V(TRIM3, VSS), half_logic, v_logic)
        + 16 * bit(V(TRIM4, VSS), half_logic, v_logic);
    ratio = (m_units + code) / (m_units + 32 - code) * (1 + m_error);

    // ERROR NODE
    // The B drains source into VC and the mirror output sinks from it. As VC rises
    // above VREF the B current falls and the mirror current rises, by va_vc.
    dvc = V(VC, VREF) / va_vc;
    I(VDD, VC) <+ sum_b * (1 - dvc);
    I(VC, VSS) <+ ratio * sum_a * (1 + dvc);
    I(VDD, VSS) <+ sum_a;
    I(VC, VSS) <+ g_leak * V(VC, VSS) + ddt(c_vc * V(VC, VSS));

    // BUFFER
    target = clamp(V(VC, VSS) + vos_buf, vout_min, V(VDD, VSS) - vout_headroom, v_clamp);
    I(VB, VSS) <+ V(VB, VSS) - target;
    I(VB, VSS) <+ ddt(tau_buf * V(VB, VSS));

    // OUTPUT STAGE
    // XM7 sinks i_sink to VSS. XM6 sources from VDD what XM7 and the load need to hold
    // VOUT at VB through r_out, between zero and its drive.
    sink = supply_on * i_sink * tanh(V(VOUT, VSS) / v_sink_sat);
    pull_up = clamp(sink + V(VB, VOUT) / r_out, 0, supply_on * i_source, i_round);
    I(VDD, VOUT) <+ pull_up;
    I(VOUT, VSS) <+ sink;

    // Where the pull-up sits at either end of its range, as Newton steps far from the
    // follower's state reach, VOUT would have no conductance at all. A 1 nS path from VB
    // keeps the matrix regular and carries under 1 pA at the follower's state.
    I(VB, VOUT) <+ g_hold * V(VB, VOUT);
end

endmodule

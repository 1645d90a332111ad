"""Parameters of the channel's Verilog-A model from simulations of its blocks at one corner."""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from check_state import SPAN_MV  # noqa: E402
from spice_session import SpiceError, SpiceSession  # noqa: E402
from trim.procedure import BOLTZMANN, CHARGE, CODES, ratio as designed_ratio  # noqa: E402

VREF = 1.2
SPAN = 0.09  # end-tap span specified at VREF = 1.2 V
TAIL_START = 1e-9  # each tail at the core's first operating point
INPUTS = 8

# BLOCK DECKS
# Each block is fed by the bias block, as in the channel, and driven or held by the
# testbench where its neighbours would be. Unused bias outputs sink into a 0.6 V source,
# and without the core the string ends are held at their typical voltages.
BIAS = """
Vdd VDD 0 {vdd}
Vref VREF 0 1.2
Vsink SINK 0 0.6
.option noopiter gminfactor=2
.nodeset v(RXT)=1.2 v(STRHI)=1.245 v(STRLO)=1.155
"""
STRING = """
Vhigh_end STRHI 0 1.245
Vlow_end STRLO 0 1.155
"""

# Code 16 at VDD levels, as the shifters give it.
CORE = BIAS + """
Xbias VDD 0 VREF RXT RXT STRHI STRLO SINK SINK SINK SINK SINK SINK SINK SINK SINK SINK BG shrike_bias
Xcore VDD 0 VREF VC VG STRHI STRLO TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 TAIL6 TAIL7
+ LOW LOW LOW LOW HIGH HIGH HIGH HIGH HIGH LOW shrike_core
Vlow LOW 0 0
Vhigh HIGH 0 {vdd}
Vc VC 0 1.2
Vg VG 0 1.2
""" + "\n".join(f"It{n} VDD TAIL{n} {TAIL_START:g}" for n in range(8))

INPUT = BIAS + STRING + """
Xbias VDD 0 VREF RXT RXT STRHI STRLO IB SINK SINK SINK SINK SINK SINK SINK SINK SINK BG shrike_bias
Xin VDD 0 VREF ROW ROW TAIL IB shrike_input
Iph ROW 0 1n
Crow ROW 0 2p
Vtail TAIL 0 1.9
.nodeset v(ROW)=1.2
"""

BUFFER = BIAS + STRING + """
Xbias VDD 0 VREF RXT RXT STRHI STRLO SINK SINK SINK SINK SINK SINK SINK SINK IB SINK BG shrike_bias
Xbuf VDD 0 VIN VOUT VOUT IB shrike_buffer
Vin VIN 0 1.2
Cload VOUT 0 10p
Iload VOUT 0 0
.nodeset v(VOUT)=1.2
"""

# The buffer's drive is read with VOUT held and its feedback input apart from it.
BUFFER_DRIVE = BIAS + STRING + """
Xbias VDD 0 VREF RXT RXT STRHI STRLO SINK SINK SINK SINK SINK SINK SINK SINK IB SINK BG shrike_bias
Xbuf VDD 0 VIN VFB VOUT IB shrike_buffer
Vin VIN 0 1.2
Vfb VFB 0 1.2
Vout VOUT 0 1.2
"""

INJECT = BIAS + STRING + """
Xbias VDD 0 VREF RXT RXT STRHI STRLO SINK SINK SINK SINK SINK SINK SINK SINK SINK IB BG shrike_bias
Xinj VDD 0 IB ROWS ROWS ROWS ROWS ROWS ROWS ROWS ROWS HIGH LOW LOW LOW LOW LOW LOW LOW shrike_inject
Vrows ROWS 0 1.2
Vlow LOW 0 0
Vhigh HIGH 0 {vdd}
"""

# CORE MEASUREMENT
# The pairs are measured as the channel uses them, every tail at once, at a light level
# near the transfer's mean tail current and at one near its peak.
TAIL_LEVELS = (1.6e-9, 5e-9)
SATURATION = 0.4  # B gates this far from VREF steer every tail to one side
SWEEP = np.linspace(-0.075, 0.075, 11)
VC_STEP = 0.02

# BUFFER MEASUREMENT
# 100 mV on the feedback input steers the whole tail of the input pair, so XM6 is either
# fully on or off and XM7 alone sinks. The load step reads the follower's output resistance.
OVERDRIVE = 0.1
LOAD_STEP = 1e-6

# SANE STATE
# A row or a follower farther than this from where it must settle voids the block run.
SETTLED_MV = 50


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def taps(vref, high, low):
    """The eight tap voltages from the string ends, 14 equal units with VREF at the middle."""
    unit_low = (vref - low) / 7
    unit_high = (high - vref) / 7
    return np.array([vref + (2 * n - 7) * (unit_high if n >= 4 else unit_low) for n in range(8)])


def core_current(vg, tap_voltages, tails, ratio, n_ut, offset):
    """Current into VC from the B drains less the mirrored A drains, for B gates at vg."""
    vg = np.atleast_1d(np.asarray(vg, dtype=float))[:, None]
    tails = np.broadcast_to(np.asarray(tails, dtype=float), tap_voltages.shape)
    share = np.tanh((vg - tap_voltages - offset) / (2 * n_ut))
    return (tails / 2 * ((1 - ratio) - (1 + ratio) * share)).sum(axis=1)


def fit_pairs(vg, current, tap_voltages, tails, ratio, iterations=50):
    """n U_T and the pairs' offset that best match the measured core current (least squares,
    Gauss-Newton from 35 mV and 0 V)."""
    vg = np.asarray(vg, dtype=float)
    current = np.asarray(current, dtype=float)
    if vg.shape != current.shape or vg.size < 3:
        raise ValueError("the core sweep needs three or more points, one current each")
    if not np.all(np.isfinite(current)):
        raise ValueError("the core sweep holds a current that is not a number")
    scale = np.abs(current).max()
    if scale == 0:
        raise ValueError("the core sweep carries no current")
    guess = np.array([0.035, 0.0])
    for _ in range(iterations):
        residual = (core_current(vg, tap_voltages, tails, ratio, *guess) - current) / scale
        jacobian = np.empty((vg.size, 2))
        for k, step in enumerate((1e-6, 1e-7)):
            moved = guess.copy()
            moved[k] += step
            jacobian[:, k] = ((core_current(vg, tap_voltages, tails, ratio, *moved) - current) / scale
                              - residual) / step
        change = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        guess = guess + change
        if guess[0] <= 0:
            raise ValueError("the pair fit ran to a negative slope")
        if abs(change[0]) < 1e-9 and abs(change[1]) < 1e-9:
            break
    else:
        raise ValueError("the pair fit did not converge")
    rms = math.sqrt(np.mean(((core_current(vg, tap_voltages, tails, ratio, *guess) - current) / scale) ** 2))
    return guess[0], guess[1], rms


def mirror_ratio(high_current, low_current):
    """Subtracting mirror's ratio from the core current with every tail steered to A
    (high_current, sunk from VC) and to B (low_current, sourced into VC)."""
    if not (math.isfinite(high_current) and math.isfinite(low_current)):
        raise ValueError("mirror currents must be numbers")
    if not (high_current < 0 < low_current):
        raise ValueError(f"mirror currents of the wrong sign: A side {high_current:g}, B side {low_current:g}")
    return -high_current / low_current


def code_ratio(code):
    """The subtracting mirror's designed ratio at a trim code."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"trim code {code} is not 0 to {CODES - 1}")
    return designed_ratio(code)


def span_figures(high, low, vref):
    """Span over its specified value at this VREF, and the skew (upper - lower)/(upper + lower)."""
    upper = high - vref
    lower = vref - low
    if not (upper > 0 and lower > 0):
        raise ValueError(f"string ends on the wrong side of VREF: {high:g} V and {low:g} V")
    span = upper + lower
    return span / (SPAN * vref / VREF), (upper - lower) / span


def row_figures(row_voltages, currents, vref, at=1e-9):
    """Row regulation: volts per e-fold of current (n U_T / A0) and the row against VREF at
    the current at, from row voltages at two or more currents."""
    row_voltages = np.asarray(row_voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if row_voltages.shape != currents.shape or row_voltages.size < 2:
        raise ValueError("row figures need two or more currents, one row voltage each")
    if np.any(currents <= 0) or not np.all(np.isfinite(row_voltages)):
        raise ValueError("row currents must be positive and row voltages numbers")
    slope, intercept = np.polyfit(np.log(currents), row_voltages, 1)
    if not slope < 0:
        raise ValueError(f"row voltage rises with its current ({slope:g} V per e-fold)")
    return -slope, intercept + slope * math.log(at) - vref


def input_supply(currents, supplies):
    """An input stage's own supply current at several row currents, its mirrors left out,
    as q + i_t^2/i: returns q and i_t (least squares)."""
    currents = np.asarray(currents, dtype=float)
    supplies = np.asarray(supplies, dtype=float)
    if currents.shape != supplies.shape or currents.ndim != 1 or currents.size < 2:
        raise ValueError("the input supply needs two or more row currents, one supply current each")
    if not (np.all(currents > 0) and np.all(np.isfinite(supplies))):
        raise ValueError("row currents must be positive and supply currents numbers")
    design = np.column_stack([np.ones_like(currents), 1 / currents])
    quiescent, square = np.linalg.lstsq(design, supplies, rcond=None)[0]
    if not quiescent > 0:
        raise ValueError(f"input stage supply without light {quiescent:g} A")
    if not square >= 0:
        raise ValueError(f"input stage supply rises with light ({square:g} A^2)")
    return quiescent, math.sqrt(square)


def drive_limits(sourced, sunk):
    """Source and sink drive of the buffer from the current out of VOUT, held, with XM6
    fully on (sourced) and off (sunk)."""
    if not (math.isfinite(sourced) and math.isfinite(sunk)):
        raise ValueError("drive currents must be numbers")
    if not (sourced > 0 > sunk):
        raise ValueError(f"drive currents of the wrong sign: sourced {sourced:g}, sunk {sunk:g}")
    if not sourced > -sunk:
        raise ValueError(f"the buffer sources {sourced:g} A, less than its sink {-sunk:g} A")
    return sourced, -sunk


def output_resistance(drawn, pushed, step):
    """Follower's output resistance from VOUT with step drawn and with step pushed in."""
    if not (math.isfinite(drawn) and math.isfinite(pushed)) or not step > 0:
        raise ValueError("output resistance needs two output voltages and a positive step")
    if not pushed > drawn:
        raise ValueError(f"VOUT falls as current is pushed in ({drawn:g} V drawn, {pushed:g} V pushed)")
    return (pushed - drawn) / (2 * step)


def bias_current(bias_block, input_stage, buffer_block, output_stage):
    """Supply current of the channel without light, less what the model carries apart:
    the output stage, the input stages' XMX and the inject block's dump."""
    figures = (bias_block, input_stage, buffer_block, output_stage)
    if not all(math.isfinite(value) and value > 0 for value in figures):
        raise ValueError(f"supply currents must be positive numbers: {figures}")
    if not buffer_block > output_stage:
        raise ValueError(f"the buffer draws {buffer_block:g} A, less than its output stage {output_stage:g} A")
    return bias_block + INPUTS * input_stage + buffer_block - output_stage


def model_line(values):
    """The .model line of the channel model with these parameters."""
    if not values:
        raise ValueError("the model needs its parameters")
    words = []
    for name, value in sorted(values.items()):
        if not math.isfinite(value):
            raise ValueError(f"model parameter {name} is {value}")
        words.append(f"{name}={value:.9g}")
    return ".model shrike_model shrike_channel_model " + " ".join(words)


def settled(what, value, target):
    """Refuse a block state far from where it must settle."""
    if not abs(value - target) * 1e3 <= SETTLED_MV:
        raise SpiceError(f"{what} lies {(value - target) * 1e3:.1f} mV from {target:.4f} V, "
                         f"beyond {SETTLED_MV} mV")


class BlockSession:
    """One block deck at the corner, with operating points refused where ngspice flags them."""

    def __init__(self, session, corner, body, name):
        self.session = session
        deck = "\n".join([f"shrike-spot model parameters, {name}", f".include {corner['header']}",
                          f".include {corner['netlist']}", body, ".end"])
        pathlib.Path(corner["dir"], f"{name}.sp").write_text(deck)
        session.load(deck)

    def alter(self, source, value):
        self.session.command(f"alter {source.lower()} dc = {value:.9g}")

    def op(self, *names):
        self.session.op()
        return [float(self.session.value(name.lower())) for name in names]


def core_figures(session, corner, report):
    core = BlockSession(session, corner, CORE.replace("{vdd}", str(corner["vdd"])), "core")
    vref, high, low, supply = core.op("v(vref)", "v(strhi)", "v(strlo)", "i(vdd)")
    span_mv = (high - low) * 1e3
    if not SPAN_MV[0] <= span_mv <= SPAN_MV[1]:
        raise SpiceError(f"string span {span_mv:.1f} mV, outside {SPAN_MV[0]} to {SPAN_MV[1]} mV")
    span_ratio, span_skew = span_figures(high, low, vref)
    tap_voltages = taps(vref, high, low)

    # the bias block feeds every output and the string, and the core draws only its tails
    bias_block = -supply - INPUTS * TAIL_START

    found = {"span_ratio": span_ratio, "span_skew": span_skew}
    fits = []
    for tail in TAIL_LEVELS:
        for n in range(8):
            core.alter(f"It{n}", tail)

        # ratio with every tail on one side, VC held at VREF
        core.alter("Vc", vref)
        core.alter("Vg", vref + SATURATION)
        (high_current,) = core.op("i(vc)")
        core.alter("Vg", vref - SATURATION)
        (low_current,) = core.op("i(vc)")
        ratio = mirror_ratio(high_current, low_current)

        # transfer of the pairs around VREF
        currents = []
        for step in SWEEP:
            core.alter("Vg", vref + step)
            currents.append(core.op("i(vc)")[0])
        n_ut, offset, rms = fit_pairs(vref + SWEEP, currents, tap_voltages, tail, ratio)

        # output conductance at VC, at the balance nearest VREF
        core.alter("Vg", vref)
        tail_voltage = float(np.mean(core.op(*[f"v(tail{n})" for n in range(8)])))
        core.alter("Vc", vref + VC_STEP)
        (up,) = core.op("i(vc)")
        core.alter("Vc", vref - VC_STEP)
        (down,) = core.op("i(vc)")
        conductance = (down - up) / (2 * VC_STEP)
        early = 8 * tail / conductance if conductance > 0 else math.inf
        fits.append((tail, ratio, n_ut, offset, rms, tail_voltage, early))
        report("fit_rms_mean" if tail == TAIL_LEVELS[0] else "fit_rms_peak", rms)

    # the mean tail level sets the model, the peak level is reported beside it
    tail, ratio, n_ut, offset, rms, tail_voltage, early = fits[0]
    ut = thermal_voltage(corner["temp"])
    found.update({
        "m_error": ratio / code_ratio(16) - 1,
        "n_pair": n_ut / ut,
        "vos_core": offset,
        "va_vc": early,
    })
    report("n_pair_peak", fits[1][2] / ut)
    report("m_error_peak", fits[1][1] / code_ratio(16) - 1)
    report("vos_core_peak", fits[1][3])
    return found, tail_voltage, bias_block


def input_figures(session, corner, tail_voltage, bias_block):
    """An operating point of the input stage alone is not found, so the row is powered up
    from 0 V in transient and stepped through three currents. The stage's own supply is
    what VDD gives beyond the bias block, the row and the tail."""
    currents = (0.2e-9, 1e-9, 2e-9)
    ends = (1.5e-3, 2e-3, 2.5e-3)
    staircase = "Iph ROW 0 PWL(0 {0} {3} {0} {4} {1} {5} {1} {6} {2})".format(
        *currents, ends[0], ends[0] + 1e-6, ends[1], ends[1] + 1e-6)
    body = INPUT.replace("{vdd}", str(corner["vdd"])).replace("Iph ROW 0 1n", staircase)
    stage = BlockSession(session, corner, body, "input")
    stage.alter("Vtail", tail_voltage)
    session.command("option noopiter=0")
    session.command("save v(row) v(vref) i(vtail) i(vdd)")
    session.tran("1u", ends[-1], 0, "2u", uic=True)
    time = session.vector("time")
    rows, gains, supplies = [], [], []
    for current, end in zip(currents, ends):
        tail = float(np.interp(end - 5e-6, time, session.vector("i(vtail)")))
        rows.append(float(np.interp(end - 5e-6, time, session.vector("v(row)"))))
        gains.append(tail / current)
        supply = -float(np.interp(end - 5e-6, time, session.vector("i(vdd)")))
        supplies.append(supply - bias_block - current - tail)
    vref = float(session.vector("v(vref)")[-1])
    for current, row in zip(currents, rows):
        settled(f"row at {current * 1e9:g} nA", row, vref)
    slope, offset = row_figures(rows, currents, vref)
    quiescent, translinear = input_supply(currents, supplies)
    return {"gain_in": gains[1], "row_slope": slope, "row_offset": offset, "i_translinear": translinear}, quiescent


def buffer_figures(session, corner, bias_block):
    """Offset, output resistance and supply of the follower, and the drive with VOUT held."""
    buffer = BlockSession(session, corner, BUFFER.replace("{vdd}", str(corner["vdd"])), "buffer")
    vout, vin, supply = buffer.op("v(vout)", "v(vin)", "i(vdd)")
    settled("buffer output", vout, vin)
    loaded = []
    for load in (LOAD_STEP, -LOAD_STEP):
        buffer.alter("Iload", load)
        (output,) = buffer.op("v(vout)")
        settled(f"buffer output with {load * 1e6:+g} uA drawn", output, vin)
        loaded.append(output)

    drive = BlockSession(session, corner, BUFFER_DRIVE.replace("{vdd}", str(corner["vdd"])), "buffer_drive")
    currents = []
    for overdrive in (-OVERDRIVE, OVERDRIVE):
        drive.alter("Vfb", VREF + overdrive)
        rxt, vref, current = drive.op("v(rxt)", "v(vref)", "i(vout)")
        settled("string amplifier input", rxt, vref)
        currents.append(current)
    source, sink = drive_limits(*currents)
    return {"vos_buf": vout - vin, "r_out": output_resistance(*loaded, LOAD_STEP),
            "i_source": source, "i_sink": sink}, -supply - bias_block


def inject_figures(session, corner):
    inject = BlockSession(session, corner, INJECT.replace("{vdd}", str(corner["vdd"])), "inject")
    (current,) = inject.op("i(vrows)")
    if not -current > 0:
        raise SpiceError(f"the inject block sources {current:g} A into the selected row")
    return {"i_inj": -current}


def parameters(corner, session=None, report=lambda name, value: None):
    """Model parameters at this corner, by the name of the model's .model line. corner holds
    header, netlist, dir, vdd and temp, as channel_session.condition() gives them."""
    own = session is None
    session = session or SpiceSession(directory=corner["dir"])
    try:
        found, tail_voltage, bias_block = core_figures(session, corner, report)
        figures, input_stage = input_figures(session, corner, tail_voltage, bias_block)
        found.update(figures)
        figures, buffer_block = buffer_figures(session, corner, bias_block)
        found.update(figures)
        found.update(inject_figures(session, corner))
    finally:
        if own:
            session.close()
    report("bias_block_ua", bias_block * 1e6)
    report("input_stage_na", input_stage * 1e9)
    report("buffer_block_ua", buffer_block * 1e6)
    found["i_bias"] = bias_current(bias_block, input_stage, buffer_block, found["i_sink"])
    report("row_slope_mv", found["row_slope"] * 1e3)
    found["a0"] = 1.3 * thermal_voltage(corner["temp"]) / found.pop("row_slope")
    found["n_in"] = 1.3
    for name, value in found.items():
        if not math.isfinite(value):
            raise SpiceError(f"model parameter {name} is {value}")
    return found

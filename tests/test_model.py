import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches")]

import model_parameters as parameters  # noqa: E402
from model import differences_mv  # noqa: E402
from model_parameters import (bias_current, code_ratio, core_current, drive_limits, fit_pairs,  # noqa: E402
                              input_supply, mirror_ratio, model_line, output_resistance, row_figures, span_figures,
                              taps, thermal_voltage)
from spice_session import FAILURES, op_flags  # noqa: E402

VREF = 1.2
OSDI = ROOT / "build" / "model" / "shrike_channel.osdi"


# STRING
def test_taps_of_a_90_mv_string():
    found = taps(VREF, 1.245, 1.155)
    expected = VREF + np.array([-45 + 90 * n / 7 for n in range(8)]) * 1e-3
    assert found == pytest.approx(expected, abs=1e-12)


def test_taps_follow_each_half_of_the_string():
    # upper half 50 mV, lower 45 mV: tap 4 is one upper unit above VREF, tap 3 one lower unit below
    found = taps(VREF, 1.25, 1.155)
    assert found[4] - VREF == pytest.approx(0.05 / 7)
    assert VREF - found[3] == pytest.approx(0.045 / 7)


def test_span_figures():
    assert span_figures(1.245, 1.155, VREF) == pytest.approx((1.0, 0.0))
    ratio, skew = span_figures(1.25, 1.155, VREF)
    assert ratio == pytest.approx(95 / 90)
    assert skew == pytest.approx(5 / 95)
    ratio, skew = span_figures(1.245, 1.15, VREF)
    assert skew == pytest.approx(-5 / 95)


def test_span_scales_with_vref():
    assert span_figures(1.1 + 0.04125, 1.1 - 0.04125, 1.1) == pytest.approx((1.0, 0.0))


def test_span_ends_on_the_wrong_side_fail():
    with pytest.raises(ValueError):
        span_figures(1.155, 1.245, VREF)


# MIRROR
def test_designed_ratio():
    assert code_ratio(16) == 1
    assert code_ratio(0) == pytest.approx(48 / 80)
    assert code_ratio(31) == pytest.approx(79 / 49)


@pytest.mark.parametrize("code", [-1, 32, 2.5])
def test_designed_ratio_refuses_other_codes(code):
    with pytest.raises(ValueError):
        code_ratio(code)


def test_mirror_ratio():
    assert mirror_ratio(-10.06e-9, 10e-9) == pytest.approx(1.006)
    assert mirror_ratio(-9.94e-9, 10e-9) == pytest.approx(0.994)


@pytest.mark.parametrize("high, low", [(10e-9, -10e-9), (10e-9, 10e-9), (-10e-9, 0.0), (math.nan, 10e-9)])
def test_mirror_ratio_refuses_garbled_currents(high, low):
    with pytest.raises(ValueError):
        mirror_ratio(high, low)


# PAIRS
def test_core_current_saturates_to_each_side():
    tap_voltages = taps(VREF, 1.245, 1.155)
    high, low = core_current([VREF + 0.5, VREF - 0.5], tap_voltages, 1e-9, 1.02, 0.04, 0.0)
    assert high == pytest.approx(-1.02 * 8e-9, rel=1e-6)
    assert low == pytest.approx(8e-9, rel=1e-6)


def test_core_current_balances_at_vref():
    tap_voltages = taps(VREF, 1.245, 1.155)
    assert core_current(VREF, tap_voltages, 1e-9, 1.0, 0.04, 0.0)[0] == pytest.approx(0, abs=1e-18)
    # a positive offset moves the balance up by the same voltage
    assert core_current(VREF + 1e-3, tap_voltages, 1e-9, 1.0, 0.04, 1e-3)[0] == pytest.approx(0, abs=1e-18)
    assert core_current(VREF - 0.01, tap_voltages, 1e-9, 1.0, 0.04, 0.0)[0] > 0


def test_fit_recovers_slope_and_offset():
    tap_voltages = taps(VREF, 1.2452, 1.1551)
    vg = VREF + np.linspace(-0.075, 0.075, 11)
    current = core_current(vg, tap_voltages, 1.6e-9, 1.006, 0.0399, -0.2e-3)
    n_ut, offset, rms = fit_pairs(vg, current, tap_voltages, 1.6e-9, 1.006)
    assert n_ut == pytest.approx(0.0399, rel=1e-5)
    assert offset == pytest.approx(-0.2e-3, abs=1e-8)
    assert rms < 1e-8


def test_fit_tells_a_wide_pair_from_a_narrow_one():
    tap_voltages = taps(VREF, 1.245, 1.155)
    vg = VREF + np.linspace(-0.075, 0.075, 11)
    wide = fit_pairs(vg, core_current(vg, tap_voltages, 1e-9, 1.0, 0.06, 0.0), tap_voltages, 1e-9, 1.0)
    narrow = fit_pairs(vg, core_current(vg, tap_voltages, 1e-9, 1.0, 0.03, 0.0), tap_voltages, 1e-9, 1.0)
    assert wide[0] == pytest.approx(0.06, rel=1e-5)
    assert narrow[0] == pytest.approx(0.03, rel=1e-5)


def test_fit_refuses_garbled_sweeps():
    tap_voltages = taps(VREF, 1.245, 1.155)
    vg = VREF + np.linspace(-0.075, 0.075, 11)
    current = core_current(vg, tap_voltages, 1e-9, 1.0, 0.04, 0.0)
    with pytest.raises(ValueError):
        fit_pairs(vg[:2], current[:2], tap_voltages, 1e-9, 1.0)
    with pytest.raises(ValueError):
        fit_pairs(vg, current[:-1], tap_voltages, 1e-9, 1.0)
    with pytest.raises(ValueError):
        fit_pairs(vg, np.where(np.arange(11) == 4, np.nan, current), tap_voltages, 1e-9, 1.0)
    with pytest.raises(ValueError):
        fit_pairs(vg, np.zeros(11), tap_voltages, 1e-9, 1.0)


# INPUT STAGE
def test_row_figures():
    currents = np.array([0.2e-9, 1e-9, 2e-9])
    rows = VREF - 7e-3 - 5e-3 * np.log(currents / 1e-9)
    slope, offset = row_figures(rows, currents, VREF)
    assert slope == pytest.approx(5e-3)
    assert offset == pytest.approx(-7e-3)


def test_row_figures_refuse_garbled_input():
    with pytest.raises(ValueError):
        row_figures([1.2], [1e-9], VREF)
    with pytest.raises(ValueError):
        row_figures([1.19, 1.2], [1e-9, 2e-9], VREF)
    with pytest.raises(ValueError):
        row_figures([1.2, 1.19], [-1e-9, 2e-9], VREF)
    with pytest.raises(ValueError):
        row_figures([1.2, math.nan], [1e-9, 2e-9], VREF)


def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-3)
    assert thermal_voltage(70) / thermal_voltage(0) == pytest.approx(343.15 / 273.15)


# SUPPLY AND DRIVE
def test_input_supply():
    currents = np.array([0.2e-9, 1e-9, 2e-9])
    quiescent, translinear = input_supply(currents, 121e-9 + (0.86e-9) ** 2 / currents)
    assert quiescent == pytest.approx(121e-9, rel=1e-9)
    assert translinear == pytest.approx(0.86e-9, rel=1e-9)
    # in any order of the steps
    quiescent, translinear = input_supply(currents[::-1], 121e-9 + (0.86e-9) ** 2 / currents[::-1])
    assert translinear == pytest.approx(0.86e-9, rel=1e-9)


def test_input_supply_refuses_garbled_input():
    with pytest.raises(ValueError):
        input_supply([1e-9], [121e-9])
    with pytest.raises(ValueError):
        input_supply([1e-9, 2e-9], [121e-9])
    with pytest.raises(ValueError):
        input_supply([0.0, 2e-9], [121e-9, 121e-9])
    with pytest.raises(ValueError):
        input_supply([1e-9, 2e-9], [121e-9, math.nan])
    # supply rising with light
    with pytest.raises(ValueError):
        input_supply([0.2e-9, 2e-9], [118e-9, 121e-9])
    with pytest.raises(ValueError):
        input_supply([1e-9, 2e-9], [-1e-9, -1e-9])


def test_drive_limits():
    assert drive_limits(2.4e-3, -1.67e-6) == pytest.approx((2.4e-3, 1.67e-6))


@pytest.mark.parametrize("sourced, sunk", [(-1.67e-6, 2.4e-3), (2.4e-3, 1.67e-6), (-2.4e-3, -1.67e-6),
                                           (1e-6, -1.67e-6), (math.nan, -1.67e-6), (2.4e-3, math.inf)])
def test_drive_limits_refuse_garbled_currents(sourced, sunk):
    with pytest.raises(ValueError):
        drive_limits(sourced, sunk)


def test_output_resistance():
    assert output_resistance(VREF - 85e-6, VREF + 147e-6, 1e-6) == pytest.approx(116)


@pytest.mark.parametrize("drawn, pushed, step", [(VREF + 147e-6, VREF - 85e-6, 1e-6), (VREF, VREF, 1e-6),
                                                 (VREF - 85e-6, VREF + 147e-6, 0.0), (math.nan, VREF, 1e-6)])
def test_output_resistance_refuses_garbled_input(drawn, pushed, step):
    with pytest.raises(ValueError):
        output_resistance(drawn, pushed, step)


def test_bias_current():
    found = bias_current(0.8e-6, 120e-9, 1.9e-6, 1.7e-6)
    assert found == pytest.approx(0.8e-6 + 8 * 120e-9 + 0.2e-6)


@pytest.mark.parametrize("figures", [(0.8e-6, 120e-9, 1.6e-6, 1.7e-6), (-0.8e-6, 120e-9, 1.9e-6, 1.7e-6),
                                     (0.8e-6, math.nan, 1.9e-6, 1.7e-6), (0.8e-6, 120e-9, 1.9e-6, 0.0)])
def test_bias_current_refuses_garbled_input(figures):
    with pytest.raises(ValueError):
        bias_current(*figures)


# COMPARISON
def test_differences_have_the_model_first():
    found = differences_mv([1.001, 1.0], [1.0, 1.0005])
    assert found == pytest.approx([1.0, -0.5])


@pytest.mark.parametrize("model, transistors, worst", [
    ([0.0, 0.002], [0.0005, 0.0], 2.0),
    ([0.002, 0.0], [0.0, 0.0005], 2.0),
    ([-0.003, 0.0], [0.0, 0.001], 3.0),
    ([0.0, -0.003], [0.001, 0.0], 3.0),
])
def test_largest_difference_in_either_order(model, transistors, worst):
    assert np.abs(differences_mv(model, transistors)).max() == pytest.approx(worst)


def test_differences_refuse_garbled_outputs():
    with pytest.raises(ValueError):
        differences_mv([1.0, 1.0], [1.0])
    with pytest.raises(ValueError):
        differences_mv([], [])
    with pytest.raises(ValueError):
        differences_mv([1.0, math.nan], [1.0, 1.0])


def test_model_line():
    line = model_line({"n_pair": 1.5427, "m_error": 0.006})
    assert line == ".model shrike_model shrike_channel_model m_error=0.006 n_pair=1.5427"


def test_model_line_refuses_missing_values():
    with pytest.raises(ValueError):
        model_line({})
    with pytest.raises(ValueError):
        model_line({"n_pair": math.inf})


def test_parameters_are_the_model_s():
    source = (ROOT / "model" / "shrike_channel.va").read_text()
    for name in ("n_pair", "span_ratio", "span_skew", "m_error", "vos_core", "vos_buf", "gain_in", "a0", "n_in",
                 "row_offset", "va_vc", "i_inj", "i_translinear", "r_out", "i_source", "i_sink", "i_bias"):
        assert f"parameter real {name} " in source


def test_settled_refuses_a_far_state():
    parameters.settled("row", 1.23, 1.2)
    parameters.settled("row", 1.17, 1.2)
    with pytest.raises(parameters.SpiceError):
        parameters.settled("row", 1.26, 1.2)
    with pytest.raises(parameters.SpiceError):
        parameters.settled("row", 1.14, 1.2)
    with pytest.raises(parameters.SpiceError):
        parameters.settled("row", math.nan, 1.2)


# COMPILED MODEL
# The spot of the supply bench at code 16, nothing injected, with VSS through its own source.
LOAD_DECK = """shrike-spot model output stage
.model shrike_model shrike_channel_model {parameters}
Vdd VDD 0 3.3
Vss VSS 0 0
Vddd VDDD 0 1.2
Vref VREF 0 1.2
Vlow LOW 0 0
Vhigh HIGH 0 1.2
Nchan VDD VSS VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW HIGH shrike_model
{rows}
Iload VOUT 0 0
Rdown VOUT 0 1e12
Vpush PUSH 0 3.3
Rpush PUSH VOUT 1e12
.nodeset v(VOUT)=1.2 {nodesets}
.control
{steps}
.endc
.end
"""
ROW_CURRENTS = (200e-12, 200e-12, 200e-12, 700e-12, 700e-12, 200e-12, 200e-12, 200e-12)


def compiled_model():
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make model")
    return OSDI


def run_model(folder, steps, parameters="", deck=LOAD_DECK, rows=ROW_CURRENTS):
    """Supply, ground return and output of the model after each step, a list of alterations
    followed by an operating point."""
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset numdgt=10\nosdi {compiled_model()}\n")
    control = []
    for n, alterations in enumerate(steps):
        control += [f"alter {line}" for line in alterations]
        control += ["op", f"let supply{n} = -i(vdd)", f"let ground{n} = i(vss)", f"let output{n} = v(vout)",
                    f"let pushed{n} = -i(vpush)", f"print supply{n} ground{n} output{n} pushed{n}"]
    deck = deck.format(parameters=parameters, steps="\n".join(control),
                       rows="\n".join(f"Iph{n} ROW{n} 0 {current:g}" for n, current in enumerate(rows)),
                       nodesets=" ".join(f"v(ROW{n})=1.2" for n in range(8)))
    (folder / "load.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "load.sp"], cwd=folder, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    bad = [line for line in lines if any(pattern.search(line) for pattern in FAILURES)] + op_flags(lines)
    assert result.returncode == 0 and not bad, "\n".join(bad or lines[-20:])
    found = {}
    for line in lines:
        words = line.split("=")
        if len(words) == 2 and words[0].strip()[:6] in ("supply", "ground", "output", "pushed"):
            found[words[0].strip()] = float(words[1])
    runs = []
    for n in range(len(steps)):
        runs.append({name: found[f"{name}{n}"] for name in ("supply", "ground", "output", "pushed")})
    return runs


def test_a_missing_model_fails_naming_make_model(monkeypatch, tmp_path):
    monkeypatch.setitem(globals(), "OSDI", tmp_path / "shrike_channel.osdi")
    with pytest.raises(pytest.fail.Exception, match="make model"):
        compiled_model()


def test_load_drawn_from_vout_comes_from_vdd(tmp_path):
    idle, loaded = run_model(tmp_path, [[], ["iload dc = 1u"]])
    assert loaded["supply"] - idle["supply"] == pytest.approx(1e-6, rel=0.01)
    assert loaded["ground"] - idle["ground"] == pytest.approx(0, abs=0.01e-6)
    assert loaded["output"] == pytest.approx(idle["output"], abs=1e-4)


def test_current_pushed_into_vout_returns_to_vss(tmp_path):
    idle, pushed = run_model(tmp_path, [[], ["iload dc = -1u"]])
    assert pushed["supply"] - idle["supply"] == pytest.approx(-1e-6, rel=0.01)
    # VSS carries the pushed current in place of the supply's
    assert pushed["ground"] - idle["ground"] == pytest.approx(0, abs=0.01e-6)
    assert pushed["output"] == pytest.approx(idle["output"], abs=1e-4)


def test_a_load_beyond_the_source_drive_is_held_at_the_drive(tmp_path):
    idle, loaded = run_model(tmp_path, [[], ["rdown = 20k"]], "i_source=20e-6 i_sink=1.5e-6")
    # 60 uA at its target, so VOUT falls to where 20k takes what XM6 can give
    assert loaded["output"] < idle["output"] - 0.5
    assert loaded["output"] / 20e3 == pytest.approx(18.5e-6, rel=0.01)
    assert loaded["supply"] - idle["supply"] == pytest.approx(18.5e-6, rel=0.01)


def test_a_load_beyond_the_sink_drive_is_held_at_the_drive(tmp_path):
    idle, loaded = run_model(tmp_path, [[], ["rpush = 200k"]], "i_source=20e-6 i_sink=1.5e-6")
    # 10.5 uA pushed at its target, so VOUT rises until 200k carries only the sink
    assert loaded["output"] > idle["output"] + 0.5
    assert loaded["pushed"] == pytest.approx(1.5e-6, rel=0.01)
    assert loaded["supply"] - idle["supply"] == pytest.approx(-1.5e-6, rel=0.01)


# VOUT with its capacitive load alone, as the sweeps and the rig give it: no resistor keeps
# it defined where the pull-up sits at either end of its range.
BARE_DECK = LOAD_DECK.replace("Rdown VOUT 0 1e12\n", "Cload VOUT 0 10p\n").replace("Rpush PUSH VOUT 1e12\n", "")


@pytest.mark.parametrize("rows", [ROW_CURRENTS, (0.0,) * 8], ids=["lit", "dark"])
def test_operating_point_with_a_capacitive_load_is_not_flagged(tmp_path, rows):
    (found,) = run_model(tmp_path, [[]], deck=BARE_DECK, rows=rows)
    assert found["output"] == pytest.approx(VREF, abs=0.03)

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches")]

from model import differences_mv  # noqa: E402
from model_parameters import (code_ratio, core_current, fit_pairs, mirror_ratio, model_line, row_figures,  # noqa: E402
                              span_figures, taps, thermal_voltage)

VREF = 1.2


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
    assert code_ratio(0) == pytest.approx(40 / 72)
    assert code_ratio(31) == pytest.approx(71 / 41)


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
                 "row_offset", "va_vc", "i_inj"):
        assert f"parameter real {name} " in source


import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim import N_UT, parse_readings, positions, ratio, shift, trim_code  # noqa: E402

VREF = 1.2


def sequence(offsets, vref=VREF):
    return [position + offset for position, offset in zip(positions(vref), offsets)]


def law(code, offset, reference=16, n_ut=N_UT):
    """Offset left at code by the trim law, for a die whose offset is offset at reference."""
    return offset + shift(code, reference, n_ut)


# KNOWN ANSWER
def test_slope_is_135_kt_over_q():
    assert N_UT == pytest.approx(0.034918, abs=2e-6)


def test_positions():
    spots = positions(VREF)
    assert spots[0] == pytest.approx(1.155)
    assert spots[7] == pytest.approx(1.245)
    assert spots[1] - spots[0] == pytest.approx(0.090 / 7)


def test_plus_5_mv_by_hand():
    # M = exp(5 mV / 34.918 mV) = 1.15395, c = (72 M - 40) / (1 + M) = 20.003
    result = trim_code(sequence([0.005] * 8), VREF)
    assert result.code == 20
    assert result.in_range
    assert result.offset == pytest.approx(0.005, abs=1e-9)
    assert result.shift == pytest.approx(-0.005, abs=0.0002)
    assert abs(result.residual) < 0.0002


def test_minus_5_mv_by_hand():
    result = trim_code(sequence([-0.005] * 8), VREF)
    assert result.code == 12
    assert result.shift == pytest.approx(0.005, abs=0.0002)


def test_reset_code_ratio_is_one():
    assert ratio(16) == 1.0
    assert trim_code(sequence([0.0] * 8), VREF).code == 16


def test_positions_follow_vref():
    result = trim_code(sequence([0.005] * 8, vref=1.25), 1.25)
    assert result.code == 20


# UNEQUAL READINGS
@pytest.mark.parametrize("order", [1, -1])
def test_unequal_readings_both_orders(order):
    offsets = [0.0, 0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.011][::order]
    result = trim_code(sequence(offsets), VREF)
    assert result.offset == pytest.approx(0.004, abs=1e-9)
    assert result.code == 19  # 3.2 steps of 1.25 mV
    assert abs(result.residual) < 0.00065


def test_mapping_in_any_order():
    readings = sequence([0.005] * 8)
    shuffled = {n: readings[n] for n in (3, 0, 7, 1, 6, 2, 5, 4)}
    assert trim_code(shuffled, VREF).code == 20


# ENDS OF THE RANGE
def test_code_0():
    wanted = shift(0)  # about +20.5 mV
    result = trim_code(sequence([-wanted] * 8), VREF)
    assert result.code == 0
    assert result.in_range


def test_code_31():
    wanted = shift(31)  # about -19.2 mV
    result = trim_code(sequence([-wanted] * 8), VREF)
    assert result.code == 31
    assert result.in_range


@pytest.mark.parametrize("offset, code", [(-0.025, 0), (0.025, 31)])
def test_beyond_the_range_is_clamped_and_reported(offset, code):
    result = trim_code(sequence([offset] * 8), VREF)
    assert result.code == code
    assert not result.in_range
    assert "outside the trim range" in result.message


# REFINING
def test_readings_taken_at_another_code():
    # die offset +5 mV at code 16, read at code 18
    at_18 = law(18, 0.005)
    result = trim_code(sequence([at_18] * 8), VREF, code=18)
    assert result.code == 20


def test_measured_slope():
    slow = 1.2 * N_UT
    offset = -shift(22, 16, slow)
    assert trim_code(sequence([offset] * 8), VREF, n_ut=slow).code == 22
    assert trim_code(sequence([offset] * 8), VREF).code != 22


def test_second_sequence_refines_the_slope():
    # true slope 25% above nominal, so the first guess falls short
    true = 1.25 * N_UT
    offset = -shift(27, 16, true)
    first = trim_code(sequence([offset] * 8), VREF)
    assert first.code != 27
    again = law(first.code, offset, 16, true)
    refined = trim_code(sequence([offset] * 8), VREF,
                        second=(first.code, sequence([again] * 8)))
    assert refined.code == 27
    assert refined.n_ut == pytest.approx(true, rel=1e-6)


def test_implausible_second_sequence_raises():
    with pytest.raises(ValueError, match="slope"):
        trim_code(sequence([0.005] * 8), VREF, second=(20, sequence([0.005] * 8)))


# BAD READINGS
@pytest.mark.parametrize("readings", [
    sequence([0.0] * 7),
    sequence([0.0] * 8) + [1.2],
    sequence([0.0] * 7) + [None],
    sequence([0.0] * 7) + ["1.2"],
    sequence([0.0] * 7) + [math.nan],
    sequence([0.0] * 7) + [math.inf],
    sequence([0.0] * 7) + [True],
    sequence([0.0] * 7) + [0.0],
    sequence([0.0] * 7) + [1.45],
    {n: 1.2 for n in range(7)},
    {n: 1.2 for n in range(1, 9)},
    "1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2",
    None,
])
def test_bad_readings_raise(readings):
    with pytest.raises(ValueError):
        trim_code(readings, VREF)


@pytest.mark.parametrize("vref, code", [(math.nan, 16), ("1.2", 16), (1.2, 32), (1.2, -1), (1.2, 16.0)])
def test_bad_arguments_raise(vref, code):
    with pytest.raises(ValueError):
        trim_code(sequence([0.0] * 8), vref, code=code)


# BENCH OUTPUT
BENCH = """shrike inject
tail = 1.2e-09
vout_0 = 1.155100e+00
vout_1              =  1.168000e+00
vout_2 = 1.180800
vout_3 = 1.193700e+00
vout_4 = 1.206500e+00
vout_5 = 1.219400e+00
vout_6 = 1.232200e+00
vout_7 = 1.245100e+00 at= 8.000000e-03
span_mv = 90.0
"""


def test_parse_bench_lines():
    readings = parse_readings(BENCH)
    assert readings[0] == 1.1551
    assert readings[2] == 1.1808
    assert readings[7] == 1.2451
    assert trim_code(readings, VREF).code == 16


@pytest.mark.parametrize("old, new", [
    ("vout_3 = 1.193700e+00\n", ""),
    ("vout_3 = 1.193700e+00", "vout_3 = 1.19.37"),
    ("vout_3 = 1.193700e+00", "vout_3 = nan"),
    ("vout_3 = 1.193700e+00", "vout_3 ="),
    ("vout_3 = 1.193700e+00", "vout_3 = 1.1937 V"),
    ("vout_3 = 1.193700e+00", "vout_x = 1.1937"),
    ("vout_3 = 1.193700e+00", "vout_5 = 1.1937"),
    ("vout_7 = 1.245100e+00 at= 8.000000e-03", "vout_7 = 1.2451\nvout_8 = 1.2"),
])
def test_parse_missing_or_garbled_raises(old, new):
    assert old in BENCH
    with pytest.raises(ValueError):
        parse_readings(BENCH.replace(old, new))

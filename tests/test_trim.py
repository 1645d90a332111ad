import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim import (INJECTION_LIMIT, N_UT, parse_readings, positions, ratio, shift, trim_cell, trim_code,  # noqa: E402
                  trim_die)

VREF = 1.2


def sequence(offsets, vref=VREF):
    return [position + offset for position, offset in zip(positions(vref), offsets)]


def law(code, offset, reference=16, n_ut=N_UT):
    """Offset left at code by the trim law, for a die whose offset is offset at reference."""
    return offset + shift(code, reference, n_ut)


def die(offsets, n_ut=N_UT, vref=VREF):
    """A fake measure(code) for a die with these per-input offsets at code 16 and this
    trim slope, recording the codes it is asked for."""
    def measure(code):
        measure.codes.append(code)
        return sequence([law(code, value, 16, n_ut) for value in offsets], vref), vref
    measure.codes = []
    return measure


def minimax(offsets, n_ut):
    """The code with the smallest largest error under the law, by brute force."""
    return min(range(32), key=lambda c: max(abs(law(c, value, 16, n_ut)) for value in offsets))


# KNOWN ANSWER
def test_slope_is_135_kt_over_q():
    assert N_UT == pytest.approx(0.034918, abs=2e-6)


def test_positions():
    spots = positions(VREF)
    assert spots[0] == pytest.approx(1.155)
    assert spots[7] == pytest.approx(1.245)
    assert spots[1] - spots[0] == pytest.approx(0.090 / 7)


def test_plus_5_mv_by_hand():
    # M = exp(5 mV / 34.918 mV) = 1.15395, c = (80 M - 48) / (1 + M) = 20.57,
    # and code 21 (M = 69/59) leaves -34.918 mV ln(69/59) + 5 mV = -0.467 mV
    result = trim_code(sequence([0.005] * 8), VREF)
    assert result.code == 21
    assert result.in_range
    assert result.offset == pytest.approx(0.005, abs=1e-9)
    assert result.shift == pytest.approx(-0.005467, abs=1e-6)
    assert result.worst == pytest.approx(0.000467, abs=1e-6)
    assert result.predicted == pytest.approx([result.offset + result.shift] * 8, abs=1e-12)
    assert not result.flagged


def test_minus_5_mv_by_hand():
    result = trim_code(sequence([-0.005] * 8), VREF)
    assert result.code == 11
    assert result.shift == pytest.approx(0.005467, abs=1e-6)


def test_reset_code_ratio_is_one():
    assert ratio(16) == 1.0
    assert trim_code(sequence([0.0] * 8), VREF).code == 16


def test_positions_follow_vref():
    result = trim_code(sequence([0.005] * 8, vref=1.25), 1.25)
    assert result.code == 21


# UNEQUAL READINGS
@pytest.mark.parametrize("order", [1, -1])
def test_unequal_readings_both_orders(order):
    # mean 4 mV would give code 20 (worst 6.63 mV at the 11 mV input); the middle of the
    # highest and lowest is 5.5 mV, so code 21 leaves 11 - 5.47 = 5.53 mV, the smallest worst
    offsets = [0.0, 0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.011][::order]
    result = trim_code(sequence(offsets), VREF)
    assert result.offset == pytest.approx(0.004, abs=1e-9)
    assert result.code == 21
    assert result.worst == pytest.approx(0.011 + shift(21), abs=1e-9)
    assert result.worst_input == (7 if order == 1 else 0)
    assert result.predicted == pytest.approx([value + shift(21) for value in offsets], abs=1e-12)
    assert result.flagged
    assert max(abs(law(20, value)) for value in offsets) > result.worst


def test_mapping_in_any_order():
    readings = sequence([0.005] * 8)
    shuffled = {n: readings[n] for n in (3, 0, 7, 1, 6, 2, 5, 4)}
    assert trim_code(shuffled, VREF).code == 21


# ENDS OF THE RANGE
def test_code_0():
    wanted = shift(0)  # about +17.8 mV
    result = trim_code(sequence([-wanted] * 8), VREF)
    assert result.code == 0
    assert result.in_range


def test_code_31():
    wanted = shift(31)  # about -16.7 mV
    result = trim_code(sequence([-wanted] * 8), VREF)
    assert result.code == 31
    assert result.in_range


@pytest.mark.parametrize("offset, code, flagged", [(-0.020, 0, False), (0.025, 31, True)])
def test_beyond_the_range_is_clamped_and_reported(offset, code, flagged):
    # code 0 reaches +17.8 mV and leaves 2.16 mV; code 31 reaches -16.7 mV and leaves 8.32 mV
    result = trim_code(sequence([offset] * 8), VREF)
    assert result.code == code
    assert not result.in_range
    assert result.worst == pytest.approx(abs(offset + shift(code)), abs=1e-12)
    assert result.flagged == flagged
    assert "outside the trim range" in result.message
    assert ("flagged" in result.message) == flagged


def test_plus_25_mv_leaves_8_32_mv():
    result = trim_code(sequence([0.025] * 8), VREF)
    assert result.worst == pytest.approx(0.008322, abs=1e-6)


# REFINING
def test_readings_taken_at_another_code():
    # die offset +5 mV at code 16, read at code 18
    at_18 = law(18, 0.005)
    result = trim_code(sequence([at_18] * 8), VREF, code=18)
    assert result.code == 21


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


# A DIE TO REFUSE, A DIE TO TRIM
def test_all_eight_at_vref_is_refused():
    with pytest.raises(ValueError, match=r"input 0 to 1 \+0\.00 mV.*12\.86 mV.*input 0 \+45\.00 mV"):
        trim_code([1.2] * 8, VREF)


def test_reverse_order_is_refused():
    readings = sequence([0.0] * 8)[::-1]
    with pytest.raises(ValueError, match=r"input 0 to 1 -12\.86 mV.*input 0 \+90\.00 mV"):
        trim_code(readings, VREF)


def test_input_0_at_vref_is_refused():
    readings = [1.2] + sequence([0.0] * 8)[1:]
    with pytest.raises(ValueError, match=r"input 0 to 1 -32\.14 mV.*input 0 \+45\.00 mV: more than 12\.86 mV"):
        trim_code(readings, VREF)


def test_one_input_9_mv_off_is_trimmed_minimax():
    offsets = [0.0] * 7 + [0.009]
    result = trim_code(sequence(offsets), VREF)
    assert result.code == 20
    assert result.in_range
    assert not result.flagged
    assert result.worst == pytest.approx(0.0046296, abs=1e-6)
    assert result.predicted == pytest.approx([-0.0043704] * 7 + [0.0046296], abs=1e-7)
    # the code that cancels the mean, 17, would leave 7.91 mV at input 7
    assert max(abs(law(17, value)) for value in offsets) == pytest.approx(0.00791, abs=1e-5)
    assert result.worst < INJECTION_LIMIT


def test_spread_beyond_the_limit_is_flagged_not_refused():
    # a span 2 mV a step wide: -7 to +7 mV, each step 14.86 mV, no reading 12.9 mV from the median
    offsets = [-0.007 + 0.002 * n for n in range(8)]
    result = trim_code(sequence(offsets), VREF)
    assert result.code == 16
    assert result.in_range
    assert result.flagged
    assert result.worst == pytest.approx(0.007, abs=1e-9)
    assert "above the 5 mV injection limit: flagged" in result.message


@pytest.mark.parametrize("offsets", [
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
    [-0.0016, 0.0007, -0.0016, 0.0007, -0.0016, 0.0007, -0.0016, 0.0007],
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.009],
    [0.0, 0.0, 0.0, 0.009, 0.0, 0.0, 0.0, 0.0],
    [0.009, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
])
def test_normal_mismatch_and_one_input_9_mv_off_pass(offsets):
    for common in (-0.002, 0.0, 0.015):
        trim_code(sequence([common + value for value in offsets]), VREF)


# THE WHOLE SEQUENCE
@pytest.mark.parametrize("error", [1.25, 0.75])
def test_whole_sequence_takes_the_second_and_gets_the_code(error):
    true = error * N_UT
    offsets = [-shift(27, 16, true) + value for value in (0.0, 0.5e-3, -0.4e-3, 0.2e-3, 0.0, -0.6e-3, 0.3e-3, 0.1e-3)]
    measure = die(offsets, true)
    result = trim_die(measure)
    first = trim_code(sequence(offsets), VREF)
    assert first.code != minimax(offsets, true)
    assert measure.codes == [16, first.code]
    assert [each.code for each in result.sequences] == [16, first.code]
    assert result.sequences[1].offsets == pytest.approx([law(first.code, value, 16, true) for value in offsets])
    assert result.n_ut == pytest.approx(true, rel=1e-6)
    assert result.code == minimax(offsets, true) == 27
    assert result.predicted == pytest.approx([law(27, value, 16, true) for value in offsets], abs=1e-12)
    assert result.offset == pytest.approx(sum(offsets) / 8, abs=1e-12)


def test_whole_sequence_at_the_reset_code_reads_once():
    measure = die([0.0003] * 8)
    result = trim_die(measure)
    assert measure.codes == [16]
    assert result.code == 16
    assert len(result.sequences) == 1
    assert result.n_ut == N_UT


@pytest.mark.parametrize("order", [1, -1])
def test_whole_sequence_unequal_readings_pick_the_worst(order):
    offsets = [0.0, 0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.011][::order]
    result = trim_die(die(offsets))
    assert [each.code for each in result.sequences] == [16, 21]
    assert result.code == 21
    assert result.worst_input == (7 if order == 1 else 0)
    assert result.worst == pytest.approx(0.011 + shift(21), abs=1e-9)
    assert result.predicted == pytest.approx([law(21, value) for value in offsets], abs=1e-9)
    assert result.flagged


@pytest.mark.parametrize("garbage", [
    lambda code: "garbage",
    lambda code: None,
    lambda code: ([1.2] * 8,),
    lambda code: ([math.nan] * 8, 1.2),
    lambda code: ([1.2] * 8, 1.2),
    lambda code: (sequence([0.005] * 8), "1.2"),
    lambda code: (sequence([0.005] * 8) if code == 16 else [1.2] * 8, 1.2),
    lambda code: (sequence([0.005] * 8) if code == 16 else sequence([0.0] * 7), 1.2),
    lambda code: (sequence([0.005] * 8), 1.2),
])
def test_whole_sequence_with_garbage_fails(garbage):
    # the last one does not move when its code does: a slope of 0
    with pytest.raises(ValueError):
        trim_die(garbage)


# TWO-AXIS CELL
def cell(offsets_x, offsets_y, n_ut_x=N_UT, n_ut_y=N_UT, vref=VREF):
    """A fake measure(code_x, code_y) for a cell whose axes have these per-input offsets at
    code 16 and these trim slopes, both following the same law, recording the code pairs."""
    def measure(code_x, code_y):
        measure.codes.append((code_x, code_y))
        return (sequence([law(code_x, value, 16, n_ut_x) for value in offsets_x], vref),
                sequence([law(code_y, value, 16, n_ut_y) for value in offsets_y], vref), vref)
    measure.codes = []
    return measure


@pytest.mark.parametrize("offset, code", [(0.005, 21), (-0.005, 11)])
def test_column_offset_of_each_sign_gives_the_row_code(offset, code):
    measure = cell([offset] * 8, [0.0] * 8)
    result = trim_cell(measure)
    assert result.codes == (code, 16)
    assert result.x.code == trim_die(die([offset] * 8)).code
    assert measure.codes == [(16, 16), (code, 16)]
    assert result.x.predicted == pytest.approx([law(code, offset)] * 8, abs=1e-12)
    assert len(result.y.sequences) == 1


def test_row_axis_alone_by_hand():
    # the +5 mV case of trim_code: code 21 leaves -0.467 mV
    measure = cell([0.0] * 8, [0.005] * 8)
    result = trim_cell(measure)
    assert result.codes == (16, 21)
    assert result.y.worst == pytest.approx(0.000467, abs=1e-6)
    assert result.x.worst == pytest.approx(0.0, abs=1e-12)
    assert measure.codes == [(16, 16), (16, 21)]


def test_axes_with_different_offsets_and_slopes_get_their_own_codes():
    jitter = (0.0, 0.5e-3, -0.4e-3, 0.2e-3, 0.0, -0.6e-3, 0.3e-3, 0.1e-3)
    slope_x, slope_y = 1.25 * N_UT, 0.75 * N_UT
    offsets_x = [-shift(27, 16, slope_x) + value for value in jitter]
    offsets_y = [-shift(6, 16, slope_y) - value for value in jitter]
    measure = cell(offsets_x, offsets_y, slope_x, slope_y)
    result = trim_cell(measure)
    first = (trim_code(sequence(offsets_x), VREF).code, trim_code(sequence(offsets_y), VREF).code)
    assert measure.codes == [(16, 16), first]
    assert result.codes == (minimax(offsets_x, slope_x), minimax(offsets_y, slope_y)) == (27, 6)
    assert result.x.n_ut == pytest.approx(slope_x, rel=1e-6)
    assert result.y.n_ut == pytest.approx(slope_y, rel=1e-6)
    assert result.x.predicted == pytest.approx([law(27, value, 16, slope_x) for value in offsets_x], abs=1e-12)
    assert result.y.predicted == pytest.approx([law(6, value, 16, slope_y) for value in offsets_y], abs=1e-12)
    assert "X: code 27" in result.message and "Y: code 6" in result.message


def test_each_axis_matches_trim_die_on_its_own_readings():
    offsets_x = [0.0, 0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.011]
    offsets_y = [-0.003] * 7 + [0.006]
    result = trim_cell(cell(offsets_x, offsets_y))
    for found, offsets in ((result.x, offsets_x), (result.y, offsets_y)):
        alone = trim_die(die(offsets))
        assert found.code == alone.code
        assert found.predicted == pytest.approx(alone.predicted, abs=1e-12)
        assert found.flagged == alone.flagged


def test_cell_at_the_reset_codes_reads_once():
    measure = cell([0.0003] * 8, [-0.0002] * 8)
    result = trim_cell(measure)
    assert measure.codes == [(16, 16)]
    assert result.codes == (16, 16)


def garbled(axis, bad, at_second=False):
    """A cell at +5 mV on both axes whose readings on one axis are replaced by bad, at the
    first sequence or only at the second."""
    good = cell([0.005] * 8, [0.005] * 8)

    def measure(code_x, code_y):
        readings_x, readings_y, vref = good(code_x, code_y)
        if at_second == ((code_x, code_y) != (16, 16)):
            if axis == "x":
                readings_x = bad
            else:
                readings_y = bad
        return readings_x, readings_y, vref
    return measure


BAD_AXIS_READINGS = [
    None,
    sequence([0.0] * 7),
    sequence([0.0] * 7) + [math.nan],
    sequence([0.0] * 7) + ["1.2"],
    [1.2] * 8,
    sequence([0.0] * 8)[::-1],
]


@pytest.mark.parametrize("at_second", [False, True])
@pytest.mark.parametrize("bad", BAD_AXIS_READINGS)
@pytest.mark.parametrize("axis, name, other", [("x", "X axis", "Y axis"), ("y", "Y axis", "X axis")])
def test_bad_readings_on_one_axis_are_refused_by_name(axis, name, other, bad, at_second):
    with pytest.raises(ValueError, match=name) as refusal:
        trim_cell(garbled(axis, bad, at_second))
    assert other not in str(refusal.value)


@pytest.mark.parametrize("axis, name", [("x", "X axis"), ("y", "Y axis")])
def test_second_sequence_of_an_axis_left_at_the_reset_code_is_checked(axis, name):
    # the other axis moves, so a second sequence is read; this axis stays at 16
    offsets = {"x": [0.0] * 8, "y": [0.0] * 8}
    offsets["y" if axis == "x" else "x"] = [0.005] * 8
    good = cell(offsets["x"], offsets["y"])

    def measure(code_x, code_y):
        readings = list(good(code_x, code_y))
        if (code_x, code_y) != (16, 16):
            readings[0 if axis == "x" else 1] = [1.2] * 8
        return tuple(readings)
    with pytest.raises(ValueError, match=rf"{name}.*sequence at code 16 refused"):
        trim_cell(measure)


@pytest.mark.parametrize("axis, name", [("x", "X axis"), ("y", "Y axis")])
def test_an_axis_that_does_not_move_with_its_code_is_refused_by_name(axis, name):
    good = cell([0.005] * 8, [0.005] * 8)

    def measure(code_x, code_y):
        readings = list(good(code_x, code_y))
        readings[0 if axis == "x" else 1] = sequence([0.005] * 8)
        return tuple(readings)
    with pytest.raises(ValueError, match=rf"{name}.*slope"):
        trim_cell(measure)


@pytest.mark.parametrize("found", [
    "garbage",
    None,
    (sequence([0.0] * 8), 1.2),
    (sequence([0.0] * 8), sequence([0.0] * 8), "1.2"),
    (sequence([0.0] * 8), sequence([0.0] * 8), math.nan),
    (sequence([0.0] * 8), sequence([0.0] * 8), 1.2, 1.2),
])
def test_cell_measure_with_garbage_fails(found):
    with pytest.raises(ValueError, match=r"measure\(16, 16\)|VREF"):
        trim_cell(lambda code_x, code_y: found)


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

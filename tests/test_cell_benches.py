import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parent.parent / "benches")]

import cell_loops  # noqa: E402
import types  # noqa: E402

from cell_session import DRIFT_MV, STATE, SettledCell, stairs  # noqa: E402

FREQUENCY = np.logspace(1, 6, 51)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    # |T| = 1 solved on a fine grid, then the phase there
    grid = np.logspace(1, 6, 200001)
    magnitude = np.abs(two_pole(gain, first, second, grid))
    crossing = grid[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


# PHASE MARGIN
def test_two_pole_margin_and_crossover():
    margin, crossover = cell_loops.phase_margin(FREQUENCY, two_pole(1000, 100, 20e3))
    expected, where = exact_margin(1000, 100, 20e3)
    assert margin == pytest.approx(expected, abs=1.0)
    assert crossover == pytest.approx(where, rel=0.05)


def test_a_second_pole_halves_the_margin_near_crossover():
    # second pole at the crossover of the first: about 45 deg less than the single pole
    alone, _ = cell_loops.phase_margin(FREQUENCY, two_pole(100, 100, 1e9))
    paired, _ = cell_loops.phase_margin(FREQUENCY, two_pole(100, 100, 10e3))
    assert alone == pytest.approx(90.6, abs=1.0)
    assert 45 < paired < 55


def test_last_falling_crossing_counts_in_both_orders():
    # the gain falls through 1 at 1 kHz and again at 100 kHz; the last fall sets the margin
    magnitude = np.where(FREQUENCY < 1e3, 2.0, np.where(FREQUENCY < 1e4, 0.5, np.where(FREQUENCY < 1e5, 2.0, 0.5)))
    for first, last in ((30, 150), (150, 30)):
        lag = np.where(FREQUENCY < 5e3, first, last)
        margin, crossover = cell_loops.phase_margin(FREQUENCY, magnitude * np.exp(-1j * np.radians(lag)))
        assert margin == pytest.approx(180 - last, abs=0.1)
        assert 1e5 * 0.7 < crossover < 1e5 * 1.3


def test_phase_beyond_minus_180_gives_a_negative_margin():
    loop = 10 * np.exp(-1j * np.radians(200)) / (1 + 1j * FREQUENCY / 100)
    margin, _ = cell_loops.phase_margin(FREQUENCY, loop)
    assert margin < 0


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="never falls"):
        cell_loops.phase_margin(FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j))


def test_garbled_inputs_fail():
    with pytest.raises(ValueError, match="same length"):
        cell_loops.phase_margin(FREQUENCY, two_pole(1000, 100, 20e3)[:-1])
    with pytest.raises(ValueError, match="not finite"):
        loop = two_pole(1000, 100, 20e3)
        loop[3] = np.nan
        cell_loops.phase_margin(FREQUENCY, loop)
    with pytest.raises(ValueError, match="do not rise"):
        cell_loops.phase_margin(FREQUENCY[::-1], two_pole(1000, 100, 20e3))


# DC SWEEPS
@pytest.mark.parametrize("values", [[0.0], [1.0, 1.0], [0.0, 0.25, 0.75]])
def test_a_sweep_needs_evenly_spaced_values(values):
    # refused before ngspice is asked, so no session is needed
    with pytest.raises(ValueError, match="evenly spaced"):
        SettledCell.sweep(None, "vposx", values, (), "test point")


# TRANSIENT READINGS
def test_stairs_hold_each_value_until_its_reading():
    text = stairs([0.0, 0.25, 0.5], 2e-3, 500e-6)
    numbers = [float(word) for word in text[4:-1].split()]
    times, levels = numbers[0::2], numbers[1::2]
    # each value holds up to the end of its dwell, where it is read
    assert np.interp([2.5e-3, 3e-3, 3.5e-3], times, levels) == pytest.approx([0.0, 0.25, 0.5])
    assert times == sorted(times)


def test_a_staircase_needs_one_dc_line_of_its_source():
    cell = types.SimpleNamespace(stimulus="Vposy POSY TIE dc {posy}", settle_time=2e-3)
    with pytest.raises(ValueError, match="single dc source line of vposx"):
        SettledCell.staircase(cell, "vposx", [0.0, 0.25], (), "test point")


class PlotOf:
    """A stand-in for a session's transient plot: time and the state vectors."""

    def __init__(self, time, vectors):
        self.vectors = dict(vectors, time=time)

    def vector(self, name):
        return self.vectors[name]


def settling_plot(time, tail_mv):
    """Both outputs 20 mV above VREF = 1.65 V with an exponential tail of tail_mv at 1 ms
    and a time constant of 100 us; string spans of 90 mV."""
    out = 1.67 + 1e-3 * tail_mv * np.exp(-(time - 1e-3) / 100e-6)
    fixed = {"v(vref)": 1.65, "v(xcell.xopen.strhix)": 1.695, "v(xcell.xopen.strlox)": 1.605,
             "v(xcell.xopen.strhiy)": 1.695, "v(xcell.xopen.strloy)": 1.605}
    vectors = {"v(voutx)": out, "v(vouty)": out}
    vectors.update({name: np.full_like(time, value) for name, value in fixed.items()})
    return PlotOf(time, vectors)


def test_a_settled_transient_is_read():
    time = np.linspace(0, 2e-3, 2001)
    cell = types.SimpleNamespace(session=settling_plot(time, 1.0), state=STATE)
    reading, problem = SettledCell.transient_state(cell, "test point", [2e-3])
    assert problem == ""
    assert reading[0][0] == pytest.approx(1.67, abs=1e-6)


def test_a_drifting_transient_is_refused():
    # 1 mV of tail at 1 ms is still 0.045 mV at 2 ms, and moves more than DRIFT_MV in 100 us
    time = np.linspace(0, 2e-3, 2001)
    cell = types.SimpleNamespace(session=settling_plot(time, 1000.0 * DRIFT_MV * 50), state=STATE)
    reading, problem = SettledCell.transient_state(cell, "test point", [2e-3])
    assert "VOUTX moved" in problem and "VOUTY moved" in problem


def test_a_transient_that_ends_early_is_refused():
    time = np.linspace(0, 1.5e-3, 1501)
    cell = types.SimpleNamespace(session=settling_plot(time, 0.0), state=STATE)
    with pytest.raises(Exception, match="ended at"):
        SettledCell.transient_state(cell, "test point", [2e-3])

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "records")]

import sweeps  # noqa: E402
from signoff_runs import RecordError  # noqa: E402

VREF = 1.2


# LIGHT
def test_spot_between_two_rows():
    currents = sweeps.spot_currents(2.25)
    assert currents[2] == pytest.approx(0.95e-9)
    assert currents[3] == pytest.approx(0.45e-9)
    assert currents[0] == pytest.approx(0.2e-9)
    assert sum(currents) == pytest.approx(2.6e-9)


def test_gaussian_spot_keeps_its_light_inside_the_array():
    currents = np.array(sweeps.gaussian_currents(3.5, 0.5, background=0))
    assert currents.sum() == pytest.approx(1e-9, rel=1e-3)
    assert currents[3] == pytest.approx(currents[4])
    assert currents[3] == pytest.approx(0.5e-9 * (1 - 0.0455), rel=1e-3)


def test_gaussian_spot_loses_light_beyond_the_end_row():
    currents = np.array(sweeps.gaussian_currents(0.0, 1.0, background=0))
    # half the spot lies beyond the lower edge of row 0, less the part that row 0 collects
    assert currents.sum() == pytest.approx(1e-9 * (0.5 + 0.19146), rel=1e-3)


def test_gaussian_spot_needs_a_width():
    with pytest.raises(ValueError):
        sweeps.gaussian_currents(3.0, 0.0)


def test_ideal_moment_of_one_row():
    currents = [0.0] * 8
    currents[6] = 1e-9
    assert sweeps.ideal_moment(currents, VREF) == pytest.approx(VREF + (-45 + 90 * 6 / 7) * 1e-3)
    currents[6], currents[1] = 0.0, 1e-9
    assert sweeps.ideal_moment(currents, VREF) == pytest.approx(VREF + (-45 + 90 / 7) * 1e-3)


def test_ideal_moment_of_an_end_spot():
    expected = (1.2e-9 * -45e-3 + 200e-12 * 45e-3) / 2.6e-9
    assert sweeps.ideal_moment(sweeps.spot_currents(0.0), VREF) == pytest.approx(VREF + expected)
    assert sweeps.ideal_moment(sweeps.spot_currents(7.0), VREF) == pytest.approx(VREF - expected)


def test_ideal_moment_refuses_garbled_currents():
    with pytest.raises(ValueError):
        sweeps.ideal_moment([1e-9] * 7, VREF)
    with pytest.raises(ValueError):
        sweeps.ideal_moment([0.0] * 8, VREF)
    with pytest.raises(ValueError):
        sweeps.ideal_moment([1e-9] * 7 + [-1e-9], VREF)
    with pytest.raises(ValueError):
        sweeps.ideal_moment([1e-9] * 7 + [float("nan")], VREF)


def test_sweep_points_cover_the_ranges():
    points = sweeps.sweep_points()
    positions = [point[3] for point in points if point[0] == "position"]
    assert positions[0] == 0 and positions[-1] == 7 and positions[1] == pytest.approx(1 / 64)
    widths = sorted({point[2] for point in points if point[0] == "width"})
    assert widths[0] == pytest.approx(0.3) and widths[-1] == pytest.approx(2.0)
    backgrounds = sorted({point[2] for point in points if point[0] == "background"})
    assert backgrounds[0] == 0 and backgrounds[-1] == pytest.approx(1e-9)


# WORST
@pytest.mark.parametrize("errors, worst", [([0.5, -1.5, 1.0], -1.5), ([1.0, -1.5, 0.5], -1.5), ([-0.2, 0.3], 0.3),
                                           ([0.3, -0.2], 0.3)])
def test_worst_is_the_largest_magnitude(errors, worst):
    points = [{"error_mv": error} for error in errors] + [{"failure": "flagged"}]
    assert sweeps.worst(points)["error_mv"] == worst


def test_worst_of_failed_points_is_none():
    assert sweeps.worst([{"failure": "flagged"}]) is None


# PARAMETERS
def test_model_declares_its_parameters():
    names = sweeps.model_parameter_names()
    assert "n_pair" in names and "m_error" in names and "span_ratio" in names


def test_bench_parameters_are_read_from_its_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("fit_rms_mean = 8e-05\nn_pair = 1.5427\nm_error = 0.006\nerror_mv = 0.126\n")
    assert sweeps.bench_parameters(log, ["n_pair", "m_error", "a0"]) == {"n_pair": 1.5427, "m_error": 0.006}


def test_bench_parameters_refuse_garbled_or_missing_logs(tmp_path):
    log = tmp_path / "command.log"
    with pytest.raises(RecordError):
        sweeps.bench_parameters(log, ["n_pair"])
    log.write_text("n_pair = one and a half\n")
    with pytest.raises(RecordError):
        sweeps.bench_parameters(log, ["n_pair"])
    log.write_text("error_mv = 0.126\n")
    with pytest.raises(RecordError):
        sweeps.bench_parameters(log, ["n_pair"])

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "records"))

from plots import columns, crossing_figures, position_errors, sample_values, trim_outputs  # noqa: E402
from signoff_runs import RecordError  # noqa: E402


# ERROR BENCH
def error_log(path, count=29, garble=None):
    lines = ["code = 16"] + [f"position {k / 4:.2f} error {0.1 * k - 1:+.3f} mV" for k in range(count)]
    if garble is not None:
        lines[garble] = "position 1.00 error about one mV"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_positions_and_errors(tmp_path):
    points = position_errors(error_log(tmp_path / "command.log"))
    assert len(points) == 29
    assert points[0] == (0.0, -1.0)
    assert points[28] == (7.0, pytest.approx(1.8))


@pytest.mark.parametrize("count, garble", [(28, None), (29, 5)])
def test_short_or_garbled_error_log_fails(tmp_path, count, garble):
    with pytest.raises(RecordError):
        position_errors(error_log(tmp_path / "command.log", count, garble))


# TRIM BENCH
def trim_log(path, codes=32, garble=None):
    lines = ["retry: code 7 flagged (singular matrix) at gminfactor=2, op repeated at gminfactor=3"]
    lines += [f"code {k} vout {1.2 + 0.023 - 0.0015 * k:.7f} V" for k in range(codes)]
    lines += ["range_up_mv = 24", "step_mv = 1.5"]
    if garble is not None:
        lines[1 + garble] = f"code {garble} vout about 1.2 V"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trim_table(tmp_path):
    vout = trim_outputs(trim_log(tmp_path / "command.log"))
    assert len(vout) == 32
    assert vout[0] == pytest.approx(1.223)
    assert vout[0] > vout[31]
    assert (vout[0] - vout[1]) * 1e3 == pytest.approx(1.5)


@pytest.mark.parametrize("codes, garble", [(31, None), (32, 5)])
def test_short_or_garbled_trim_table_fails(tmp_path, codes, garble):
    with pytest.raises(RecordError):
        trim_outputs(trim_log(tmp_path / "command.log", codes, garble))


def test_missing_trim_table_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("step_mv = 1.5\n")
    with pytest.raises(RecordError):
        trim_outputs(path)


def test_trim_code_printed_twice_fails(tmp_path):
    path = trim_log(tmp_path / "command.log")
    path.write_text(path.read_text() + "code 3 vout 1.2000000 V\n")
    with pytest.raises(RecordError):
        trim_outputs(path)


# WAVEFORMS
def test_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("".join(f" {k}e-6 {1.2 + k * 1e-3} {k}e-6 1.2\n" for k in range(20)))
    time, vout, _, vref = columns(path, 4)
    assert time[3] == pytest.approx(3e-6)
    assert vout[3] - vref[3] == pytest.approx(3e-3)


@pytest.mark.parametrize("text", ["1 2 3\n" * 20, "1 2 x 4\n" * 20, "1 2 3 4\n" * 3])
def test_bad_wrdata_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        columns(path, 4)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(RecordError):
        columns(tmp_path / "none.txt", 4)


# RECORD RUNS
def test_crossing_figures(tmp_path):
    (tmp_path / "ss_3v0_0c_trim.txt").write_text("trim ss_3v0_0c: range_up_mv=20.5, step_mv=1.92, monotonic=1\n")
    (tmp_path / "ss_3v0_0c_trim.status").write_text("0\n")
    assert crossing_figures(tmp_path, "ss_3v0_0c", "trim", ["step_mv", "range_up_mv"]) == [1.92, 20.5]
    with pytest.raises(RecordError):
        crossing_figures(tmp_path, "ss_3v0_0c", "trim", ["settle_us"])


def test_unfinished_crossing_fails(tmp_path):
    (tmp_path / "ss_3v0_0c_trim.txt").write_text("trim ss_3v0_0c: step_mv=1.92\n")
    with pytest.raises(RecordError):
        crossing_figures(tmp_path, "ss_3v0_0c", "trim", ["step_mv"])


def test_sample_values_in_sample_order(tmp_path):
    (tmp_path / "error_tt.status").write_text("0\n")
    for number, value in ((1, 2.5), (2, 0.5), (10, 1.5)):
        folder = tmp_path / "error_tt" / "spec" / "error" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"error_mv = {value}\n")
    assert sample_values(tmp_path, "error", "tt", "error_mv") == [2.5, 0.5, 1.5]


def test_sample_without_figure_fails(tmp_path):
    (tmp_path / "error_tt.status").write_text("0\n")
    folder = tmp_path / "error_tt" / "spec" / "error" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("code = 16\n")
    with pytest.raises(RecordError):
        sample_values(tmp_path, "error", "tt", "error_mv")

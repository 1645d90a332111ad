import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "check_state.py"
sys.path.insert(0, str(SCRIPT.parent))

from check_state import problems, state_problems  # noqa: E402

CLEAN = """Circuit: * run at tt, 3.3 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 29
state_vout_mv = 3.812000e+01
state_span_low_mv = 9.007365e+01
state_span_high_mv = 9.007366e+01
error_mv = 9.960000e-01
"""


def run(tmp_path, text, *arguments):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)


# CLEAN LOG
def test_clean_log_passes(tmp_path):
    assert problems(CLEAN) == []
    assert run(tmp_path, CLEAN).returncode == 0


def test_state_printed_twice_is_judged_each_time():
    twice = CLEAN + "state_vout_mv = 12.5\n"
    assert problems(twice) == []
    assert problems(twice + "state_vout_mv = 140\n")


# FLAGS
@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node xchan.xopen.xbias.rx16",
    "Warning: spfactor.c, 230, Pivot for step = 4903 not found",
    "OSDI(debug) n.xchan.xopen.xbias.xrx78.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax",
    "Note: Transient op started",
])
def test_each_flag_fails(tmp_path, line):
    text = CLEAN.replace("Note: Dynamic gmin stepping completed\n", f"Note: Dynamic gmin stepping completed\n{line}\n")
    assert len(problems(text)) == 1
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert "rejected" in result.stderr


# SANE STATE
@pytest.mark.parametrize("old, new", [
    ("state_vout_mv = 3.812000e+01", "state_vout_mv = 1.425900e+03"),
    ("state_vout_mv = 3.812000e+01", "state_vout_mv = -1.2e+02"),
    ("state_span_low_mv = 9.007365e+01", "state_span_low_mv = 1.010000e+01"),
    ("state_span_high_mv = 9.007366e+01", "state_span_high_mv = 1.800000e+02"),
])
def test_state_far_from_sane_fails(tmp_path, old, new):
    assert old in CLEAN
    assert len(problems(CLEAN.replace(old, new))) == 1
    assert run(tmp_path, CLEAN.replace(old, new)).returncode != 0


def test_limits_are_inclusive_and_tight():
    near = CLEAN.replace("3.812000e+01", "99.9").replace("9.007365e+01", "80.1").replace("9.007366e+01", "99.9")
    assert problems(near) == []
    assert problems(CLEAN.replace("3.812000e+01", "200"))
    assert problems(CLEAN.replace("9.007365e+01", "45"))


# MISSING OR GARBLED
@pytest.mark.parametrize("old, new", [
    ("state_span_high_mv = 9.007366e+01\n", ""),
    ("state_vout_mv = 3.812000e+01", "state_vout_mv = nan"),
    ("state_vout_mv = 3.812000e+01", "state_vout_mv = 3.8.1"),
    ("state_vout_mv = 3.812000e+01", "state_vout_mv ="),
    ("state_span_low_mv = 9.007365e+01", "state_span_lo_mv = 9.007365e+01"),
])
def test_missing_or_garbled_state_fails(tmp_path, old, new):
    assert old in CLEAN
    assert problems(CLEAN.replace(old, new))
    assert run(tmp_path, CLEAN.replace(old, new)).returncode != 0


def test_empty_log_fails(tmp_path):
    assert len(problems("")) == 3
    assert run(tmp_path, "").returncode != 0


def test_missing_log_fails(tmp_path):
    result = run(tmp_path, None)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_missing_folder_variable_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], env={}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# SUPPLIES OFF
OFF = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vref_ua = 3.110000e+02
vref_pin_v = 8.900000e-01
"""


def test_flags_only_needs_no_state(tmp_path):
    assert problems(OFF)
    assert problems(OFF, state=False) == []
    assert run(tmp_path, OFF, "--flags-only").returncode == 0
    assert run(tmp_path, OFF).returncode != 0


def test_flags_only_still_fails_on_a_flag(tmp_path):
    flagged = OFF + "Warning: singular matrix:  check node xchan.xopen.xbias.g\n"
    assert len(problems(flagged, state=False)) == 1
    assert run(tmp_path, flagged, "--flags-only").returncode != 0


def test_unknown_argument_fails(tmp_path):
    result = run(tmp_path, CLEAN, "--state")
    assert result.returncode != 0
    assert "usage" in result.stderr


# STATE OF ONE OPERATING POINT
def test_state_of_one_point():
    assert state_problems([12.0], [90.1]) == []
    assert len(state_problems([-700.0], [90.1])) == 1
    assert len(state_problems([12.0], [10.0])) == 1
    assert len(state_problems([float("nan")], [float("nan")])) == 2

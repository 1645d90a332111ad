import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "core.sp"

# Stand-ins for the kit resistor and the core. The core's tails end in 1 MOhm, so
# v(TAILn) in mV is the tail current in nA, and the current into VC crosses zero
# at the ideal moment plus OFFSET.
STAND_IN = """
.param vdd=3.3
.subckt rppd a b bulk w=0.5u l=63.02u
R1 a b 32.14k
.ends rppd
.subckt shrike_core VDD VSS VREF VC VOUT STRHI STRLO
+ TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 TAIL6 TAIL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4
Rlo STRLO VREF 224.98k
Rhi VREF STRHI 224.98k
Rt0 TAIL0 VSS 1meg
Rt1 TAIL1 VSS 1meg
Rt2 TAIL2 VSS 1meg
Rt3 TAIL3 VSS 1meg
Rt4 TAIL4 VSS 1meg
Rt5 TAIL5 VSS 1meg
Rt6 TAIL6 VSS 1meg
Rt7 TAIL7 VSS 1meg
Bvc VC VSS I = 1u*(v(VOUT) - v(VREF) - (
+ v(TAIL0)*(-45m) + v(TAIL1)*(-45m + 90m/7) + v(TAIL2)*(-45m + 180m/7) + v(TAIL3)*(-45m + 270m/7)
+ + v(TAIL4)*(-45m + 360m/7) + v(TAIL5)*(-45m + 450m/7) + v(TAIL6)*(-45m + 540m/7) + v(TAIL7)*(45m))
+ / (v(TAIL0) + v(TAIL1) + v(TAIL2) + v(TAIL3) + v(TAIL4) + v(TAIL5) + v(TAIL6) + v(TAIL7))
+ - (OFFSET))
.ends shrike_core
"""


def run_deck(tmp_path, offset):
    title, body = DECK.read_text().split("\n", 1)
    deck = tmp_path / "core.sp"
    deck.write_text(title + "\n" + STAND_IN.replace("OFFSET", offset) + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    figures = re.findall(r"^error_mv\s*=\s*(\S+)", result.stdout, re.M)
    return [float(value) for value in figures]


# v(TAIL0) - 1 mV is 5 mV only with the spot on input 0, and likewise for input 7
AT_0 = "(v(TAIL0) - 1m)/5m"
AT_7 = "(v(TAIL7) - 1m)/5m"


def test_constant_offset(tmp_path):
    assert run_deck(tmp_path, "1.5m") == [pytest.approx(1.5, abs=0.01)]


def test_negative_offset_reads_as_its_size(tmp_path):
    assert run_deck(tmp_path, "-2m") == [pytest.approx(2.0, abs=0.01)]


@pytest.mark.parametrize("offset", [f"1m*{AT_0} - 3m*{AT_7}", f"-3m*{AT_0} + 1m*{AT_7}"])
def test_worst_position_in_either_order(tmp_path, offset):
    assert run_deck(tmp_path, offset) == [pytest.approx(3.0, abs=0.01)]


def test_no_crossing_prints_no_figure(tmp_path):
    assert run_deck(tmp_path, "100m") == []


def test_crossing_far_from_the_moment_prints_no_figure(tmp_path):
    assert run_deck(tmp_path, "30m") == []

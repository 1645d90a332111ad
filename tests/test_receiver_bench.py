"""The receiver bench's measurements, run on stand-ins for the receiver with known answers."""

import os
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "receiver.sp"
PULSE = "PULSE(0 {vddd} 20n 5n 5n 95n 200n)"
VDDD = 1.2

# STAND-INS
# Y follows A, so the 20-80 % edge is that of the 5 ns ramp, 3.0 ns, and 1 GOhm draws 1.2 nA.
FOLLOWER = """.subckt shrike_receiver VDDD VSS A Y
Bout Y VSS V = v(A, VSS)
Rleak VDDD VSS 1G
.ends shrike_receiver
"""
INVERTER = FOLLOWER.replace("v(A, VSS)", "v(VDDD, A)")
STUCK = FOLLOWER.replace("v(A, VSS)", "0")
OFFSET = FOLLOWER.replace("v(A, VSS)", "v(VDDD, VSS)*0.5*(1 + tanh((v(A, VSS) - 0.9)/0.005))")


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def run_bench(tmp_path, receiver, pulse=PULSE):
    models = kit() / "libs.tech" / "ngspice"
    cells = kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for needed in (models / "osdi" / "psp103.osdi", models / "models" / "cornerMOSlv.lib", cells):
        assert needed.is_file(), f"missing {needed}"
    (tmp_path / ".spiceinit").write_text(f"osdi {models}/osdi/psp103.osdi\nset num_threads=1\n")

    title, body = DECK.read_text().split("\n", 1)
    assert PULSE in body
    header = (f".lib {models}/models/cornerMOSlv.lib mos_tt\n.include {cells}\n"
              f".option seed=1\n.temp 27\n.param vddd={VDDD}\n")
    deck = tmp_path / "receiver.sp"
    deck.write_text(title + "\n" + header + receiver + body.replace(PULSE, pulse))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr

    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures, run.stdout + run.stderr


def one(figures, name):
    assert len(figures[name]) == 1, f"{name} printed {len(figures[name])} times"
    return figures[name][0]


# KNOWN ANSWERS
def test_follower_gives_the_ramp(tmp_path):
    figures, _ = run_bench(tmp_path, FOLLOWER)
    assert one(figures, "rise_ns") == pytest.approx(3.0, abs=0.05)
    assert one(figures, "fall_ns") == pytest.approx(3.0, abs=0.05)
    assert one(figures, "slew_ns") == pytest.approx(3.0, abs=0.05)
    assert one(figures, "delay_ns") == pytest.approx(0.0, abs=0.05)
    assert one(figures, "vth_high_v") == pytest.approx(VDDD / 2, abs=0.005)
    assert one(figures, "vth_low_v") == pytest.approx(VDDD / 2, abs=0.005)
    assert one(figures, "hysteresis_mv") == pytest.approx(0.0, abs=5)
    assert one(figures, "idle_low_pa") == pytest.approx(1200, rel=0.01)
    assert one(figures, "idle_high_pa") == pytest.approx(1200, rel=0.01)

    # Tester edges and clean ramps give one edge, the noisy ramps many with no hysteresis.
    edges = figures["edges"]
    assert len(edges) == 32
    assert edges[:24] == [1.0] * 24
    assert all(count > 1 for count in edges[24:30])
    assert edges[30:] == [1.0, 1.0]


def test_thresholds_read_the_input(tmp_path):
    figures, _ = run_bench(tmp_path, OFFSET)
    assert one(figures, "vth_high_v") == pytest.approx(0.9, abs=0.01)
    assert one(figures, "vth_low_v") == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("pulse, rise, fall", [
    ("PULSE(0 {vddd} 20n 5n 10n 95n 200n)", 3.0, 6.0),
    ("PULSE(0 {vddd} 20n 10n 5n 95n 200n)", 6.0, 3.0),
])
def test_slew_is_the_worse_edge(tmp_path, pulse, rise, fall):
    figures, _ = run_bench(tmp_path, FOLLOWER, pulse)
    assert one(figures, "rise_ns") == pytest.approx(rise, abs=0.05)
    assert one(figures, "fall_ns") == pytest.approx(fall, abs=0.05)
    assert one(figures, "slew_ns") == pytest.approx(6.0, abs=0.05)


# WRONG RECEIVERS
def test_inverted_output_counts_no_edge(tmp_path):
    figures, _ = run_bench(tmp_path, INVERTER)
    assert 0.0 in figures["edges"]


def test_stuck_output_fails(tmp_path):
    figures, log = run_bench(tmp_path, STUCK)
    assert "slew_ns" not in figures
    assert "hysteresis_mv" not in figures
    assert re.search(r"^Error", log, re.M)
    assert 0.0 in figures["edges"]

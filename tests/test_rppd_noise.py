"""The output noise estimate holds only if the kit's rppd makes thermal noise in .noise."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "rppd_noise.sp"


def test_rppd_makes_thermal_noise(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (kit / "osdi" / "r3_cmc.osdi").is_file(), f"no r3_cmc.osdi under {kit}"
    (tmp_path / ".spiceinit").write_text(f"osdi {kit}/osdi/r3_cmc.osdi\nset num_threads=1\n")
    deck = tmp_path / "rppd_noise.sp"
    deck.write_text(DECK.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", run.stdout, re.M))
    rppd, ideal = float(found["rppd_nv"]), float(found["ideal_nv"])

    # 4kTR over 1 Hz to 1 kHz through a pole far above, 32.14 kOhm at 300.15 K
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 32.14e3 * 999) * 1e9
    assert ideal == pytest.approx(expected, rel=0.02)
    assert rppd == pytest.approx(ideal, rel=0.05)

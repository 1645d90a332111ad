import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = [fault for fault in tomllib.loads((ROOT / "signoff" / "shrike.toml").read_text()).get("fault", [])
          if "patch" in fault]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_patch_says_what_it_is_and_applies(fault, tmp_path):
    text = (ROOT / fault["patch"]).read_text()
    assert text.startswith("Deliberate test bug")
    for name in re.findall(r"^--- a/(\S+)", text, re.M):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(ROOT / fault["patch"])], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from spice_session import FlaggedPoint, SpiceError, SpiceSession, find_spiceinit, flag_names, op_flags  # noqa: E402

DIVIDER = """resistor divider
V1 IN 0 3
R1 IN OUT 2k
R2 OUT 0 1k
.end
"""


@pytest.fixture(scope="module")
def session():
    with SpiceSession() as spice:
        yield spice


def test_divider(session):
    session.load(DIVIDER)
    session.op()
    assert session.value("v(out)") == pytest.approx(1.0, rel=1e-9)
    assert session.value("i(v1)") == pytest.approx(-1e-3, rel=1e-9)


def test_alter_and_tran(session):
    session.load(DIVIDER)
    session.alter("R2", "2k")
    session.op()
    assert session.value("v(out)") == pytest.approx(1.5, rel=1e-9)
    session.tran("1u", "10u")
    assert session.vector("v(out)") == pytest.approx([1.5] * len(session.vector("time")))


def test_alterparam(session):
    session.load("""divider with a parameter
.param rtop=2k
V1 IN 0 3
R1 IN OUT {rtop}
R2 OUT 0 1k
.end
""")
    session.alterparam("rtop", "1k")
    session.op()
    assert session.value("v(out)") == pytest.approx(1.5, rel=1e-9)


def test_printed_figures(session):
    session.load(DIVIDER)
    session.op()
    session.command("let ratio = v(out) / v(in)")
    session.command("print ratio")
    assert session.figures()["ratio"] == pytest.approx(1 / 3, rel=1e-6)


def test_bad_deck_raises(session):
    with pytest.raises(SpiceError, match="unknown subckt"):
        session.load("""deck with an error
V1 IN 0 3
R1 IN OUT 1k
X1 OUT 0 no_such_cell
.end
""")


def test_failed_op_raises(session):
    session.load("""operating point that cannot converge
V1 A 0 1
D1 A 0 steep
.model steep d is=1e-30 n=0.01
.options itl1=5 itl2=5 gminsteps=1 srcsteps=1
.end
""")
    with pytest.raises(SpiceError):
        session.op()


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node xchan.xopen.xbias.rx16",
    "Warning: spfactor.c, 230, Pivot for step = 4903 not found",
    "OSDI(debug) n.xchan.xopen.xcore.xrs9.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax",
])
def test_operating_point_flags(line):
    clean = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
             "No. of Data Rows : 1"]
    assert op_flags(clean) == []
    assert op_flags(clean[:1] + [line] + clean[1:]) == [line]


def test_flags_are_named():
    lines = ["Warning: singular matrix:  check node xchan.xopen.xbias.rx16",
             "OSDI(debug) n.xchan.xopen.xcore.xrs9.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax"]
    assert flag_names(lines) == ["singular matrix", "voltage beyond vmax"]
    assert flag_names(["No. of Data Rows : 1"]) == []
    flagged = FlaggedPoint(lines)
    assert isinstance(flagged, SpiceError) and flagged.lines == lines


def test_clean_operating_point_passes(session):
    session.load(DIVIDER)
    assert not op_flags(session.op())


def test_missing_vector_raises(session):
    session.load(DIVIDER)
    session.op()
    with pytest.raises(SpiceError):
        session.vector("v(nowhere)")
    with pytest.raises(SpiceError):
        session.command("print v(nowhere)")


def test_spiceinit_search(tmp_path, monkeypatch):
    here, user, home = (tmp_path / name for name in ("here", "user", "home"))
    for folder in (here, user, home):
        folder.mkdir()
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(user))
    monkeypatch.setenv("HOME", str(home))
    assert find_spiceinit(here) == here / ".spiceinit"
    (here / ".spiceinit").unlink()
    assert find_spiceinit(here) == user / ".spiceinit"
    (user / ".spiceinit").unlink()
    assert find_spiceinit(here) == home / ".spiceinit"

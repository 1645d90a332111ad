import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from channel_session import NODESETS, Channel, gmin_factor  # noqa: E402
from spice_session import FlaggedPoint, SpiceError  # noqa: E402

VMAX = "OSDI(debug) n.xchan.xopen.xcore.xrs13.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax"
SINGULAR = "Warning: singular matrix:  check node xchan.xopen.xbias.rx16"
SANE = {"v(vout)": 1.21, "v(vref)": 1.2, "v(xchan.xopen.strhi)": 1.245, "v(xchan.xopen.strlo)": 1.155}


class FakeSession:
    """Takes commands and answers each op from a list: a flag line, or None for a clean op."""

    def __init__(self, answers, values=SANE):
        self.answers = list(answers)
        self.values = values
        self.commands = []

    def command(self, line):
        self.commands.append(line)
        return []

    def op(self):
        self.commands.append("op")
        answer = self.answers.pop(0)
        if answer:
            raise FlaggedPoint([answer])
        return ["No. of Data Rows : 1"]

    def value(self, name):
        return self.values[name]


def channel(answers, values=SANE):
    found = Channel.__new__(Channel)
    found.session = FakeSession(answers, values)
    found.gmin_factor = "2"
    return found


def test_clean_point_is_taken_once(capsys):
    chan = channel([None])
    assert chan.op("v(vout)", point="position 1.25") == [1.21]
    assert chan.session.commands == ["op"]
    assert capsys.readouterr().out == ""


def test_flagged_point_is_repeated_and_the_factor_restored(capsys):
    chan = channel([VMAX, SINGULAR, None])
    assert chan.op("v(vout)", point="position 1.25") == [1.21]
    assert chan.session.commands == ["op", "option gminfactor=3", "op", "option gminfactor=1.5", "op",
                                     "option gminfactor=2"]
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "retry: position 1.25 flagged (voltage beyond vmax) at gminfactor=2, op repeated at gminfactor=3",
        "retry: position 1.25 flagged (singular matrix) at gminfactor=3, op repeated at gminfactor=1.5"]


def test_point_flagged_on_every_path_fails():
    chan = channel([VMAX] * 4)
    with pytest.raises(SpiceError, match="code 7: ngspice flagged the operating point on every gmin path"):
        chan.op("v(vout)", point="code 7")
    assert chan.session.commands.count("op") == 4
    assert chan.session.commands[-1] == "option gminfactor=2"


def test_repeated_point_still_meets_the_sane_state():
    chan = channel([VMAX, None], dict(SANE, **{"v(vout)": 3.2}))
    with pytest.raises(SpiceError, match="false operating point"):
        chan.op("v(vout)", point="position 0.00")
    assert chan.session.commands[-1] == "option gminfactor=2"


def test_false_state_of_a_clean_point_is_not_repeated():
    chan = channel([None], dict(SANE, **{"v(xchan.xopen.strlo)": 1.245}))
    with pytest.raises(SpiceError, match="string span"):
        chan.op("v(vout)")
    assert chan.session.commands == ["op"]


def test_gmin_factor_of_a_deck():
    assert gmin_factor(NODESETS.read_text()) == "2"
    assert gmin_factor(".options reltol=1e-4 gminfactor = 3\n") == "3"
    assert gmin_factor("V1 A 0 1\n") == "10"


# SWEEPS
POSITIONS = np.arange(5) / 4


class SweepSession(FakeSession):
    """Answers a dc sweep with the given lines and vectors, and records loads."""

    def __init__(self, lines=(), vectors=None, answers=()):
        super().__init__(answers)
        self.lines = list(lines)
        self.swept = dict(vectors or sweep_vectors())

    def command(self, line):
        self.commands.append(line)
        return self.lines if line.startswith("dc ") else []

    def vector(self, name):
        return np.asarray(self.swept[name])

    def reset(self):
        self.commands.append("reset")


def sweep_vectors(count=len(POSITIONS), **changed):
    found = {"v-sweep": POSITIONS[:count]}
    found.update({name: np.full(count, value) for name, value in SANE.items()})
    found.update(changed)
    return found


def swept_channel(session):
    found = Channel.__new__(Channel)
    found.session = session
    found.gmin_factor = "2"
    found.temp = 27
    return found


def test_clean_sweep_gives_its_vectors():
    chan = swept_channel(SweepSession())
    found = chan.sweep("vpos", POSITIONS, ["v(vout)"], "position")
    assert list(found["v(vout)"]) == [1.21] * len(POSITIONS)
    assert chan.session.commands[-1] == "dc vpos 0 1 0.25"


def test_flagged_sweep_is_refused():
    chan = swept_channel(SweepSession(lines=[SINGULAR]))
    with pytest.raises(SpiceError, match="flagged the sweep of vpos"):
        chan.sweep("vpos", POSITIONS, ["v(vout)"], "position")


def test_short_sweep_is_refused():
    chan = swept_channel(SweepSession(vectors=sweep_vectors(count=3)))
    with pytest.raises(SpiceError, match="3 points, not 5"):
        chan.sweep("vpos", POSITIONS, ["v(vout)"], "position")


def test_false_point_in_a_sweep_is_refused():
    vout = np.array([1.21, 1.21, 2.6, 1.21, 1.21])
    chan = swept_channel(SweepSession(vectors=sweep_vectors(**{"v(vout)": vout})))
    with pytest.raises(SpiceError, match="vpos = 0.5: false operating point"):
        chan.sweep("vpos", POSITIONS, ["v(vout)"], "position")


def test_uneven_values_are_no_sweep():
    chan = swept_channel(SweepSession())
    with pytest.raises(ValueError):
        chan.sweep("vpos", [0, 0.25, 0.75], ["v(vout)"], "position")


def test_refused_sweep_falls_back_to_one_point_a_value(capsys):
    chan = swept_channel(SweepSession(lines=[VMAX], answers=[None] * (1 + len(POSITIONS))))
    loads = []
    chan.load = lambda stimulus, nodesets=False: loads.append(nodesets)
    chan.settle = lambda stimulus, **params: loads.append("settled")
    found = chan.swept_ops("STIMULUS", "vpos", POSITIONS, ["v(vout)"], "position", light=2)
    assert loads == ["settled", True]
    assert list(found["v(vout)"]) == [1.21] * len(POSITIONS)
    assert chan.session.commands.count("op") == 1 + len(POSITIONS)
    assert "alterparam light = 2" in chan.session.commands
    assert capsys.readouterr().out.startswith("retry: the sweep of position was refused")

"""The two-axis cell in one ngspice session, for the cell's command benches.

A session keeps its mismatch sample across alterparam and reset, so the trim search and
the measurement run in the same session, as for the channel.
"""

import pathlib
import re

import numpy as np

from channel_session import HOLD, ROOT, SETTLE, Channel, gmin_factor, report
from check_state import state_problems
from spice_session import SpiceError, op_flags
import trim

# Vectors that Cell.op reads to judge the state of both axes.
STATE = ("v(voutx)", "v(vouty)", "v(vref)", "v(xcell.xopen.strhix)", "v(xcell.xopen.strlox)",
         "v(xcell.xopen.strhiy)", "v(xcell.xopen.strloy)")

ROWS = " ".join(f"ROW{n}" for n in range(8))
COLUMNS = " ".join(f"COL{n}" for n in range(8))
CELL = f"""
Xcell VDD 0 VDDD VREF VOUTX VOUTY {ROWS} {COLUMNS}
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4
+ TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4 shrike_cell
"""

# SPOT
# Position, light and the deep fraction k of the pixel network; LIGHT = 0 leaves it dark.
SPOT = ".param light=0 k=0\nVposx POSX 0 dc 3.5 PWL(0 3.5)\nVposy POSY 0 dc 3.5 PWL(0 3.5)"

# SPOT FOR DC SWEEPS
# The spot at (posx, posy), with tie = 1 adding POSX to POSY, so that a dc sweep of vposx
# moves the spot along the diagonal (posy = 0) and with tie = 0 along one axis.
SWEPT_SPOT = """.param light=0 k=0 posx=3.5 posy=0 tie=1
Vposx POSX 0 dc {posx}
Etie TIE 0 POSX 0 {tie}
Vposy POSY TIE dc {posy}"""


class Cell(Channel):
    """The cell on the pixel network, with the rig's reference, codes and loads."""

    def load(self, stimulus, name="session", supplies=True, logic="", nodesets=False, instance=CELL):
        """Load the cell with this stimulus, as Channel.load does, in place of every
        circuit and plot loaded before. instance is the line that places the cell, so that
        a loop bench can place shrike_cell_open."""
        corner = self.corner
        if nodesets:
            raise SpiceError("the cell has no nodeset file: its operating points come from SettledCell")
        self.gmin_factor = gmin_factor(stimulus)
        deck = "\n".join([
            "shrike-spot cell session",
            f".include {corner['header']}",
            f".include {corner['netlist']}",
            f".include {ROOT}/top/shrike_cell.spice",
            f".include {ROOT}/benches/cell_supplies.inc" if supplies else "",
            f".include {ROOT}/benches/cell_rig.inc",
            f".include {ROOT}/benches/pixels.inc",
            stimulus,
            instance,
            logic,
            ".end",
        ])
        pathlib.Path(f"{name}.sp").write_text(deck)
        # every earlier circuit and plot goes first; no caller reads one after a load
        self.session.clear()
        self.session.load(deck, replace={"$ROOT": ROOT})
        self.temp = corner["temp"]

    def tran(self, stop, max_step=10e-6):
        """A transient from 0 V node voltages. Where ngspice stops with a time step too
        small, which the row well diodes of the pixel network cause at some points, the
        run is repeated with backward Euler and then with another supply ramp, and says
        so."""
        tries = TRAN_TRIES
        for number, (ramp, order) in enumerate(tries):
            if number:
                print(f"time step too small with a {tries[number - 1][0]} ramp and order {tries[number - 1][1]}; "
                      f"repeated with a {ramp} ramp and order {order}", flush=True)
            self.set(tramp=ramp)
            self.session.command(f"option maxord={order}")
            try:
                return self.session.tran("1u", stop, 0, max_step, uic=True)
            except SpiceError as error:
                if "timestep too small" not in str(error).lower() or number + 1 == len(tries):
                    raise
            finally:
                self.session.command("option maxord=2")

    # Schematic devices of both axes.
    DRAWN = ("xcell.xopen", ["xin0.xmi.nsg13_hv_pmos", "xinx7.xmi.nsg13_hv_nmos",
                             "xbias.xma1.nsg13_hv_nmos", "xbufx.xm6.nsg13_hv_pmos"])

    def op(self, *names, point="operating point"):
        """An operating point of the cell, refused where either output or either string
        span lies far from the sane state, and repeated along other gmin paths where
        ngspice flags it, as Channel.op does."""
        self.clean_op(point)
        judge_state(self.session, STATE, point)
        return [float(self.session.value(name)) for name in names]


def judge_state(session, names, point):
    """The values of the seven state vectors (both outputs, VREF, both string ends), which
    are refused where either output or either string span lies far from the sane state."""
    values = [float(session.value(name)) for name in names]
    voutx, vouty, vref, highx, lowx, highy, lowy = values
    found = state_problems([(voutx - vref) * 1e3, (vouty - vref) * 1e3],
                           [(highx - lowx) * 1e3, (highy - lowy) * 1e3])
    if found:
        raise SpiceError(f"{point}: false operating point: " + "; ".join(found))
    return values


# SETTLED OPERATING POINTS
# An operating point of the cell from the nodesets alone is flagged (vmax on the string
# resistors during gmin steps, or a singular matrix) at some codes and lights. The cell is
# then powered up in a transient from 0 V (2 ms unless a bench sets another time), and the
# operating point is found by plain Newton steps from every node's voltage at the
# transient's end. The devices' own inner nodes are set too, because a resistor's inner
# node left at 0 V gave vmax warnings on the first step.
SETTLE_TIME = 2e-3
# From the settled nodesets plain Newton needs a few hundred iterations at the cell's pA
# currents, more than ngspice's limits of 100 for an operating point and 50 for each
# point of a dc sweep. Past those limits ngspice falls back to gmin stepping, which ends
# in a singular matrix at the inner nodes of the rppd resistors. With these limits Newton
# finishes: at code 16, tt, the point took 3 s where gmin and source stepping had failed
# after 37 s.
NEWTON = "option itl1=2000 itl2=500"
# Plain Newton only: no gmin or source stepping and no transient operating point after it.
# Each of those took minutes where Newton from a settled state failed, and none gave a point
# that could be taken, so a failed point is settled again with the next ramp at once.
NEWTON_ONLY = "optran 1 0 0 0 1u 0"
# Supply ramp of cell_supplies.inc and largest integration order of each settling power-up,
# tried in turn. At the release of the hold, second-order gear stopped with a time step too
# small on a row well diode at some codes and corners (code 0 at ss_cold with every ramp),
# where backward Euler passed with the same ramps in about three times the CPU time.
SETTLE_TRIES = (("10u", 2), ("10u", 1), ("1n", 1), ("300u", 1))
# the same for a transient of a bench
TRAN_TRIES = (("10u", 2), ("10u", 1), ("1n", 1))

# TRANSIENT READINGS
# At ss_cold plain Newton from a settled power-up failed at some points (trim codes 0 to 3,
# twice the light on the diagonal) with every ramp and order, and a dc sweep from such a
# point failed at its first value. A bench that allows it then reads the settled transient
# itself: the state at the end of the power-up, or at the end of each dwell of a staircase
# of the swept source, taken only where both outputs moved at most DRIFT_MV in the last
# DRIFT_WINDOW and the state is sane. The outputs settle to 5 % of a corner-to-corner jump
# within 200 us (cell_settle); with a time constant of 70 us, a drift of 0.02 mV in the
# last 100 us leaves at most 0.007 mV still to come, under a hundredth of the smallest
# figure a transient reading is judged by (the 2.5 mV trim step).
DRIFT_MV = 0.02
DRIFT_WINDOW = 100e-6
# One staircase step: 7 time constants of 70 us, so a quarter-step move of about 25 mV
# settles to within the drift limit before its reading.
DWELL = 500e-6


def node_voltages(session):
    """Every circuit node's voltage at the end of the current plot, by name, the devices'
    inner nodes too; branch currents are left out."""
    names = [name for name in session.vectors()
             if "(" not in name and not name.endswith("#branch") and name != "time"]
    if not names:
        raise SpiceError("the transient saved no node voltages")
    return {name: float(session.vector(name)[-1]) for name in names}


class SettledCell(Cell):
    """The cell whose operating points start from its own settled state. params are the
    .param values of each point, applied after every load."""

    def __init__(self, stimulus, corner, instance=CELL, state=STATE, settle_time=SETTLE_TIME):
        self.stimulus = stimulus
        self.settle_time = settle_time
        self.instance = instance
        self.state = state
        self.params = {}
        self.alters = {}
        self.first_try = 0
        Channel.__init__(self, stimulus, corner)

    def load(self, stimulus, name="session", supplies=True, logic="", nodesets=False, instance=None):
        Cell.load(self, stimulus, name=name, supplies=supplies, logic=logic, instance=instance or self.instance)

    def apply(self, **params):
        """Set params, reset, and leave out the gmin steps. Sources altered before stay
        altered."""
        self.params = params
        self.restore(**params)

    def restore(self, **params):
        """Set params and reset, then leave out the gmin steps and alter the sources again."""
        self.set(**params)
        self.session.command("option noopiter=0 maxord=2")
        self.session.command(NEWTON)
        self.session.command(NEWTON_ONLY)
        for source, value in self.alters.items():
            self.session.command(f"alter {source} dc = {value}")

    def alter(self, source, value):
        """Set a dc source's value, kept across resets and reloads."""
        self.alters[source] = value
        self.session.command(f"alter {source} dc = {value}")

    def settle(self, point, ramp, order):
        """Power up at the current params from 0 V with this supply ramp and largest
        integration order, then reload with every node's final voltage as a nodeset."""
        print(f"{point}: settled from a {self.settle_time * 1e3:g} ms power-up, ramp {ramp}, "
              f"order {order}", flush=True)
        self.load(self.stimulus)
        self.restore(**self.params, tramp=ramp)
        self.session.command(f"option maxord={order}")
        self.session.tran("1u", self.settle_time, 0, 10e-6, uic=True)
        self.transient_end = self.transient_state(point, [self.settle_time])
        found = node_voltages(self.session)
        nodesets = "\n".join(f".nodeset v({name})={value:.9g}" for name, value in found.items())
        self.load(self.stimulus + "\n" + nodesets)
        self.apply(**self.params)

    def settled_op(self, point, transient=False):
        """An operating point at the current params from a power-up settled at those
        params, tried with each ramp and order of SETTLE_TRIES in turn until ngspice finds
        a point that it does not flag and that lies near the sane state. Each point is
        settled afresh: Newton from the settled state of other params failed where it was
        tried (one trim code to the next at tt, k = 0 to k = 1 at twice the light at
        ss_cold). The next point starts from the try that passed, since a die and corner
        that needed backward Euler once needed it at most points (ss_cold).

        With transient, a bench that reads only the state vectors takes the end of a
        power-up whose Newton step failed, where that end has settled (see TRANSIENT
        READINGS), with a line that says so; self.newton_failed then tells a sweep that
        a dc sweep from this point cannot start. Where Newton passes, the line printed
        gives how far the transient's end lay from the operating point."""
        self.newton_failed = False
        tries = SETTLE_TRIES[self.first_try:]
        for number, (ramp, order) in enumerate(tries):
            try:
                self.settle(point, ramp, order)
            except SpiceError as error:
                if number + 1 == len(tries):
                    raise
                print(f"{point}: settling with a ramp of {ramp} and order {order} failed: "
                      f"{str(error).splitlines()[0]}", flush=True)
                continue
            try:
                found = self.checked_op(point)
            except SpiceError as error:
                reading, problem = self.transient_end
                if transient and not problem:
                    self.first_try = SETTLE_TRIES.index((ramp, order))
                    self.newton_failed = True
                    print(f"retry: {point}: Newton from the settled state failed "
                          f"({str(error).splitlines()[0]}); the power-up's end is read instead", flush=True)
                    return [float(vector[0]) for vector in reading]
                if number + 1 == len(tries):
                    raise
                print(f"{point}: Newton from the power-up with a ramp of {ramp} and order {order} failed: "
                      f"{str(error).splitlines()[0]}"
                      + (f"; its end was not read: {problem}" if transient else ""), flush=True)
                continue
            self.first_try = SETTLE_TRIES.index((ramp, order))
            reading, problem = self.transient_end
            print(f"{point}: the power-up's end lay {1e3 * (reading[0][0] - found[0]):+.4f} mV (x) and "
                  f"{1e3 * (reading[1][0] - found[1]):+.4f} mV (y) from the operating point"
                  + (f" ({problem})" if problem else ""), flush=True)
            return found

    def transient_state(self, point, ends):
        """The state vectors of the current transient at each moment of ends, and what
        bars them as readings (empty where nothing does): an output that moved more than
        DRIFT_MV in the DRIFT_WINDOW before a moment, or a state far from the sane one."""
        time = np.real(np.asarray(self.session.vector("time")))
        vectors = [np.real(np.asarray(self.session.vector(name))) for name in self.state]
        if time[-1] < ends[-1] * (1 - 1e-9):
            raise SpiceError(f"{point}: the transient ended at {time[-1]:g} s, before {ends[-1]:g} s")
        reading = [np.interp(ends, time, vector) for vector in vectors]
        problems = []
        for number, end in enumerate(ends):
            for axis, vector in zip("xy", vectors[:2]):
                drift = 1e3 * (reading["xy".index(axis)][number] - np.interp(end - DRIFT_WINDOW, time, vector))
                if abs(drift) > DRIFT_MV:
                    problems.append(f"at {end * 1e3:.3f} ms VOUT{axis.upper()} moved {drift:+.4f} mV "
                                    f"in the last {DRIFT_WINDOW * 1e6:g} us, more than {DRIFT_MV} mV")
            voutx, vouty, vref, highx, lowx, highy, lowy = (values[number] for values in reading)
            problems += state_problems([(voutx - vref) * 1e3, (vouty - vref) * 1e3],
                                       [(highx - lowx) * 1e3, (highy - lowy) * 1e3])
        return reading, "; ".join(problems)

    def checked_op(self, point):
        self.session.op()
        return judge_state(self.session, self.state, point)

    def sweep(self, source, values, names, point):
        """A dc sweep of a voltage source over evenly spaced values from the current
        params, each point starting from the one before. The first starts from the
        settled state, which must be settled at the first value, because from a state
        settled elsewhere the first point failed at ss_cold. Refused where ngspice flags
        the sweep, where it ends early, or where any point lies far from the sane state.
        Returns the named vectors."""
        values = np.asarray(values, dtype=float)
        if len(values) < 2 or values[1] == values[0]:
            raise ValueError("a sweep needs two or more evenly spaced values")
        step = values[1] - values[0]
        if np.abs(np.diff(values) - step).max() > 1e-9 * abs(step):
            raise ValueError("a sweep needs two or more evenly spaced values")
        lines = self.session.command(f"dc {source} {values[0]:.9g} {values[-1]:.9g} {step:.9g}")
        flagged = op_flags(lines)
        if flagged:
            raise SpiceError(f"{point}: ngspice flagged the sweep of {source}: {flagged[0].strip()}")
        swept = np.real(np.asarray(self.session.vector("v-sweep")))
        if len(swept) != len(values) or np.abs(swept - values).max() > 1e-6 * max(1, np.abs(values).max()):
            raise SpiceError(f"{point}: the sweep of {source} gave {len(swept)} points, not {len(values)}")
        state = [np.real(np.asarray(self.session.vector(name))) for name in self.state]
        for number, value in enumerate(values):
            voutx, vouty, vref, highx, lowx, highy, lowy = (vector[number] for vector in state)
            found = state_problems([(voutx - vref) * 1e3, (vouty - vref) * 1e3],
                                   [(highx - lowx) * 1e3, (highy - lowy) * 1e3])
            if found:
                raise SpiceError(f"{point}, {source} = {value:g}: false operating point: " + "; ".join(found))
        return {name: np.real(np.asarray(self.session.vector(name))) for name in names}

    def settled_sweep(self, source, values, names, point):
        """The named vectors over values of a voltage source: a settled operating point at
        the first value and a dc sweep from it, or where Newton or the sweep fails, a
        staircase of the source read at the end of each dwell, with a line that says so."""
        try:
            self.settled_op(point, transient=True)
            if not self.newton_failed:
                return self.sweep(source, values, names, point)
        except SpiceError as error:
            print(f"retry: {point}: {str(error).splitlines()[0]}", flush=True)
        print(f"retry: {point}: {source} stepped in a transient, {DWELL * 1e6:g} us a value, "
              f"after a {self.settle_time * 1e3:g} ms power-up at its first value", flush=True)
        return self.staircase(source, values, names, point)

    def staircase(self, source, values, names, point, dwell=DWELL):
        """The named vectors over values of a dc voltage source of the stimulus, from one
        transient that powers up at the first value for the settle time and then holds
        each value for dwell, read at the end of each dwell. Refused where an output
        drifts or a state lies far from the sane one at a reading (TRANSIENT READINGS).
        The ramp and order tried first are those of the last settled point."""
        values = np.asarray(values, dtype=float)
        pattern = re.compile(rf"^({re.escape(source)}\s+\S+\s+\S+)\s+dc\s+\S+\s*$", re.I | re.M)
        if len(pattern.findall(self.stimulus)) != 1:
            raise ValueError(f"the stimulus has no single dc source line of {source}")
        stimulus = pattern.sub(lambda match: match[1] + " " + stairs(values, self.settle_time, dwell), self.stimulus)
        ends = [self.settle_time + (number + 1) * dwell for number in range(len(values))]
        tries = SETTLE_TRIES[self.first_try:]
        for number, (ramp, order) in enumerate(tries):
            self.load(stimulus)
            self.restore(**self.params, tramp=ramp)
            self.session.command(f"option maxord={order}")
            try:
                self.session.tran("1u", ends[-1], 0, 10e-6, uic=True)
                break
            except SpiceError as error:
                if "timestep too small" not in str(error).lower() or number + 1 == len(tries):
                    raise
                print(f"{point}: the staircase stopped with a time step too small with a ramp of {ramp} "
                      f"and order {order}; repeated with the next", flush=True)
            finally:
                self.session.command("option maxord=2")
        reading, problem = self.transient_state(point, ends)
        if problem:
            raise SpiceError(f"{point}: staircase of {source}: {problem}")
        time = np.real(np.asarray(self.session.vector("time")))
        return {name: np.interp(ends, time, np.real(np.asarray(self.session.vector(name)))) for name in names}


def stairs(values, start, dwell, edge=1e-6):
    """PWL text that holds values[0] until start + dwell and each later value for one dwell,
    changing over edge."""
    points = [f"0 {values[0]:.9g}"]
    for number in range(1, len(values)):
        moment = start + number * dwell
        points.append(f"{moment:.9g} {values[number - 1]:.9g} {moment + edge:.9g} {values[number]:.9g}")
    return "PWL(" + " ".join(points) + ")"


def injection_readings(cell):
    """VOUTX and VOUTY at the end of each 1 ms step that lights pixel (n, n) with 1 nA,
    every other pixel dark, and VREF."""
    cell.session.command("save voutx vouty vref")
    cell.tran(SETTLE + 8 * HOLD)
    time = cell.session.vector("time")
    ends = [SETTLE + (n + 1) * HOLD - 2e-6 for n in range(8)]
    found = {}
    for name in ("voutx", "vouty", "vref"):
        found[name] = np.interp(ends, time, cell.session.vector(name))
    return list(found["voutx"]), list(found["vouty"]), float(found["vref"][-1])


def trim_search(cell):
    """The tester's trim sequence for both axes, trim.trim_cell, at the trim condition.
    Prints each axis's sequences and the procedure's message, reports the codes, and
    returns the result."""
    cell.at_trim_condition()

    def measure(code_x, code_y):
        cell.set(codex=code_x, codey=code_y)
        return injection_readings(cell)

    try:
        found = trim.trim_cell(measure)
    except ValueError as error:
        raise SystemExit(f"trim refused the cell: {error}") from None
    for axis, result in (("x", found.x), ("y", found.y)):
        for sequence in result.sequences:
            print(f"axis {axis}, sequence at code {sequence.code}, reading minus position (mV): "
                  + " ".join(f"{1e3 * value:+.3f}" for value in sequence.offsets), flush=True)
        print(f"axis {axis}: " + result.message, flush=True)
        report(f"untrimmed_offset_{axis}_mv", 1e3 * result.offset)
        report(f"code_{axis}", result.code)
        report(f"predicted_{axis}_mv", 1e3 * result.worst)
    return found


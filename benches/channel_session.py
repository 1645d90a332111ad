"""The whole channel in one ngspice session, for the command benches.

The trim search and the measurement run in the same session, because a session keeps
its mismatch sample across alterparam and reset.
"""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from check_state import state_problems  # noqa: E402
from spice_session import FlaggedPoint, SpiceError, SpiceSession, flag_names, op_flags  # noqa: E402
import trim  # noqa: E402

# TRIM CONDITION
# The code is chosen per die at 27 C and 3.3 V on the tester, then held.
TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_VDDD = 1.2
RESET_CODE = 16

# GMIN PATHS
# ngspice flags about one operating point in 600 from the nodesets on some dies, with a
# string node past vmax or a singular matrix on the way down the gmin steps, though the
# point ends in the right state. Such a point is searched again with other gmin factors,
# because no single factor was found clean on every die. ngspice's own default is 10.
NODESETS = ROOT / "benches" / "nodeset.inc"
DEFAULT_GMIN_FACTOR = "10"
RETRY_GMIN_FACTORS = ("3", "1.5", "5")

# SETTLED SWEEPS
# From every node's voltage of a converged point, the devices' inner nodes included,
# plain Newton finishes in a few iterations, and a dc sweep then takes each point from
# the one before. ngspice's limits of 100 iterations for an operating point and 50 for a
# sweep point are raised, because past them it falls back to gmin stepping from scratch.
NEWTON = ".option itl1=2000 itl2=500"

# Vectors that Channel.op reads to judge the state, so a bench's save list must hold them.
STATE = ("v(vout)", "v(vref)", "v(xchan.xopen.strhi)", "v(xchan.xopen.strlo)")

CHANNEL = """
Xchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 {trim}0 {trim}1 {trim}2 {trim}3 {trim}4 shrike_channel
"""

# PHOTODIODES
# A 1 nA spot at position POS over 200 pA, times LIGHT; LIGHT = 0 leaves every row dark.
SPOT = "\n".join(
    [".param light=0", "Vpos POS 0 0"]
    + [f"Bph{n} ROW{n} 0 I = {{light}}*(200p + 0.5n*((1-abs(v(POS)-{n})) + abs(1-abs(v(POS)-{n}))))" for n in range(8)])


# INJECTION SEQUENCE
# The tester selects input n from 1 ms + n ms for 1 ms, through 100 Ohm, while SEQUENCE
# is 1. The channel powers up dark from 0 V node voltages first, because an operating
# point with dark rows is not found reliably.
SETTLE = 1e-3
HOLD = 1e-3
INJECTION = "\n".join(
    [".param sequence=1"]
    + [f"Vj{n} J{n} 0 PWL(0 0 {SETTLE + n * HOLD} 0 {SETTLE + n * HOLD + 5e-9} {{vddd*sequence}} "
       f"{SETTLE + (n + 1) * HOLD} {{vddd*sequence}} {SETTLE + (n + 1) * HOLD + 5e-9} 0)\nRj{n} J{n} INJ{n} 100"
       for n in range(8)])


def injection_readings(channel):
    """VOUT at the end of each 1 ms step of 1 nA into one dark input, and VREF."""
    channel.session.command("save vout vref")
    channel.tran(SETTLE + 8 * HOLD)
    time = channel.session.vector("time")
    vout = channel.session.vector("vout")
    vref = channel.session.vector("vref")
    ends = [SETTLE + (n + 1) * HOLD - 2e-6 for n in range(8)]
    return [float(np.interp(end, time, vout)) for end in ends], float(np.interp(ends[-1], time, vref))


def trim_search(channel):
    """The tester's trim sequence, trim.trim_die, on this channel at the trim condition:
    each measure(code) sets the code and reads the injection sequence. A refused die
    stops the bench with the procedure's message. Prints the sequences, the predicted
    errors and the procedure's message, reports the figures, and returns the Trim."""
    channel.at_trim_condition()

    def measure(code):
        channel.set(code=code)
        return injection_readings(channel)

    try:
        found = trim.trim_die(measure)
    except ValueError as error:
        raise SystemExit(f"trim refused the die: {error}") from None
    for sequence in found.sequences:
        print(f"sequence at code {sequence.code}, reading minus position (mV): "
              + " ".join(f"{1e3 * value:+.3f}" for value in sequence.offsets), flush=True)
    print(f"predicted at code {found.code} with a slope of {1e3 * found.n_ut:.2f} mV (mV): "
          + " ".join(f"{1e3 * value:+.3f}" for value in found.predicted), flush=True)
    print("trim: " + found.message, flush=True)
    report("untrimmed_offset_mv", 1e3 * found.offset)
    report("first_code", found.sequences[-1].code if len(found.sequences) > 1 else found.code)
    report("code", found.code)
    report("predicted_mv", 1e3 * found.worst)
    return found


def position_mv(n):
    """Specified position of input n against VREF."""
    return -45.0 + 90.0 * n / 7


def condition():
    """The corner's conditions and files, as the sign-off hands them to a command."""
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "VDDD")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SystemExit("run from the sign-off: missing " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    found = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("vdd", "temp", "vddd"):
        found[name] = float(found[name])
    return found


class Channel:
    """The channel with the rig's reference, code and load, and the given stimulus."""

    def __init__(self, stimulus, corner, nodesets=False):
        self.corner = corner
        os.chdir(corner["dir"])
        self.session = SpiceSession(directory=corner["dir"])
        self.load(stimulus, nodesets=nodesets)

    def load(self, stimulus, name="session", supplies=True, trim_pins="TRIM", logic="", nodesets=False):
        """Load the channel with this stimulus; the header's seed draws the same mismatch
        sample at every load.

        Without supplies the stimulus drives VDD, VDDD and VREF itself. trim_pins names
        the nets on the channel's TRIM pins, so that another driver than the rig's code
        can take them. logic is placed after the channel, so that its devices draw their
        mismatch after the channel's. nodesets adds benches/nodeset.inc after the stimulus,
        with its gentle gmin steps."""
        corner = self.corner
        if nodesets:
            stimulus += f"\n.include {NODESETS}"
        self.gmin_factor = gmin_factor(stimulus + ("\n" + NODESETS.read_text() if nodesets else ""))
        deck = "\n".join([
            "shrike-spot channel session",
            f".include {corner['header']}",
            f".include {corner['netlist']}",
            f".include {ROOT}/top/shrike_channel.spice",
            f".include {ROOT}/benches/supplies.inc" if supplies else "",
            f".include {ROOT}/benches/rig.inc",
            stimulus,
            CHANNEL.format(trim=trim_pins),
            logic,
            ".end",
        ])
        pathlib.Path(f"{name}.sp").write_text(deck)
        self.session.load(deck, replace={"$ROOT": ROOT})
        self.temp = corner["temp"]

    # Devices whose threshold draws show that two loads share a sample. They are taken
    # from blocks that stay schematic, whose device names hold.
    DRAWN = ("xchan.xopen", ["xin0.xmi.nsg13_hv_pmos", "xin7.xm1.nsg13_hv_nmos",
                             "xbias.xma1.nsg13_hv_nmos", "xbuf.xm6.nsg13_hv_pmos"])

    def draws(self):
        """Threshold draws of the DRAWN devices, to show that two loads share a sample."""
        prefix, names = self.DRAWN
        found = []
        for name in names:
            line = self.session.command(f"print @n.{prefix}.{name}[delvto]")[-1]
            found.append(float(line.split("=")[-1]))
        return found

    def set(self, **params):
        """Change parameters; the reset that this needs also restores the temperature."""
        for name, value in params.items():
            self.session.command(f"alterparam {name} = {value}")
        self.session.reset()
        self.session.command(f"option temp = {self.temp}")

    def at_trim_condition(self):
        self.temp = TRIM_TEMP
        self.set(vdd=TRIM_VDD, vddd=TRIM_VDDD)

    def at_corner(self):
        self.temp = self.corner["temp"]
        self.set(vdd=self.corner["vdd"], vddd=self.corner["vddd"])

    def tran(self, stop, max_step=10e-6):
        """A transient from 0 V node voltages. Where ngspice stops with a time step too
        small, the run is repeated once with a quarter of the largest step, and says so."""
        try:
            return self.session.tran("1u", stop, 0, max_step, uic=True)
        except SpiceError as error:
            if "timestep too small" not in str(error).lower():
                raise
            print(f"time step too small with a largest step of {max_step:g} s; "
                  f"repeated with {max_step / 4:g} s", flush=True)
            return self.session.tran("1u", stop, 0, max_step / 4, uic=True)

    def op(self, *names, point="operating point"):
        """An operating point, refused where VOUT or the string span lies far from the
        sane state. Where ngspice flags it, it is repeated along each of the other gmin
        paths in turn, with a line that names the point, and refused only where every
        path is flagged. The deck's gmin factor is restored after a repeat."""
        self.clean_op(point)
        vout, vref, high, low = (float(self.session.value(name)) for name in STATE)
        found = state_problems([(vout - vref) * 1e3], [(high - low) * 1e3])
        if found:
            raise SpiceError("false operating point: " + "; ".join(found))
        return [float(self.session.value(name)) for name in names]

    def clean_op(self, point):
        factors = (self.gmin_factor,) + tuple(factor for factor in RETRY_GMIN_FACTORS if factor != self.gmin_factor)
        found = []
        try:
            for number, factor in enumerate(factors):
                if number:
                    self.session.command(f"option gminfactor={factor}")
                try:
                    return self.session.op()
                except FlaggedPoint as flagged:
                    what = ", ".join(flag_names(flagged.lines))
                    found.append(f"gminfactor={factor}: {what}, first: {flagged.lines[0].strip()}")
                    if number + 1 < len(factors):
                        print(f"retry: {point} flagged ({what}) at gminfactor={factor}, "
                              f"op repeated at gminfactor={factors[number + 1]}", flush=True)
        finally:
            if found:
                self.session.command(f"option gminfactor={self.gmin_factor}")
        raise SpiceError(f"{point}: ngspice flagged the operating point on every gmin path: " + "; ".join(found))

    def settle(self, stimulus, **params):
        """Reload with stimulus and the last point of the current plot as nodesets for
        every node, then set params. The plot must hold every node, so no save list may
        stand before the analysis that gave it."""
        names = [name for name in self.session.vectors()
                 if "(" not in name and not name.endswith("#branch") and name != "time"]
        if not names:
            raise SpiceError("the plot holds no node voltages to settle from")
        nodesets = "\n".join(f".nodeset v({name})={float(self.session.vector(name)[-1]):.9g}" for name in names)
        self.load(stimulus + "\n" + NEWTON + "\n" + nodesets, "settled")
        if params:
            self.set(**params)

    def sweep(self, source, values, names, point):
        """A dc sweep of a voltage source over evenly spaced values, each point from the one
        before. Refused where ngspice flags the sweep, ends it early, or any point lies far
        from the sane state. Returns the named vectors."""
        values = np.asarray(values, dtype=float)
        step = values[1] - values[0] if len(values) > 1 else 0
        if not step or np.abs(np.diff(values) - step).max() > 1e-9 * abs(step):
            raise ValueError("a sweep needs two or more evenly spaced values")
        self.session.command("save " + " ".join(dict.fromkeys(STATE + tuple(names))))
        lines = self.session.command(f"dc {source} {values[0]:.9g} {values[-1]:.9g} {step:.9g}")
        flagged = op_flags(lines)
        if flagged:
            raise SpiceError(f"{point}: ngspice flagged the sweep of {source}: {flagged[0].strip()}")
        swept = np.real(self.session.vector("v-sweep"))
        if len(swept) != len(values) or np.abs(swept - values).max() > 1e-6 * max(1, np.abs(values).max()):
            raise SpiceError(f"{point}: the sweep of {source} gave {len(swept)} points, not {len(values)}")
        vout, vref, high, low = (np.real(self.session.vector(name)) for name in STATE)
        for number, value in enumerate(values):
            found = state_problems([(vout[number] - vref[number]) * 1e3], [(high[number] - low[number]) * 1e3])
            if found:
                raise SpiceError(f"{point}, {source} = {value:g}: false operating point: " + "; ".join(found))
        return {name: np.real(self.session.vector(name)) for name in names}

    def ops(self, source, values, names, point):
        """One operating point from the nodesets a value of a dc source, as Channel.op
        takes it. Returns the named values as arrays."""
        self.session.command("save " + " ".join(dict.fromkeys(STATE + tuple(names))))
        found = []
        for value in values:
            self.session.command(f"alter {source} dc = {value:g}")
            found.append(self.op(*names, point=f"{point} {value:g}"))
        return dict(zip(names, np.array(found).T))

    def swept_ops(self, stimulus, source, values, names, point, **params):
        """The named vectors over values of a dc source at params, from a session that
        holds stimulus with its nodesets and no save list: one operating point at the
        first value, then a dc sweep from its settled state. Where the sweep is refused,
        stimulus is loaded again with its nodesets and every value takes an operating
        point of its own, with a line that says so."""
        if params:
            self.set(**params)
        self.session.command(f"alter {source} dc = {values[0]:g}")
        self.op(point=f"{point} {values[0]:g}")
        try:
            self.settle(stimulus, **params)
            return self.sweep(source, values, names, point)
        except SpiceError as error:
            print(f"retry: the sweep of {point} was refused ({str(error).splitlines()[0]}); "
                  f"one operating point a value instead", flush=True)
        self.load(stimulus, nodesets=True)
        if params:
            self.set(**params)
        return self.ops(source, values, names, point)

    def close(self):
        self.session.close()


def gmin_factor(deck):
    """The gmin factor that a deck's options set, else ngspice's default."""
    found = re.findall(r"^\s*\.options?\b.*?\bgminfactor\s*=\s*(\S+)", deck, re.M | re.I)
    return found[-1] if found else DEFAULT_GMIN_FACTOR


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)

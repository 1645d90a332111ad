import math
import re
import statistics
from collections.abc import Mapping
from dataclasses import dataclass, replace
from numbers import Real

INPUTS = 8
CODES = 32
RESET_CODE = 16
LEGS = 48  # fixed units, so M(c) = (LEGS + c) / (LEGS + 32 - c)

SPAN = 0.090  # end tap to end tap, V
SPAN_VREF = 1.2  # the span follows VREF; it is SPAN at this VREF, V
GARBLED = 0.200  # a reading this far from VREF is not a channel output, V
INJECTION_LIMIT = 0.005  # the specification's limit on the output at the end of each 1 ms injection step, V

# REFUSALS
# Both limits are in nominal neighbour steps, 90/7 mV scaled by VREF / 1.2 V (12.86 mV at
# the trim condition). Normal mismatch (pair offset sigma 0.7 mV, input mirror gain sigma
# 1.5 %; 260 Monte Carlo samples gave untrimmed offsets within about -1.6 to +0.7 mV) moves
# a reading, and so a step, by about 1 mV; the nominal die at tt reads within 1.4 mV of its
# median and steps within 0.8 mV of nominal. A die with one input 9 mV off the others must
# still be trimmed: it moves one or two steps, and one reading from the others, by 9 mV. A
# dead channel (every step 0, so 12.9 mV off), readings in reverse order (every step 25.7 mV
# off) and input 0 reading VREF (its step 45 mV off, the reading 45 mV from the others) must
# be refused.
# A step may lie 0.8 nominal steps (10.3 mV) from nominal: above the 9 mV of the die to trim,
# below the 12.9 mV of a step that does not move, and some ten sigma of normal mismatch.
STEP_TOLERANCE = 0.8
# A reading may lie one nominal step (12.9 mV) from its position plus the common offset:
# farther, it sits at or past a neighbour's position. 3.9 mV above the 9 mV of the die to
# trim, it also catches a spread built up over steps that each pass (a span off by more
# than about 29 %).
OFFSET_TOLERANCE = 1.0

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SLOPE_FACTOR = 1.35
N_UT = SLOPE_FACTOR * BOLTZMANN * (27 + 273.15) / CHARGE  # 34.9 mV at 27 C

# Both axes of the subaperture cell follow the same law: a code moves VOUTX and VOUTY the
# same way.
AXES = ("x", "y")
AXIS_NAMES = {"x": "X axis (columns, VOUTX)", "y": "Y axis (rows, VOUTY)"}

# ngspice's meas may add words such as "at= 1e-3" after the value
READING = re.compile(r"^\s*vout_(\d+)\s*=\s*(\S*)(\s+\w+=\s*\S+)*\s*$")


@dataclass(frozen=True)
class Sequence:
    """One injection sequence: the eight readings at one code."""
    code: int
    vref: float  # V
    readings: tuple  # VOUT with 1 nA in input n, V
    offsets: tuple  # each reading minus its specified position, V

    @property
    def offset(self):
        """Mean of the per-input offsets, V."""
        return sum(self.offsets) / INPUTS

    @property
    def common(self):
        """Median of the per-input offsets, V."""
        return statistics.median(self.offsets)


@dataclass(frozen=True)
class Trim:
    code: int
    sequences: tuple  # the first Sequence, then the second where one was read
    n_ut: float  # trim slope used, V
    shift: float  # output move from the last sequence's code to code, V
    predicted: tuple  # each reading's error at code: reading minus position after the shift, V
    worst: float  # largest of abs(predicted), V
    worst_input: int  # the input where it falls
    in_range: bool  # the code that centres the readings lies within the trim range
    flagged: bool  # worst is above INJECTION_LIMIT at the best code
    message: str

    @property
    def offset(self):
        """Mean offset of the first sequence, V: the untrimmed offset where it was read at
        the reset code."""
        return self.sequences[0].offset


# LAW
def ratio(code):
    """Mirror ratio M at a trim code."""
    return (LEGS + code) / (LEGS + CODES - code)


def shift(code, reference=RESET_CODE, n_ut=N_UT):
    """Output move with one input lit when the code goes from reference to code, V."""
    return -n_ut * (math.log(ratio(code)) - math.log(ratio(reference)))


def positions(vref):
    """Specified positions VREF + (-45 + 90 n / 7) mV."""
    return [vref + SPAN * (-0.5 + n / (INPUTS - 1)) for n in range(INPUTS)]


def nominal_step(vref):
    """Neighbour step 90/7 mV, scaled by VREF / 1.2 V as the span follows VREF."""
    return SPAN / (INPUTS - 1) * vref / SPAN_VREF


# CHECKS
def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {value!r}")
    return value


def _code(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
        raise ValueError(f"{what} must be an integer code 0 to {CODES - 1}, not {value!r}")
    return value


def check_readings(readings, vref):
    """Eight readings as a list of floats, in input order. A mapping is taken by input
    number, a sequence in order."""
    if isinstance(readings, Mapping):
        wanted = set(range(INPUTS))
        keys = set(readings)
        if keys != wanted or any(isinstance(key, bool) for key in readings):
            missing = sorted(wanted - keys)
            extra = [key for key in readings if key not in wanted or isinstance(key, bool)]
            raise ValueError(f"readings need inputs 0 to {INPUTS - 1}: missing {missing}, extra {extra}")
        readings = [readings[n] for n in range(INPUTS)]
    elif isinstance(readings, (str, bytes)) or not hasattr(readings, "__len__"):
        raise ValueError(f"readings must be a sequence of {INPUTS} numbers, not {readings!r}")
    if len(readings) != INPUTS:
        raise ValueError(f"{len(readings)} readings given, {INPUTS} needed")
    values = [_number(value, f"reading {n}") for n, value in enumerate(readings)]
    for n, value in enumerate(values):
        if abs(value - vref) > GARBLED:
            raise ValueError(f"reading {n} = {value:.6g} V is {1e3 * (value - vref):+.1f} mV "
                             f"from VREF, more than {1e3 * GARBLED:.0f} mV: garbled")
    return values


def check_sequence(readings, vref, code=RESET_CODE):
    """A Sequence from eight readings at code, refused (ValueError) where the readings are
    not those of a working channel: garbled or missing, a neighbour step more than
    STEP_TOLERANCE nominal steps from nominal, or a reading more than OFFSET_TOLERANCE
    nominal steps from its position plus the common (median) offset."""
    vref = _number(vref, f"VREF at code {code}")
    code = _code(code, "the readings' code")
    try:
        values = check_readings(readings, vref)
    except ValueError as error:
        raise ValueError(f"sequence at code {code}: {error}") from None
    step = nominal_step(vref)
    problems = []

    steps = [(n, values[n + 1] - values[n]) for n in range(INPUTS - 1)]
    off = [(n, value) for n, value in steps if abs(value - step) > STEP_TOLERANCE * step]
    if off:
        listed = ", ".join(f"input {n} to {n + 1} {1e3 * value:+.2f} mV" for n, value in off)
        problems.append(f"steps (reading n+1 minus reading n) {listed}: more than "
                        f"{1e3 * STEP_TOLERANCE * step:.2f} mV from the nominal {1e3 * step:.2f} mV")

    offsets = [value - position for value, position in zip(values, positions(vref))]
    common = statistics.median(offsets)
    far = [(n, value - common) for n, value in enumerate(offsets)
           if abs(value - common) > OFFSET_TOLERANCE * step]
    if far:
        listed = ", ".join(f"input {n} {1e3 * value:+.2f} mV" for n, value in far)
        problems.append(f"readings against the common offset {1e3 * common:+.2f} mV (median of reading "
                        f"minus position) {listed}: more than {1e3 * OFFSET_TOLERANCE * step:.2f} mV")

    if problems:
        raise ValueError(f"sequence at code {code} refused, not a working channel: " + "; ".join(problems))
    return Sequence(code, vref, tuple(values), tuple(offsets))


# PROCEDURE
def choose(base, n_ut=N_UT):
    """The minimax code for a Sequence: the code whose trim shift leaves the smallest
    largest predicted reading error. Returns the Trim."""
    def errors(code):
        move = shift(code, base.code, n_ut)
        return [value + move for value in base.offsets]

    best = min(range(CODES), key=lambda c: (max(abs(e) for e in errors(c)), abs(c - base.code)))
    predicted = errors(best)
    worst_input = max(range(INPUTS), key=lambda n: abs(predicted[n]))
    worst = abs(predicted[worst_input])

    # the code, continuous, whose shift centres the highest and lowest readings
    middle = (max(base.offsets) + min(base.offsets)) / 2
    wanted = ratio(base.code) * math.exp(middle / n_ut)
    ideal = ((LEGS + CODES) * wanted - LEGS) / (1 + wanted)
    in_range = -0.5 <= ideal <= CODES - 0.5
    flagged = worst > INJECTION_LIMIT

    if not in_range:
        reach = shift(0 if ideal < 0 else CODES - 1, base.code, n_ut)
        message = (f"wanted shift {-1e3 * middle:+.2f} mV is outside the trim range; "
                   f"code {best} reaches {1e3 * reach:+.2f} mV and ")
    else:
        message = f"code {best} "
    message += (f"leaves a worst predicted reading error of {1e3 * worst:.3f} mV (input {worst_input}), "
                + (f"above the {1e3 * INJECTION_LIMIT:g} mV injection limit: flagged" if flagged
                   else f"within the {1e3 * INJECTION_LIMIT:g} mV injection limit"))
    return Trim(best, (base,), n_ut, shift(best, base.code, n_ut), tuple(predicted), worst, worst_input,
                in_range, flagged, message)


def trim_code(readings, vref, code=RESET_CODE, n_ut=None, second=None):
    """The minimax code for an injection sequence, and where given a second.

    readings are the eight outputs (V) with one input lit at a time, taken at code.
    n_ut is a measured trim slope (V); without it, 1.35 kT/q at 27 C is used, or the
    slope seen between two sequences when second = (code, readings) or (code, readings,
    vref) is given at another code. With second, the code is chosen from the second
    sequence. Readings that are not a working channel's are refused (ValueError).
    """
    first = check_sequence(readings, vref, _code(code, "the readings' code"))
    base = first

    if n_ut is not None:
        n_ut = _number(n_ut, "n_ut")
        if not 0.010 < n_ut < 0.100:
            raise ValueError(f"n_ut = {n_ut} V is not a plausible trim slope (10 to 100 mV)")

    if second is not None:
        if isinstance(second, (str, bytes)) or not isinstance(second, (tuple, list)) or len(second) not in (2, 3):
            raise ValueError("second must be (code, readings) or (code, readings, vref)")
        second_code = _code(second[0], "the second sequence's code")
        base = check_sequence(second[1], second[2] if len(second) == 3 else first.vref, second_code)
        if n_ut is None and second_code != first.code:
            n_ut = (base.offset - first.offset) / shift(second_code, first.code, 1.0)
            if not 0.5 * N_UT < n_ut < 2 * N_UT:
                raise ValueError(f"the sequences at codes {first.code} and {second_code} give a trim slope "
                                 f"of {1e3 * n_ut:.1f} mV, not within a factor of 2 of {1e3 * N_UT:.1f} mV")

    result = choose(base, N_UT if n_ut is None else n_ut)
    return result if base is first else replace(result, sequences=(first, base))


def _measured(measure, code):
    found = measure(code)
    if isinstance(found, (str, bytes)) or not isinstance(found, (tuple, list)) or len(found) != 2:
        raise ValueError(f"measure({code}) must give (readings, VREF), not {found!r}")
    return found


def trim_die(measure):
    """The tester's whole trim sequence on one die.

    measure(code) sets the code and returns the eight injection readings (VOUT with 1 nA
    in input n, dark rows, V) and VREF. The sequence is read at the reset code and the
    minimax code chosen with the nominal slope; where that code is not the reset code, the
    sequence is read again there, the trim slope is taken from the two sequences, and the
    code is chosen again from the second. Returns the Trim; a die whose readings are not a
    working channel's, or whose slope is implausible, is refused with a ValueError.
    """
    readings, vref = _measured(measure, RESET_CODE)
    first = trim_code(readings, vref, RESET_CODE)
    if first.code == RESET_CODE:
        return first
    again, vref_again = _measured(measure, first.code)
    return trim_code(readings, vref, RESET_CODE, second=(first.code, again, vref_again))


# TWO-AXIS CELL
@dataclass(frozen=True)
class CellTrim:
    x: Trim
    y: Trim

    @property
    def codes(self):
        """(code_x, code_y)"""
        return self.x.code, self.y.code

    @property
    def message(self):
        return f"X: {self.x.message}. Y: {self.y.message}"


def _measured_cell(measure, code_x, code_y):
    found = measure(code_x, code_y)
    if isinstance(found, (str, bytes)) or not isinstance(found, (tuple, list)) or len(found) != 3:
        raise ValueError(f"measure({code_x}, {code_y}) must give (X readings, Y readings, VREF), not {found!r}")
    readings_x, readings_y, vref = found
    vref = _number(vref, f"VREF of the sequence at codes ({code_x}, {code_y})")
    return {"x": readings_x, "y": readings_y}, vref


def _axis_refusal(axis, error):
    return ValueError(f"{AXIS_NAMES[axis]}: {error}")


def trim_cell(measure):
    """The tester's trim sequence on one two-axis cell.

    measure(code_x, code_y) sets both codes, runs one injection sequence (pixel (n, n)
    lit on step n) and returns the eight VOUTX readings, the eight VOUTY readings and
    VREF. Each axis is trimmed as trim_die trims a die: the sequence at the reset codes
    gives each axis's code with the nominal slope, and where either code moved, one more
    sequence at the chosen pair gives each moved axis its own slope and its code. An axis
    left at the reset code keeps its first result, but its second readings must still be
    a working channel's. Returns a CellTrim. A refusal is a ValueError that names the axis.
    """
    readings, vref = _measured_cell(measure, RESET_CODE, RESET_CODE)
    first = {}
    for axis in AXES:
        try:
            first[axis] = trim_code(readings[axis], vref, RESET_CODE)
        except ValueError as error:
            raise _axis_refusal(axis, error) from None
    codes = (first["x"].code, first["y"].code)
    if codes == (RESET_CODE, RESET_CODE):
        return CellTrim(first["x"], first["y"])

    again, vref_again = _measured_cell(measure, *codes)
    found = {}
    for axis in AXES:
        code = first[axis].code
        try:
            if code == RESET_CODE:
                check_sequence(again[axis], vref_again, code)
                found[axis] = first[axis]
            else:
                found[axis] = trim_code(readings[axis], vref, RESET_CODE, second=(code, again[axis], vref_again))
        except ValueError as error:
            raise _axis_refusal(axis, error) from None
    return CellTrim(found["x"], found["y"])


# BENCH OUTPUT
def parse_readings(text, count=INPUTS):
    """Readings from the lines 'vout_n = number' that a bench prints. Other lines are
    ignored. A missing, repeated, extra or unreadable vout line raises ValueError."""
    lines = text.splitlines() if isinstance(text, str) else list(text)
    found = {}
    for number, line in enumerate(lines, 1):
        if not re.match(r"^\s*vout_", line):
            continue
        match = READING.match(line)
        if not match:
            raise ValueError(f"line {number} is garbled: {line.strip()!r}")
        index = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"line {number} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"line {number} is not finite: {line.strip()!r}")
        if index >= count:
            raise ValueError(f"line {number} names input {index}, beyond {count - 1}")
        if index in found:
            raise ValueError(f"vout_{index} is given twice (line {number})")
        found[index] = value
    missing = [n for n in range(count) if n not in found]
    if missing:
        raise ValueError("missing " + ", ".join(f"vout_{n}" for n in missing))
    return [found[n] for n in range(count)]

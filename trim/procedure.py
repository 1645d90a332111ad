import math
import re
from collections.abc import Mapping
from dataclasses import dataclass
from numbers import Real

INPUTS = 8
CODES = 32
RESET_CODE = 16
LEGS = 40  # fixed units, so M(c) = (LEGS + c) / (LEGS + 32 - c)

SPAN = 0.090  # end tap to end tap, V
GARBLED = 0.200  # a reading this far from VREF is not a channel output, V

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SLOPE_FACTOR = 1.35
N_UT = SLOPE_FACTOR * BOLTZMANN * (27 + 273.15) / CHARGE  # 34.9 mV at 27 C

# ngspice's meas may add words such as "at= 1e-3" after the value
READING = re.compile(r"^\s*vout_(\d+)\s*=\s*(\S*)(\s+\w+=\s*\S+)*\s*$")


@dataclass(frozen=True)
class Trim:
    code: int
    offset: float  # mean reading minus position at the readings' code, V
    shift: float  # output move from the readings' code to code, V
    residual: float  # offset expected at code, V
    n_ut: float  # trim slope used, V
    in_range: bool
    message: str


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


def offset(readings, vref):
    """Mean of each reading minus its specified position, V."""
    values = check_readings(readings, _number(vref, "VREF"))
    return sum(value - position for value, position in zip(values, positions(vref))) / INPUTS


# PROCEDURE
def trim_code(readings, vref, code=RESET_CODE, n_ut=None, second=None):
    """The code whose trim shift cancels the offset of an injection sequence.

    readings are the eight outputs (V) with one input lit at a time, taken at code.
    n_ut is a measured trim slope (V); without it, 1.35 kT/q at 27 C is used, or the
    slope seen between two sequences when second = (code, readings) is given at
    another code. With second, the offset is taken from the second sequence.
    """
    vref = _number(vref, "VREF")
    code = _code(code, "the readings' code")
    first_offset = offset(readings, vref)
    base_code, base_offset = code, first_offset

    if n_ut is not None:
        n_ut = _number(n_ut, "n_ut")
        if not 0.010 < n_ut < 0.100:
            raise ValueError(f"n_ut = {n_ut} V is not a plausible trim slope (10 to 100 mV)")

    if second is not None:
        try:
            second_code, second_readings = second
        except (TypeError, ValueError):
            raise ValueError("second must be a pair (code, readings)") from None
        second_code = _code(second_code, "the second sequence's code")
        second_offset = offset(second_readings, vref)
        if n_ut is None and second_code != code:
            n_ut = (second_offset - first_offset) / shift(second_code, code, 1.0)
            if not 0.5 * N_UT < n_ut < 2 * N_UT:
                raise ValueError(f"the two sequences give a trim slope of {1e3 * n_ut:.1f} mV, "
                                 f"not within a factor of 2 of {1e3 * N_UT:.1f} mV")
        base_code, base_offset = second_code, second_offset

    if n_ut is None:
        n_ut = N_UT

    # wanted ratio, then the nearest code by the predicted residual
    wanted = ratio(base_code) * math.exp(base_offset / n_ut)
    ideal = ((LEGS + CODES) * wanted - LEGS) / (1 + wanted)
    best = min(range(CODES), key=lambda c: abs(base_offset + shift(c, base_code, n_ut)))
    residual = base_offset + shift(best, base_code, n_ut)

    in_range = -0.5 <= ideal <= CODES - 0.5
    message = ""
    if not in_range:
        wanted_shift = -base_offset
        reach = shift(0 if ideal < 0 else CODES - 1, base_code, n_ut)
        message = (f"wanted shift {1e3 * wanted_shift:+.2f} mV is outside the trim range; "
                   f"code {best} reaches {1e3 * reach:+.2f} mV and leaves {1e3 * residual:+.2f} mV")
    return Trim(best, base_offset, shift(best, base_code, n_ut), residual, n_ut, in_range, message)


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

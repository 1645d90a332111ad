"""Host and tester signals for the logic block, and the logic block in d_cosim."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

LOGIC_SOURCES = ["rtl/shrike_ctrl.sv", "rtl/shrike_trim.sv", "rtl/shrike_logic.sv"]
CODES = 32
CODE_BITS = 5
WORD_BITS = 2 * CODE_BITS  # {trim_x, trim_y}

# TESTER TIMING
# 100 kHz clock with 5 ns edges. Every other tester signal changes on a falling clock
# edge, half a period away from the edge that samples it.
PERIOD = 10e-6
EDGE = 5e-9


def clock(first_rise):
    """Tester clock source text from first_rise on, at VDDD levels."""
    return f"PULSE(0 {{vddd}} {first_rise:.9g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.9g} {PERIOD:.9g})"


def pwl(levels, initial=0):
    """PWL text at VDDD levels from (time, level) changes in time order, level 0 or 1."""
    points = [f"0 {{vddd*{initial}}}"]
    previous, last_time = initial, 0.0
    for time, level in levels:
        if level not in (0, 1):
            raise ValueError(f"level {level!r} at {time:g} s is not 0 or 1")
        if time <= last_time:
            raise ValueError(f"change at {time:g} s is not after {last_time:g} s")
        if level != previous:
            points.append(f"{time:.9g} {{vddd*{previous}}} {time + EDGE:.9g} {{vddd*{level}}}")
            previous = level
        last_time = time
    return "PWL(" + " ".join(points) + ")"


def sources(levels):
    """Tester sources from a mapping of net name to source text, each through 100 Ohm to
    the net of that name in capitals."""
    lines = []
    for name, source in levels.items():
        lines.append(f"V{name} {name.upper()}SRC 0 {source}")
        lines.append(f"R{name} {name.upper()}SRC {name.upper()} 100")
    return "\n".join(lines)


def serial_bits(bits, first_rise, start_cycle):
    """Changes of trim_shift, trim_data and trim_update that shift bits in, in the order
    given, starting at the falling edge before rising edge start_cycle of a clock whose
    first rising edge is first_rise, then update. Returns the three change lists and the
    time of the rising edge that takes the update."""
    if isinstance(start_cycle, bool) or not isinstance(start_cycle, int) or start_cycle < 1:
        raise ValueError(f"start cycle must be a positive integer, not {start_cycle!r}")
    bits = list(bits)
    if not bits or any(isinstance(bit, bool) or not isinstance(bit, int) or bit not in (0, 1) for bit in bits):
        raise ValueError(f"bits must be a list of 0 and 1, not {bits!r}")

    def falling(cycle):
        return first_rise + (cycle - 0.5) * PERIOD

    count = len(bits)
    shift = [(falling(start_cycle), 1), (falling(start_cycle + count), 0)]
    data = [(falling(start_cycle + k), bit) for k, bit in enumerate(bits)] + [(falling(start_cycle + count), 0)]
    update = [(falling(start_cycle + count), 1), (falling(start_cycle + count + 1), 0)]
    return shift, data, update, first_rise + (start_cycle + count) * PERIOD


def word_bits(code_x, code_y):
    """The register's word {code_x, code_y} as bits in shifting order, most significant
    (code_x bit 4) first."""
    for axis, code in (("x", code_x), ("y", code_y)):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"trim code {axis} must be an integer 0 to {CODES - 1}, not {code!r}")
    word = (code_x << CODE_BITS) | code_y
    return [(word >> (WORD_BITS - 1 - k)) & 1 for k in range(WORD_BITS)]


def serial_load(code_x, code_y, first_rise, start_cycle):
    """serial_bits for the 10-bit word that loads code_x and code_y."""
    return serial_bits(word_bits(code_x, code_y), first_rise, start_cycle)


def shift_edges(first_rise, start_cycle, count=None):
    """Rising edges that shift the bits of a load from start_cycle in. Just before each,
    trim_out shows the bit of the old word that the edge pushes on."""
    count = WORD_BITS if count is None else count
    return [first_rise + (start_cycle + k) * PERIOD for k in range(count)]


def code_of(levels, vdd):
    """Trim code from the five pin or shifter voltages, bit 0 first; a level between 20%
    and 80% of the supply is refused."""
    if len(levels) != 5:
        raise ValueError(f"{len(levels)} trim levels given, 5 needed")
    code = 0
    for bit, level in enumerate(levels):
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise ValueError(f"trim bit {bit} sits at {level:.3f} V, neither low nor high on {vdd:g} V")
        code |= (level > vdd / 2) << bit
    return code


# COMPILED LOGIC
def compile_logic(top, extra, output):
    """Compile the logic sources and extra with top as the root module into output."""
    sources = [str(ROOT / name) for name in LOGIC_SOURCES + list(extra)]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or not pathlib.Path(output).is_file():
        raise SystemExit(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")
    return pathlib.Path(output)


def cosim_include(include, compiled):
    """The text of a d_cosim include with its $ROOT/build/rtl/ path pointed at compiled in
    the working folder. ngspice lowers the case of the path it hands to Icarus, so a
    relative path is used."""
    named = f"$ROOT/build/rtl/{compiled.name}"
    text = (ROOT / include).read_text()
    if named not in text:
        raise SystemExit(f"{include} no longer names {named}")
    return text.replace(named, f"./{compiled.name}")


def logic_block():
    """The d_cosim subcircuit of shrike_logic, with the RTL compiled into the working folder."""
    compiled = compile_logic("shrike_logic_cosim", ["rtl/shrike_logic_cosim.sv"], "shrike_logic_cosim.vvp")
    return cosim_include("benches/logic_cosim.inc", compiled)


# ICARUS OUTPUT
def icarus_figure(text, name):
    """The one 'name = integer' line of an Icarus log. A missing, repeated or garbled line
    raises ValueError."""
    found = []
    for line in text.splitlines():
        if re.match(rf"^\s*{name}\b", line):
            match = re.match(rf"^\s*{name} = (\d+)\s*$", line)
            if not match:
                raise ValueError(f"garbled {name} line: {line.strip()!r}")
            found.append(int(match[1]))
    if not found:
        raise ValueError(f"no {name} line")
    if len(found) > 1:
        raise ValueError(f"{len(found)} {name} lines")
    return found[0]


def run_icarus(compiled):
    """Run a compiled bench; its log, refused when vvp fails or does not reach $finish."""
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise SystemExit(f"vvp {compiled} returned {result.returncode}:\n{log}")
    if "$finish called" not in log:
        raise SystemExit(f"vvp {compiled} did not reach $finish:\n{log}")
    return log

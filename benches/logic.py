#!/usr/bin/env python3
"""Logic bench: the Icarus testbench and reset test of shrike_logic, then the logic block
in d_cosim driving the Verilog-A model of the channel through one host session."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parent)]

from channel_session import condition, report  # noqa: E402
from inject import readings, step_ends, step_errors_mv  # noqa: E402
from model import model_line  # noqa: E402
from model_parameters import code_ratio, parameters, thermal_voltage  # noqa: E402
from spice_session import SpiceSession  # noqa: E402
from tester import (ROOT, clock, code_of, compile_logic, icarus_figure, logic_block, pwl,  # noqa: E402
                    run_icarus, serial_load, shift_edges, sources, word_bits)
import trim  # noqa: E402

HOLD = 1e-3
TOLERANCE_MV = 5

# HOST SESSION
# Clock edges rise every 10 us from 10 us. Both resets are released at 45 us, codes
# (x, y) = (24, 9) are loaded, the controller is reset at 0.5 ms and started at 1 ms, so
# its eight 1 ms steps run with the loaded codes. The model channel takes trim_y, the row
# axis. The trim reset is pulsed after the sequence, then (5, 22) is loaded, and then
# (13, 30), which reads (5, 22) back from trim_out as it shifts in.
FIRST_RISE = 10e-6
RESET_RELEASE = 45e-6
FIRST_CODES = (24, 9)
SECOND_CODES = (5, 22)
THIRD_CODES = (13, 30)
FIRST_LOAD_CYCLE = 10
RST_PULSE = (0.495e-3, 0.515e-3)
START_PULSE = (0.995e-3, 1.015e-3)
SEQUENCE = (1.0e-3, 9.0e-3)
TRIM_RST_PULSE = (9.295e-3, 9.315e-3)
SECOND_LOAD_CYCLE = 940
THIRD_LOAD_CYCLE = 955
STOP = 9.75e-3

ROWS = "\n".join(f"Crow{n} ROW{n} 0 2p" for n in range(8))
MODEL = """
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Vref REFSRC 0 1.2
Rref REFSRC VREF 1k
Cload VOUT 0 10p
Nchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4 shrike_model
Xlogic CLK RSTN START TRIMRSTN TRIMSHIFT TRIMDATA TRIMUPDATE
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 BUSY DONE
+ TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4 TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4 TRIMOUT shrike_logic_cosim
Cbusy BUSY 0 20f
Cdone DONE 0 20f
Ctrimout TRIMOUT 0 20f
"""
AXES = ("x", "y")
SAVED = (["vout", "vref", "done", "trimout"] + [f"inj{n}" for n in range(8)]
         + [f"trim{axis}{n}" for axis in AXES for n in range(5)])


def host():
    """Tester sources at VDDD levels with 5 ns edges through 100 Ohm. Returns the text,
    the checks of the trim pins (what, when, (x, y) expected) and the readbacks of
    trim_out (what, the shifting edges, the bits expected in order)."""
    first = serial_load(*FIRST_CODES, FIRST_RISE, FIRST_LOAD_CYCLE)
    second = serial_load(*SECOND_CODES, FIRST_RISE, SECOND_LOAD_CYCLE)
    third = serial_load(*THIRD_CODES, FIRST_RISE, THIRD_LOAD_CYCLE)
    text = sources({
        "clk": clock(FIRST_RISE),
        "rstn": pwl([(RESET_RELEASE, 1), (RST_PULSE[0], 0), (RST_PULSE[1], 1)]),
        "start": pwl([(START_PULSE[0], 1), (START_PULSE[1], 0)]),
        "trimrstn": pwl([(RESET_RELEASE, 1), (TRIM_RST_PULSE[0], 0), (TRIM_RST_PULSE[1], 1)]),
        "trimshift": pwl(first[0] + second[0] + third[0]),
        "trimdata": pwl(first[1] + second[1] + third[1]),
        "trimupdate": pwl(first[2] + second[2] + third[2]),
    })

    reset = (trim.RESET_CODE, trim.RESET_CODE)
    checks = [("after power-up reset", RESET_RELEASE + 30e-6, reset),
              (f"after loading {codes_text(FIRST_CODES)}", first[3] + 20e-6, FIRST_CODES),
              ("after the trim reset", TRIM_RST_PULSE[1] + 20e-6, reset),
              (f"after loading {codes_text(SECOND_CODES)}", second[3] + 20e-6, SECOND_CODES),
              (f"after loading {codes_text(THIRD_CODES)}", third[3] + 20e-6, THIRD_CODES)]

    # the old word leaves trim_out as the new one shifts in: the reset word after power-up
    # and after the trim reset, then the second load's word
    readbacks = [(f"trim_out while {codes_text(codes)} shifts in", shift_edges(FIRST_RISE, cycle), word_bits(*old))
                 for codes, cycle, old in ((FIRST_CODES, FIRST_LOAD_CYCLE, reset),
                                           (SECOND_CODES, SECOND_LOAD_CYCLE, reset),
                                           (THIRD_CODES, THIRD_LOAD_CYCLE, SECOND_CODES))]
    return text, checks, readbacks


def codes_text(codes):
    return f"x={codes[0]} y={codes[1]}"


def held_code(waves, start, stop, vddd, axis="y"):
    """The code on one axis's trim pins if it holds one value at every point from start
    to stop, else None."""
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    code = 0
    for bit in range(5):
        level = waves[f"trim{axis}{bit}"][inside]
        if level.max() < 0.2 * vddd:
            continue
        if level.min() > 0.8 * vddd:
            code |= 1 << bit
            continue
        return None
    return code


def serial_out(waves, edges, vddd):
    """trim_out 1 us before each shifting edge, as bits; a level between 20 % and 80 % of
    VDDD is None."""
    found = []
    for edge in edges:
        level = float(np.interp(edge - 1e-6, waves["time"], waves["trimout"]))
        found.append(1 if level > 0.8 * vddd else 0 if level < 0.2 * vddd else None)
    return found


def bits_text(bits):
    return "".join("?" if bit is None else str(bit) for bit in bits)


def one_hot_faults(waves, vddd):
    """Time points where more than one INJ pin is high."""
    high = sum((waves[f"inj{n}"] > vddd / 2).astype(int) for n in range(8))
    return int((high > 1).sum())


class Count:
    def __init__(self):
        self.failures = 0

    def check(self, passed, text):
        print(("pass: " if passed else "FAIL: ") + text, flush=True)
        if not passed:
            self.failures += 1


def icarus(count):
    """The self-checking testbench and the reset test; returns unknown outputs after reset."""
    bench = compile_logic("shrike_logic_tb", ["rtl/shrike_ctrl_model.sv", "rtl/shrike_logic_tb.sv"], "shrike_logic_tb.vvp")
    log = run_icarus(bench)
    pathlib.Path("shrike_logic_tb.log").write_text(log)
    failures = icarus_figure(log, "failures")
    count.check(failures == 0, f"Icarus testbench of shrike_logic: {failures} failures")
    unknown_in_bench = icarus_figure(log, "unknown_outputs")
    count.check(unknown_in_bench == 0, f"Icarus testbench of shrike_logic: {unknown_in_bench} unknown outputs")

    reset = compile_logic("shrike_logic_reset_tb", ["rtl/shrike_logic_reset_tb.sv"], "shrike_logic_reset_tb.vvp")
    log = run_icarus(reset)
    pathlib.Path("shrike_logic_reset_tb.log").write_text(log)
    unknown = icarus_figure(log, "unknown_outputs")
    print(f"Icarus reset test: {unknown} outputs unknown after reset", flush=True)
    return unknown


def model_offset_mv(values, code, temp):
    """Output against the lit input's position with one input lit, in the model at code:
    its pair offset less n_pair U_T ln M, with M from the designed ratio and its error."""
    ratio = code_ratio(code) * (1 + values.get("m_error", 0.0))
    return 1e3 * (values.get("vos_core", 0.0) - values["n_pair"] * thermal_voltage(temp) * math.log(ratio))


def model_session(count, corner):
    """One transient of the model with the logic block and the host. The model's
    parameters come from block simulations at the corner."""
    values = parameters(corner, report=report)
    for name, value in sorted(values.items()):
        report(f"model_{name}", value)
    vdd, vddd, temp = corner["vdd"], corner["vddd"], corner["temp"]
    model = compile_model()
    tester, checks, readbacks = host()
    deck = "\n".join(["shrike-spot logic block on the channel model", f".include {corner['header']}",
                      logic_block(), ROWS, model_line(values), MODEL, tester, ".end"])
    pathlib.Path("logic.sp").write_text(deck)
    print(f"channel model with its parameters from block simulations at {corner['corner']}: "
          f"{vdd} V, VDDD {vddd} V, {temp} C", flush=True)

    session = SpiceSession(directory=corner["dir"])
    session.command("set num_threads=1")
    session.command(f"osdi {model}")
    session.load(deck)
    session.command("save " + " ".join(SAVED))
    session.tran("0.5u", STOP, 0, "2u", uic=True)
    waves = {name: session.vector(name) for name in ["time"] + SAVED}
    session.close()

    # TRIM PINS
    for what, moment, wanted in checks:
        for axis, code in zip(AXES, wanted):
            levels = [float(np.interp(moment, waves["time"], waves[f"trim{axis}{bit}"])) for bit in range(5)]
            try:
                found = code_of(levels, vddd)
            except ValueError as error:
                count.check(False, f"trim_{axis} pins {what} at {moment * 1e3:.3f} ms: {error}")
                continue
            count.check(found == code,
                        f"trim_{axis} pins {what} at {moment * 1e3:.3f} ms give code {found}, expected {code}")

    # SERIAL OUTPUT
    for what, edges, wanted in readbacks:
        found = serial_out(waves, edges, vddd)
        count.check(found == wanted, f"{what} gives {bits_text(found)}, expected {bits_text(wanted)}")

    # R8: the loaded codes through the controller's reset and the whole sequence
    for axis, wanted in zip(AXES, FIRST_CODES):
        held = held_code(waves, checks[1][1], TRIM_RST_PULSE[0] - 2e-6, vddd, axis)
        found = "no single code" if held is None else f"code {held}"
        count.check(held == wanted, f"trim_{axis} pins from the load through the controller reset and the "
                    f"sequence hold {found}, expected {wanted}")

    # INJECTION STEPS
    faults = one_hot_faults(waves, vddd)
    count.check(faults == 0, f"{faults} time points with more than one INJ pin high")
    try:
        ends = step_ends(waves["time"], [waves[f"inj{n}"] for n in range(8)], vddd)
    except SystemExit as error:
        count.check(False, f"injection steps: {error}")
        return
    late = max(abs(end - (SEQUENCE[0] + (n + 1) * HOLD)) for n, end in enumerate(ends))
    count.check(late < 20e-6, f"each step ends within {late * 1e6:.1f} us of its 1 ms slot")
    done = float(np.interp(ends[-1] + 50e-6, waves["time"], waves["done"]))
    count.check(done > 0.8 * vddd, f"DONE at {done:.3f} V after the last step")

    vout, vref = readings(ends, waves)
    expected_mv = model_offset_mv(values, FIRST_CODES[1], temp)
    print(f"model output at code {FIRST_CODES[1]} against the lit input's position: {expected_mv:+.2f} mV",
          flush=True)
    for n, error in enumerate(step_errors_mv(vout, vref)):
        count.check(abs(error - expected_mv) <= TOLERANCE_MV,
                    f"step {n}: VOUT {error - expected_mv:+.2f} mV from its position shifted by the trim")


def compile_model():
    """The Verilog-A model compiled into the working folder."""
    source = ROOT / "model/shrike_channel.va"
    if not source.is_file():
        raise SystemExit(f"{source} is missing")
    result = subprocess.run(["openvaf", str(source), "-o", "shrike_channel.osdi"], capture_output=True, text=True)
    compiled = pathlib.Path("shrike_channel.osdi").resolve()
    if result.returncode != 0 or not compiled.is_file():
        raise SystemExit(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return compiled


def main():
    corner = condition()
    os.chdir(corner["dir"])

    count = Count()
    unknown = icarus(count)
    model_session(count, corner)
    print(f"failures = {count.failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()

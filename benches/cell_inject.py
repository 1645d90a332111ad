#!/usr/bin/env python3
"""Injection steps of the cell with the controller acting: trim search of both axes at 27 C
and 3.3 V, then the eight 1 ms steps at the corner with the pixels dark, each step lighting
pixel (n, n)."""

import json
import pathlib
import subprocess
import sys

from cell_session import SPOT, Cell, trim_search
from channel_session import INJECTION, condition, report
from inject import HOLD, at, controller, step_ends, step_errors_mv

# TESTER
# Reset released at 1 ms and start pulsed at 1.05 ms through 100 Ohm, as for the channel.
# The 100 kHz clock is digital, inside cell_ctrl_cosim.inc.
TESTER = """
Vrst RSTSRC 0 PWL(0 0 1m 0 1.000005m {vddd})
Rrst RSTSRC RSTN 100
Vstart STARTSRC 0 PWL(0 0 1.05m 0 1.050005m {vddd} 1.07m {vddd} 1.070005m 0)
Rstart STARTSRC START 100
Xctrl RSTN START INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 BUSY DONE shrike_ctrl_cosim_clocked
Cbusy BUSY 0 20f
Cdone DONE 0 20f
"""
STOP = 9.3e-3
SAVED = (["time", "voutx", "vouty", "vref"] + [f"inj{n}" for n in range(8)]
         + [f"row{n}" for n in range(8)] + [f"col{n}" for n in range(8)])


def lines_mv(waves, moment, kind):
    """Every row or column against VREF at one moment, mV, as text."""
    vref = at(waves, "vref", moment)
    return " ".join(f"{(at(waves, f'{kind}{n}', moment) - vref) * 1e3:+.1f}" for n in range(8))


# STEP RUNS
# The controller's d_cosim runs one analysis a process, and Icarus can't step back in
# time: where ngspice rejects a time point after an edge that the controller has already
# seen, the shim stops with a time reversal. The steps therefore run in a child process
# on the same die with both codes held, and a run that stops so is repeated with the
# next largest step, which says so.
STEP_TRIES = ("2u", "1u", "4u")


def steps(code_x, code_y, max_step, draws):
    """The eight steps at the corner with the controller acting, in this process."""
    corner = condition()
    vddd = corner["vddd"]
    codes = f"\n.param codex={code_x} codey={code_y}"
    cell = Cell(SPOT + "\n" + controller("benches/cell_ctrl_cosim.inc") + TESTER + codes, corner)
    if cell.draws() != draws:
        raise SystemExit(f"the steps' load drew another mismatch sample: {draws} against {cell.draws()}")
    cell.session.command("save " + " ".join(name for name in SAVED if name != "time"))
    cell.session.tran("0.5u", STOP, 0, max_step, uic=True)
    waves = {name: cell.session.vector(name) for name in SAVED}
    ends = step_ends(waves["time"], [waves[f"inj{n}"] for n in range(8)], vddd)
    vref = at(waves, "vref", ends[-1] - 2e-6)
    print("before the first step, rows against VREF (mV): " + lines_mv(waves, ends[0] - HOLD - 5e-6, "row"))
    print("before the first step, columns against VREF (mV): " + lines_mv(waves, ends[0] - HOLD - 5e-6, "col"))
    for axis in ("x", "y"):
        vout = [at(waves, f"vout{axis}", end - 2e-6) for end in ends]
        errors = step_errors_mv(vout, vref)
        for n, error in enumerate(errors):
            print(f"axis {axis} step {n}: VOUT{axis.upper()} {error:+.2f} mV from its position", flush=True)
        report(f"error_{axis}_mv", max(abs(error) for error in errors))
    cell.close()


def main():
    corner = condition()

    # trim search on the tester, with the injection selected by the tester's own sources
    cell = Cell(SPOT + "\n" + INJECTION, corner)
    draws = cell.draws()
    chosen = trim_search(cell)
    cell.close()

    for number, max_step in enumerate(STEP_TRIES):
        command = [sys.executable, __file__, "--steps", str(chosen.x.code), str(chosen.y.code), max_step,
                   json.dumps(draws)]
        run = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if run.returncode == 0:
            print(run.stdout, end="", flush=True)
            return
        log = pathlib.Path(f"steps_{max_step}.log")
        log.write_text(run.stdout)
        if "time reversal" not in run.stdout or number + 1 == len(STEP_TRIES):
            print(run.stdout, end="", flush=True)
            raise SystemExit(f"the steps' run with a largest step of {max_step} exited with {run.returncode}")
        print(f"the controller's co-simulation stopped with a time reversal at a largest step of {max_step} "
              f"(its output is in {log.resolve()}); the steps are repeated with {STEP_TRIES[number + 1]}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "--steps":
        steps(int(sys.argv[2]), int(sys.argv[3]), sys.argv[4], json.loads(sys.argv[5]))
    elif len(sys.argv) == 1:
        main()
    else:
        raise SystemExit("usage: cell_inject.py, or cell_inject.py --steps CODE_X CODE_Y LARGEST_STEP DRAWS")

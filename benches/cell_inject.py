#!/usr/bin/env python3
"""Injection steps of the cell with the controller acting: trim search of both axes at 27 C
and 3.3 V, then the eight 1 ms steps at the corner with the pixels dark, each step lighting
pixel (n, n)."""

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


def main():
    corner = condition()
    vddd = corner["vddd"]

    # trim search on the tester, with the injection selected by the tester's own sources
    cell = Cell(SPOT + "\n" + INJECTION, corner)
    draws = cell.draws()
    chosen = trim_search(cell)

    # The controller's d_cosim runs one analysis a process, so the steps at the corner
    # run on a second load of the same die with both codes held.
    codes = f"\n.param codex={chosen.x.code} codey={chosen.y.code}"
    cell.load(SPOT + "\n" + controller("benches/cell_ctrl_cosim.inc") + TESTER + codes, "steps")
    if cell.draws() != draws:
        raise SystemExit(f"the second load drew another mismatch sample: {draws} against {cell.draws()}")
    cell.session.command("save " + " ".join(name for name in SAVED if name != "time"))
    cell.session.tran("0.5u", STOP, 0, "2u", uic=True)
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


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Error of both axes after trim: trim search at 27 C and 3.3 V from one injection sequence,
then the spot along the diagonal at the corner, with no deep current (k = 0) and with as
much deep current as shallow (k = 1)."""

import numpy as np

from cell_session import SPOT, Cell, pwl, stairs, trim_search
from channel_session import INJECTION, condition, report
from error import ideal_moment

# SPOT STAIRCASE
# x and y move together in quarter steps after a 1 ms power-up at (0, 0), so each axis
# sees every specified position.
POWER_UP = 1e-3
DWELL = 300e-6
QUARTERS = np.arange(29) / 4
DEEP = (0, 1)


def staircase(cell):
    """Both outputs at the end of each quarter step, against their ideal moments, mV."""
    diagonal = stairs(QUARTERS, POWER_UP - DWELL, DWELL)
    pwl(cell, "vposx", diagonal)
    pwl(cell, "vposy", diagonal)
    cell.session.command("save posx posy voutx vouty vref")
    cell.tran(POWER_UP + 28 * DWELL)
    time = cell.session.vector("time")
    ends = POWER_UP + DWELL * np.arange(29) - 2e-6
    errors = {}
    vref = np.interp(ends, time, cell.session.vector("vref"))
    for axis in ("x", "y"):
        position = np.interp(ends, time, cell.session.vector(f"pos{axis}"))
        if np.abs(position - QUARTERS).max() > 1e-3:
            raise SystemExit("the spot positions of the staircase are not the quarter steps")
        vout = np.interp(ends, time, cell.session.vector(f"vout{axis}"))
        errors[axis] = (vout - ideal_moment(position, vref)) * 1e3
    return errors


def main():
    corner = condition()
    cell = Cell(SPOT + "\n" + INJECTION, corner)

    # trim search on the tester, pixels dark, pixel (n, n) injected on step n
    chosen = trim_search(cell)

    # the diagonal at the corner with both codes held
    cell.at_corner()
    worst = {"x": 0.0, "y": 0.0}
    for deep in DEEP:
        cell.set(codex=chosen.x.code, codey=chosen.y.code, light=1, k=deep, sequence=0)
        errors = staircase(cell)
        for axis in ("x", "y"):
            for spot, error in zip(QUARTERS, errors[axis]):
                print(f"k {deep} axis {axis} position {spot:.2f} error {error:+.3f} mV")
            largest = np.abs(errors[axis]).max()
            report(f"error_{axis}_k{deep}_mv", largest)
            worst[axis] = max(worst[axis], largest)
    report("error_x_mv", worst["x"])
    report("error_y_mv", worst["y"])
    cell.close()


if __name__ == "__main__":
    main()

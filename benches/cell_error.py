#!/usr/bin/env python3
"""Error of both axes after trim: trim search at 27 C and 3.3 V from one injection sequence,
then the spot along the diagonal at the corner, with no deep current (k = 0) and with as
much deep current as shallow (k = 1), each a dc sweep from a settled operating point, or a staircase of the spot in a transient where
Newton or the sweep fails (SettledCell.settled_sweep)."""

import numpy as np

from cell_session import SWEPT_SPOT, SettledCell, trim_search
from channel_session import INJECTION, condition, report
from error import ideal_moment
from spice_session import SpiceError

# SPOT
# x and y move together in quarter steps, so each axis sees every specified position.
QUARTERS = np.arange(29) / 4
DEEP = (0, 1)
SAVED = ("v(voutx)", "v(vouty)", "v(vref)", "v(posx)", "v(posy)")


def main():
    corner = condition()
    cell = SettledCell(SWEPT_SPOT + "\n" + INJECTION, corner)

    # trim search on the tester, pixels dark, pixel (n, n) injected on step n
    chosen = trim_search(cell)

    # the diagonal at the corner with both codes held
    cell.at_corner()
    worst = {"x": 0.0, "y": 0.0}
    for deep in DEEP:
        point = f"k {deep}, diagonal"
        cell.apply(codex=chosen.x.code, codey=chosen.y.code, light=1, k=deep, sequence=0,
                   posx=QUARTERS[0], posy=0, tie=1)
        found = cell.settled_sweep("vposx", QUARTERS, SAVED, point)
        for axis in ("x", "y"):
            position = found[f"v(pos{axis})"]
            if np.abs(position - QUARTERS).max() > 1e-6:
                raise SystemExit("the spot positions of the sweep are not the quarter steps")
            errors = (found[f"v(vout{axis})"] - ideal_moment(position, found["v(vref)"])) * 1e3
            for spot, error in zip(QUARTERS, errors):
                print(f"k {deep} axis {axis} position {spot:.2f} error {error:+.3f} mV")
            largest = np.abs(errors).max()
            report(f"error_{axis}_k{deep}_mv", largest)
            worst[axis] = max(worst[axis], largest)
    report("error_x_mv", worst["x"])
    report("error_y_mv", worst["y"])
    cell.close()


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        raise SystemExit(f"cell_error: {error}") from None

#!/usr/bin/env python3
"""Trim codes 0 to 31 of both axes, one operating point a code, spot centred."""

import numpy as np

from cell_session import SPOT, SettledCell
from channel_session import ROOT, condition, report
from spice_session import SpiceError

CODES = range(32)
# A power-up a code, half as long as the other benches' power-ups, because the centred spot
# puts 200 pA or more on every line and the lines are within Newton's reach of their state
# 1 ms after the ramp.
SETTLE = 1e-3


def main():
    stimulus = SPOT.replace(".param light=0", ".param light=1") + f"\n.include {ROOT}/benches/idle_inject.inc"
    cell = SettledCell(stimulus, condition(), settle_time=SETTLE)

    # TRIM CODES
    # Spot centred, 700 pA on lines 3 and 4 and 200 pA on the others. Each code is an
    # operating point of its own from a settled power-up at that code: a staircase of
    # codes in one transient stopped with a time step too small at a code change, and a
    # dc sweep or Newton from the nodesets of another code did not finish, because a code
    # change flips the level-shifter latches of the trim bits. Where Newton from the
    # settled power-up fails (codes 0 to 3 at ss_cold), the power-up's settled end is read
    # (TRANSIENT READINGS in cell_session).
    found = {"voutx": [], "vouty": []}
    for code in CODES:
        cell.apply(codex=code, codey=code, light=1, k=0)
        voutx, vouty = cell.settled_op(f"code {code}", transient=True)[:2]
        found["voutx"].append(voutx)
        found["vouty"].append(vouty)
    found = {name: np.array(values) for name, values in found.items()}
    cell.close()
    for axis in ("x", "y"):
        outputs = found[f"vout{axis}"]
        for code, vout in zip(CODES, outputs):
            print(f"axis {axis} code {code} vout {vout:.7f} V")
        steps = np.diff(outputs) * 1e3
        report(f"range_up_{axis}_mv", (outputs[0] - outputs[16]) * 1e3)
        report(f"range_down_{axis}_mv", (outputs[16] - outputs[31]) * 1e3)
        report(f"step_{axis}_mv", np.abs(steps).max())
        report(f"monotonic_{axis}", int(bool((steps < 0).all() or (steps > 0).all())))



if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        raise SystemExit(f"cell_trim: {error}") from None

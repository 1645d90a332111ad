#!/usr/bin/env python3
"""Both outputs of the cell with every current scaled by 0.5 and by 2, and each output while
the spot crosses the other axis, each a staircase of spot positions in one transient from
0 V."""

import numpy as np

from cell_session import SPOT, Cell, pwl, stairs
from channel_session import ROOT, condition, report

POWER_UP = 1e-3
DWELL = 300e-6
QUARTERS = np.arange(29) / 4
LIGHTS = (1, 0.5, 2)
# The other axis's position while the spot crosses one axis.
CROSSING_AT = 2.25


def run(cell, count):
    """Both outputs at the end of each of count steps."""
    cell.session.command("save voutx vouty vref")
    cell.tran(POWER_UP + count * DWELL)
    time = cell.session.vector("time")
    ends = POWER_UP + DWELL * (np.arange(count) + 1) - 2e-6
    return {name: np.interp(ends, time, cell.session.vector(name)) for name in ("voutx", "vouty", "vref")}


def sources(cell, posx, posy):
    """The spot's PWL on both axes, for the next run."""
    pwl(cell, "vposx", posx)
    pwl(cell, "vposy", posy)


def main():
    stimulus = SPOT.replace(".param light=0", ".param light=1") + f"\n.include {ROOT}/benches/idle_inject.inc"
    cell = Cell(stimulus, condition())

    # LIGHT SCALE
    # The diagonal at each light; the largest move at any position against light 1.
    diagonal = stairs(QUARTERS, POWER_UP, DWELL)
    outputs = {}
    for light in LIGHTS:
        cell.set(light=light)
        sources(cell, diagonal, diagonal)
        outputs[light] = run(cell, len(QUARTERS))
    for axis in ("x", "y"):
        name = f"vout{axis}"
        half = np.abs(outputs[0.5][name] - outputs[1][name]).max() * 1e3
        double = np.abs(outputs[2][name] - outputs[1][name]).max() * 1e3
        report(f"shift_half_{axis}_mv", half)
        report(f"shift_double_{axis}_mv", double)
        report(f"shift_{axis}_mv", max(half, double))

    # CROSSING
    # The spot crosses one axis end to end with the other held; the held axis's output
    # must not move.
    cell.set(light=1)
    sources(cell, f"{CROSSING_AT:g}", diagonal)
    held_x = run(cell, len(QUARTERS))["voutx"]
    cell.set(light=1)
    sources(cell, diagonal, f"{CROSSING_AT:g}")
    held_y = run(cell, len(QUARTERS))["vouty"]
    for name, values in (("x", held_x), ("y", held_y)):
        print(f"axis {name} held at {CROSSING_AT:g} while the other crosses (mV from its mean): "
              + " ".join(f"{1e3 * (value - values.mean()):+.3f}" for value in values))
        report(f"cross_{name}_mv", (values.max() - values.min()) * 1e3)
    cell.close()



if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Both outputs of the cell with every current scaled by 0.5 and by 2, and each output while
the spot crosses the other axis, each a dc sweep of the spot from a settled operating point,
or a staircase of the spot in a transient where Newton or the sweep fails (SettledCell.settled_sweep)."""

import numpy as np

from cell_session import SWEPT_SPOT, SettledCell
from channel_session import ROOT, condition, report
from spice_session import SpiceError

QUARTERS = np.arange(29) / 4
LIGHTS = (1, 0.5, 2)
# The other axis's position while the spot crosses one axis.
CROSSING_AT = 2.25
OUTPUTS = ("v(voutx)", "v(vouty)", "v(vref)")


def main():
    stimulus = SWEPT_SPOT + f"\n.include {ROOT}/benches/idle_inject.inc"
    cell = SettledCell(stimulus, condition())

    # LIGHT SCALE
    # The diagonal at each light; the largest move at any position against light 1.
    outputs = {}
    for light in LIGHTS:
        point = f"light {light:g}, diagonal"
        cell.apply(codex=16, codey=16, light=light, k=0, posx=QUARTERS[0], posy=0, tie=1)
        outputs[light] = cell.settled_sweep("vposx", QUARTERS, OUTPUTS, point)
    for axis in ("x", "y"):
        name = f"v(vout{axis})"
        half = np.abs(outputs[0.5][name] - outputs[1][name]).max() * 1e3
        double = np.abs(outputs[2][name] - outputs[1][name]).max() * 1e3
        report(f"shift_half_{axis}_mv", half)
        report(f"shift_double_{axis}_mv", double)
        report(f"shift_{axis}_mv", max(half, double))

    # CROSSING
    # The spot crosses one axis end to end with the other held; the held axis's output
    # must not move.
    point = f"x held at {CROSSING_AT:g}"
    cell.apply(codex=16, codey=16, light=1, k=0, posx=CROSSING_AT, posy=QUARTERS[0], tie=0)
    held_x = cell.settled_sweep("vposy", QUARTERS, OUTPUTS, point)["v(voutx)"]
    point = f"y held at {CROSSING_AT:g}"
    cell.apply(codex=16, codey=16, light=1, k=0, posx=QUARTERS[0], posy=CROSSING_AT, tie=0)
    held_y = cell.settled_sweep("vposx", QUARTERS, OUTPUTS, point)["v(vouty)"]
    for name, values in (("x", held_x), ("y", held_y)):
        print(f"axis {name} held at {CROSSING_AT:g} while the other crosses (mV from its mean): "
              + " ".join(f"{1e3 * (value - values.mean()):+.3f}" for value in values))
        report(f"cross_{name}_mv", (values.max() - values.min()) * 1e3)
    cell.close()


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        raise SystemExit(f"cell_scale: {error}") from None

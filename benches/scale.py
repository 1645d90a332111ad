#!/usr/bin/env python3
"""Centroid shift at code 16 with every photocurrent scaled by 0.5 and by 2, against the unscaled transfer."""

import numpy as np

from channel_session import ROOT, SPOT, STATE, Channel, condition, report
from spice_session import SpiceError

POSITIONS = np.arange(29) / 4
LIGHTS = (1, 0.5, 2)

# The transfer's spot, scaled by LIGHT, no row injected.
STIMULUS = SPOT.replace(".param light=0", ".param light=1") + f"\n.include {ROOT}/benches/idle_inject.inc"


def main():
    channel = Channel(STIMULUS, condition(), nodesets=True)

    # one operating point a position at each light, as in the transfer
    outputs = {}
    for light in LIGHTS:
        channel.set(light=light)
        channel.session.command("save " + " ".join(STATE))
        found = []
        for position in POSITIONS:
            channel.session.command(f"alter vpos dc = {position:g}")
            found.append(channel.op("v(vout)", point=f"light {light:g} position {position:.2f}")[0])
        outputs[light] = np.array(found)
    channel.close()

    # largest move at any position against the unscaled transfer
    half = np.abs(outputs[0.5] - outputs[1]).max() * 1e3
    double = np.abs(outputs[2] - outputs[1]).max() * 1e3
    report("shift_half_mv", half)
    report("shift_double_mv", double)
    report("shift_mv", max(half, double))


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        raise SystemExit(f"scale: {error}") from None

#!/usr/bin/env python3
"""Centroid shift at code 16 with every photocurrent scaled by 0.5 and by 2, against the unscaled transfer."""

import numpy as np

from channel_session import ROOT, SPOT, Channel, condition, report
from spice_session import SpiceError

POSITIONS = np.arange(29) / 4
LIGHTS = (1, 0.5, 2)

# The transfer's spot, scaled by LIGHT, no row injected.
STIMULUS = SPOT.replace(".param light=0", ".param light=1") + f"\n.include {ROOT}/benches/idle_inject.inc"


def main():
    channel = Channel(STIMULUS, condition(), nodesets=True)

    # The positions at full light as in the transfer. The other lights sweep from the
    # settled state at full light, and where that sweep is refused they start afresh from
    # an operating point of their own.
    outputs = {}
    for light in LIGHTS:
        point = f"light {light:g} position"
        if outputs:
            try:
                channel.set(light=light)
                outputs[light] = channel.sweep("vpos", POSITIONS, ["v(vout)"], point)["v(vout)"]
                continue
            except SpiceError as error:
                print(f"retry: the sweep of {point} from full light was refused "
                      f"({str(error).splitlines()[0]}); it starts from its own operating point", flush=True)
                channel.load(STIMULUS, nodesets=True)
        outputs[light] = channel.swept_ops(STIMULUS, "vpos", POSITIONS, ["v(vout)"], point, light=light)["v(vout)"]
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

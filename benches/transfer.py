#!/usr/bin/env python3
"""Centroid transfer at code 16: 29 spot positions, a dc sweep from one operating point from the nodesets."""

import numpy as np

from channel_session import ROOT, SPOT, STATE, Channel, condition, report
from error import ideal_moment
from spice_session import SpiceError

POSITIONS = np.arange(29) / 4

# The spot at full light, no row injected.
STIMULUS = SPOT.replace(".param light=0", ".param light=1") + f"\n.include {ROOT}/benches/idle_inject.inc"


def main():
    channel = Channel(STIMULUS, condition(), nodesets=True)
    found = channel.swept_ops(STIMULUS, "vpos", POSITIONS, STATE, "position")
    vout, vref, high, low = (found[name] for name in STATE)
    channel.close()

    error = (vout - ideal_moment(POSITIONS, vref)) * 1e3
    for x, e in zip(POSITIONS, error):
        print(f"position {x:.2f} error {e:+.4f} mV")
    offset = error.mean()
    report("offset_mv", offset)
    report("error_mv", np.abs(error - offset).max())
    report("span_mv", (high - low).mean() * 1e3)


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        raise SystemExit(f"transfer: {error}") from None

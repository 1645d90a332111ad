#!/usr/bin/env python3
"""Trim sweep over codes 0 to 31, 1 nA spot centred over 200 pA, one operating point a code."""

import numpy as np

from channel_session import ROOT, STATE, Channel, condition, report
from spice_session import SpiceError

CODES = range(32)

# PHOTODIODES
# 1 nA spot split over inputs 3 and 4, 200 pA on every row.
STIMULUS = "\n".join(
    [f"Iph{n} ROW{n} 0 {700 if n in (3, 4) else 200}p" for n in range(8)]
    + [f".include {ROOT}/benches/idle_inject.inc"])


def main():
    channel = Channel(STIMULUS, condition(), nodesets=True)
    channel.session.command("save " + " ".join(STATE))

    # The code is stepped through Vcode, so no reset falls between the points. In a dc
    # sweep each code step flips trim switches at once, which runs into a singular
    # matrix on some dies.
    outputs = []
    for code in CODES:
        channel.session.command(f"alter vcode dc = {code}")
        outputs.append(channel.op("v(vout)", point=f"code {code}")[0])
    channel.close()
    outputs = np.array(outputs)

    for code, vout in zip(CODES, outputs):
        print(f"code {code} vout {vout:.7f} V")
    steps = np.diff(outputs) * 1e3
    report("range_up_mv", (outputs[0] - outputs[16]) * 1e3)
    report("range_down_mv", (outputs[16] - outputs[31]) * 1e3)
    report("step_mv", np.abs(steps).max())
    report("monotonic", int(bool((steps < 0).all() or (steps > 0).all())))


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        raise SystemExit(f"trim: {error}") from None

#!/usr/bin/env python3
"""Centroid error after trim: trim search at 27 C and 3.3 V, then 29 spot positions at the corner."""

import numpy as np

from channel_session import INJECTION, SPOT, Channel, condition, position_mv, report, trim_search

# SPOT STAIRCASE
POWER_UP = 1e-3
DWELL = 300e-6
STAIRCASE = "Vpos POS 0 PWL(0 0 " + " ".join(
    f"{POWER_UP + k * DWELL:.6g} {(k - 1) / 4:g} {POWER_UP + k * DWELL + 1e-6:.6g} {k / 4:g}" for k in range(1, 29)) + ")"


def ideal_moment(position, vref):
    """First moment of the spot over 200 pA at the specified positions, in volts."""
    currents = np.array([200e-12 + 1e-9 * np.clip(1 - np.abs(position - n), 0, None) for n in range(8)])
    places = np.array([position_mv(n) * 1e-3 for n in range(8)])[:, None]
    return vref + (currents * places).sum(axis=0) / currents.sum(axis=0)


def main():
    corner = condition()
    channel = Channel(SPOT.replace("Vpos POS 0 0", STAIRCASE) + "\n" + INJECTION, corner)

    # trim search on the tester: one sequence at the reset code, one at the code it gives
    chosen = trim_search(channel)

    # 29 positions at the corner with the code held, a quarter step every 300 us after a
    # 1 ms power-up at position 0, because an operating point is not found on every die
    channel.at_corner()
    channel.set(code=chosen.code, light=1, sequence=0)
    channel.session.command("save pos vout vref")
    channel.tran(POWER_UP + 29 * DWELL)
    time = channel.session.vector("time")
    ends = POWER_UP + DWELL * (np.arange(29) + 1) - 2e-6
    position = np.interp(ends, time, channel.session.vector("pos"))
    vout = np.interp(ends, time, channel.session.vector("vout"))
    vref = np.interp(ends, time, channel.session.vector("vref"))
    if np.abs(position - np.arange(29) / 4).max() > 1e-3:
        raise SystemExit("the spot positions of the staircase are not the quarter steps")
    error = (vout - ideal_moment(position, vref)) * 1e3
    for x, e in zip(position, error):
        print(f"position {x:.2f} error {e:+.3f} mV")
    report("offset_mv", error.mean())
    report("error_mv", np.abs(error).max())
    channel.close()


if __name__ == "__main__":
    main()

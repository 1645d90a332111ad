#!/usr/bin/env python3
"""Centroid error after trim: trim search at 27 C and 3.3 V, then 29 spot positions at the corner."""

import numpy as np

from channel_session import INJECTION, SPOT, Channel, condition, position_mv, report, trim_search
from spice_session import SpiceError

POSITIONS = np.arange(29) / 4

# SPOT STAIRCASE
POWER_UP = 1e-3
DWELL = 300e-6
STAIRCASE = "Vpos POS 0 dc 0 PWL(0 0 " + " ".join(
    f"{POWER_UP + k * DWELL:.6g} {(k - 1) / 4:g} {POWER_UP + k * DWELL + 1e-6:.6g} {k / 4:g}" for k in range(1, 29)) + ")"


def ideal_moment(position, vref):
    """First moment of the spot over 200 pA at the specified positions, in volts."""
    currents = np.array([200e-12 + 1e-9 * np.clip(1 - np.abs(position - n), 0, None) for n in range(8)])
    places = np.array([position_mv(n) * 1e-3 for n in range(8)])[:, None]
    return vref + (currents * places).sum(axis=0) / currents.sum(axis=0)


def swept(channel, stimulus, params):
    """The 29 positions as a dc sweep from the settled state of one operating point from
    the nodesets at position 0."""
    channel.load(stimulus, nodesets=True)
    channel.set(**params)
    channel.op(point="spot position 0")
    channel.settle(stimulus, **params)
    found = channel.sweep("vpos", POSITIONS, ("v(pos)", "v(vout)", "v(vref)"), "spot position")
    return found["v(pos)"], found["v(vout)"], found["v(vref)"]


def staircase(channel):
    """The 29 positions from the staircase in transient, a quarter step every 300 us after
    the power-up."""
    channel.session.command("save pos vout vref")
    channel.tran(POWER_UP + 29 * DWELL)
    time = channel.session.vector("time")
    ends = POWER_UP + DWELL * (np.arange(29) + 1) - 2e-6
    return tuple(np.interp(ends, time, channel.session.vector(name)) for name in ("pos", "vout", "vref"))


def main():
    corner = condition()
    stimulus = SPOT.replace("Vpos POS 0 0", STAIRCASE) + "\n" + INJECTION
    channel = Channel(stimulus, corner)

    # trim search on the tester: one sequence at the reset code, one at the code it gives
    chosen = trim_search(channel)

    # 29 positions at the corner with the code held. Where the sweep is refused, they
    # come from a staircase in transient after a power-up at position 0, a quarter step
    # every 300 us, which needs no operating point.
    held = dict(code=chosen.code, light=1, sequence=0)
    try:
        position, vout, vref = swept(channel, stimulus, dict(vdd=corner["vdd"], vddd=corner["vddd"], **held))
    except SpiceError as error:
        print(f"retry: the sweep of the spot was refused ({str(error).splitlines()[0]}); "
              f"the positions are taken from the staircase in transient", flush=True)
        channel.load(stimulus)
        channel.at_corner()
        channel.set(**held)
        position, vout, vref = staircase(channel)
    if np.abs(position - POSITIONS).max() > 1e-3:
        raise SystemExit("the spot positions are not the quarter steps")
    error = (vout - ideal_moment(position, vref)) * 1e3
    for x, e in zip(position, error):
        print(f"position {x:.2f} error {e:+.3f} mV")
    report("offset_mv", error.mean())
    report("error_mv", np.abs(error).max())
    channel.close()


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Injection steps with the controller acting: trim search at 27 C and 3.3 V, then the
eight 1 ms steps at the corner with every input dark."""

import pathlib

import numpy as np

from channel_session import INJECTION, ROOT, Channel, condition, position_mv, report, trim_search
from tester import cosim_include

# TESTER
# Reset released at 1 ms and start pulsed at 1.05 ms, each through 100 Ohm, and the
# 100 kHz clock inside ctrl_cosim.inc. The controller holds each input for 100 clocks.
# The channel powers up dark from 0 V node voltages during the first millisecond,
# because an operating point with dark rows is not found reliably.
TESTER = """
Vrst RSTSRC 0 PWL(0 0 1m 0 1.000005m {vddd})
Rrst RSTSRC RSTN 100
Vstart STARTSRC 0 PWL(0 0 1.05m 0 1.050005m {vddd} 1.07m {vddd} 1.070005m 0)
Rstart STARTSRC START 100
Xctrl RSTN START INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 BUSY DONE shrike_ctrl_cosim
Cbusy BUSY 0 20f
Cdone DONE 0 20f
"""
STOP = 9.3e-3
HOLD = 1e-3
SAVED = ["time", "vout", "vref"] + [f"inj{n}" for n in range(8)] + [f"row{n}" for n in range(8)]


def step_ends(time, selects, vddd):
    """End time of each input's 1 ms selection, checking that the inputs come one at a
    time and in order."""
    ends = []
    for n, select in enumerate(selects):
        high = select > vddd / 2
        if not high.any():
            raise SystemExit(f"the controller never selected input {n}")
        first, last = time[high][0], time[high][-1]
        if not 0.98 * HOLD < last - first < 1.02 * HOLD:
            raise SystemExit(f"input {n} was selected for {(last - first) * 1e3:.3f} ms, not 1 ms")
        if ends and first < ends[-1] - 1e-6:
            raise SystemExit(f"input {n} was selected before input {n - 1} was released")
        ends.append(last)
    return ends


def sequence(channel, vddd):
    """Run the controller's sequence once; return the step ends and the waveforms."""
    channel.session.command("save " + " ".join(name for name in SAVED if name != "time"))
    channel.session.tran("0.5u", STOP, 0, "2u", uic=True)
    waves = {name: channel.session.vector(name) for name in SAVED}
    return step_ends(waves["time"], [waves[f"inj{n}"] for n in range(8)], vddd), waves


def step_errors_mv(vout, vref):
    """Each step's output against its input's position, mV."""
    if len(vout) != 8:
        raise ValueError(f"{len(vout)} step readings, 8 needed")
    return [(value - vref) * 1e3 - position_mv(n) for n, value in enumerate(vout)]


def worst_error_mv(vout, vref):
    """Largest distance of a step's output from its input's position, mV."""
    return max(abs(error) for error in step_errors_mv(vout, vref))


def at(waves, name, moment):
    return float(np.interp(moment, waves["time"], waves[name]))


def rows_mv(waves, moment):
    """Every row against VREF at one moment, mV, as text."""
    vref = at(waves, "vref", moment)
    return " ".join(f"{(at(waves, f'row{k}', moment) - vref) * 1e3:+.1f}" for k in range(8))


def readings(ends, waves):
    """VOUT just before each step ends, and VREF there."""
    vout = [at(waves, "vout", end - 2e-6) for end in ends]
    vref = at(waves, "vref", ends[-1] - 2e-6)
    return vout, vref


def controller(include="benches/ctrl_cosim.inc"):
    """The d_cosim wrapper include, reading the compiled controller through a link in the run folder."""
    compiled = ROOT / "build/rtl/shrike_ctrl_cosim.vvp"
    if not compiled.is_file():
        raise SystemExit(f"{compiled} is missing: run make rtl")
    link = pathlib.Path(compiled.name)
    link.unlink(missing_ok=True)
    link.symlink_to(compiled)
    return cosim_include(include, link)


def main():
    corner = condition()
    vddd = corner["vddd"]

    # trim search on the tester, with the injection selected by the tester's own sources
    channel = Channel(INJECTION, corner)
    draws = channel.draws()
    code = trim_search(channel).code

    # The controller's d_cosim runs one analysis a process, so the steps at the corner
    # run on a second load of the same die with the code held.
    channel.load(controller() + TESTER + f"\n.param code={code}", "steps")
    if channel.draws() != draws:
        raise SystemExit(f"the second load drew another mismatch sample: {draws} against {channel.draws()}")
    ends, waves = sequence(channel, vddd)
    vout, vref = readings(ends, waves)
    print("before the first step, rows against VREF (mV): " + rows_mv(waves, ends[0] - HOLD - 5e-6))
    for n, (end, error) in enumerate(zip(ends, step_errors_mv(vout, vref))):
        print(f"step {n}: VOUT {error:+.2f} mV from its position; rows against VREF (mV): "
              + rows_mv(waves, end - 2e-6))
    report("error_mv", worst_error_mv(vout, vref))
    channel.close()


if __name__ == "__main__":
    main()

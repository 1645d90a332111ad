#!/usr/bin/env python3
"""Power-up and trim reload through the logic block: trim search at 27 C and 3.3 V, the
output at the chosen code applied directly, then a second load of the same die in which
the supplies ramp and the host reloads the code through shrike_logic."""

import numpy as np

from channel_session import INJECTION, RESET_CODE, SPOT, Channel, condition, report, trim_search
from tester import code_of, logic_block, pwl, serial_load, sources

# LIGHT
# A 1 nA spot at position 2.25 over 200 pA on every row, lit from the start.
POSITION = 2.25
LIT_SPOT = SPOT.replace("Vpos POS 0 0", f"Vpos POS 0 {POSITION}")

# DIRECT CODE
# Power-up from 0 V node voltages with the rig's code sources, read at the end.
DIRECT_STOP = 1.5e-3

# POWER-UP AND RELOAD
# VDD and VREF ramp over 100 us from 10 us, VDDD only at 1 ms. Both resets are held low
# from power-up until two clocks after VDDD is up. The host shifts the 10-bit word in
# for an update at 2.05 ms, with the chosen code on trim_y, which drives the channel, and
# a check code with mixed bits on trim_x. A die trimmed at the reset code would show
# nothing of the serial path, so the two codes are then loaded the other way round, for
# an update at 3.05 ms. Each phase is read at its end. The tester clock runs inside
# shrike_logic_supplied, rising every 10 us, and the host counts its cycles from the
# rise at 1.02 ms.
VDDD_UP = 1.0e-3
FIRST_RISE = 1.02e-3
RESET_RELEASE = 1.035e-3
RELOAD_CYCLE = 93
CHECK_CYCLE = 193
CHECK_CODES = (9, 22)
STOP = 4.0e-3
READ_VDDD_DOWN = 0.99e-3
READ_RESET = 1.99e-3
READ_RELOAD = 2.99e-3
READ_CHECK = STOP - 2e-6
SETTLED_MV = 0.1
SETTLE_WINDOW = 200e-6

SUPPLIES = f"""
Vdd VDD 0 PWL(0 0 10u 0 110u {{vdd}})
Vddd VDDD 0 PWL(0 0 {VDDD_UP:g} 0 {VDDD_UP + 10e-6:g} {{vddd}})
Vref REFSRC 0 PWL(0 0 10u 0 {{10u + 100u*1.2/vdd}} 1.2)
Rref REFSRC VREF 1k
"""

LOGIC_PINS = ("Xlogic VDDD RSTN START TRIMRSTN TRIMSHIFT TRIMDATA TRIMUPDATE\n"
              "+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 BUSY DONE\n"
              "+ HTRIMX0 HTRIMX1 HTRIMX2 HTRIMX3 HTRIMX4 HTRIMY0 HTRIMY1 HTRIMY2 HTRIMY3 HTRIMY4 TRIMOUT\n"
              "+ shrike_logic_supplied\n"
              "Cbusy BUSY 0 20f\nCdone DONE 0 20f\nCtrimout TRIMOUT 0 20f\n")

SAVED = (["vout", "vref"] + [f"htrim{axis}{n}" for axis in "xy" for n in range(5)]
         + [f"xchan.xopen.trimh{n}" for n in range(5)] + [f"inj{n}" for n in range(8)])


def check_code(code):
    """A code with mixed bits that differs from the chosen one."""
    return CHECK_CODES[0] if code != CHECK_CODES[0] else CHECK_CODES[1]


def host(code, second):
    """Tester sources at VDDD levels through 100 Ohm: resets, start, and the serial
    loads of (x, y) = (second, code) and then (code, second). Returns the text and the two
    update edges."""
    first = serial_load(second, code, FIRST_RISE, RELOAD_CYCLE)
    then = serial_load(code, second, FIRST_RISE, CHECK_CYCLE)
    text = sources({
        "rstn": pwl([(RESET_RELEASE, 1)]),
        "start": "0",
        "trimrstn": pwl([(RESET_RELEASE, 1)]),
        "trimshift": pwl(first[0] + then[0]),
        "trimdata": pwl(first[1] + then[1]),
        "trimupdate": pwl(first[2] + then[2]),
    })
    return text, (first[3], then[3])


def at(time, wave, moment):
    return float(np.interp(moment, time, wave))


def settling(time, wave_mv, start, final_mv, band_mv=SETTLED_MV):
    """Largest distance from final_mv after start, and the time from start until the wave
    last leaves final_mv +- band_mv (0 where it never does)."""
    after = time >= start
    if not after.any():
        raise ValueError(f"no time points after {start:g} s")
    distance = np.abs(wave_mv[after] - final_mv)
    outside = time[after][distance > band_mv]
    return float(distance.max()), float(outside[-1] - start) if len(outside) else 0.0


def phase(waves, moment, vdd, vddd):
    """Output against VREF (mV), the codes on the logic's trim_x and trim_y pins and the
    code from the shifters, at one moment."""
    time = waves["time"]
    vout = (at(time, waves["vout"], moment) - at(time, waves["vref"], moment)) * 1e3
    pins = [code_of([at(time, waves[f"htrim{axis}{n}"], moment) for n in range(5)], vddd) for axis in "xy"]
    shifted = [at(time, waves[f"xchan.xopen.trimh{n}"], moment) for n in range(5)]
    return vout, pins, code_of(shifted, vdd)


def direct(channel, code):
    """Settled output against VREF (mV) with code applied by the rig's sources."""
    channel.set(code=code, light=1, sequence=0)
    channel.session.command("save vout vref")
    channel.tran(DIRECT_STOP)
    time = channel.session.vector("time")
    output = (channel.session.vector("vout") - channel.session.vector("vref")) * 1e3
    value = at(time, output, DIRECT_STOP - 2e-6)
    drift = value - at(time, output, DIRECT_STOP - SETTLE_WINDOW)
    if abs(drift) > SETTLED_MV:
        raise SystemExit(f"the output at code {code} applied directly still moves {drift:+.3f} mV "
                         f"in its last {SETTLE_WINDOW * 1e6:.0f} us")
    return value


def main():
    corner = condition()

    # trim search on the tester, as the inject bench runs it
    channel = Channel(LIT_SPOT + "\n" + INJECTION, corner)
    draws = channel.draws()
    code = trim_search(channel).code
    second = check_code(code)
    report("check_code", second)

    # both codes applied directly at the corner
    channel.at_corner()
    direct_mv = direct(channel, code)
    direct_check_mv = direct(channel, second)
    report("direct_mv", direct_mv)
    report("direct_check_mv", direct_check_mv)

    # power-up and reload through the logic block on a second load of the same die
    tester, updates = host(code, second)
    channel.load(LIT_SPOT.replace(".param light=0", ".param light=1") + SUPPLIES + tester, "reload",
                 supplies=False, trim_pins="HTRIMY", logic=logic_block() + LOGIC_PINS)
    if channel.draws() != draws:
        raise SystemExit(f"the second load drew another mismatch sample: {draws} against {channel.draws()}")
    channel.session.command("save " + " ".join(SAVED))
    channel.tran(STOP, max_step=2e-6)
    waves = {name: channel.session.vector(name) for name in ["time"] + SAVED}
    vdd, vddd = corner["vdd"], corner["vddd"]
    time = waves["time"]
    output_mv = (waves["vout"] - waves["vref"]) * 1e3

    # READINGS
    expected = [("VDDD down", READ_VDDD_DOWN, (0, 0), None),
                ("after trim_rst_n", READ_RESET, (RESET_CODE, RESET_CODE), VDDD_UP),
                ("after the reload", READ_RELOAD, (second, code), updates[0]),
                ("after the check code", READ_CHECK, (code, second), updates[1])]
    readings = []
    for what, moment, wanted, change in expected:
        vout_mv, pins, shifted = phase(waves, moment, vdd, vddd)
        text = (f"{what} at {moment * 1e3:.2f} ms: logic pins trim_x {pins[0]} trim_y {pins[1]}, "
                f"shifters code {shifted}, VOUT {vout_mv:+.3f} mV from VREF")
        if change is not None:
            excursion, settle = settling(time[time < moment], output_mv[time < moment], change, vout_mv)
            text += (f"; after the change at {change * 1e3:.3f} ms it strays up to {excursion:.1f} mV "
                     f"and holds within {SETTLED_MV} mV from {settle * 1e6:.0f} us on")
        print(text, flush=True)
        if tuple(pins) != wanted:
            raise SystemExit(f"{what}: the logic pins give trim_x {pins[0]} and trim_y {pins[1]}, "
                             f"not {wanted[0]} and {wanted[1]}")
        if shifted != wanted[1]:
            raise SystemExit(f"{what}: the shifters give code {shifted}, not trim_y {wanted[1]}")
        drift = vout_mv - at(time, output_mv, moment - SETTLE_WINDOW)
        if change is not None and abs(drift) > SETTLED_MV:
            raise SystemExit(f"{what}: the output still moves {drift:+.3f} mV in its last "
                             f"{SETTLE_WINDOW * 1e6:.0f} us")
        readings.append(vout_mv)
    if max(waves[f"inj{n}"].max() for n in range(8)) > 0.2 * vddd:
        raise SystemExit("an INJ pin rose during the reload, with the controller held idle")

    report("vddd_down_mv", readings[0])
    report("reset_mv", readings[1])
    report("reload_mv", readings[2])
    report("check_mv", readings[3])
    report("reload_error_mv", abs(readings[2] - direct_mv))
    report("check_error_mv", abs(readings[3] - direct_check_mv))
    report("error_mv", max(abs(readings[2] - direct_mv), abs(readings[3] - direct_check_mv)))
    channel.close()


if __name__ == "__main__":
    main()

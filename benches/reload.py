#!/usr/bin/env python3
"""Power-up and trim reload through the logic block: trim search at 27 C and 3.3 V, the
output at the chosen code applied directly, then a second load of the same die in which
the supplies ramp and the host reloads the code through shrike_logic."""

import numpy as np

from channel_session import INJECTION, RESET_CODE, SPOT, Channel, condition, injection_readings, report, trim
from tester import clock, code_of, logic_block, pwl, serial_load

# LIGHT
# A 1 nA spot at position 2.25 over 200 pA on every row, lit from the start.
POSITION = 2.25
LIT_SPOT = SPOT.replace("Vpos POS 0 0", f"Vpos POS 0 {POSITION}")

# DIRECT CODE
# Power-up from 0 V node voltages with the rig's code sources, read at the end.
DIRECT_STOP = 1.5e-3

# POWER-UP AND RELOAD
# VDD and VREF ramp over 100 us from 10 us, VDDD only at 1 ms. Both resets are held low
# from power-up until two clocks after VDDD is up, and the host shifts the code in from
# the clock edge at 1.5 ms. The outputs are read at the end of each phase.
VDDD_UP = 1.0e-3
FIRST_RISE = 1.02e-3
RESET_RELEASE = 1.035e-3
LOAD_CYCLE = 48
STOP = 2.6e-3
READ_VDDD_DOWN = 0.99e-3
READ_RESET = 1.49e-3
READ_RELOAD = STOP - 2e-6
SETTLED_MV = 0.1

SUPPLIES = f"""
Vdd VDD 0 PWL(0 0 10u 0 110u {{vdd}})
Vddd VDDD 0 PWL(0 0 {VDDD_UP:g} 0 {VDDD_UP + 10e-6:g} {{vddd}})
Vref REFSRC 0 PWL(0 0 10u 0 {{10u + 100u*1.2/vdd}} 1.2)
Rref REFSRC VREF 1k
"""

LOGIC_PINS = ("Xlogic VDDD CLK RSTN START TRIMRSTN TRIMSHIFT TRIMDATA TRIMUPDATE\n"
              "+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 BUSY DONE HTRIM0 HTRIM1 HTRIM2 HTRIM3 HTRIM4\n"
              "+ shrike_logic_cosim\n"
              "Cbusy BUSY 0 20f\nCdone DONE 0 20f\n")

SAVED = (["vout", "vref"] + [f"htrim{n}" for n in range(5)] + [f"xchan.xopen.trimh{n}" for n in range(5)]
         + [f"inj{n}" for n in range(8)])


def host(code):
    """Tester sources at VDDD levels through 100 Ohm: clock, resets, start and the serial
    load of code."""
    shift, data, update, taken = serial_load(code, FIRST_RISE, LOAD_CYCLE)
    sources = {
        "clk": clock(FIRST_RISE),
        "rstn": pwl([(RESET_RELEASE, 1)]),
        "start": "0",
        "trimrstn": pwl([(RESET_RELEASE, 1)]),
        "trimshift": pwl(shift),
        "trimdata": pwl(data),
        "trimupdate": pwl(update),
    }
    lines = []
    for name, source in sources.items():
        lines.append(f"V{name} {name.upper()}SRC 0 {source}")
        lines.append(f"R{name} {name.upper()}SRC {name.upper()} 100")
    return "\n".join(lines), taken


def at(time, wave, moment):
    return float(np.interp(moment, time, wave))


def phase(waves, moment, vdd, vddd):
    """Output against VREF (mV), the code on the logic's pins and the code from the
    shifters, at one moment."""
    time = waves["time"]
    vout = (at(time, waves["vout"], moment) - at(time, waves["vref"], moment)) * 1e3
    pins = [at(time, waves[f"htrim{n}"], moment) for n in range(5)]
    shifted = [at(time, waves[f"xchan.xopen.trimh{n}"], moment) for n in range(5)]
    return vout, code_of(pins, vddd), code_of(shifted, vdd)


def main():
    corner = condition()

    # trim search on the tester, as the inject bench runs it
    channel = Channel(LIT_SPOT + "\n" + INJECTION, corner)
    draws = channel.draws()
    channel.at_trim_condition()
    vout, vref = injection_readings(channel)
    report("untrimmed_offset_mv", 1e3 * trim.offset(vout, vref))
    code = trim.trim_code(vout, vref, RESET_CODE).code
    report("code", code)

    # the chosen code applied directly at the corner
    channel.at_corner()
    channel.set(code=code, light=1, sequence=0)
    channel.session.command("save vout vref")
    channel.tran(DIRECT_STOP)
    time = channel.session.vector("time")
    direct = channel.session.vector("vout") - channel.session.vector("vref")
    direct_mv = at(time, direct, DIRECT_STOP - 2e-6) * 1e3
    drift_mv = direct_mv - at(time, direct, DIRECT_STOP - 200e-6) * 1e3
    if abs(drift_mv) > SETTLED_MV:
        raise SystemExit(f"the output at code {code} applied directly still moves {drift_mv:+.3f} mV "
                         f"in its last 200 us")
    report("direct_mv", direct_mv)

    # power-up and reload through the logic block on a second load of the same die
    tester, taken = host(code)
    channel.load(LIT_SPOT.replace(".param light=0", ".param light=1") + SUPPLIES + tester, "reload",
                 supplies=False, trim_pins="HTRIM", logic=logic_block() + LOGIC_PINS)
    if channel.draws() != draws:
        raise SystemExit(f"the second load drew another mismatch sample: {draws} against {channel.draws()}")
    channel.session.command("save " + " ".join(SAVED))
    channel.tran(STOP, max_step=2e-6)
    waves = {name: channel.session.vector(name) for name in ["time"] + SAVED}
    vdd, vddd = corner["vdd"], corner["vddd"]

    expected = [("VDDD down", READ_VDDD_DOWN, 0), ("after trim_rst_n", READ_RESET, RESET_CODE),
                ("after the reload", READ_RELOAD, code)]
    readings = []
    for what, moment, wanted in expected:
        vout_mv, pins, shifted = phase(waves, moment, vdd, vddd)
        print(f"{what} at {moment * 1e3:.2f} ms: logic pins code {pins}, shifters code {shifted}, "
              f"VOUT {vout_mv:+.3f} mV from VREF", flush=True)
        if shifted != wanted:
            raise SystemExit(f"{what}: the shifters give code {shifted}, not {wanted}")
        readings.append(vout_mv)
    if max(waves[f"inj{n}"].max() for n in range(8)) > 0.2 * vddd:
        raise SystemExit("an INJ pin rose during the reload, with the controller held idle")
    late_mv = phase(waves, READ_RELOAD - 200e-6, vdd, vddd)[0]
    if abs(readings[-1] - late_mv) > SETTLED_MV:
        raise SystemExit(f"the output after the reload still moves {readings[-1] - late_mv:+.3f} mV "
                         f"in its last 200 us")

    report("vddd_down_mv", readings[0])
    report("reset_mv", readings[1])
    report("reload_mv", readings[2])
    report("update_ms", taken * 1e3)
    report("error_mv", abs(readings[2] - direct_mv))
    channel.close()


if __name__ == "__main__":
    main()

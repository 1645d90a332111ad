#!/usr/bin/env python3
"""Verilog-A model against the transistor channel on the centroid transfer at code 16."""

import pathlib

import numpy as np

from channel_session import ROOT, SPOT, Channel, condition, report
from check_state import state_problems
from model_parameters import model_line, parameters
from spice_session import SpiceError, SpiceSession

POSITIONS = np.arange(29) / 4

# The transfer's own stimulus: the spot at Vpos and no row injected, with the nodesets.
TRANSFER = SPOT + f"""
.include {ROOT}/benches/idle_inject.inc
"""

# The model is cheap, so its operating points are solved far tighter than the
# transistors', to avoid adding a convergence error of 0.1 mV to the comparison.
MODEL = """
.option noopiter gminfactor=2 reltol=1e-6 abstol=1e-15 vntol=1e-9
.nodeset v(VOUT)=1.2 v(ROW0)=1.2 v(ROW1)=1.2 v(ROW2)=1.2 v(ROW3)=1.2 v(ROW4)=1.2 v(ROW5)=1.2 v(ROW6)=1.2 v(ROW7)=1.2
Nchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 shrike_model
"""


def differences_mv(model, transistors):
    """Model less transistors at each position, mV, from VOUT - VREF in volts."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ValueError("the model and the transistors need the same positions")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ValueError("an output is not a number")
    return (model - transistors) * 1e3


def sweep(session, op):
    """VOUT - VREF at every position, one operating point each from the nodesets."""
    outputs = []
    for position in POSITIONS:
        session.command(f"alter vpos dc = {position:g}")
        vout, vref = op(position)
        outputs.append(vout - vref)
    return np.array(outputs)


def transistor_transfer(corner):
    channel = Channel(TRANSFER, corner, nodesets=True)
    try:
        channel.set(light=1)
        return sweep(channel.session, lambda position: channel.op("v(vout)", "v(vref)", point=f"position {position:g}"))
    finally:
        channel.close()


def model_transfer(corner, values):
    deck = "\n".join([
        "shrike-spot channel model",
        f".include {corner['header']}",
        f".include {ROOT}/benches/supplies.inc",
        f".include {ROOT}/benches/rig.inc",
        SPOT.replace(".param light=0", ".param light=1"),
        f".include {ROOT}/benches/idle_inject.inc",
        model_line(values),
        MODEL,
        ".end",
    ])
    (pathlib.Path(corner["dir"]) / "model.sp").write_text(deck)
    session = SpiceSession(directory=corner["dir"])

    def op(position):
        session.op()
        vout, vref = (float(session.value(name)) for name in ("v(vout)", "v(vref)"))
        found = state_problems([(vout - vref) * 1e3], [])
        if found:
            raise SpiceError("false operating point of the model: " + "; ".join(found))
        return vout, vref

    try:
        session.load(deck)
        return sweep(session, op)
    finally:
        session.close()


def main():
    corner = condition()
    values = parameters(corner, report=report)
    for name, value in values.items():
        report(name, value)

    transistors = transistor_transfer(corner)
    model = model_transfer(corner, values)
    difference = differences_mv(model, transistors)
    for x, t, m, d in zip(POSITIONS, transistors, model, difference):
        print(f"position {x:.2f} transistors {t * 1e3:+.3f} mV model {m * 1e3:+.3f} mV difference {d:+.3f} mV")
    report("error_mv", np.abs(difference).max())


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError) as error:
        raise SystemExit(f"model: {error}") from None

#!/usr/bin/env python3
"""Loop gains of the cell on the pixel network by injected probes: the coupled input loops
of rows and columns, and the centroid loops of both axes."""

import numpy as np

from cell_session import SPOT, SettledCell
from channel_session import ROOT, condition, report
from spice_session import SpiceError, op_flags

ROWS = " ".join(f"ROW{n}" for n in range(8))
COLUMNS = " ".join(f"COL{n}" for n in range(8))
SENSE_ROWS = " ".join(f"SENSER{n}" for n in range(8))
SENSE_COLUMNS = " ".join(f"SENSEC{n}" for n in range(8))

# CELL WITH THE PROBES
# Every line reaches its amplifier's sense input through a source, and each buffer output
# its B gates, so any set of loops can be broken by one injected signal.
INSTANCE = f"""
Xcell VDD 0 VDDD VREF VOUTX VOUTY {ROWS}
+ {COLUMNS}
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4
+ TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4
+ {SENSE_ROWS}
+ {SENSE_COLUMNS}
+ VOUTX VOUTY GATEBX GATEBY RXT RXT shrike_cell_open
""" + "\n".join(f"Vsr{n} SENSER{n} ROW{n} dc 0 ac 0\nVsc{n} SENSEC{n} COL{n} dc 0 ac 0" for n in range(8)) + """
Vprobex GATEBX VOUTX dc 0 ac 0
Vprobey GATEBY VOUTY dc 0 ac 0
"""
STATE = ("v(voutx)", "v(vouty)", "v(vref)", "v(xcell.strhix)", "v(xcell.strlox)", "v(xcell.strhiy)", "v(xcell.strloy)")

# The spot's position follows posx and posy; -10 moves it off the array.
STIMULUS = (SPOT.replace(".param light=0 k=0", ".param light=1 k=0 posx=3 posy=3")
            .replace("Vposx POSX 0 dc 3.5 PWL(0 3.5)", "Vposx POSX 0 {posx}")
            .replace("Vposy POSY 0 dc 3.5 PWL(0 3.5)", "Vposy POSY 0 {posy}")
            + f"\n.include {ROOT}/benches/idle_inject.inc")

# PROBES
# name: (sources driven with their sign, returned signal, injected signal). The pair
# probe breaks row 3 and column 3 together, common every line together, split the rows
# against the columns.
ALL_ROWS = [f"vsr{n}" for n in range(8)]
ALL_COLUMNS = [f"vsc{n}" for n in range(8)]
PROBES = {
    "row": ({"vsr3": 1}, ["row3"], ["senser3"]),
    "column": ({"vsc3": 1}, ["col3"], ["sensec3"]),
    "pair": ({"vsr3": 1, "vsc3": 1}, ["row3", "col3"], ["senser3", "sensec3"]),
    "common": ({name: 1 for name in ALL_ROWS + ALL_COLUMNS},
               [f"row{n}" for n in range(8)] + [f"col{n}" for n in range(8)],
               [f"senser{n}" for n in range(8)] + [f"sensec{n}" for n in range(8)]),
    "split": ({**{name: 1 for name in ALL_ROWS}, **{name: -1 for name in ALL_COLUMNS}},
              [f"row{n}" for n in range(8)] + [f"-col{n}" for n in range(8)],
              [f"senser{n}" for n in range(8)] + [f"-sensec{n}" for n in range(8)]),
    "network_x": ({"vprobex": 1}, ["voutx"], ["gatebx"]),
    "network_y": ({"vprobey": 1}, ["vouty"], ["gateby"]),
}
INPUT_PROBES = ("row", "column", "pair", "common", "split")
NETWORK_PROBES = ("network_x", "network_y")

# CASES
# (code, light, k, posx, posy, probes). At code 16: every line at 0.1 nA, line 3 at 1.2 and
# 2.4 nA over 0.2 and 0.4 nA, row 3 at 4.8 nA with k = 1, and the
# bright field, 2.4 nA on every column and 4.8 nA on every row. Codes 0 and 31 set the
# mirror ratios from 0.6 to 1.7, each at half and twice the test light and in the bright
# field.
ALL = INPUT_PROBES + NETWORK_PROBES
CASES = [
    (16, 0.5, 0, -10, -10, ALL),
    (16, 1, 0, 3, 3, ALL),
    (16, 2, 0, 3, 3, ALL),
    (16, 2, 1, 3, 3, ALL),
    (16, 12, 1, -10, -10, ALL),
] + [case for code in (0, 31) for case in (
    [(code, light, 0, 3.5, 3.5, NETWORK_PROBES) for light in (0.5, 2)] + [(code, 12, 1, -10, -10, NETWORK_PROBES)])]


def phase_margin(frequency, loop):
    """Phase margin in degrees at the last frequency where the loop gain's magnitude falls
    through 1, its phase taken into (-360, 0]. A loop gain that never falls through 1
    raises ValueError."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 2:
        raise ValueError("frequency and loop gain must be vectors of the same length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise ValueError("the loop gain is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies do not rise")
    gain = np.log(np.abs(loop))
    falls = np.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    if len(falls) == 0:
        raise ValueError("the loop gain never falls through 1")
    index = falls[-1]
    share = gain[index] / (gain[index] - gain[index + 1])
    phase = np.unwrap(np.angle(loop))
    crossing = phase[index] + share * (phase[index + 1] - phase[index])
    wrapped = (np.degrees(crossing) % 360) - 360
    crossover = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
    return 180 + wrapped, crossover


def signal(session, names):
    """Sum of node voltages of the ac plot, a leading minus subtracting one."""
    total = 0
    for name in names:
        sign = -1 if name.startswith("-") else 1
        total = total + sign * session.vector(name.lstrip("-"))
    return total


def probe(cell, name, point):
    sources, returned, injected = PROBES[name]
    for source, sign in sources.items():
        cell.session.command(f"alter {source} acmag = {abs(sign)}")
        cell.session.command(f"alter {source} acphase = {0 if sign > 0 else 180}")
    lines = cell.session.command("ac dec 10 10 1meg")
    flagged = op_flags(lines)
    if flagged:
        raise SpiceError(f"{point}: the ac analysis's operating point was flagged: {flagged[0].strip()}")
    loop = -signal(cell.session, returned) / signal(cell.session, injected)
    frequency = np.real(cell.session.vector("frequency"))
    for source in sources:
        cell.session.command(f"alter {source} acmag = 0")
        cell.session.command(f"alter {source} acphase = 0")
    try:
        return phase_margin(frequency, loop)
    except ValueError as error:
        raise SpiceError(f"{point}, {name} probe: {error}") from None


def main():
    corner = condition()
    cell = SettledCell(STIMULUS, corner, instance=INSTANCE, state=STATE)
    worst = {}
    for code, light, deep, posx, posy, probes in CASES:
        point = f"code {code} light {light:g} k {deep} spot ({posx:g}, {posy:g})"
        cell.apply(codex=code, codey=code, light=light, k=deep, posx=posx, posy=posy)
        cell.settled_op(point)
        for name in probes:
            margin, crossover = probe(cell, name, point)
            print(f"{point}, {name} probe: margin {margin:.1f} deg at {crossover:.0f} Hz", flush=True)
            key = name + ("_bright" if light > 10 and name in NETWORK_PROBES else "")
            worst[key] = min(worst.get(key, 1000), margin)
    cell.close()

    for key in sorted(worst):
        report(f"pm_{key}_deg", worst[key])
    report("pm_input_deg", min(worst[name] for name in INPUT_PROBES))


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        raise SystemExit(f"cell_loops: {error}") from None

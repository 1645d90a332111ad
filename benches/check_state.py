#!/usr/bin/env python3
"""Fail a channel run whose operating point ngspice flagged or that lies far from the sane state."""

import math
import os
import re
import sys
from pathlib import Path

# FLAGS
# ngspice only warns on these and goes on from wherever the iteration stopped.
FLAGS = [
    ("singular matrix", re.compile(r"singular matrix", re.I)),
    ("pivot not found", re.compile(r"pivot for step .* not found", re.I)),
    ("voltage beyond vmax", re.compile(r"greater than specified by vmax", re.I)),
    ("transient operating point", re.compile(r"transient op started", re.I)),
]

# SANE STATE
# Every deck prints the worst of its operating points under these names. VOUT stays
# within the positions (45 mV) and the trim range (30 mV) of VREF, and the string span
# is 90 mV at every corner.
VOUT_MAX_MV = 100
SPAN_MV = (80, 100)
NAMES = ("state_vout_mv", "state_span_low_mv", "state_span_high_mv")
STATE_LINE = re.compile(r"^\s*(state_\w+)\s*=\s*(.*?)\s*$")


def state_figures(text):
    """Every state_* line of the log, as name -> list of values."""
    found = {}
    for line in text.splitlines():
        match = STATE_LINE.match(line)
        if not match:
            continue
        name, word = match[1], match[2]
        if name not in NAMES:
            raise ValueError(f"unknown state line: {line.strip()}")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"unreadable state line: {line.strip()}") from None
        if not math.isfinite(value):
            raise ValueError(f"state line is not a number: {line.strip()}")
        found.setdefault(name, []).append(value)
    return found


def problems(text, state=True):
    """What is wrong with the run whose log is text; empty for a sound run. Without
    state, only the flags are read, for a deck that has no sane state (supplies off)."""
    found = []
    for what, pattern in FLAGS:
        lines = [line.strip() for line in text.splitlines() if pattern.search(line)]
        if lines:
            found.append(f"ngspice flagged {what} ({len(lines)} lines), first: {lines[0]}")
    if not state:
        return found

    try:
        figures = state_figures(text)
    except ValueError as error:
        return found + [str(error)]
    for name in NAMES:
        if name not in figures:
            found.append(f"{name} is missing: the deck did not print its state")
    spans = figures.get("state_span_low_mv", []) + figures.get("state_span_high_mv", [])
    return found + state_problems(figures.get("state_vout_mv", []), spans)


def state_problems(vout_mv, span_mv):
    """VOUT against VREF and STRHI - STRLO, both in mV, each a list, against the sane state."""
    found = []
    for value in vout_mv:
        if not abs(value) <= VOUT_MAX_MV:
            found.append(f"VOUT lies {value:.1f} mV from VREF, beyond {VOUT_MAX_MV} mV")
    for value in span_mv:
        if not SPAN_MV[0] <= value <= SPAN_MV[1]:
            found.append(f"string span {value:.1f} mV, outside {SPAN_MV[0]} to {SPAN_MV[1]} mV")
    return found


def main(arguments):
    if arguments not in ([], ["--flags-only"]):
        sys.exit("usage: check_state.py [--flags-only]")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("check_state: SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"check_state: {log} is missing")
    found = problems(log.read_text(errors="replace"), state=not arguments)
    for problem in found:
        print(problem, file=sys.stderr)
    if found:
        more = f" (and {len(found) - 1} more)" if len(found) > 1 else ""
        sys.exit(f"check_state: run rejected{more}: {found[0]}")
    print("check_state: operating points sound")


if __name__ == "__main__":
    main(sys.argv[1:])

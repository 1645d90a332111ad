#!/usr/bin/env python3
import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE = Path("ihp-sg13g2") / "shrike_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(Exception):
    pass


# READERS
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise FlowError(f"{what} is not a number: {value!r}")
    try:
        parsed = float(value)
    except ValueError:
        raise FlowError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(parsed):
        raise FlowError(f"{what} is not finite: {value!r}")
    return parsed


def count(value, what):
    parsed = number(value, what)
    if parsed < 0 or parsed != int(parsed):
        raise FlowError(f"{what} is not a count: {value!r}")
    return int(parsed)


def metrics(path, names):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled metrics {path}: {error}") from None
    if not isinstance(data, dict):
        raise FlowError(f"garbled metrics {path}: not an object")
    missing = [name for name in names if name not in data]
    if missing:
        raise FlowError(f"metrics {path} lack {', '.join(missing)}")
    return {name: number(data[name], f"{name} in {path}") for name in names}


def corner_slacks(path):
    """{(corner, check): slack in ns} from the flow's per-corner report, every corner and check once."""
    slacks = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"unparsed line in {path}: {line!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"{path} gives {fields[1]} at {fields[0]} twice")
        slacks[key] = number(fields[2], f"{fields[1]} slack at {fields[0]} in {path}")
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def route_drc(path):
    """Violations in the detailed router's report; an empty report is a clean route."""
    text = read_text(path)
    found = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and not found:
        raise FlowError(f"unparsed route DRC report {path}")
    return found


def layout_drc(path):
    """(rule violations, density items) in KLayout's report database.

    Global density and coverage rules are judged on the filled chip, not on a block, so
    they are counted apart."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"garbled DRC report {path}: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise FlowError(f"{path} is not a KLayout report database")
    described = {}
    for category in root.iter("category"):
        described[category.findtext("name", "").strip("'")] = category.findtext("description", "")
    violations = density = 0
    for item in root.find("items").iter("item"):
        name = item.findtext("category", "").strip("'")
        if name not in described:
            raise FlowError(f"{path} has an item of the unknown rule {name!r}")
        found = count(item.findtext("multiplicity", "1"), f"multiplicity of {name} in {path}")
        text = described[name].lower()
        if "density" in text or "coverage ratio" in text:
            density += found
        else:
            violations += found
    return violations, density


# AGREEMENT
def agrees(own, flow):
    """The per-corner worst against the flow's rounded metric."""
    return abs(own - flow) <= 1e-3 + 1e-5 * abs(flow)


# RESULTS
def results(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    final = work / "results" / STAGE / "6_final.gds"
    if not final.is_file() or final.stat().st_size == 0:
        raise FlowError(f"no routed layout at {final}")

    finish = metrics(logs / "6_report.json", [
        "finish__timing__setup__ws", "finish__timing__hold__ws",
        "finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout",
        "finish__design__instance__count__stdcell", "finish__design__core__area", "finish__design__die__area",
        "finish__flow__errors__count"])
    route = metrics(logs / "5_2_route.json", [
        "detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
        "detailedroute__antenna__violating__pins"])

    errors = count(finish["finish__flow__errors__count"], "flow errors")
    if errors:
        raise FlowError(f"the flow reported {errors} errors")

    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    figures = {}
    for check in CHECKS:
        figures[f"{check}_slack_ns"] = worst(slacks, check)
        flow = finish[f"finish__timing__{check}__ws"]
        if not agrees(figures[f"{check}_slack_ns"], flow):
            raise FlowError(f"worst {check} slack over the corners, {figures[f'{check}_slack_ns']} ns, "
                            f"is not the flow's {flow} ns")
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]

    figures["route_drc"] = route_drc(reports / "5_route_drc.rpt")
    if figures["route_drc"] != count(route["detailedroute__route__drc_errors"], "route DRC errors"):
        raise FlowError("the route DRC report and the router's count differ")
    read_text(reports / "drt_antennas.log")
    figures["antenna_nets"] = count(route["detailedroute__antenna__violating__nets"], "antenna nets")
    figures["antenna_pins"] = count(route["detailedroute__antenna__violating__pins"], "antenna pins")
    figures["slew_violations"] = count(finish["finish__timing__drv__max_slew"], "slew violations")
    figures["cap_violations"] = count(finish["finish__timing__drv__max_cap"], "capacitance violations")
    figures["fanout_violations"] = count(finish["finish__timing__drv__max_fanout"], "fanout violations")
    figures["layout_drc"], figures["density_rules"] = layout_drc(reports / "6_drc.lyrdb")
    figures["violations"] = sum(figures[name] for name in (
        "route_drc", "antenna_nets", "slew_violations", "cap_violations", "fanout_violations", "layout_drc"))

    figures["cells"] = count(finish["finish__design__instance__count__stdcell"], "cells")
    figures["core_area_um2"] = finish["finish__design__core__area"]
    figures["die_area_um2"] = finish["finish__design__die__area"]
    return figures


# RUN
def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    with open(log, "w") as output:
        status = subprocess.call(["sh", str(ROOT / "flow" / "run.sh"), str(work)], stdout=output,
                                 stderr=subprocess.STDOUT, cwd=ROOT)
    if status != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError("the flow failed with status {}, in {}:\n{}".format(status, log, "\n".join(tail)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the logic through the OpenROAD flow and prints its figures.")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run in the folder")
    arguments = parser.parse_args(argv)
    out = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        parser.error("give --out or set SIGNOFF_DIR")
    work = Path(out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if not arguments.reports_only:
            run_flow(work)
        figures = results(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Plot the transfer bench's error against spot position from its log."""

import pathlib
import re
import sys

ROW = re.compile(r"^position\s+(\S+)\s+error\s+(\S+)\s+mV\s*$")


def read_error(log):
    """Spot positions and errors (mV) from the 'position X error E mV' lines of a transfer log."""
    points = []
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        if not line.startswith("position "):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"{log}: unparsed line {line!r}")
        points.append((float(match[1]), float(match[2])))
    if len(points) != 29:
        raise ValueError(f"{log}: {len(points)} positions where 29 were expected")
    return points


def netlist_label(log):
    """'extracted core' where the run simulated an extracted netlist, else 'schematic'. The
    netlists sit beside the spec folder of the run: OUT/netlists and OUT/spec/transfer/tt/command.log."""
    folder = pathlib.Path(log).resolve().parents[3] / "netlists"
    netlists = sorted(folder.glob("*.spice"))
    if not netlists:
        raise ValueError(f"{folder}: no netlists of the run")
    extracted = [path for path in netlists if "extracted" in path.read_text(errors="replace").split("\n", 1)[0]]
    return "extracted core" if extracted else "schematic"


def main(folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    logs = sorted(pathlib.Path(folder).glob("**/transfer/tt/command.log"), key=lambda path: path.stat().st_mtime)
    if not logs:
        raise SystemExit(f"no transfer run log under {folder}")
    points = read_error(logs[-1])
    label = netlist_label(logs[-1])
    mean = sum(error for _, error in points) / len(points)
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot([x for x, _ in points], [error - mean for _, error in points], "o-", markersize=3)
    axes.axhline(4, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-4, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("spot position (input)")
    axes.set_ylabel("error after offset (mV)")
    axes.set_title(f"transfer at tt, {label}, offset {mean:.2f} mV", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png} from {logs[-1]}")


if __name__ == "__main__":
    main(*sys.argv[1:3])

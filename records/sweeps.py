#!/usr/bin/env python3
"""Runs the channel model over spot position, width and background, and writes doc/sweeps.md."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "records"), str(ROOT / "benches")]

from signoff_runs import RecordError, describe_netlists, exit_status, figure, netlists, revision  # noqa: E402

MODEL_SOURCE = ROOT / "model" / "shrike_channel.va"
MODEL_OSDI = ROOT / "build" / "model" / "shrike_channel.osdi"
PARAMETER_RUN = "model_tt"
PARAMETER_LOG = Path(PARAMETER_RUN, "spec", "model", "tt", "command.log")
RESULTS = "sweeps.json"
VOUT_MAX_MV = 100

SPOT = 1e-9
BACKGROUND = 200e-12
POSITION_STEPS = 64
WIDTHS = [round(0.3 + 0.1 * k, 1) for k in range(18)]
BACKGROUNDS = [round(0.1e-9 * k, 13) for k in range(11)]
COARSE_STEPS = 8


# LIGHT
def position_mv(n):
    return -45.0 + 90.0 * n / 7


def spot_currents(position, background=BACKGROUND, spot=SPOT):
    """The transfer bench's spot: spot split between the two rows next to position."""
    return [background + spot * max(0.0, 1 - abs(position - n)) for n in range(8)]


def gaussian_currents(position, sigma, background=BACKGROUND, spot=SPOT):
    """A Gaussian spot of total spot, each row collecting its own pitch; light beyond the
    end rows is lost."""
    if not sigma > 0:
        raise ValueError(f"spot sigma {sigma} must be positive")

    def cumulative(x):
        return 0.5 * (1 + math.erf((x - position) / (sigma * math.sqrt(2))))

    return [background + spot * (cumulative(n + 0.5) - cumulative(n - 0.5)) for n in range(8)]


def ideal_moment(currents, vref):
    """First moment of the row currents over the specified positions at VREF, in volts."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (8,) or not np.all(np.isfinite(currents)) or np.any(currents < 0):
        raise ValueError("eight row currents, none negative, are needed")
    if currents.sum() <= 0:
        raise ValueError("the rows carry no current")
    places = np.array([position_mv(n) * 1e-3 for n in range(8)])
    return vref + float((currents * places).sum() / currents.sum())


def sweep_points():
    """Every point of the three sweeps as (sweep, label, setting, position, currents)."""
    points = []
    for k in range(7 * POSITION_STEPS + 1):
        position = k / POSITION_STEPS
        points.append(("position", "spot 1 nA over 200 pA", None, position, spot_currents(position)))
    for sigma in WIDTHS:
        for k in range(7 * COARSE_STEPS + 1):
            position = k / COARSE_STEPS
            points.append(("width", f"sigma {sigma:g}", sigma, position, gaussian_currents(position, sigma)))
    for background in BACKGROUNDS:
        for k in range(7 * COARSE_STEPS + 1):
            position = k / COARSE_STEPS
            points.append(("background", f"background {background * 1e9:g} nA", background, position,
                           spot_currents(position, background)))
    return points


# PARAMETERS
def model_parameter_names(source=MODEL_SOURCE):
    """The parameters that the Verilog-A model declares."""
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", Path(source).read_text(), re.M)
    if not names:
        raise RecordError(f"{source} declares no parameters")
    return names


def bench_parameters(log, names):
    """The model parameters that the model bench printed, by name."""
    found = {}
    for name in names:
        value = figure(log, name)
        if value is not None:
            found[name] = value
    if not found:
        raise RecordError(f"{log}: the model bench printed no model parameter")
    return found


# MODEL RUN
DECK = """shrike-spot model sweeps
.temp 27
.param vdd=3.3 vddd=1.2
.include {root}/benches/supplies.inc
.include {root}/benches/rig.inc
.include {root}/benches/idle_inject.inc
{sources}
{model}
Nchan VDD 0 VDDD VREF VOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 shrike_model
.nodeset v(VOUT)=1.2 v(ROW0)=1.2 v(ROW1)=1.2 v(ROW2)=1.2 v(ROW3)=1.2 v(ROW4)=1.2 v(ROW5)=1.2 v(ROW6)=1.2 v(ROW7)=1.2
.end
"""


def run(build):
    from model_parameters import model_line
    from spice_session import SpiceError, SpiceSession

    build = Path(build)
    values = bench_parameters(build / PARAMETER_LOG, model_parameter_names())
    if not MODEL_OSDI.is_file():
        raise RecordError(f"{MODEL_OSDI} is missing: run make model")
    deck = DECK.format(root=ROOT, model=model_line(values),
                       sources="\n".join(f"Iph{n} ROW{n} 0 0" for n in range(8)))
    (build / "sweeps.sp").write_text(deck)
    session = SpiceSession(init_lines=["set num_threads=1", f"osdi {MODEL_OSDI}"], directory=build)
    session.load(deck)

    results = []
    for sweep, label, setting, position, currents in sweep_points():
        point = {"sweep": sweep, "label": label, "setting": setting, "position": position}
        try:
            for n, current in enumerate(currents):
                session.command(f"alter iph{n} dc = {current:.9g}")
            session.op()
            vout, vref = (float(session.value(name)) for name in ("v(vout)", "v(vref)"))
            if not abs(vout - vref) * 1e3 <= VOUT_MAX_MV:
                raise SpiceError(f"VOUT lies {(vout - vref) * 1e3:.1f} mV from VREF")
            point["error_mv"] = (vout - ideal_moment(currents, vref)) * 1e3
        except SpiceError as error:
            point["failure"] = str(error).splitlines()[0]
        results.append(point)
    session.close()

    (build / RESULTS).write_text(json.dumps({"parameters": values, "points": results}, indent=1))
    failed = [point for point in results if "failure" in point]
    print(f"{len(results)} points, {len(failed)} failed")
    return 1 if failed else 0


# RECORD
def worst(points):
    """The point of largest error magnitude among those that gave one, or None."""
    valued = [point for point in points if "error_mv" in point]
    return max(valued, key=lambda point: abs(point["error_mv"])) if valued else None


def summarise(points):
    """Per sweep: points, failures and the worst point; per setting the worst error."""
    found = {}
    for sweep in ("position", "width", "background"):
        mine = [point for point in points if point["sweep"] == sweep]
        settings = {}
        for point in mine:
            settings.setdefault(point["label"], []).append(point)
        found[sweep] = {
            "count": len(mine),
            "failed": [point for point in mine if "failure" in point],
            "worst": worst(mine),
            "settings": {label: worst(group) for label, group in settings.items()},
        }
    return found


def plots(points, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    position = [point for point in points if point["sweep"] == "position" and "error_mv" in point]
    figure_, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot([point["position"] for point in position], [point["error_mv"] for point in position], lw=1)
    axis.set_xlabel("spot position (pitches)")
    axis.set_ylabel("error (mV)")
    axis.set_title("model at tt, 1 nA spot over 200 pA, against the ideal first moment", fontsize=9)
    axis.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(folder / "sweeps_position.png")
    plt.close(figure_)

    figure_, (left, right) = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for axis, sweep, scale, label in ((left, "width", 1, "spot sigma (pitches)"),
                                      (right, "background", 1e9, "background per row (nA)")):
        settings = sorted({point["setting"] for point in points if point["sweep"] == sweep})
        worst_points = [worst([point for point in points if point["sweep"] == sweep and point["setting"] == s])
                        for s in settings]
        axis.plot([s * scale for s, point in zip(settings, worst_points) if point],
                  [abs(point["error_mv"]) for point in worst_points if point], marker="o", ms=3)
        axis.set_xlabel(label)
        axis.set_ylabel("largest |error| (mV)")
        axis.grid(alpha=0.3)
    figure_.suptitle("model at tt, worst over spot positions in steps of 1/8 pitch", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(folder / "sweeps_width_background.png")
    plt.close(figure_)


def record(build, output, plot_folder):
    build = Path(build)
    commit, changed = revision(build / "revision.txt")
    model_status = exit_status(build / f"{PARAMETER_RUN}.status")
    sweep_status = exit_status(build / "sweeps.status")
    kinds = netlists(build / PARAMETER_RUN) if (build / PARAMETER_RUN / "netlists").is_dir() else None
    model_error = None
    if (build / PARAMETER_LOG).exists():
        model_error = figure(build / PARAMETER_LOG, "error_mv")

    lines = ["# Model sweeps (generated by records/sweeps.py)", ""]
    where = describe_netlists(kinds) if kinds else "a run whose netlists are missing"
    dirty = f", with local changes in {', '.join(changed)}" if changed else ""
    lines += [
        "Every figure here comes from the Verilog-A model (model/shrike_channel.va), with the "
        f"parameters that the model bench took at tt from block simulations of {where}, at commit "
        f"{commit}{dirty}. The error is VOUT against the ideal first moment of the row currents over "
        "the specified positions VREF + (-45 + 90 n/7) mV at the VREF pin, at code 16 with no trim.",
        "",
        "```",
        f"signoff sim signoff/shrike.toml model --corner tt --samples 0 --out build/sweeps/{PARAMETER_RUN}",
        "python3 records/sweeps.py run --build build/sweeps",
        "```",
        "",
        "## Runs",
        "",
        "| run | exit status |",
        "|---|---|",
        f"| model bench at tt | {'did not finish' if model_status is None else model_status} |",
        f"| model sweeps | {'did not finish' if sweep_status is None else sweep_status} |",
        "",
    ]
    if model_error is not None:
        lines += [f"The model bench put the model within {model_error:.3g} mV of the transistor channel "
                  "over the 29 positions of the transfer at tt.", ""]

    results_path = build / RESULTS
    if not results_path.exists():
        lines += ["The sweeps gave no results, so no figure is recorded.", ""]
        Path(output).write_text("\n".join(lines))
        return 1
    results = json.loads(results_path.read_text())
    points = results["points"]
    summary = summarise(points)

    lines += ["## Parameters", "", "| parameter | value |", "|---|---|"]
    lines += [f"| {name} | {value:.6g} |" for name, value in sorted(results["parameters"].items())]
    lines += ["", "## Worst errors", "",
              "| sweep | range | points | failed | worst error (mV) | at |", "|---|---|---|---|---|---|"]
    ranges = {
        "position": "0 to 7 pitches in steps of 1/64, 1 nA spot split between neighbours, 200 pA background",
        "width": "Gaussian sigma 0.3 to 2 pitches in steps of 0.1, positions in steps of 1/8, 200 pA background",
        "background": "0 to 1 nA per row in steps of 0.1 nA, 1 nA spot, positions in steps of 1/8",
    }
    for sweep, found in summary.items():
        point = found["worst"]
        value = f"{point['error_mv']:+.3f}" if point else "none"
        where = (f"{point['label']}, position {point['position']:g}" if point and sweep != "position"
                 else f"position {point['position']:g}" if point else "")
        lines.append(f"| {sweep} | {ranges[sweep]} | {found['count']} | {len(found['failed'])} | {value} | {where} |")
    lines += ["", "The worst error at each spot width and background:", "",
              "| setting | worst error (mV) | at position |", "|---|---|---|"]
    for sweep in ("width", "background"):
        for label, point in summary[sweep]["settings"].items():
            lines.append(f"| {label} | {point['error_mv']:+.3f} | {point['position']:g} |" if point
                         else f"| {label} | none | |")
    failed = [point for found in summary.values() for point in found["failed"]]
    lines += [""]
    if failed:
        lines += ["## Failed points", ""]
        lines += [f"- {point['sweep']}, {point['label']}, position {point['position']:g}: {point['failure']}"
                  for point in failed]
        lines += [""]
    lines += ["![error against position](sweeps_position.png)", "",
              "![worst error against spot width and background](sweeps_width_background.png)", ""]
    Path(output).write_text("\n".join(lines))
    plots(points, plot_folder)
    return 1 if failed or model_status or sweep_status else 0


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run")
    run_parser.add_argument("--build", required=True)
    record_parser = commands.add_parser("record")
    record_parser.add_argument("--build", required=True)
    record_parser.add_argument("--output", required=True)
    record_parser.add_argument("--plots", required=True)
    options = parser.parse_args(arguments)
    if options.command == "run":
        return run(options.build)
    return record(options.build, options.output, options.plots)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Draws the datasheet's curves from the runs of `make plots` and the records' runs."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import crossings  # noqa: E402
from signoff_runs import RecordError, describe_netlists, exit_status, figure, netlists, revision, sample_log  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
POSITION_LINE = re.compile(r"^position\s+(\S+)\s+error\s+(\S+)\s+mV\s*$")
CODE_LINE = re.compile(r"^code\s+(\d+)\s+vout\s+(\S+)\s+V\s*$")


# RUN OUTPUT
def run_folder(build, bench, corner):
    """The nominal run of one `signoff sim` of make plots, which must have finished."""
    name = f"{bench}_{corner}"
    status = exit_status(Path(build, name + ".status"))
    if status is None:
        raise RecordError(f"{name} did not finish: run make plots")
    if status not in (0, 1):
        raise RecordError(f"{name}: signoff exited {status}")
    folder = Path(build, name, "spec", bench, corner)
    if not folder.is_dir():
        raise RecordError(f"{folder} is missing")
    return folder


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: unreadable number {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text}")
    return value


def position_errors(log):
    """(position, error mV) for the 29 spot positions that the error bench prints."""
    text = Path(log).read_text(errors="replace")
    points = []
    for line in text.splitlines():
        if line.startswith("position "):
            match = POSITION_LINE.match(line)
            if not match:
                raise RecordError(f"{log}: unparsed line {line!r}")
            points.append((number(match[1], log), number(match[2], log)))
    if len(points) != 29:
        raise RecordError(f"{log}: {len(points)} positions where 29 were expected")
    return points


def trim_outputs(log):
    """VOUT at codes 0 to 31, from the 'code N vout V V' lines of the trim bench."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        if not line.startswith("code "):
            continue
        match = CODE_LINE.match(line)
        if not match:
            raise RecordError(f"{log}: unparsed line {line!r}")
        code = int(match[1])
        if code in values:
            raise RecordError(f"{log}: code {code} printed twice")
        values[code] = number(match[2], log)
    if sorted(values) != list(range(32)):
        raise RecordError(f"{log}: {len(values)} codes where 32 were expected")
    return [values[code] for code in range(32)]


def columns(path, count):
    """A wrdata file as columns (x, y pairs written side by side)."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count:
            raise RecordError(f"{path}: {len(words)} columns where {count} were expected")
        rows.append([number(word, path) for word in words])
    if len(rows) < 10:
        raise RecordError(f"{path}: {len(rows)} points")
    return list(zip(*rows))


# RECORD RUNS
def sample_values(build, bench, corner, name):
    """The figure of every mismatch sample of a finished record run, in sample order."""
    folder = Path(build, f"{bench}_{corner}", "spec", bench)
    if exit_status(Path(build, f"{bench}_{corner}.status")) is None:
        raise RecordError(f"{bench} at {corner} did not finish in {build}")
    samples = sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise RecordError(f"{folder}: no samples")
    values = []
    for sample in samples:
        value = figure(sample / "command.log" if (sample / "command.log").exists() else sample / "run.log", name)
        if value is None:
            raise RecordError(f"{sample}: no {name}")
        values.append(value)
    return values


def crossing_figures(build, crossing, bench, names):
    """Figures that signoff printed for one bench at one crossing, from a finished run."""
    run = crossings.read_run(build, crossing, bench, judged=False)
    if run is None:
        raise RecordError(f"{bench} was not run at {crossing} in {build}")
    status, _, _, text = run
    if status not in (0, 1):
        raise RecordError(f"{bench} at {crossing}: the run did not finish")
    return [crossings.printed(text, bench, crossing, name) for name in names]


# PLOTS
def figure_axes(plt, height=2.8):
    return plt.subplots(figsize=(5, height), dpi=100)


def save(figure_, path, source):
    figure_.tight_layout()
    figure_.savefig(path)
    print(f"wrote {path} from {source}")


def plot_error(plt, build, label, output):
    figure_, axes = figure_axes(plt)
    for corner in CORNERS:
        points = position_errors(run_folder(build, "error", corner) / "command.log")
        axes.plot([x for x, _ in points], [e for _, e in points], "o-", markersize=2.5, label=corner)
    for bound in (4, -4):
        axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("spot position (input)")
    axes.set_ylabel("error after trim (mV)")
    axes.set_title(f"error against the ideal first moment, {label}", fontsize=7)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(figure_, output / "error_after_trim.png", build)


def plot_step(plt, build, label, output):
    time, vout, _, vref = columns(run_folder(build, "settle", "tt") / "settle_vout.txt", 4)
    figure_, axes = figure_axes(plt)
    axes.plot([t * 1e6 for t in time], [(v - r) * 1e3 for v, r in zip(vout, vref)], linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT - VREF (mV)")
    axes.set_title(f"spot jump 0 to 7 and back, 200 pA background, tt, {label}", fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(figure_, output / "step.png", build)


def plot_trim(plt, build, label, output):
    figure_, axes = figure_axes(plt)
    for corner in CORNERS:
        folder = run_folder(build, "trim", corner)
        vout = trim_outputs(sample_log(folder))
        centre = vout[16]
        axes.plot(range(32), [(v - centre) * 1e3 for v in vout], "o-", markersize=2.5, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("VOUT - VOUT(code 16) (mV)")
    axes.set_title(f"output against trim code, 1 nA spot at input 3.5, {label}", fontsize=7)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(figure_, output / "trim_codes.png", build)


def plot_response(plt, build, label, output):
    figure_, axes = figure_axes(plt)
    for corner in CORNERS:
        frequency, gain, _, _ = columns(run_folder(build, "ac", corner) / "ac_response.txt", 4)
        axes.semilogx(frequency, [g - gain[0] for g in gain], label=corner)
    axes.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT against 10 Hz (dB)")
    axes.set_ylim(-40, 5)
    axes.set_title(f"spot modulated between inputs 3 and 4, {label}", fontsize=7)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure_, output / "response.png", build)


def plot_montecarlo(plt, build, output):
    figure_, axes = figure_axes(plt)
    values = {corner: sample_values(build, "error", corner, "error_mv") for corner in CORNERS}
    axes.hist([values[corner] for corner in CORNERS], bins=12, range=(0, 4),
              label=[f"{corner} ({len(values[corner])})" for corner in CORNERS])
    axes.axvline(4, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(3, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("worst error after trim over 29 positions (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"mismatch samples, {revision_label(build)}", fontsize=7)
    axes.legend(fontsize=7)
    save(figure_, output / "montecarlo.png", build)


CROSSING_FIGURES = [
    ("error", "error_mv", 4, "error after trim / 4 mV"),
    ("trim", "step_mv", 2.5, "trim step / 2.5 mV"),
    ("settle", "settle_us", 200, "settling / 200 us"),
    ("inject", "error_mv", 5, "injection step / 5 mV"),
    ("scale", "shift_mv", 2, "scale shift / 2 mV"),
]


def plot_crossings(plt, build, crossings, output):
    figure_, axes = figure_axes(plt, 3.2)
    width = 0.8 / len(CROSSING_FIGURES)
    for k, (bench, name, bound, text) in enumerate(CROSSING_FIGURES):
        ratios = [crossing_figures(build, crossing, bench, [name])[0] / bound for crossing in crossings]
        axes.bar([c + k * width for c in range(len(crossings))], ratios, width, label=text)
    axes.axhline(1, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks([c + 0.4 - width / 2 for c in range(len(crossings))])
    axes.set_xticklabels(crossings, rotation=30, fontsize=7, ha="right")
    axes.set_ylabel("figure / limit")
    axes.set_title(f"crossing corners, {revision_label(build)}", fontsize=7)
    axes.legend(fontsize=6, ncol=2)
    save(figure_, output / "crossings.png", build)


def revision_label(build):
    commit, changes = revision(Path(build, "revision.txt"))
    return f"commit {commit}" + (" with local changes" if changes else "")


def netlist_label(build):
    """'extracted core' where the error run at tt simulated the core's extraction."""
    kinds = netlists(Path(build, "error_tt"))
    if set(kinds.values()) - {"schematic", "extracted"} or kinds.get("shrike_core") != "extracted":
        raise RecordError(f"{build}/error_tt simulated {describe_netlists(kinds)}, not the extracted core")
    return "extracted core"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", required=True, help="folder of the runs of make plots")
    parser.add_argument("--montecarlo", required=True, help="folder of the runs of make montecarlo")
    parser.add_argument("--crossings", required=True, help="folder of the runs of make crossings")
    parser.add_argument("--crossing-names", required=True)
    parser.add_argument("--output", required=True, help="folder for the PNG files")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    output = Path(arguments.output)
    label = f"{netlist_label(arguments.build)}, {revision_label(arguments.build)}"
    plot_error(plt, arguments.build, label, output)
    plot_step(plt, arguments.build, label, output)
    plot_trim(plt, arguments.build, label, output)
    plot_response(plt, arguments.build, label, output)
    plot_montecarlo(plt, arguments.montecarlo, output)
    plot_crossings(plt, arguments.crossings, arguments.crossing_names.split(), output)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Writes doc/montecarlo.md from the runs of `make montecarlo`."""

import argparse
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from signoff_runs import (RecordError, configuration, describe_netlists, exit_status, figure,  # noqa: E402
                          netlists, revision, row_lines, sample_log, seed)

CONFIG = "signoff/shrike.toml"
FIGURES = {
    "error": ["error_mv", "untrimmed_offset_mv"],
    "trim": ["step_mv"],
}
ABOUT = {
    "error_mv": "error after trim",
    "untrimmed_offset_mv": "untrimmed offset",
    "step_mv": "largest trim step",
}


@dataclass
class Sample:
    number: int
    seed: int
    value: float | None


@dataclass
class Summary:
    count: int
    worst: Sample | None
    mean: float | None
    sigma: float | None
    no_value: list = field(default_factory=list)


@dataclass
class Run:
    bench: str
    corner: str
    asked: int
    status: int | None
    samples: dict
    stopped: list
    rows: dict
    netlists: dict


# STATISTICS
def summary(samples):
    """Worst (largest magnitude), mean and sample sigma of the samples that gave a value."""
    valued = [sample for sample in samples if sample.value is not None]
    values = [sample.value for sample in valued]
    worst = max(valued, key=lambda sample: abs(sample.value)) if valued else None
    return Summary(
        count=len(valued),
        worst=worst,
        mean=statistics.fmean(values) if values else None,
        sigma=statistics.stdev(values) if len(values) > 1 else None,
        no_value=[sample for sample in samples if sample.value is None],
    )


def within(samples, bound, kind):
    """Samples inside a bound (kind 'max' or 'min') and those outside it. A sample that
    gave no value is outside."""
    if kind not in ("max", "min"):
        raise ValueError(f"bound kind {kind!r}")
    if not samples:
        raise RecordError("no samples to take a yield of")
    inside, outside = [], []
    for sample in samples:
        ok = sample.value is not None and (sample.value <= bound if kind == "max" else sample.value >= bound)
        (inside if ok else outside).append(sample)
    return inside, outside


def bounds(rows, bench, name):
    """(row, kind, bound) for each row with mismatch samples on BENCH.NAME."""
    found = []
    for row in rows:
        if row.get("figure") != f"{bench}.{name}" or "samples" not in row:
            continue
        for kind in ("max", "min"):
            if kind in row:
                found.append((row["name"], kind, float(row[kind])))
    return found


# RUNS
def parse_runs(text):
    runs = []
    for item in text.split():
        parts = item.split(":")
        if len(parts) != 3 or not parts[2].isdigit() or int(parts[2]) < 1:
            raise RecordError(f"run {item!r} is not BENCH:CORNER:SAMPLES")
        if parts[0] not in FIGURES:
            raise RecordError(f"no figures are recorded for bench {parts[0]}")
        runs.append((parts[0], parts[1], int(parts[2])))
    if not runs:
        raise RecordError("no runs given")
    return runs


def read_run(build, bench, corner, asked):
    """Every sample of one signoff sim. A finished run must have a log for every sample;
    a stopped one keeps the samples that printed all their figures."""
    name = f"{bench}_{corner}"
    folder = Path(build, name)
    output = Path(build, name + ".txt")
    if not output.exists():
        raise RecordError(f"{output} is missing: {name} was not run")
    status = exit_status(Path(build, name + ".status"))
    finished = status is not None
    if status not in (None, 0, 1):
        first = (output.read_text().strip().splitlines() or ["no output"])[0]
        raise RecordError(f"{name}: signoff exited {status}: {first}")
    samples = {figure_name: [] for figure_name in FIGURES[bench]}
    stopped = []
    for number in range(1, asked + 1):
        sample_folder = folder / "spec" / bench / f"{corner}_sample_{number}"
        if not finished:
            logs = [sample_folder / "command.log", sample_folder / "run.log"]
            done = [log for log in logs if log.exists() and log.stat().st_size]
            if not done or any(figure(done[0], name) is None for name in FIGURES[bench]):
                stopped.append(number)
                continue
        if not sample_folder.is_dir():
            raise RecordError(f"{sample_folder} is missing from a finished run")
        log = sample_log(sample_folder)
        for figure_name in FIGURES[bench]:
            samples[figure_name].append(Sample(number, seed(sample_folder), figure(log, figure_name)))
    rows = row_lines(output.read_text())
    if finished and not rows:
        raise RecordError(f"{output} holds no row line")
    return Run(bench, corner, asked, status, samples, stopped, rows, netlists(folder))


# RECORD
def number(value):
    return "" if value is None else f"{value:.3g}"


def percent(part, whole):
    return f"{part} of {whole} ({100 * part / whole:.1f}%)"


def record(runs, rows, commit, changes):
    kinds = {}
    for run in runs:
        kinds.update(run.netlists)
    stopped = [run for run in runs if run.stopped or run.status is None]
    lines = [
        "# Monte Carlo record (generated by records/montecarlo.py)",
        "",
        f"We ran the error after trim and the trim sweep over fixed mismatch samples on "
        f"{describe_netlists(kinds)}, at commit {commit}"
        + (f" with local changes to {', '.join(changes)}." if changes else ".")
        + " Each sample is one fixed mismatch seed, read from the sample's header or deck. The trim code is "
        "chosen at 27 C and 3.3 V and held at the corner.",
        "",
    ]
    if stopped:
        lines += [
            "The runs were stopped before every sample finished. Only the samples counted as ran "
            "below are recorded, and the others did not run or did not finish.",
            "",
        ]
    lines += ["```"]
    lines += [f"signoff sim {CONFIG} {run.bench} --corner {run.corner} --samples {run.asked} "
              f"--out build/montecarlo/{run.bench}_{run.corner}" for run in runs]
    lines += ["```", ""]

    lines += ["## Runs", "", "| bench | corner | samples asked | ran | signoff exit status |", "|---|---|---|---|---|"]
    for run in runs:
        ran = run.asked - len(run.stopped)
        status = "stopped" if run.status is None else str(run.status)
        lines.append(f"| {run.bench} | {run.corner} | {run.asked} | {ran} | {status} |")
    lines += ["", "An exit status of 1 means that signoff found a row missed or not measured.", ""]

    lines += ["## Figures", "",
              "Sigma is the sample standard deviation. The worst is the value of largest magnitude.", "",
              "| figure | corner | samples with a value | worst | at sample | mean | sigma |",
              "|---|---|---|---|---|---|---|"]
    for run in runs:
        for name, samples in run.samples.items():
            stats = summary(samples)
            at = "" if stats.worst is None else f"{stats.worst.number} (seed {stats.worst.seed})"
            lines.append(f"| {run.bench}.{name} ({ABOUT[name]}, mV) | {run.corner} | {stats.count} of {len(samples)} "
                         f"| {number(stats.worst.value if stats.worst else None)} | {at} | {number(stats.mean)} "
                         f"| {number(stats.sigma)} |")

    lines += ["", "## Yield", "",
              "A sample that gave no value counts against the yield.", "",
              "| figure | corner | bound | row | within |", "|---|---|---|---|---|"]
    outside_lines = []
    for run in runs:
        for name, samples in run.samples.items():
            for row, kind, bound in bounds(rows, run.bench, name):
                if not samples:
                    continue
                inside, outside = within(samples, bound, kind)
                word = "at most" if kind == "max" else "at least"
                lines.append(f"| {run.bench}.{name} | {run.corner} | {word} {bound:g} mV | {row} "
                             f"| {percent(len(inside), len(samples))} |")
                for sample in outside:
                    value = "no value" if sample.value is None else f"{sample.value:.3g} mV"
                    outside_lines.append(f"- {run.bench}.{name} at {run.corner}, {word} {bound:g} mV (row {row}): "
                                         f"sample {sample.number} (seed {sample.seed}), {value}")

    lines += ["", "## Samples outside a bound", ""]
    lines += outside_lines or ["Every sample that ran lies within every bound."]

    no_value = [f"- {run.bench}.{name} at {run.corner}: sample {sample.number} (seed {sample.seed})"
                for run in runs for name, samples in run.samples.items() for sample in summary(samples).no_value]
    lines += ["", "## Runs that gave no value", ""]
    lines += no_value or ["Every sample that ran gave a value."]

    lines += ["", "## Rows as signoff printed them", "",
              "The status of each row is signoff's own, over the samples of its run.", "", "```"]
    for run in runs:
        lines += [row.text for row in run.rows.values()] or [f"{run.bench} {run.corner}: no row line (stopped)"]
    lines += ["```", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", required=True)
    parser.add_argument("--runs", required=True, help="BENCH:CORNER:SAMPLES, with spaces between them")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    build = Path(arguments.build)
    commit, changes = revision(build / "revision.txt")
    runs = [read_run(build, *run) for run in parse_runs(arguments.runs)]
    rows = configuration(CONFIG)["spec"]
    Path(arguments.output).write_text(record(runs, rows, commit, changes))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()

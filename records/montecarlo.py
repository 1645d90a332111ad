#!/usr/bin/env python3
"""Writes doc/montecarlo.md from the runs of `make montecarlo`."""

import argparse
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

from signoff_runs import (RecordError, configuration, describe_netlists, exit_status, figure,  # noqa: E402
                          netlists, revision, row_lines, sample_log, seed)

CONFIG = "signoff/shrike.toml"
FIGURES = {
    "error": ["error_mv", "untrimmed_offset_mv"],
    "trim": ["step_mv", "monotonic"],
    "cell_error": ["error_x_mv", "error_y_mv", "untrimmed_offset_x_mv", "untrimmed_offset_y_mv"],
}
ABOUT = {  # words and unit
    "error_mv": ("error after trim", "mV"),
    "untrimmed_offset_mv": ("untrimmed offset", "mV"),
    "step_mv": ("largest trim step", "mV"),
    "monotonic": ("trim monotonic", ""),
    "error_x_mv": ("cell X axis error after trim", "mV"),
    "error_y_mv": ("cell Y axis error after trim", "mV"),
    "untrimmed_offset_x_mv": ("cell X axis untrimmed offset", "mV"),
    "untrimmed_offset_y_mv": ("cell Y axis untrimmed offset", "mV"),
}
# A flag prints 1 or 0 and is worst at 0, where a value of largest magnitude would hide a miss.
FLAGS = {"monotonic"}


class Spec(NamedTuple):
    bench: str
    corner: str
    asked: int
    config: str = CONFIG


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
    config: str = CONFIG


# STATISTICS
def summary(samples, flag=False):
    """Worst (largest magnitude, or lowest for a flag), mean and sample sigma of the samples
    that gave a value."""
    valued = [sample for sample in samples if sample.value is not None]
    values = [sample.value for sample in valued]
    if not valued:
        worst = None
    elif flag:
        worst = min(valued, key=lambda sample: sample.value)
    else:
        worst = max(valued, key=lambda sample: abs(sample.value))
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
        if "statistic" in row:
            raise RecordError(f"row {row['name']} is judged on its {row['statistic']}, which this record does not take")
        for kind in ("max", "min"):
            if kind in row:
                found.append((row["name"], kind, float(row[kind])))
    return found


def corner_definition(config, corner):
    """The [[corner]] entry of a configuration and its includes."""
    found = [entry for entry in config["corner"] if entry.get("name") == corner]
    if not found:
        raise RecordError(f"corner {corner} is not defined in {config['path']} or its includes")
    if len(found) > 1:
        raise RecordError(f"corner {corner} is defined {len(found)} times in {config['path']} and its includes")
    return found[0]


def describe_corner(entry):
    """Process, supply, temperature, the models of passives and HBTs, and parameters."""
    for key in ("process", "vdd", "temp"):
        if key not in entry:
            raise RecordError(f"corner {entry.get('name')} has no {key}")
    models = ", ".join(f"{key} {entry[key]}" for key in ("res", "cap", "hbt") if key in entry)
    params = ", ".join(f"{key} = {value}" for key, value in entry.get("params", {}).items())
    return [entry["process"], str(entry["vdd"]), str(entry["temp"]), models or "not set", params or "none"]


# RUNS
def parse_runs(text, root="."):
    """BENCH:CORNER:SAMPLES, or BENCH:CORNER:SAMPLES:CONFIGURATION for a corner that only
    another configuration defines. Configurations are relative to the project's root."""
    runs = []
    for item in text.split():
        parts = item.split(":")
        if len(parts) not in (3, 4) or not all(parts):
            raise RecordError(f"run {item!r} is not BENCH:CORNER:SAMPLES or BENCH:CORNER:SAMPLES:CONFIGURATION")
        bench, corner, asked = parts[:3]
        config = parts[3] if len(parts) == 4 else CONFIG

        if bench not in FIGURES:
            raise RecordError(f"run {item!r}: no figures are recorded for bench {bench}")
        # signoff sim refuses a single sample.
        if not asked.isdigit() or int(asked) < 2:
            raise RecordError(f"run {item!r}: {asked!r} is not a count of 2 samples or more")
        if not Path(root, config).is_file():
            raise RecordError(f"run {item!r}: configuration {config} is missing")
        if any(run.bench == bench and run.corner == corner for run in runs):
            raise RecordError(f"run {bench}:{corner} is given twice, and both would write {bench}_{corner}")
        runs.append(Spec(bench, corner, int(asked), config))
    if not runs:
        raise RecordError("no runs given")
    return runs


def configurations(runs, root="."):
    """Rows and corners of each configuration that the runs name, by its path. Every run's
    corner must be defined there."""
    found = {}
    for run in runs:
        if run.config not in found:
            found[run.config] = configuration(Path(root, run.config), root) | {"path": run.config}
        corner_definition(found[run.config], run.corner)
    return found


def read_run(build, bench, corner, asked, config=CONFIG):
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
            value = figure(log, figure_name)
            if figure_name in FLAGS and value not in (None, 0.0, 1.0):
                raise RecordError(f"{log}: {figure_name} is {value:g}, not 1 or 0")
            samples[figure_name].append(Sample(number, seed(sample_folder), value))
    rows = row_lines(output.read_text())
    if finished and not rows:
        raise RecordError(f"{output} holds no row line")
    return Run(bench, corner, asked, status, samples, stopped, rows, netlists(folder), config)


# RECORD
def describe_benches(runs):
    """The benches of the runs in words, in the order first run."""
    words = {"error": "the error after trim", "trim": "the trim sweep", "cell_error": "the cell's error after trim"}
    names = []
    for run in runs:
        name = words.get(run.bench, run.bench)
        if name not in names:
            names.append(name)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def number(value):
    return "" if value is None else f"{value:.3g}"


def percent(part, whole):
    return f"{part} of {whole} ({100 * part / whole:.1f}%)"


def with_unit(value, unit):
    return f"{value} {unit}" if unit else f"{value}"


def record(runs, configs, commit, changes):
    kinds = {}
    for run in runs:
        kinds.update(run.netlists)
    stopped = [run for run in runs if run.stopped or run.status is None]
    lines = [
        "# Monte Carlo record (generated by records/montecarlo.py)",
        "",
        f"We ran {describe_benches(runs)} over fixed mismatch samples on "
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
    lines += [f"signoff sim {run.config} {run.bench} --corner {run.corner} --samples {run.asked} "
              f"--out build/montecarlo/{run.bench}_{run.corner}" for run in runs]
    lines += ["```", ""]

    lines += ["## Runs", "", "| bench | corner | configuration | samples asked | ran | signoff exit status |",
              "|---|---|---|---|---|---|"]
    for run in runs:
        ran = run.asked - len(run.stopped)
        status = "stopped" if run.status is None else str(run.status)
        lines.append(f"| {run.bench} | {run.corner} | {run.config} | {run.asked} | {ran} | {status} |")
    lines += ["", "An exit status of 1 means that signoff found a row missed or not measured.", ""]

    lines += ["## Corners", "",
              "Each corner is read from the configuration of its runs and the files that it includes.", "",
              "| corner | configuration | process | VDD (V) | temperature (C) | models | parameters |",
              "|---|---|---|---|---|---|---|"]
    described = []
    for run in runs:
        if (run.corner, run.config) in described:
            continue
        described.append((run.corner, run.config))
        cells = describe_corner(corner_definition(configs[run.config], run.corner))
        lines.append(f"| {run.corner} | {run.config} | " + " | ".join(cells) + " |")
    lines += [""]

    lines += ["## Figures", "",
              "Sigma is the sample standard deviation. The worst is the value of largest magnitude, "
              "and for a flag that prints 1 or 0 (trim.monotonic) it is the lowest.", "",
              "| figure | corner | samples with a value | worst | at sample | mean | sigma |",
              "|---|---|---|---|---|---|---|"]
    for run in runs:
        for name, samples in run.samples.items():
            stats = summary(samples, flag=name in FLAGS)
            at = "" if stats.worst is None else f"{stats.worst.number} (seed {stats.worst.seed})"
            about, unit = ABOUT[name]
            words = f"{about}, {unit}" if unit else f"{about}, 1 or 0"
            lines.append(f"| {run.bench}.{name} ({words}) | {run.corner} | {stats.count} of {len(samples)} "
                         f"| {number(stats.worst.value if stats.worst else None)} | {at} | {number(stats.mean)} "
                         f"| {number(stats.sigma)} |")

    yield_lines, outside_lines, elsewhere = [], [], []
    for run in runs:
        rows = configs[run.config]["spec"]
        for name, samples in run.samples.items():
            unit = ABOUT[name][1]
            for row, kind, bound in bounds(rows, run.bench, name):
                if not samples:
                    continue
                corners = next(entry for entry in rows if entry["name"] == row).get("corners")
                if corners is not None and run.corner not in corners:
                    elsewhere.append(f"{row} at {run.corner}")
                inside, outside = within(samples, bound, kind)
                limit = with_unit(f"{'at most' if kind == 'max' else 'at least'} {bound:g}", unit)
                yield_lines.append(f"| {run.bench}.{name} | {run.corner} | {limit} | {row} "
                                   f"| {percent(len(inside), len(samples))} | {len(outside)} |")
                for sample in outside:
                    value = "no value" if sample.value is None else with_unit(f"{sample.value:.3g}", unit)
                    outside_lines.append(f"- {run.bench}.{name} at {run.corner}, {limit} (row {row}): "
                                         f"sample {sample.number} (seed {sample.seed}), {value}")

    lines += ["", "## Yield", "",
              "Each bound is a row of the run's own configuration. A sample that gave no value counts "
              "against the yield."]
    if elsewhere:
        lines += ["", "Some rows are also applied at a corner outside their own list of corners "
                  f"({', '.join(elsewhere)})."]
    lines += ["", "| figure | corner | bound | row | within | outside |", "|---|---|---|---|---|---|"]
    lines += yield_lines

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


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--build")
    parser.add_argument("--runs", required=True,
                        help="BENCH:CORNER:SAMPLES[:CONFIGURATION], with spaces between them")
    parser.add_argument("--output")
    parser.add_argument("--check", action="store_true", help="read the runs and their configurations only")
    arguments = parser.parse_args(argv)

    specs = parse_runs(arguments.runs)
    configs = configurations(specs)
    if arguments.check:
        print(f"{len(specs)} runs over {len(configs)} configurations")
        return
    if not arguments.build or not arguments.output:
        parser.error("--build and --output are needed to write the record")

    build = Path(arguments.build)
    commit, changes = revision(build / "revision.txt")
    runs = [read_run(build, *spec) for spec in specs]
    Path(arguments.output).write_text(record(runs, configs, commit, changes))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()

"""Reading the folders, logs and row lines that `signoff sim` leaves, for the records."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class RecordError(SystemExit):
    pass


# ROW LINES
# signoff sim prints one line a row, such as
#   row trim_step, met on the schematic: 1.660506 mV (at most 2.5) at tt
#   row probe, not measured: 1 of 1 runs gave no value: at tt, ...
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
FIRST_FIGURE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?: ([^\s(;]+))? \(")


@dataclass
class RowLine:
    name: str
    status: str
    value: float | None
    unit: str
    text: str


def row_lines(text):
    """The row lines of one signoff sim output, by row name."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise RecordError(f"unparsed row line: {line!r}")
        name, status, rest = match.groups()
        if name in rows:
            raise RecordError(f"row {name} printed twice")
        figure = FIRST_FIGURE.match(rest)
        value = float(figure.group(1)) if figure else None
        unit = (figure.group(2) or "") if figure else ""
        if status.startswith(("met", "missed")) and value is None:
            raise RecordError(f"row {name} is {status} with no figure: {line!r}")
        rows[name] = RowLine(name, status.strip(), value, unit, line)
    return rows


# RUN FOLDERS
def exit_status(path):
    """Exit status of a finished signoff sim, or None where it did not finish."""
    path = Path(path)
    if not path.exists():
        return None
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise RecordError(f"{path}: garbled exit status {text!r}")
    return int(text)


def revision(path):
    """Commit and the paths with local changes, as written before the runs."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path} is missing: the runs' commit is unknown")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0]):
        raise RecordError(f"{path}: no commit on its first line")
    return lines[0], [line[3:] for line in lines[1:]]


def netlists(folder):
    """How each block was simulated, from the netlists/ folder of a run: {cell: kind}."""
    found = {}
    for path in sorted(Path(folder, "netlists").glob("*.spice")):
        cell, _, kind = path.name[:-len(".spice")].partition(".")
        if not kind:
            kind = extracted_kind(path)
        found[cell] = kind
    if not found:
        raise RecordError(f"{folder}/netlists holds no netlist")
    return found


def extracted_kind(path):
    """A netlist named by its cell alone is an extraction, which says so on its first line."""
    lines = Path(path).read_text(errors="replace").splitlines()
    if not lines or "extracted" not in lines[0]:
        raise RecordError(f"{path}: no netlist kind in its name, and no extraction named on its first line")
    return "extracted"


def describe_netlists(kinds):
    """'the schematic of every block', or the exceptions to it."""
    if all(kind == "schematic" for kind in kinds.values()):
        return "the schematic of every block"
    others = [f"{kind} {cell}" for cell, kind in sorted(kinds.items()) if kind != "schematic"]
    return ", ".join(others) + " and the schematic of the other blocks"


# SAMPLE LOGS
def sample_log(folder):
    """The log of one run: command.log for a command bench, run.log for a deck."""
    for name in ("command.log", "run.log"):
        path = Path(folder, name)
        if path.exists():
            return path
    raise RecordError(f"{folder} holds neither command.log nor run.log")


def figure(log, name):
    """The value printed as 'name = value' in a log, or None where the run printed none."""
    log = Path(log)
    if not log.exists():
        raise RecordError(f"{log} is missing")
    text = log.read_text(errors="replace")
    if not text.strip():
        raise RecordError(f"{log} is empty")
    values = set()
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise RecordError(f"{log}: garbled line {line!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{log}: {name} is {match.group(1)}")
        values.add(value)
    if len(values) > 1:
        raise RecordError(f"{log}: {name} printed with {len(values)} different values")
    return values.pop() if values else None


def seed(folder):
    """The mismatch seed of a sample, from its header or deck."""
    for name in ("header.spice", "run.sp"):
        path = Path(folder, name)
        if path.exists():
            match = re.search(r"^\.option\b.*\bseed=(\d+)", path.read_text(), re.M | re.I)
            if match:
                return int(match.group(1))
    raise RecordError(f"{folder}: no seed in header.spice or run.sp")


# CONFIGURATION
def configuration(path, root="."):
    """Benches, rows and corners of a configuration and the files it includes. Included
    paths are relative to the project's root."""
    found = {"bench": [], "spec": [], "corner": []}
    pending = [Path(path)]
    while pending:
        current = pending.pop(0)
        if not current.exists():
            raise RecordError(f"{current} is missing")
        data = tomllib.loads(current.read_text())
        for key in found:
            found[key] += data.get(key, [])
        included = data.get("include", [])
        pending += [Path(root, name) for name in ([included] if isinstance(included, str) else included)]
    return found

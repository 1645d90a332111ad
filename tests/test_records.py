import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))

import crossings  # noqa: E402
import montecarlo  # noqa: E402
from montecarlo import Sample, bounds, summary, within  # noqa: E402
from signoff_runs import RecordError, figure, row_lines, seed  # noqa: E402


def samples(*values):
    return [Sample(number, number, value) for number, value in enumerate(values, start=1)]


# STATISTICS
def test_known_worst_mean_sigma():
    stats = summary(samples(1.0, 2.0, 3.0, 4.0))
    assert stats.count == 4
    assert stats.worst.value == 4.0 and stats.worst.number == 4
    assert stats.mean == pytest.approx(2.5)
    assert stats.sigma == pytest.approx(1.2909944, rel=1e-6)


@pytest.mark.parametrize("values, number", [((0.5, -2.0, 1.5), 2), ((1.5, -2.0, 0.5), 2), ((2.0, -0.5), 1),
                                            ((-0.5, 2.0), 2)])
def test_worst_is_largest_magnitude_in_either_order(values, number):
    stats = summary(samples(*values))
    assert stats.worst.number == number
    assert abs(stats.worst.value) == 2.0


def test_no_value_is_not_a_zero():
    stats = summary(samples(1.0, None, 3.0))
    assert stats.count == 2
    assert stats.mean == pytest.approx(2.0)
    assert [sample.number for sample in stats.no_value] == [2]


def test_yield_against_a_bound():
    inside, outside = within(samples(1.0, 3.5, 4.0, 4.5, None), 4.0, "max")
    assert [sample.number for sample in inside] == [1, 2, 3]
    assert [sample.number for sample in outside] == [4, 5]
    inside, outside = within(samples(1.0, 3.5, 4.0, 4.5, None), 3.0, "max")
    assert len(inside) == 1


def test_yield_against_a_lower_bound():
    inside, outside = within(samples(14.0, 16.0), 15.0, "min")
    assert [sample.number for sample in inside] == [2]
    assert [sample.number for sample in outside] == [1]


def test_yield_needs_samples_and_a_kind():
    with pytest.raises(SystemExit):
        within([], 4.0, "max")
    with pytest.raises(ValueError):
        within(samples(1.0), 4.0, "below")


def test_bounds_are_the_sampled_rows_of_a_figure():
    rows = [{"name": "error", "figure": "error.error_mv", "max": 4, "samples": 10},
            {"name": "error_stretch", "figure": "error.error_mv", "max": 3, "samples": 10},
            {"name": "function", "figure": "transfer.error_mv", "max": 4},
            {"name": "trim_step", "figure": "trim.step_mv", "max": 2.5}]
    assert bounds(rows, "error", "error_mv") == [("error", "max", 4.0), ("error_stretch", "max", 3.0)]
    assert bounds(rows, "trim", "step_mv") == []


def test_runs_refuse_a_bad_list():
    assert montecarlo.parse_runs("error:tt:100 trim:tt:2", ROOT) == [
        ("error", "tt", 100, "signoff/shrike.toml"), ("trim", "tt", 2, "signoff/shrike.toml")]
    for text in ("error:tt", "error:tt:x", "error:tt:1", "nobench:tt:2", "error:tt:2:", "error:tt:2:a:b",
                 "error:tt:2 error:tt:3", ""):
        with pytest.raises(SystemExit):
            montecarlo.parse_runs(text, ROOT)


def test_a_run_names_its_configuration():
    runs = montecarlo.parse_runs("trim:tt:100 trim:ss_3v0_70c:30:records/crossings.toml", ROOT)
    assert runs[1] == ("trim", "ss_3v0_70c", 30, "records/crossings.toml")
    assert runs[1].config == "records/crossings.toml" and runs[0].config == "signoff/shrike.toml"


def test_a_missing_configuration_fails():
    with pytest.raises(RecordError, match="records/nothing.toml is missing"):
        montecarlo.parse_runs("trim:ss_3v0_70c:30:records/nothing.toml", ROOT)


def test_a_corner_outside_the_configuration_fails():
    runs = montecarlo.parse_runs("trim:ss_3v0_70c:30", ROOT)
    with pytest.raises(RecordError, match="ss_3v0_70c is not defined in signoff/shrike.toml"):
        montecarlo.configurations(runs, ROOT)


# LOGS
def test_figure_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("untrimmed_offset_mv = -0.15435\nposition 0.00 error +0.7 mV\nerror_mv = 0.822434\n")
    assert figure(log, "error_mv") == pytest.approx(0.822434)
    assert figure(log, "untrimmed_offset_mv") == pytest.approx(-0.15435)
    assert figure(log, "step_mv") is None


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        figure(tmp_path / "run.log", "error_mv")


@pytest.mark.parametrize("text", ["error_mv = 1.2.3\n", "error_mv = nan\n", "error_mv = 1\nerror_mv = 2\n", ""])
def test_a_garbled_log_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SystemExit):
        figure(log, "error_mv")


def test_seed_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text(".lib x\n.option seed=17 gear reltol=1e-4\n")
    assert seed(tmp_path) == 17
    with pytest.raises(SystemExit):
        seed(tmp_path / "nothing")


def sample_folder(build, bench, corner, number, text):
    folder = build / f"{bench}_{corner}" / "spec" / bench / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (folder / "header.spice").write_text(f".option seed={number}\n")
    return folder


def deck_sample_folder(build, bench, corner, number, text):
    folder = build / f"{bench}_{corner}" / "spec" / bench / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    (folder / "run.sp").write_text(f"* {bench}\n.option seed={100 + number}\n.end\n")
    return folder


ERROR_ROWS = ("row error, missed on the schematic: 4.5 mV (at most 4) at tt sample 2; "
              "2 values from 1 to 4.5, 1 outside\n")


def finished_run(build, bench, corner, status=1, rows=ERROR_ROWS):
    (build / f"{bench}_{corner}" / "netlists").mkdir(parents=True, exist_ok=True)
    (build / f"{bench}_{corner}" / "netlists" / "shrike_core.schematic.spice").write_text("")
    (build / f"{bench}_{corner}.txt").write_text(rows)
    (build / f"{bench}_{corner}.status").write_text(f"{status}\n")


def test_a_run_reads_every_sample(tmp_path):
    finished_run(tmp_path, "error", "tt")
    sample_folder(tmp_path, "error", "tt", 1, "untrimmed_offset_mv = 0.5\nerror_mv = 1\n")
    sample_folder(tmp_path, "error", "tt", 2, "untrimmed_offset_mv = -1.5\n")
    run = montecarlo.read_run(tmp_path, "error", "tt", 2)
    assert [sample.value for sample in run.samples["error_mv"]] == [1.0, None]
    assert run.rows["error"].status == "missed on the schematic"


def test_a_finished_run_missing_a_sample_fails(tmp_path):
    finished_run(tmp_path, "error", "tt")
    sample_folder(tmp_path, "error", "tt", 1, "untrimmed_offset_mv = 0.5\nerror_mv = 1\n")
    with pytest.raises(SystemExit, match="missing"):
        montecarlo.read_run(tmp_path, "error", "tt", 2)


def test_a_stopped_run_keeps_its_finished_samples(tmp_path):
    finished_run(tmp_path, "error", "tt")
    (tmp_path / "error_tt.status").unlink()
    sample_folder(tmp_path, "error", "tt", 1, "untrimmed_offset_mv = 0.5\nerror_mv = 1\n")
    sample_folder(tmp_path, "error", "tt", 2, "untrimmed_offset_mv = 0.5\n")
    run = montecarlo.read_run(tmp_path, "error", "tt", 3)
    assert run.stopped == [2, 3]
    assert [sample.number for sample in run.samples["error_mv"]] == [1]


# TRIM AT A CROSSING
CROSSING_ROWS = (
    "row trim_step_samples, missed on the schematic: 2.7 mV (at most 2.5) at ss_3v0_70c sample 2; "
    "3 values from 1.9 to 2.7, 1 outside\n"
    "row trim_monotonic_samples, missed on the schematic: 0 (at least 1) at ss_3v0_70c sample 3; "
    "3 values from 0 to 1, 1 outside\n")


def crossing_trim_build(build):
    (build / "revision.txt").write_text("abc1234\n")
    finished_run(build, "trim", "ss_3v0_70c", rows=CROSSING_ROWS)
    deck_sample_folder(build, "trim", "ss_3v0_70c", 1, "step_mv = 1.900000e+00\nmonotonic = 1.000000e+00\n")
    deck_sample_folder(build, "trim", "ss_3v0_70c", 2, "step_mv = 2.700000e+00\nmonotonic = 1.000000e+00\n")
    deck_sample_folder(build, "trim", "ss_3v0_70c", 3, "step_mv = 2.100000e+00\nmonotonic = 0.000000e+00\n")


def crossing_trim_record(tmp_path, monkeypatch):
    crossing_trim_build(tmp_path)
    output = tmp_path / "montecarlo.md"
    monkeypatch.chdir(ROOT)
    montecarlo.main(["--build", str(tmp_path), "--runs", "trim:ss_3v0_70c:3:records/crossings.toml",
                     "--output", str(output)])
    return output.read_text()


def test_trim_at_a_crossing_corner_is_judged_against_its_row(tmp_path, monkeypatch):
    text = crossing_trim_record(tmp_path, monkeypatch)
    assert "signoff sim records/crossings.toml trim --corner ss_3v0_70c --samples 3" in text
    assert "| trim | ss_3v0_70c | records/crossings.toml | 3 | 3 | 1 |" in text
    assert "| ss_3v0_70c | records/crossings.toml | ss | 3.0 | 70 | not set | vddd = 1.08 |" in text
    assert "| trim.step_mv | ss_3v0_70c | at most 2.5 mV | trim_step_samples | 2 of 3 (66.7%) | 1 |" in text
    assert ("- trim.step_mv at ss_3v0_70c, at most 2.5 mV (row trim_step_samples): "
            "sample 2 (seed 102), 2.7 mV") in text
    assert "| trim.step_mv (largest trim step, mV) | ss_3v0_70c | 3 of 3 | 2.7 | 2 (seed 102) |" in text
    assert "trim_step_samples at ss_3v0_70c" in text.split("## Yield")[1].split("|")[0]


def test_a_sample_that_is_not_monotonic_is_a_miss(tmp_path, monkeypatch):
    text = crossing_trim_record(tmp_path, monkeypatch)
    assert "| trim.monotonic | ss_3v0_70c | at least 1 | trim_monotonic_samples | 2 of 3 (66.7%) | 1 |" in text
    assert ("- trim.monotonic at ss_3v0_70c, at least 1 (row trim_monotonic_samples): "
            "sample 3 (seed 103), 0") in text
    assert "| trim.monotonic (trim monotonic, 1 or 0) | ss_3v0_70c | 3 of 3 | 0 | 3 (seed 103) |" in text


def test_monotonic_worst_is_its_lowest_value():
    stats = summary(samples(1.0, 0.0, 1.0), flag=True)
    assert stats.worst.number == 2 and stats.worst.value == 0.0


def test_a_monotonic_that_is_no_flag_fails(tmp_path):
    finished_run(tmp_path, "trim", "tt", rows=CROSSING_ROWS)
    deck_sample_folder(tmp_path, "trim", "tt", 1, "step_mv = 1.9\nmonotonic = 0.5\n")
    with pytest.raises(RecordError, match="not 1 or 0"):
        montecarlo.read_run(tmp_path, "trim", "tt", 1)


def test_a_trim_sample_without_monotonic_gives_no_value(tmp_path):
    finished_run(tmp_path, "trim", "tt", rows=CROSSING_ROWS)
    deck_sample_folder(tmp_path, "trim", "tt", 1, "step_mv = 1.9\nmonotonic = 1\n")
    deck_sample_folder(tmp_path, "trim", "tt", 2, "step_mv = 1.8\n")
    run = montecarlo.read_run(tmp_path, "trim", "tt", 2)
    assert [sample.value for sample in run.samples["monotonic"]] == [1.0, None]
    inside, outside = within(run.samples["monotonic"], 1, "min")
    assert [sample.number for sample in outside] == [2]


def test_a_row_judged_on_a_statistic_is_refused():
    rows = [{"name": "monotonic_mean", "figure": "trim.monotonic", "min": 0.99, "samples": 30, "statistic": "mean"}]
    with pytest.raises(RecordError, match="mean"):
        bounds(rows, "trim", "monotonic")


# ROW LINES
def test_row_lines_take_signoff_status():
    rows = row_lines(
        "trim tt: step_mv=1.66\n"
        "row trim_step, met on the schematic: 1.660506 mV (at most 2.5) at tt\n"
        "row stability_string, missed on the schematic: -3.5 deg (at least 45) at ff_3v0_70c\n"
        "row probe, not measured: 1 of 1 runs gave no value: at tt, ngspice: vector y is not available\n")
    assert rows["trim_step"].status == "met on the schematic"
    assert rows["trim_step"].value == pytest.approx(1.660506) and rows["trim_step"].unit == "mV"
    assert rows["stability_string"].status.startswith("missed")
    assert rows["stability_string"].value == pytest.approx(-3.5)
    assert rows["probe"].status == "not measured" and rows["probe"].value is None


@pytest.mark.parametrize("text", ["row trim_step met 1.6\n", "row trim_step, met on the schematic: none\n",
                                  "row a, met: 1 (at most 2) at tt\nrow a, met: 1 (at most 2) at tt\n"])
def test_garbled_row_lines_fail(text):
    with pytest.raises(SystemExit):
        row_lines(text)


def test_crossing_cells(tmp_path):
    (tmp_path / "hot_supply.txt").write_text(
        "row supply, missed on the schematic: 6.2 uA (at most 6) at hot\n")
    (tmp_path / "hot_supply.status").write_text("1\n")
    (tmp_path / "cold_supply.txt").write_text("SIGNOFF ERROR: bad corner\n")
    (tmp_path / "cold_supply.status").write_text("2\n")
    hot = crossings.read_run(tmp_path, "hot", "supply")
    assert crossings.cell(hot, "supply", " on the schematic") == "6.2 missed"
    cold = crossings.read_run(tmp_path, "cold", "supply")
    assert crossings.cell(cold, "supply", "") == "no row line (exit 2)"
    assert crossings.cell(crossings.read_run(tmp_path, "warm", "supply"), "supply", "") == "not run"


def test_crossing_run_with_no_rows_and_exit_0_fails(tmp_path):
    (tmp_path / "hot_supply.txt").write_text("supply hot: idd_ua=3.6\n")
    (tmp_path / "hot_supply.status").write_text("0\n")
    with pytest.raises(SystemExit):
        crossings.read_run(tmp_path, "hot", "supply")


# NETLIST KINDS
def test_netlist_kinds_name_an_extraction(tmp_path):
    from signoff_runs import describe_netlists, netlists
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "shrike_input.schematic.spice").write_text("")
    (folder / "shrike_core.spice").write_text("* shrike_core, extracted by Magic\n.subckt shrike_core\n")
    kinds = netlists(tmp_path)
    assert kinds == {"shrike_core": "extracted", "shrike_input": "schematic"}
    assert describe_netlists(kinds) == "extracted shrike_core and the schematic of the other blocks"


@pytest.mark.parametrize("text", ["", ".subckt shrike_core\n"])
def test_unnamed_netlist_that_is_no_extraction_fails(tmp_path, text):
    from signoff_runs import netlists
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "shrike_core.spice").write_text(text)
    with pytest.raises(RecordError):
        netlists(tmp_path)


# FIGURES PRINTED WITHOUT A ROW
def test_printed_figure_of_a_nominal_run():
    text = "error hot: untrimmed_offset_mv=-0.43, code=16, error_mv=1.479\nNot a sign-off.\n"
    assert crossings.printed(text, "error", "hot", "error_mv") == pytest.approx(1.479)
    assert crossings.printed(text, "error", "hot", "untrimmed_offset_mv") == pytest.approx(-0.43)


@pytest.mark.parametrize("text", ["", "error cold: error_mv=1.4\n", "error hot: error_mv=abc\n",
                                  "error hot: code=16\n", "error hot: error_mv=1\nerror hot: error_mv=2\n"])
def test_printed_figure_missing_or_garbled_fails(text):
    with pytest.raises(RecordError):
        crossings.printed(text, "error", "hot", "error_mv")


def test_crossing_record_lists_misses_but_not_printed_rows(tmp_path):
    (tmp_path / "hot_supply.txt").write_text("row supply, met on the schematic: 3.6 uA (at most 6) at hot\n")
    (tmp_path / "hot_vref_first.txt").write_text(
        "row vref_first, measured on the schematic: 370 uA (no limit) at hot\n")
    (tmp_path / "hot_ac.txt").write_text("row bandwidth, missed on the schematic: 3.7 kHz (at least 10) at hot\n")
    for name, status in (("supply", 0), ("vref_first", 0), ("ac", 1)):
        (tmp_path / f"hot_{name}.status").write_text(f"{status}\n")
    config = {
        "corner": [{"name": "hot", "process": "ff", "vdd": 3.6, "temp": 70}],
        "bench": [{"name": "supply"}, {"name": "vref_first"}, {"name": "ac"}],
        "spec": [{"name": "supply", "figure": "supply.idd_ua", "max": 6},
                 {"name": "vref_first", "figure": "vref_first.vref_ua", "stretch": True},
                 {"name": "bandwidth", "figure": "ac.bandwidth_khz", "min": 10, "stretch": True}],
    }
    text = crossings.record(tmp_path, ["hot"], ["supply", "vref_first", "ac"], config, "abc1234", [])
    failures = text.split("## Failures")[1].split("## Not run")[0]
    assert "bandwidth" in failures and "stretch row" in failures
    assert "vref_first" not in failures and "supply" not in failures

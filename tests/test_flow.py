import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).resolve().parent.parent / "benches")]

import flow  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "flow"


@pytest.fixture
def run(tmp_path):
    work = tmp_path / "run"
    shutil.copytree(CASE, work)
    layout = work / "results" / flow.STAGE / "6_final.gds"
    layout.parent.mkdir(parents=True)
    layout.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    return work


def reports(work):
    return work / "reports" / flow.STAGE


def logs(work):
    return work / "logs" / flow.STAGE


def edit_metrics(path, **changes):
    data = json.loads(path.read_text())
    data.update(changes)
    path.write_text(json.dumps(data))


# KNOWN RUN
def test_known_run_gives_its_figures(run):
    figures = flow.results(run)
    assert figures["setup_slack_ns"] == pytest.approx(5996.7852)
    assert figures["hold_slack_ns"] == pytest.approx(0.1928)
    assert figures["setup_slack_fast_ns"] == pytest.approx(5998.0474)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.6307)
    assert figures["route_drc"] == 2
    assert figures["antenna_nets"] == 1
    assert figures["slew_violations"] == 3
    assert figures["fanout_violations"] == 1
    assert figures["layout_drc"] == 1
    assert figures["density_rules"] == 2
    assert figures["violations"] == 2 + 1 + 3 + 1 + 1
    assert figures["cells"] == 181
    assert figures["core_area_um2"] == pytest.approx(4702.92)


def test_main_prints_the_figures(run, capsys):
    assert flow.main(["--out", str(run), "--reports-only"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "hold_slack_ns = 0.1928" in printed
    assert "violations = 8" in printed


# WORST OVER THE CORNERS
@pytest.mark.parametrize("slow, fast", [(-0.25, 0.40), (0.40, -0.25)])
def test_worst_hold_in_either_corner(run, slow, fast):
    (reports(run) / "6_corner_slack.rpt").write_text(
        f"slow setup 12.5\nslow hold {slow}\nfast setup 30.0\nfast hold {fast}\n")
    edit_metrics(logs(run) / "6_report.json", finish__timing__setup__ws=12.5, finish__timing__hold__ws=-0.25)
    figures = flow.results(run)
    assert figures["hold_slack_ns"] == pytest.approx(-0.25)
    assert figures["setup_slack_ns"] == pytest.approx(12.5)


@pytest.mark.parametrize("slow, fast", [(3.5, 7.0), (7.0, 3.5)])
def test_worst_setup_in_either_corner(run, slow, fast):
    (reports(run) / "6_corner_slack.rpt").write_text(
        f"fast setup {fast}\nfast hold 0.3\nslow setup {slow}\nslow hold 0.9\n")
    edit_metrics(logs(run) / "6_report.json", finish__timing__setup__ws=3.5, finish__timing__hold__ws=0.3)
    assert flow.results(run)["setup_slack_ns"] == pytest.approx(3.5)


def test_corner_worst_must_match_the_flow(run):
    edit_metrics(logs(run) / "6_report.json", finish__timing__hold__ws=0.3856)
    with pytest.raises(flow.FlowError, match="hold"):
        flow.results(run)


def test_clean_route_report_is_empty(run):
    (reports(run) / "5_route_drc.rpt").write_text("")
    edit_metrics(logs(run) / "5_2_route.json", detailedroute__route__drc_errors=0)
    assert flow.results(run)["route_drc"] == 0


# MISSING OR GARBLED
@pytest.mark.parametrize("path", [
    "reports/{stage}/6_corner_slack.rpt",
    "reports/{stage}/5_route_drc.rpt",
    "reports/{stage}/drt_antennas.log",
    "reports/{stage}/6_drc.lyrdb",
    "logs/{stage}/6_report.json",
    "logs/{stage}/5_2_route.json",
    "results/{stage}/6_final.gds",
])
def test_missing_report_fails(run, path, capsys):
    (run / path.format(stage=flow.STAGE)).unlink()
    with pytest.raises(flow.FlowError):
        flow.results(run)
    assert flow.main(["--out", str(run), "--reports-only"]) == 1
    assert "violations" not in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "slow setup 5996.7852\nslow hold 0.6307\nfast setup 5998.0474\n",
    "slow setup 5996.7852\nslow hold 0.6307\nfast setup 5998.0474\nfast hold n/a\n",
    "slow setup 5996.7852\nslow hold 0.6307\nfast setup 5998.0474\nfast hold 0.1928\nfast hold 0.1928\n",
    "slow setup 5996.7852\nslow hold 0.6307\nfast setup 5998.0474\nfast hold 0.1928 ns\n",
    "nokit setup 1.0\nslow setup 5996.7852\nslow hold 0.6307\nfast setup 5998.0474\nfast hold 0.1928\n",
    "",
])
def test_garbled_corner_report_fails(run, text):
    (reports(run) / "6_corner_slack.rpt").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.results(run)


def test_garbled_metrics_fail(run):
    (logs(run) / "6_report.json").write_text('{"finish__timing__setup__ws": 5996.79,')
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.results(run)


@pytest.mark.parametrize("change", [
    {"finish__timing__drv__max_slew": "many"},
    {"finish__timing__drv__max_slew": 2.5},
    {"finish__timing__drv__max_slew": -1},
    {"finish__timing__hold__ws": None},
    {"finish__flow__errors__count": 1},
])
def test_bad_metric_fails(run, change):
    edit_metrics(logs(run) / "6_report.json", **change)
    with pytest.raises(flow.FlowError):
        flow.results(run)


def test_missing_metric_fails(run):
    path = logs(run) / "5_2_route.json"
    data = json.loads(path.read_text())
    del data["detailedroute__antenna__violating__nets"]
    path.write_text(json.dumps(data))
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.results(run)


def test_route_report_against_router_count(run):
    edit_metrics(logs(run) / "5_2_route.json", detailedroute__route__drc_errors=1)
    with pytest.raises(flow.FlowError, match="differ"):
        flow.results(run)


def test_unparsed_route_report_fails(run):
    (reports(run) / "5_route_drc.rpt").write_text("Short between net12 and net40\n")
    with pytest.raises(flow.FlowError):
        flow.results(run)


@pytest.mark.parametrize("text", ["<report-database><items>", "<other/>", "<report-database/>"])
def test_garbled_layout_report_fails(run, text):
    (reports(run) / "6_drc.lyrdb").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.results(run)


def test_unknown_layout_rule_fails(run):
    path = reports(run) / "6_drc.lyrdb"
    path.write_text(path.read_text().replace("<category>'M1.b'</category>", "<category>'V9.z'</category>"))
    with pytest.raises(flow.FlowError, match="V9.z"):
        flow.results(run)


# FAILED FLOW
def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "run.sh").write_text("echo routing stopped\nexit 3\n")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    assert flow.main(["--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "status 3" in captured.err
    assert "routing stopped" in captured.err
    assert captured.out == ""


def test_no_run_folder_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        flow.main([])
    assert stop.value.code == 2


def test_layout_rule_counts_its_multiplicity(run):
    path = reports(run) / "6_drc.lyrdb"
    path.write_text(path.read_text().replace("<multiplicity>1</multiplicity>", "<multiplicity>2</multiplicity>", 1))
    figures = flow.results(run)
    assert figures["layout_drc"] == 2
    assert figures["violations"] == 9

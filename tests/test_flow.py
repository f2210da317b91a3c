# Flow report reader

import shutil
from pathlib import Path

import pytest

from motmux import flow

CASES = Path(__file__).parent / "cases" / "flow"


def make_run(folder, slack="corner_slack.rpt", route="5_2_route.json"):
    reports = folder / "reports" / flow.DESIGN
    logs = folder / "logs" / flow.DESIGN
    results = folder / "results" / flow.DESIGN
    for path in (reports, logs, results):
        path.mkdir(parents=True)
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / "6_report.json", logs / "6_report.json")
    (results / "6_final.gds").write_bytes(b"")
    return folder


def test_known_slack_read_exactly():
    slack = flow.read_corner_slack(CASES / "corner_slack.rpt")
    assert slack == {"slow": {"setup": 8.9378, "hold": 0.3091}, "fast": {"setup": 9.5916, "hold": 0.1146}}


@pytest.mark.parametrize("name", ["corner_slack_slow_first.rpt", "corner_slack_fast_first.rpt"])
def test_worst_over_both_corners(name):
    slack = flow.read_corner_slack(CASES / name)
    assert flow.worst(slack, "setup") == -0.531
    assert flow.worst(slack, "hold") == 0.042


@pytest.mark.parametrize("name", ["absent.rpt", "corner_slack_garbled.rpt", "corner_slack_no_fast.rpt"])
def test_bad_slack_report_refused(name):
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack(CASES / name)


def test_duplicate_metric_refused():
    with pytest.raises(flow.FlowError, match="written 2 times"):
        flow.read_metric(CASES / "6_report.json", "finish__design__instance__count")


def test_figures_printed(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "fresh_run_folder", lambda: make_run(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda run: (1.5, 2.5))
    assert flow.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["setup_slack_ns = 8.9378", "hold_slack_ns = 0.1146", "route_violations = 0"]
    assert "cells = 104" in lines and "core_area_um2 = 12102" in lines


@pytest.mark.parametrize("change", ["missing", "garbled"])
def test_bad_route_report_fails_the_run(tmp_path, monkeypatch, capsys, change):
    run = make_run(tmp_path, route="5_2_route_garbled.json")
    if change == "missing":
        (run / "logs" / flow.DESIGN / "5_2_route.json").unlink()
    monkeypatch.setattr(flow, "fresh_run_folder", lambda: run)
    monkeypatch.setattr(flow, "run_flow", lambda run: (1.5, 2.5))
    assert flow.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "5_2_route.json" in output.err

"""Tests of the flow script's report reading."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))
import flow_run  # noqa: E402

SLOW = (CASES / "6_finish_slow.rpt").read_text()
FAST = (CASES / "6_finish_fast.rpt").read_text()
LOG = (CASES / "5_2_route.log").read_text()


def work_tree(folder, skip=None, drc="5_route_drc.rpt", slow=SLOW, fast=FAST):
    """A finished flow's folders holding the case reports, less the one named by skip."""
    reports = folder / "reports" / flow_run.STAGE
    logs = folder / "logs" / flow_run.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish_slow.rpt").write_text(slow)
    (reports / "6_finish_fast.rpt").write_text(fast)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / "5_2_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "6_report.json", logs / "6_report.json")
    if skip:
        next(folder.rglob(skip)).unlink()
    return folder


def test_corner_reports_give_worst_group():
    assert flow_run.corner_slacks(SLOW, "slow") == (42.2775, 0.5172)
    assert flow_run.corner_slacks(FAST, "fast") == (55.9364, 0.1208)


def test_worst_group_whichever_comes_first():
    # The asynchronous group is listed first; make it the worst, then the last
    first = SLOW.replace("60.2328", "-1.5000").replace("120.8490", "0.0500")
    assert flow_run.corner_slacks(first, "slow") == (-1.5, 0.05)
    last = SLOW.replace("42.2775", "-2.2500")
    assert flow_run.corner_slacks(last, "slow") == (-2.25, 0.5172)


def test_figures_take_the_worst_corner_in_both_orders(tmp_path):
    # Setup is worst at slow and hold at fast in the run; swap the corners' figures too
    results = flow_run.figures(work_tree(tmp_path / "a"))
    assert results["setup_slack_ns"] == 42.2775
    assert results["hold_slack_ns"] == 0.1208
    slow = SLOW.replace("42.2775", "70.0000").replace("0.5172", "0.0300")
    fast = FAST.replace("55.9364", "12.5000")
    results = flow_run.figures(work_tree(tmp_path / "b", slow=slow, fast=fast))
    assert results["setup_slack_ns"] == 12.5
    assert results["hold_slack_ns"] == 0.03


def test_figures_of_the_run(tmp_path):
    results = flow_run.figures(work_tree(tmp_path))
    assert results["route_violations"] == 0
    assert results["cells"] == 1912
    assert results["area_um2"] == pytest.approx(15059.4, abs=0.1)


def test_negative_slack_is_kept():
    assert flow_run.corner_slacks(FAST.replace("0.1208", "-0.0410"), "fast")[1] == -0.041


def test_route_violations_are_counted():
    report = (CASES / "5_route_drc_two.rpt").read_text()
    assert flow_run.route_violations(report, LOG + "[INFO DRT-0199]   Number of violations = 2.\n") == 2
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(report, LOG)
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations("\n".join(report.splitlines()[:5]), LOG)
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations("", "detailed_route never ran\n")


@pytest.mark.parametrize("name", ["6_finish_slow.rpt", "6_finish_fast.rpt", "5_route_drc.rpt", "5_2_route.log",
                                  "6_report.json"])
def test_missing_report_fails(tmp_path, name, capsys):
    work = work_tree(tmp_path / "orfs", skip=name)
    with pytest.raises(flow_run.FlowError):
        flow_run.figures(work)
    assert flow_run.main(["--dir", str(tmp_path), "--reports-only"]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("text, corner", [
    (SLOW, "fast"),
    (SLOW.replace("path_delay min", "path_delay mid"), "slow"),
    (SLOW.split("path_delay min")[0], "slow"),
    (SLOW.replace("42.2775", "42.2x75"), "slow"),
    (SLOW.replace("0.5172", "No paths found."), "slow"),
    ("", "slow"),
])
def test_garbled_corner_report_fails(text, corner):
    with pytest.raises(flow_run.FlowError):
        flow_run.corner_slacks(text, corner)


@pytest.mark.parametrize("text", ["", "{}", '{"finish__design__instance__count__stdcell": 0, '
                                              '"finish__design__instance__area__stdcell": 12.0}'])
def test_garbled_metrics_fail(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.size(text)


def test_whole_reading_prints_the_figures(tmp_path, capsys):
    work_tree(tmp_path / "orfs")
    assert flow_run.main(["--dir", str(tmp_path), "--reports-only"]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 42.2775" in out and "hold_slack_ns = 0.1208" in out
    assert "route_violations = 0" in out and "cells = 1912" in out


def test_failed_step_gives_no_figure_and_clears_the_last_run(tmp_path, capsys, monkeypatch):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\t@echo '[ERROR GRT-0119] Routing congestion too high.'; exit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    work_tree(tmp_path / "run" / "orfs")
    assert flow_run.main(["--dir", str(tmp_path / "run"), "--cores", "1"]) == 1
    assert " = " not in capsys.readouterr().out
    assert not (tmp_path / "run" / "orfs" / "reports").exists()

# ============================================================================
# test_bench_flow.py : flow command bench, reports and figures
# ============================================================================
# The flow is not run here: flow() is replaced by a copy of canned reports
# into the places where the flow leaves them.

import shutil
from pathlib import Path

import pytest

from meas import bench_flow
from meas.report import MeasureError

CASES = Path(__file__).parent / "cases"


def slack_report(tmp_path, text):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text(text)
    return path


def test_route_count_is_the_final_one():
    assert bench_flow.route_violations(CASES / "flow_route.json") == 2


def test_corner_slacks_keep_their_signs():
    slacks = bench_flow.corner_slacks(CASES / "flow_slack.rpt")
    assert slacks == {("slow", "setup"): -0.1234, ("slow", "hold"): 0.3735,
                      ("fast", "setup"): 2.5, ("fast", "hold"): -0.0421}
    assert bench_flow.worst(slacks, "setup") == -0.1234
    assert bench_flow.worst(slacks, "hold") == -0.0421


@pytest.mark.parametrize("slow, fast", [(0.2, 0.7), (0.7, 0.2), (-0.3, 0.1), (0.1, -0.3)])
def test_worst_corner_in_either_order(slow, fast):
    slacks = {("slow", "setup"): slow, ("fast", "setup"): fast,
              ("slow", "hold"): fast, ("fast", "hold"): slow}
    assert bench_flow.worst(slacks, "setup") == min(slow, fast)
    assert bench_flow.worst(slacks, "hold") == min(slow, fast)


@pytest.mark.parametrize("text, message", [
    ((CASES / "flow_slack_garbled.rpt").read_text(), "fast hold slack as '-nan'"),
    ("slow setup 1.0\nslow hold 0.1\nfast setup 1.0\n", "no slack for fast hold"),
    ("", "no slack for slow setup, slow hold, fast setup, fast hold"),
    ("slow setup 1.0\nslow setup 2.0\n", "slow setup slack twice"),
    ("slow setup 1000000000000000019884624838656.0000\n", "no path was timed"),
    ("worst slack max 19.65\n", "not 'corner check slack'"),
])
def test_bad_slack_report_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        bench_flow.corner_slacks(slack_report(tmp_path, text))


@pytest.mark.parametrize("text", ["", "{}", '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}', "not json"])
def test_bad_route_metrics_fail(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        bench_flow.route_violations(path)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(MeasureError, match="not readable"):
        bench_flow.route_violations(tmp_path / "5_2_route.json")
    with pytest.raises(MeasureError, match="not readable"):
        bench_flow.corner_slacks(tmp_path / "6_corner_slack.rpt")


def test_main_prints_the_figures(monkeypatch, tmp_path, capsys):
    def fake(folder, work):
        stages = work / "logs" / bench_flow.STAGES
        stages.mkdir(parents=True)
        shutil.copy(CASES / "flow_route.json", stages / "5_2_route.json")
        reports = work / "reports" / bench_flow.STAGES
        reports.mkdir(parents=True)
        shutil.copy(CASES / "flow_slack.rpt", reports / "6_corner_slack.rpt")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench_flow, "flow", fake)
    bench_flow.main()
    out = capsys.readouterr().out
    assert "route_violations = 2\n" in out
    assert "setup_slack_ns = -0.1234\n" in out
    assert "hold_slack_ns = -0.0421\n" in out


def test_flow_without_its_home_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(MeasureError, match="FLOW_HOME"):
        bench_flow.flow(tmp_path, tmp_path / "orfs")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(MeasureError, match="FLOW_HOME"):
        bench_flow.flow(tmp_path, tmp_path / "orfs")


def test_failed_flow_fails(monkeypatch, tmp_path):
    home = tmp_path / "flow"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@echo stage failed\n\t@exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(MeasureError, match="flow exited with 2"):
        bench_flow.flow(tmp_path, tmp_path / "orfs")

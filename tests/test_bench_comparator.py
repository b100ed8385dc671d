# ============================================================================
# test_bench_comparator.py : comparator command bench, attempts and figure
# ============================================================================

import pytest

from meas import bench_comparator
from meas.report import MeasureError

FINISHED = "Doing analysis at TEMP = 85.000000\noffset_mv = -0.316406\n"
# the form of a stopped search: the loop goes on and still prints a figure
STOPPED = """doAnalyses: TRAN:  Timestep too small; time = 1.00432e-06, timestep = 6.25e-21: trouble with node "xbias.pg"
tran simulation(s) aborted
Error: argument out of range for divide
offset_mv = -0.316406
"""


def attempts(monkeypatch, tmp_path, texts):
    seen = []

    def fake(folder, attempt, options):
        seen.append(options)
        return texts[attempt - 1]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench_comparator, "simulate", fake)
    bench_comparator.main()
    return seen


def test_first_attempt_gives_the_offset(monkeypatch, tmp_path, capsys):
    assert attempts(monkeypatch, tmp_path, [(FINISHED, 0)]) == [""]
    assert "offset_mv = -0.316406" in capsys.readouterr().out.splitlines()


def test_a_stopped_search_is_not_a_figure_and_runs_again(monkeypatch, tmp_path, capsys):
    seen = attempts(monkeypatch, tmp_path, [(STOPPED, 0), (FINISHED.replace("-0.316", "0.125"), 0)])
    out = capsys.readouterr().out
    assert seen == ["", ".option klu\n"]
    assert "attempt 1, sparse solver: ngspice stopped at 1.00432e-06 s" in out
    assert "offset_mv = 0.125406" in out.splitlines()
    assert "offset_mv = -0.316406" not in out.splitlines()


def test_three_stops_fail(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="all 3 attempts"):
        attempts(monkeypatch, tmp_path, [(STOPPED, 0)] * 3)


@pytest.mark.parametrize("line", ["comparator lost its decision while the clock was low",
                                  "decision search reached its limit"])
def test_a_failed_search_is_not_retried(monkeypatch, tmp_path, line):
    with pytest.raises(MeasureError, match=line[:20]):
        attempts(monkeypatch, tmp_path, [(line + "\n", 0), (FINISHED, 0)])


def test_an_error_line_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="error"):
        attempts(monkeypatch, tmp_path, [("Error: unknown subckt: comparator\n" + FINISHED, 0)])


def test_a_missing_offset_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="0 lines for offset_mv"):
        attempts(monkeypatch, tmp_path, [("Doing analysis\n", 0)])

# ============================================================================
# test_bench_trim.py : trim command bench, attempts and figures
# ============================================================================
# ngspice is not run here: simulate() is replaced by canned log texts, in the
# form that the deck's .control block prints them.

import pytest

from meas import bench_trim
from meas.report import MeasureError

FINISHED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
offset_raw_mv = 0.34069
offset_mv = 0.340692
code = 32
lsb_mv = 0.511318
"""
STOPPED = """doAnalyses: TRAN:  Timestep too small; time = 8.08595e-06, timestep = 6.25e-19
transient ended at 8.08595E-06 s
"""


def attempts(monkeypatch, tmp_path, texts):
    """Run main with one canned (log, exit code) per attempt; return the options seen."""
    seen = []

    def fake(folder, attempt, options):
        seen.append(options)
        return texts[attempt - 1]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench_trim, "simulate", fake)
    bench_trim.main()
    return seen


def test_first_attempt_gives_the_figures(monkeypatch, tmp_path, capsys):
    seen = attempts(monkeypatch, tmp_path, [(FINISHED, 0)])
    out = capsys.readouterr().out
    assert seen == [""]
    assert "offset_mv = 0.340692" in out
    assert "code = 32" in out
    assert "attempt 1, sparse solver: ran to the end" in out


def test_a_stopped_transient_is_run_again_with_klu(monkeypatch, tmp_path, capsys):
    seen = attempts(monkeypatch, tmp_path, [(STOPPED, 1), (FINISHED, 0)])
    out = capsys.readouterr().out
    assert seen == ["", ".option klu\n"]
    assert "attempt 1, sparse solver: ngspice stopped at 8.08595E-06 s" in out
    assert "attempt 2, KLU: ran to the end" in out
    assert "offset_raw_mv = 0.34069" in out


def test_a_run_stopped_in_every_attempt_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="all 5 attempts"):
        attempts(monkeypatch, tmp_path, [(STOPPED, 1)] * 5)


def test_the_last_attempt_adds_node_capacitance(monkeypatch, tmp_path, capsys):
    seen = attempts(monkeypatch, tmp_path, [(STOPPED, 1)] * 4 + [(FINISHED, 0)])
    assert seen[-1] == ".option klu cshunt=1e-13\n"
    assert "attempt 5, KLU and 100 fF on every node: ran to the end" in capsys.readouterr().out


def test_an_unsettled_decision_is_not_retried(monkeypatch, tmp_path):
    text = "CMP not settled at 1 of the six reads\n"
    with pytest.raises(MeasureError, match="CMP not settled"):
        attempts(monkeypatch, tmp_path, [(text, 0), (FINISHED, 0)])


def test_a_failed_run_without_a_stop_is_not_retried(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="exited with 1"):
        attempts(monkeypatch, tmp_path, [("Error: unknown subckt: channel\n", 1), (FINISHED, 0)])


def test_a_missing_figure_fails(monkeypatch, tmp_path):
    text = FINISHED.replace("lsb_mv = 0.511318\n", "")
    with pytest.raises(MeasureError, match="0 lines for lsb_mv"):
        attempts(monkeypatch, tmp_path, [(text, 0)])


def test_the_deck_is_built_on_the_header_and_netlist(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = bench_trim.deck_text(".option klu\n")
    assert deck.startswith("* tt sample 3\n.option seed=3\n.option klu\n.include \"")
    assert "$ROOT" not in deck
    assert deck.rstrip().endswith(".end")

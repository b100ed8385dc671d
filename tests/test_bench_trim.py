# ============================================================================
# test_bench_trim.py : trim command bench, attempts and checks
# ============================================================================
# ngspice is not run here: simulate() returns records from tests/cases.

from pathlib import Path

import pytest

from meas import bench_trim
from meas.report import MeasureError

CASES = Path(__file__).parent / "cases"
FINISHED = (CASES / "trim_finished.log").read_text()
STOPPED = (CASES / "trim_stopped.log").read_text()


def record(name):
    return (CASES / f"trim_{name}.log").read_text()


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


# ----------------------------------------------------------------------------
# Figures of a finished run
# ----------------------------------------------------------------------------
def test_first_attempt_gives_the_figures(monkeypatch, tmp_path, capsys):
    seen = attempts(monkeypatch, tmp_path, [(FINISHED, 0)])
    out = capsys.readouterr().out
    assert seen == [".option klu trtol=10\n.param maxstep = 0.5u\n"]
    assert "attempt 1, KLU: ran to the end" in out
    assert "offset_raw_mv = 0.183284" in out
    assert "offset_mv = -0.347538" in out
    assert "code = 31" in out
    assert "lsb_mv = 0.51248" in out


def test_the_checks_are_not_emitted(monkeypatch, tmp_path, capsys):
    attempts(monkeypatch, tmp_path, [(FINISHED, 0)])
    out = capsys.readouterr().out
    assert "repeat_mv" not in out
    assert "unsure" not in out


# ----------------------------------------------------------------------------
# Attempts
# ----------------------------------------------------------------------------
def test_a_stopped_transient_is_run_again_with_the_sparse_solver(monkeypatch, tmp_path, capsys):
    seen = attempts(monkeypatch, tmp_path, [(STOPPED, 0), (FINISHED, 0)])
    out = capsys.readouterr().out
    assert seen == [".option klu trtol=10\n.param maxstep = 0.5u\n", ".param maxstep = 0.5u\n"]
    assert "attempt 1, KLU: ngspice stopped at 8.14268E-06 s" in out
    assert "attempt 2, sparse solver: ran to the end" in out
    assert "offset_raw_mv = 0.183284" in out


def test_every_attempt_sets_the_step_limit():
    assert all("maxstep" in options for _, options in bench_trim.ATTEMPTS)
    assert "maxstep = 0.2u" in bench_trim.ATTEMPTS[-1][1]


def test_no_attempt_adds_node_capacitance():
    assert all("cshunt" not in options for _, options in bench_trim.ATTEMPTS)


def test_a_run_stopped_in_every_attempt_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(MeasureError, match="all 4 attempts"):
        attempts(monkeypatch, tmp_path, [(STOPPED, 0)] * 4)
    assert "offset" not in capsys.readouterr().out


def test_a_failed_run_without_a_stop_is_not_retried(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="exited with 1"):
        attempts(monkeypatch, tmp_path, [("Error: unknown subckt: channel\n", 1), (FINISHED, 0)])


# ----------------------------------------------------------------------------
# Broken records
# ----------------------------------------------------------------------------
def test_an_unsettled_decision_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(MeasureError, match="CMP not settled at 2 of the six reads"):
        attempts(monkeypatch, tmp_path, [(record("unsettled"), 0), (FINISHED, 0)])
    assert "offset" not in capsys.readouterr().out


def test_a_raw_offset_that_moved_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(MeasureError, match="did not repeat.*0.0646 mV apart"):
        attempts(monkeypatch, tmp_path, [(record("not_repeated"), 0)])
    assert "offset" not in capsys.readouterr().out


@pytest.mark.parametrize("repeat, passes", [(0.049, True), (-0.049, True),
                                            (0.051, False), (-0.051, False)])
def test_the_repeat_bound_holds_in_both_directions(monkeypatch, tmp_path, repeat, passes):
    text = FINISHED.replace("repeat_mv = -0.0005934", f"repeat_mv = {repeat}")
    if passes:
        attempts(monkeypatch, tmp_path, [(text, 0)])
    else:
        with pytest.raises(MeasureError, match="did not repeat"):
            attempts(monkeypatch, tmp_path, [(text, 0)])


@pytest.mark.parametrize("text, match", [
    (lambda: record("half_code"), "code 31.5 is not one of the 64 codes"),
    (lambda: FINISHED.replace("code = 31", "code = 64"), "code 64 is not one"),
    (lambda: record("garbled"), "2 lines for offset_mv"),
    (lambda: FINISHED.replace("lsb_mv = 0.51248\n", ""), "0 lines for lsb_mv"),
    (lambda: FINISHED.replace("unsure = 0\n", ""), "0 lines for unsure"),
    (lambda: record("measure_failed"), "ngspice reported an error"),
], ids=["code between codes", "code past the range", "garbled record", "missing figure",
        "missing check", "failed measure"])
def test_a_broken_record_fails(monkeypatch, tmp_path, text, match):
    with pytest.raises(MeasureError, match=match):
        attempts(monkeypatch, tmp_path, [(text(), 0)])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_the_deck_is_built_on_the_header_and_netlist(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = bench_trim.deck_text(".option klu\n")
    assert deck.startswith("* tt sample 3\n.option seed=3\n.option klu\n.include \"")
    assert "$ROOT" not in deck
    assert "cshunt" not in deck
    assert deck.rstrip().endswith(".end")

# ============================================================================
# test_bench_model.py : model bench decks, card and failed runs
# ============================================================================

import subprocess

import pytest

from meas import bench_model
from meas.report import MeasureError


def test_card_lists_every_parameter():
    text = bench_model.card({"gm1": 2.04e-4, "kv": -1.2e-4})
    assert text.splitlines() == [".model channel_fit channel_model", "+ gm1 = 0.000204",
                                 "+ kv = -0.00012"]


def test_transistor_deck_holds_header_parameters_and_netlist(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.5\n")
    body = tmp_path / "body.sp"
    body.write_text("* body\n.include $ROOT/spice/amp.spice\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = bench_model.transistor_deck(body, {"rload": 32})
    assert text.index(".temp 27") < text.index(".param rload = 32") < text.index("cells.spice")
    assert "$ROOT" not in text and text.rstrip().endswith(".end")


@pytest.mark.parametrize("log, code", [("doAnalyses: TRAN:  Timestep too small\n", 0),
                                       ("all fine\n", 1)])
def test_a_failed_run_raises(monkeypatch, tmp_path, log, code):
    def fake(command, cwd, stdout, stderr, timeout):
        stdout.write(log)
        return subprocess.CompletedProcess(command, code)

    monkeypatch.setattr(bench_model.subprocess, "run", fake)
    with pytest.raises(MeasureError, match="ngspice failed"):
        bench_model.simulate(tmp_path, "deck", "* deck\n.end\n")


def test_a_missing_corner_parameter_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VLV", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VLV"):
        bench_model.corner_parameter("vlv")

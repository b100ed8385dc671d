# ============================================================================
# test_bench_model.py : model bench decks, card and failed runs
# ============================================================================

import subprocess

import numpy as np

import pytest

from meas import bench_model
from meas.report import MeasureError


def test_card_lists_every_parameter():
    text = bench_model.card({"gm1": 2.04e-4, "kv": -1.2e-4})
    assert text.splitlines() == [".model channel_fit channel_model", "+ gm1 = 0.000204",
                                 "+ kv = -0.00012"]



def deck_files(monkeypatch, tmp_path, header, body):
    """Header and body files of a transistor deck, with signoff's variables set."""
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "body.sp").write_text(body)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    return tmp_path / "body.sp"

def test_transistor_deck_holds_header_parameters_and_netlist(monkeypatch, tmp_path):
    body = deck_files(monkeypatch, tmp_path, ".temp 27\n.param vdd=1.5\n", "* body\n.include $ROOT/spice/amp.spice\n")
    text = bench_model.transistor_deck(body, {"rload": 32})
    assert text.index(".temp 27") < text.index(".param rload = 32") < text.index("cells.spice")
    assert "$ROOT" not in text and text.rstrip().endswith(".end")


def test_an_override_follows_the_deck_default(monkeypatch, tmp_path):
    body = deck_files(monkeypatch, tmp_path, ".temp 27\n", "* body\n.param outer_only = 0\n.control\nop\n.endc\n.end\n")
    text = bench_model.transistor_deck(body, {"rload": 32}, overrides={"outer_only": 1})
    assert text.index(".param outer_only = 0") < text.index(".param outer_only = 1")
    assert text.rstrip().endswith(".end") and text.count("\n.end\n") == 1


def test_an_override_on_a_deck_without_end_is_refused(monkeypatch, tmp_path):
    body = deck_files(monkeypatch, tmp_path, ".temp 27\n", "* body\n.param outer_only = 0\n.end\n* trailing note\n")
    with pytest.raises(MeasureError, match=".end"):
        bench_model.transistor_deck(body, {}, overrides={"outer_only": 1})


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


def test_a_tone_short_of_10_mw_is_a_level_error(tmp_path):
    t = np.linspace(0, 2.5e-3, 5001)
    amplitude = np.sqrt(2 * 2.3e-3 * 32)
    np.savetxt(tmp_path / "tran.txt", np.column_stack([t, amplitude * np.sin(2e3 * np.pi * t)]))
    f = np.logspace(1, 4.5, 50)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([f, np.full_like(f, 40e-9)]))
    with pytest.raises(bench_model.LevelError, match="2.3 mW"):
        bench_model.thdn(tmp_path, "tran.txt", "noise.txt")


def test_a_failed_fit_still_gives_the_idle_power(monkeypatch, tmp_path, capsys):
    def no_loop(folder, iq_high, iq_low):
        raise MeasureError("no gm2 gives the loop's margin")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    monkeypatch.setenv("SIGNOFF_VLV", "0.6")
    monkeypatch.setattr(bench_model, "simulate", lambda folder, name, text: "")
    monkeypatch.setattr(bench_model, "transistor_deck", lambda body, parameters: "")
    monkeypatch.setattr(bench_model, "idle_currents", lambda folder: (200e-6, 100e-6))
    monkeypatch.setattr(bench_model, "compare", no_loop)
    bench_model.main()
    lines = capsys.readouterr().out.splitlines()
    assert "pq_mw = 0.72" in lines
    assert not any(line.startswith("thdn_delta_db") for line in lines)

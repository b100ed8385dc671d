# ============================================================================
# test_model_sweeps.py : measurements and document blocks of the sweeps
# ============================================================================

import json

import numpy as np
import pytest

from meas import model_sweeps
from meas.report import MeasureError

F0 = 1e3


def tone_time(cycles=3, points=6001):
    return np.linspace(0, cycles / F0, points)


# ----------------------------------------------------------------------------
# Supply and load power
# ----------------------------------------------------------------------------
def test_supply_power_of_half_waves():
    t = tone_time()
    peak = 30e-3
    wave = np.sin(2 * np.pi * F0 * t)
    # VPH supplies the positive half-waves and VNH sinks the negative ones
    i_vph = -peak * np.clip(wave, 0, None)
    i_vnh = peak * np.clip(-wave, 0, None)
    rails = [(1.5, i_vph), (-1.5, i_vnh)]
    drawn = model_sweeps.supply_power(t, rails, F0, 0.5e-3)
    assert drawn == pytest.approx(2 * 1.5 * peak / np.pi, rel=1e-4)


def test_idle_current_and_load_power():
    t = tone_time()
    rails = [(0.6, np.full_like(t, -0.4e-3)), (-0.6, np.full_like(t, 0.4e-3))]
    assert model_sweeps.supply_power(t, rails, F0, 0.5e-3) == pytest.approx(0.48e-3, rel=1e-9)
    v_out = 0.8 * np.sin(2 * np.pi * F0 * t)
    assert model_sweeps.load_power(t, v_out, 32, F0, 0.5e-3) == pytest.approx(10e-3, rel=1e-4)


def test_window_outside_the_run_fails():
    t = tone_time(cycles=2)
    with pytest.raises(MeasureError):
        model_sweeps.cycle_mean(t, np.ones_like(t), F0, 0.5e-3)


def test_unequal_vectors_fail():
    t = tone_time()
    with pytest.raises(MeasureError):
        model_sweeps.supply_power(t, [(1.5, np.ones(10))], F0, 0.5e-3)


# ----------------------------------------------------------------------------
# Crosstalk
# ----------------------------------------------------------------------------
def test_crosstalk_of_two_sines():
    t = tone_time()
    driven = 0.8 * np.sin(2 * np.pi * F0 * t)
    other = 2.5e-3 * np.sin(2 * np.pi * F0 * t + 0.3) + 1e-3 * np.sin(6 * np.pi * F0 * t)
    expected = 20 * np.log10(2.5e-3 / 0.8)
    assert model_sweeps.crosstalk_db(t, driven, other, F0, 0.5e-3) == pytest.approx(expected, abs=0.01)


def test_crosstalk_without_tone_fails():
    t = tone_time()
    with pytest.raises(MeasureError):
        model_sweeps.crosstalk_db(t, np.zeros_like(t), np.sin(2 * np.pi * F0 * t), F0, 0.5e-3)


# ----------------------------------------------------------------------------
# Clipping
# ----------------------------------------------------------------------------
def test_clip_levels_of_a_dc_transfer():
    v_in = np.linspace(-1.6, 1.6, 641)
    v_out = np.clip(-v_in, -0.894, 0.859)
    assert model_sweeps.clipped(v_in, v_out, 1) and model_sweeps.clipped(v_in, v_out, -1)
    assert model_sweeps.clip_level(v_out, 1) == pytest.approx(0.859)
    assert model_sweeps.clip_level(v_out, -1) == pytest.approx(0.894)
    assert not model_sweeps.clipped(v_in, -v_in, 1)


def test_crossing_power():
    powers = [1e-3, 10e-3, 20e-3, 40e-3]
    levels = [-90.0, -80.0, -60.0, -20.0]
    assert model_sweeps.crossing_power(powers, levels) == pytest.approx(np.sqrt(20e-3 * 40e-3))
    with pytest.raises(MeasureError):
        model_sweeps.crossing_power(powers, [-90.0] * 4)


def test_trimmed_sweep_drops_the_flat_ends(tmp_path):
    v_in = np.linspace(-0.95, 0.95, 381)
    v_out = np.clip(-v_in, -0.894, 0.859)
    columns = []
    for vector in [v_out, v_in] + [np.zeros_like(v_in)] * 6:
        columns += [v_in, vector]
    source = tmp_path / "model_dc.txt"
    source.write_text("\n".join(" ".join(f"{x:.9e}" for x in row) for row in zip(*columns)) + "\n")
    dropped = model_sweeps.trimmed_sweep(source, tmp_path / "trimmed.txt")
    kept = np.loadtxt(tmp_path / "trimmed.txt")
    assert dropped > 0 and len(kept) + dropped == len(v_in)
    assert np.max(kept[:, 1]) < 0.85 * 0.859


# ----------------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------------
def test_missing_dc_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_sweeps.trimmed_sweep(tmp_path / "model_dc.txt", tmp_path / "out.txt")


def test_garbled_dc_sweep_fails(tmp_path):
    source = tmp_path / "model_dc.txt"
    source.write_text("0 1 0 2\n0 nonsense 0 3\n")
    with pytest.raises(MeasureError):
        model_sweeps.trimmed_sweep(source, tmp_path / "out.txt")


def test_missing_or_garbled_fit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_sweeps, "SWEEPS", tmp_path)
    with pytest.raises(MeasureError):
        model_sweeps.fit_results()
    (tmp_path / "fit.json").write_text("{\"32\": {\"card\": ")
    with pytest.raises(MeasureError):
        model_sweeps.fit_results()
    (tmp_path / "fit.json").write_text(json.dumps({"32": {"card": ".model channel_fit x"}}))
    with pytest.raises(MeasureError):
        model_sweeps.fit_results()


def test_bench_without_the_expected_line_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\nvsig IN 0 sin(0 1 2k)\n.control\ntran 1u 1m\n.endc\n")
    with pytest.raises(MeasureError):
        model_sweeps.transistor_body(bench, "copy", ".control\n.endc",
                                     replace=[("sin(0 {amplitude} 1k)", "sin(0 {amplitude} 20k)")])


# ----------------------------------------------------------------------------
# Document blocks
# ----------------------------------------------------------------------------
def test_publish_replaces_one_block(tmp_path, monkeypatch):
    monkeypatch.setattr(model_sweeps, "SWEEPS", tmp_path)
    document = tmp_path / "doc.rst"
    document.write_text("Title\n\n.. begin power\n\nold\n\n.. end power\n\nTail\n")
    model_sweeps.publish("power", "new table", document)
    text = document.read_text()
    assert "new table" in text and "old" not in text and text.endswith("Tail\n")
    with pytest.raises(MeasureError):
        model_sweeps.publish("stereo", "text", document)

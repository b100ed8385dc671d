# ============================================================================
# test_bench_sequencer.py : sequencer bench checks on built traces
# ============================================================================
# The traces are built cycle by cycle as the sequencer should drive them, then
# broken one way at a time.

import numpy as np
import pytest

from meas import bench_sequencer as bench
from meas.report import MeasureError

LSB = bench.LSB


def sequence(cycles, code, out, ena=3, drive=75, ready=147, offset=0):
    """Sampled levels of one calibration; sample k follows edge k + 1 - offset."""
    levels = {name: np.zeros(cycles, dtype=int) for name in bench.SIGNALS if name != "OUT"}
    edge = np.arange(cycles) + 1 - offset
    levels["ENA"][edge >= ena] = 1
    levels["DRIVE"][edge >= drive] = 1
    levels["READY"][edge >= ready] = 1
    levels["MUTE"][edge < ready] = 1
    final = np.where(edge >= ready, code, 32)
    for bit in range(6):
        levels[f"D{bit}"] = (final >> bit) & 1
    levels["OUT"] = np.where(edge >= ready, out, 0.0)
    return levels


def test_acceptable_codes():
    assert bench.acceptable_codes(0.0) == [32]
    assert bench.acceptable_codes(0.5 * LSB) == [31, 32]
    assert bench.acceptable_codes(-LSB) == [33]
    assert bench.acceptable_codes(15.5e-3) == [1]
    assert bench.acceptable_codes(-15.5e-3) == [63]
    assert bench.acceptable_codes(17e-3) == [0]
    assert bench.acceptable_codes(-17e-3) == [63]


def test_a_sound_sequence_passes():
    levels = sequence(170, 31, 1e-5)
    assert bench.check_sequence(levels, 0, LSB, "case") == []


def test_a_late_drive_fails():
    levels = sequence(170, 31, 1e-5, drive=76)
    found = bench.check_sequence(levels, 0, LSB, "case")
    assert len(found) == 1 and "DRIVE rose at edge 76" in found[0]


def test_an_early_ready_fails():
    levels = sequence(170, 31, 1e-5, ready=146)
    found = bench.check_sequence(levels, 0, LSB, "case")
    assert any("READY rose at edge 146" in line for line in found)


def test_a_wrong_code_fails():
    levels = sequence(170, 30, 1e-5)
    found = bench.check_sequence(levels, 0, LSB, "case")
    assert any("code after READY [30]" in line for line in found)


def test_an_unsettled_output_fails():
    levels = sequence(170, 31, 0.4e-3)
    found = bench.check_sequence(levels, 0, LSB, "case")
    assert any("OUT after READY" in line for line in found)


def test_mute_released_early_fails():
    levels = sequence(170, 31, 1e-5)
    levels["MUTE"][100] = 0
    found = bench.check_sequence(levels, 0, LSB, "case")
    assert any("MUTE fell before READY" in line for line in found)


def test_a_short_trace_fails():
    levels = sequence(120, 31, 1e-5)
    assert "ends before READY" in bench.check_sequence(levels, 0, LSB, "case")[0]


def test_reset_levels():
    levels = sequence(40, 32, 0.0, ena=100, drive=100, ready=100)
    assert bench.check_reset(levels, 0, 40, "case") == []
    levels["ENA"][10] = 1
    assert "ENA left its reset level" in bench.check_reset(levels, 0, 40, "case")[0]


def test_sample_reads_the_middle_of_each_cycle():
    t = np.linspace(0, 20e-6, 20001)
    low, high = -bench.VDD, -bench.VDD + bench.VDIG
    traces = {name: np.full_like(t, low) for name in bench.SIGNALS}
    # edges at 0.25 us + k us; ENA rises on the third edge after EN (10.3 us)
    traces["ENA"] = np.where(t > 13.25e-6 + 1e-9, high, low)
    middles, levels = bench.sample(t, traces, 10.3e-6, 20e-6)
    assert middles[0] == pytest.approx(11.75e-6)
    assert list(levels["ENA"][:4]) == [0, 0, 1, 1]


def test_a_missing_image_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError, match="make rtl"):
        bench.main()

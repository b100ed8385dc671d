# ============================================================================
# test_bench_thd_hf.py : 20 kHz thd bench post script
# ============================================================================

import numpy as np
import pytest

from meas import bench_thd_hf
from meas.report import MeasureError

RLOAD = 32.0
POUT = 10e-3


def write_run(folder, amplitude, third_db, frequency=20e3, third_step=0.0, third_decay=1e-6,
              level_decay=None):
    t = np.arange(0, 200e-6 + 25e-9, 50e-9)
    third = 10 ** (third_db / 20) * (1 + third_step * np.exp(-t / third_decay))
    level = amplitude * np.ones_like(t)
    if level_decay is not None:
        level *= 1 - 0.1 * np.exp(-t / level_decay)
    v = level * (np.sin(2 * np.pi * frequency * t) + third * np.sin(2 * np.pi * 3 * frequency * t + 0.7))
    np.savetxt(folder / "thd_hf_tran.txt", np.column_stack([t, v]))


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_POUT", str(POUT))
    monkeypatch.setenv("SIGNOFF_RLOAD", str(RLOAD))
    bench_thd_hf.main()
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("third_db", [-70.0, -82.0])
def test_known_third_harmonic(tmp_path, monkeypatch, capsys, third_db):
    write_run(tmp_path, np.sqrt(2 * POUT * RLOAD), third_db)
    assert run(tmp_path, monkeypatch, capsys)["thd_db"] == pytest.approx(third_db, abs=0.05)


# the cycle before the window reads 0.56 dB above it (falling tail) or 0.45 dB
# below it (rising tail)
@pytest.mark.parametrize("third_step, third_decay", [(3.0, 18e-6), (-0.9, 25e-6)])
def test_a_slow_distortion_tail_is_refused(tmp_path, monkeypatch, capsys, third_step, third_decay):
    write_run(tmp_path, np.sqrt(2 * POUT * RLOAD), -80.0, third_step=third_step, third_decay=third_decay)
    with pytest.raises(MeasureError, match="settled"):
        run(tmp_path, monkeypatch, capsys)


def test_a_fast_distortion_tail_is_accepted(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.sqrt(2 * POUT * RLOAD), -80.0, third_step=3.0, third_decay=5e-6)
    assert run(tmp_path, monkeypatch, capsys)["thd_db"] == pytest.approx(-80.0, abs=0.05)


def test_a_rising_level_is_refused(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.sqrt(2 * POUT * RLOAD), -80.0, level_decay=30e-6)
    with pytest.raises(MeasureError, match="settled"):
        run(tmp_path, monkeypatch, capsys)


def test_a_record_that_ends_early_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.sqrt(2 * POUT * RLOAD), -80.0)
    path = tmp_path / "thd_hf_tran.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) * 3 // 4]) + "\n")
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_a_1_khz_record_has_no_20_khz_fundamental(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.sqrt(2 * POUT * RLOAD), -80.0, frequency=1e3)
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_half_the_power_is_refused(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.sqrt(POUT * RLOAD), -80.0)
    with pytest.raises(MeasureError, match="mW"):
        run(tmp_path, monkeypatch, capsys)


def test_a_missing_record_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)

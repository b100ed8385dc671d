# ============================================================================
# test_bench_thd_hf.py : 20 kHz thd bench post script
# ============================================================================

import numpy as np
import pytest

from meas import bench_thd_hf
from meas.report import MeasureError

RLOAD = 32.0
POUT = 10e-3


def write_run(folder, amplitude, third_db, frequency=20e3):
    t = np.arange(0, 400e-6, 50e-9)
    v = amplitude * (np.sin(2 * np.pi * frequency * t)
                     + 10 ** (third_db / 20) * np.sin(2 * np.pi * 3 * frequency * t + 0.7))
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

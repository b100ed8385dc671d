# ============================================================================
# test_bench_thd.py : thd bench post script
# ============================================================================

import numpy as np
import pytest

from meas import bench_thd
from meas.report import MeasureError

RLOAD = 32.0
POUT = 10e-3


def write_run(folder, amplitude, second_db, density):
    t = np.linspace(0, 2.5e-3, 5001)
    v = amplitude * (np.sin(2 * np.pi * 1e3 * t)
                     + 10 ** (second_db / 20) * np.sin(2 * np.pi * 2e3 * t + 0.3))
    folder.joinpath("thd_tran.txt").write_text(
        "\n".join(f"{a:.12e} {b:.12e}" for a, b in zip(t, v)) + "\n")
    f = np.logspace(1, np.log10(3e4), 80)
    folder.joinpath("thd_noise.txt").write_text(
        "\n".join(f"{a:.12e} {density:.12e}" for a in f) + "\n")


def run(folder, monkeypatch, capsys, pout=POUT):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_POUT", str(pout))
    monkeypatch.setenv("SIGNOFF_RLOAD", str(RLOAD))
    bench_thd.main()
    out = capsys.readouterr().out
    assert "THD+N adds the .noise output" in out
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line)}


def test_known_tone(tmp_path, monkeypatch, capsys):
    amplitude = np.sqrt(2 * POUT * RLOAD)
    write_run(tmp_path, amplitude, -60.0, 50e-9)
    found = run(tmp_path, monkeypatch, capsys)
    vn = 50e-9 * np.sqrt(20e3 - 20)
    assert found["thd_db"] == pytest.approx(-60.0, abs=0.05)
    assert found["vn_uvrms"] == pytest.approx(vn * 1e6, rel=1e-3)
    expected = 20 * np.log10(np.hypot(1e-3, vn / (amplitude / np.sqrt(2))))
    assert found["thdn_db"] == pytest.approx(expected, abs=0.05)


def test_more_noise_raises_thdn(tmp_path, monkeypatch, capsys):
    amplitude = np.sqrt(2 * POUT * RLOAD)
    write_run(tmp_path, amplitude, -90.0, 20e-9)
    quiet = run(tmp_path, monkeypatch, capsys)["thdn_db"]
    write_run(tmp_path, amplitude, -90.0, 200e-9)
    assert run(tmp_path, monkeypatch, capsys)["thdn_db"] > quiet + 5


def test_wrong_level_refused(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.sqrt(2 * POUT * RLOAD) / 2, -60.0, 50e-9)
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_missing_noise_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.sqrt(2 * POUT * RLOAD), -60.0, 50e-9)
    tmp_path.joinpath("thd_noise.txt").unlink()
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_garbled_transient_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.sqrt(2 * POUT * RLOAD), -60.0, 50e-9)
    tmp_path.joinpath("thd_tran.txt").write_text("0 0\n1e-6 x\n")
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_missing_parameter_fails(tmp_path, monkeypatch):
    write_run(tmp_path, np.sqrt(2 * POUT * RLOAD), -60.0, 50e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_POUT", raising=False)
    monkeypatch.setenv("SIGNOFF_RLOAD", str(RLOAD))
    with pytest.raises(MeasureError):
        bench_thd.main()

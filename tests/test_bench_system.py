# ============================================================================
# test_bench_system.py : system bench post script
# ============================================================================

import numpy as np
import pytest

from meas import bench_system
from meas.report import MeasureError

STEP = 1e-6
T = np.arange(0, 0.6e-3 + STEP / 2, STEP)
VDD, VLV, VDIG = 1.5, 0.6, 1.2
HIGH, LOW = -VDD + VDIG, -VDD


def logic(level):
    return np.where(level, HIGH, LOW)


def make_run(folder, gain=-0.995, offset=0.7e-3, code=26, t_ready=156.2e-6, calibration=None,
             currents=(-100e-6, 100e-6, -200e-6, 200e-6, -1e-6)):
    tone = np.where(T < 0.5e-3, 0.8 * np.sin(2 * np.pi * 1e3 * T), 0.0)
    ready = np.zeros_like(T, dtype=bool) if t_ready is None else T >= t_ready
    out = np.where(ready, gain * tone + offset, 0.0)
    if calibration is not None:
        for start, stop, level in calibration:
            out[(T >= start) & (T < stop)] = level

    columns = [tone, out, logic(T >= 10e-6), logic(ready)]
    columns += [logic(np.full_like(T, (code >> k) & 1, dtype=bool)) for k in range(5, -1, -1)]
    columns += [np.full_like(T, level) for level in (VDD, -VDD, VLV, -VLV, -VDD + VDIG)]
    columns += [np.full_like(T, current) for current in currents]

    rows = [" ".join(f"{t:.12e} {value:.12e}" for value in row) for t, row in zip(T, zip(*columns))]
    (folder / "system.txt").write_text("\n".join(rows) + "\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    bench_system.main()
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_known_run(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, calibration=[(20e-6, 30e-6, 3e-3)])
    found = run(tmp_path, monkeypatch, capsys)
    assert found["gain"] == pytest.approx(-0.995, abs=1e-4)
    assert found["offset_mv"] == pytest.approx(0.7, abs=1e-6)
    assert found["code"] == 26
    # 0.15 + 0.15 + 0.12 + 0.12 mW from the analog rails, -0.3 uW from DVDD
    assert found["pq_mw"] == pytest.approx(0.5397, rel=1e-6)
    assert found["t_ready_us"] == pytest.approx(146.2, abs=1.0)
    assert found["vout_cal_mv"] == pytest.approx(3.0, abs=1e-6)
    assert found["vout_search_mv"] == pytest.approx(0.0, abs=1e-6)


def test_non_inverting_output_gives_positive_gain(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, gain=1.0)
    assert run(tmp_path, monkeypatch, capsys)["gain"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("code", [1, 32, 0, 63, 38])
def test_code_bit_order(tmp_path, monkeypatch, capsys, code):
    make_run(tmp_path, code=code)
    assert run(tmp_path, monkeypatch, capsys)["code"] == code


@pytest.mark.parametrize("offset", [2.5e-3, -2.5e-3])
def test_wrong_code_gives_no_calibration_time(tmp_path, monkeypatch, capsys, offset):
    make_run(tmp_path, offset=offset)
    found = run(tmp_path, monkeypatch, capsys)
    assert "t_ready_us" not in found
    assert found["offset_mv"] == pytest.approx(offset * 1e3, abs=1e-6)


@pytest.mark.parametrize("steps, expected", [
    ([(20e-6, 30e-6, -5e-3), (40e-6, 50e-6, 3e-3)], 5.0),
    ([(20e-6, 30e-6, 5e-3), (40e-6, 50e-6, -3e-3)], 5.0),
    ([(20e-6, 30e-6, 3e-3), (40e-6, 50e-6, -5e-3)], 5.0),
])
def test_largest_output_during_calibration(tmp_path, monkeypatch, capsys, steps, expected):
    make_run(tmp_path, calibration=steps)
    assert run(tmp_path, monkeypatch, capsys)["vout_cal_mv"] == pytest.approx(expected, abs=1e-6)


def test_tone_during_calibration_is_seen(tmp_path, monkeypatch, capsys):
    leak = 0.8 * 0.8 * np.sin(2 * np.pi * 1e3 * T)
    make_run(tmp_path, t_ready=245e-6)
    data = np.loadtxt(tmp_path / "system.txt")
    during = (T > 10e-6) & (T < 245e-6)
    data[during, 3] = leak[during]
    np.savetxt(tmp_path / "system.txt", data, fmt="%.12e")
    assert run(tmp_path, monkeypatch, capsys)["vout_cal_mv"] == pytest.approx(640, rel=2e-3)


def test_search_window_excludes_enable_step(tmp_path, monkeypatch, capsys):
    # a step at enable counts for the whole calibration, not for the search
    make_run(tmp_path, calibration=[(12e-6, 15e-6, 0.9), (120e-6, 128e-6, -8e-3)])
    found = run(tmp_path, monkeypatch, capsys)
    assert found["vout_cal_mv"] == pytest.approx(900, abs=1e-6)
    assert found["vout_search_mv"] == pytest.approx(8.0, abs=1e-6)


def test_tone_during_search_is_seen(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, calibration=[(110e-6, 156e-6, -0.64), (156e-6, 156.2e-6, 0.64)])
    assert run(tmp_path, monkeypatch, capsys)["vout_search_mv"] == pytest.approx(640, abs=1e-6)


def test_ready_missing_fails_after_reporting(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, t_ready=None)
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_system.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    make_run(tmp_path)
    path = tmp_path / "system.txt"
    path.write_text(path.read_text().replace("\n", "\nnan-ish line\n", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_system.main()


def test_short_run_fails(tmp_path, monkeypatch):
    make_run(tmp_path)
    path = tmp_path / "system.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:590]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_system.main()


def test_missing_column_fails(tmp_path, monkeypatch):
    make_run(tmp_path)
    path = tmp_path / "system.txt"
    path.write_text("\n".join(" ".join(line.split()[:-2]) for line in path.read_text().splitlines()) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_system.main()


# a ramp across the idle window, either sign: the halves of OUT differ by 25 uV,
# those of the idle power by 0.2 %
@pytest.mark.parametrize("column, size", [(1, 50e-6), (1, -50e-6), (15, 1.5e-6), (15, -1.5e-6)])
def test_an_idle_window_that_still_moves_is_refused(tmp_path, monkeypatch, capsys, column, size):
    make_run(tmp_path)
    data = np.loadtxt(tmp_path / "system.txt")
    idle = T >= 0.55e-3
    data[idle, 2 * column + 1] += size * (T[idle] - 0.55e-3) / 50e-6
    np.savetxt(tmp_path / "system.txt", data, fmt="%.12e")
    with pytest.raises(MeasureError, match="idle window"):
        run(tmp_path, monkeypatch, capsys)


def test_a_settled_idle_window_with_a_small_tail_passes(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    data = np.loadtxt(tmp_path / "system.txt")
    idle = T >= 0.55e-3
    data[idle, 3] += 5e-6 * (T[idle] - 0.55e-3) / 50e-6
    np.savetxt(tmp_path / "system.txt", data, fmt="%.12e")
    assert run(tmp_path, monkeypatch, capsys)["offset_mv"] == pytest.approx(0.7025, abs=1e-4)


def test_power_over_a_window_counts_every_rail():
    t = np.linspace(0, 20e-6, 201)
    wave = {rail: np.full_like(t, volts) for rail, volts in
            [("vph", 1.5), ("vnh", -1.5), ("vpl", 0.6), ("vnl", -0.6), ("dvdd", -0.3)]}
    # 1 uA out of each positive rail and into each negative one, 2 uA after 10 us
    step = np.where(t < 10e-6, 1e-6, 2e-6)
    for rail in ("vph", "vpl", "dvdd"):
        wave[f"i_{rail}"] = -step
    for rail in ("vnh", "vnl"):
        wave[f"i_{rail}"] = step
    down = bench_system.idle_power(t, wave, 6e-6, 9.5e-6)
    assert down == pytest.approx(1e-6 * (1.5 + 1.5 + 0.6 + 0.6 - 0.3), rel=1e-9)
    assert bench_system.idle_power(t, wave, 12e-6, 20e-6) == pytest.approx(2 * down, rel=1e-9)

# ============================================================================
# test_bench_loop.py : loop bench post script
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from meas import bench_loop
from meas.report import MeasureError

F = np.logspace(-3, 9, 481)
T = np.linspace(0, 6e-6, 1201)


def write_columns(path, x, columns):
    rows = [" ".join(f"{value:.12e}" for pair in zip([xi] * len(columns), row) for value in pair)
            for xi, row in zip(x, zip(*columns))]
    path.write_text("\n".join(rows) + "\n")


def write_step(folder, size=5e-3 * 1e4 / 10050, damping=0.7, level=0.4):
    w = 2 * np.pi * 1e6
    wd = w * np.sqrt(1 - damping**2)
    x = np.clip(T - 1e-6, 0, None)
    v = level + size * (1 - np.exp(-damping * w * x) * (np.cos(wd * x) + damping * w / wd * np.sin(wd * x)))
    write_columns(folder / "loop_step.txt", T, [v])


FIN = np.logspace(2, 9, 281)


def write_inner(folder, zero=2e6, pole=20e6):
    # loop through CM1: two integrators, a lead, parasitic poles at 80 and
    # 200 MHz; the probe sits between a 50 ohm output and a 10 kohm side
    s = 2j * np.pi * FIN
    w = 2 * np.pi
    k = (1e7 / (1 + s / (w * 1e3))**2 * (1 + s / (w * zero)) / (1 + s / (w * pole))
         / (1 + s / (w * 80e6)) / (1 + s / (w * 200e6)))
    z_out = 50.0
    z_in = 1e4
    denominator = k * z_in + z_out + z_in
    v_out = -(k * z_in + z_out) / denominator
    v_fb = z_in / denominator
    i_probe = z_out / denominator
    write_columns(folder / "loop_inner_voltage.txt", FIN, [v_out.real, v_out.imag, v_fb.real, v_fb.imag])
    write_columns(folder / "loop_inner_current.txt", FIN, [i_probe.real, i_probe.imag])
    return k * z_in / (z_out + z_in)


def write_run(folder, pole2, dc=(0.6, -2e-6, 0.4e-3, 0.0, -60e-6), rhp=False):
    # forward gain -K behind 200 ohm, Rf side 10 kohm, as in test_loop
    s = 2j * np.pi * F
    if rhp:
        k = -1e5 / ((1 - s / (2 * np.pi * 40)) * (1 + s / (2 * np.pi * pole2)))
    else:
        k = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * pole2)))
    z_out = 200.0
    z_in = 1e4
    denominator = k * z_in + z_out + z_in
    v_out = -(k * z_in + z_out) / denominator
    v_fb = z_in / denominator
    i_probe = z_out / denominator
    write_columns(folder / "loop_voltage.txt", F, [v_out.real, v_out.imag, v_fb.real, v_fb.imag])
    write_columns(folder / "loop_current.txt", F, [i_probe.real, i_probe.imag])
    write_columns(folder / "loop_dc.txt", [1.5], [[value] for value in dc])
    write_step(folder)
    write_inner(folder)
    return k * z_in / (z_out + z_in)


def figures(capsys):
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_margin_and_pair_current(tmp_path, monkeypatch, capsys):
    expected = write_run(tmp_path, 5e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench_loop.main()
    found = figures(capsys)
    from meas.loop import phase_margin
    assert found["pm_deg"] == pytest.approx(phase_margin(F, expected)[0], abs=0.01)
    assert found["rhp_pole_hz"] == 0
    # 0.6 V held, 60 uA into Rf: pull-down 0.4 mA is the smaller
    assert found["iactive_ma"] == pytest.approx(0.4, rel=1e-6)
    # damping 0.7 overshoots by 4.6 %, and its next peak is below 1 %
    assert found["overshoot_pct"] == pytest.approx(4.6, abs=0.1)
    assert found["ring_ratio"] == 0
    assert "vclip_v" not in found


def test_inner_margin(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 5e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    from meas.loop import inner_margin
    for zero, pole in ((2e6, 20e6), (8e6, 80e6)):
        expected = write_inner(tmp_path, zero, pole)
        bench_loop.main()
        found = figures(capsys)
        assert found["pm_inner_deg"] == pytest.approx(inner_margin(FIN, expected)[0], abs=0.01)
    # the lead at 8 MHz comes too late for the crossing near 4 MHz
    assert found["pm_inner_deg"] < 40


def test_ringing_step_judged(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 2e7)
    write_step(tmp_path, damping=0.1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench_loop.main()
    # successive peaks of a 0.1 damping fall by exp(-pi 0.1 / sqrt(0.99))
    assert figures(capsys)["ring_ratio"] == pytest.approx(0.729, abs=0.01)


def test_growing_ringing_fails_its_row(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 2e7)
    x = np.clip(T - 1e-6, 0, None)
    v = 5e-3 * 1e4 / 10050 * (T > 1e-6) + 0.4e-3 * np.exp(x / 3e-6) * np.sin(2 * np.pi * 5e6 * x)
    write_columns(tmp_path / "loop_step.txt", T, [v])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench_loop.main()
    assert figures(capsys)["ring_ratio"] > 1


def write_sweep(folder, polarity, level):
    v_in = -polarity * np.linspace(0, 1.8, 361)
    v_out = polarity * np.minimum(np.abs(v_in), level)
    write_columns(folder / "loop_sweep.txt", -v_in / 1.005, [v_in, v_out])


@pytest.mark.parametrize("polarity", [1, -1])
def test_full_current_hold(tmp_path, monkeypatch, capsys, polarity):
    write_run(tmp_path, 5e6, dc=(polarity * 1.0, -2e-6, 0.4e-3, polarity * 31e-3, -polarity * 0.1e-3))
    write_sweep(tmp_path, polarity, 1.11)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench_loop.main()
    found = figures(capsys)
    assert found["vclip_v"] == pytest.approx(polarity * 1.11)
    assert found["vhold_v"] == pytest.approx(polarity * 1.0)


def test_full_current_hold_missed(tmp_path, monkeypatch):
    # the operating point stayed at 0.6 V while 90 % of the clip is 1.0 V
    write_run(tmp_path, 5e6)
    write_sweep(tmp_path, 1, 1.11)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="90 %"):
        bench_loop.main()


def test_full_current_sweep_not_clipped(tmp_path, monkeypatch):
    write_run(tmp_path, 5e6, dc=(1.0, -2e-6, 0.4e-3, 31e-3, -0.1e-3))
    write_sweep(tmp_path, 1, 2.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="never clipped"):
        bench_loop.main()


def test_rhp_pole_stated(tmp_path, monkeypatch, capsys):
    expected = write_run(tmp_path, 8e6, rhp=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench_loop.main()
    found = figures(capsys)
    from meas.loop import margin_with_pole
    margin, _, pole = margin_with_pole(F, expected)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert 55 < found["pm_deg"] < 75
    assert found["rhp_pole_hz"] == pytest.approx(40, rel=0.02)


def test_overshoot_orders_two_steps(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = []
    for damping in (0.2, 0.7):
        write_run(tmp_path, 2e7)
        write_step(tmp_path, damping=damping)
        bench_loop.main()
        found.append(figures(capsys)["overshoot_pct"])
    # 0.2 damping rings by 52.7 %
    assert found[0] == pytest.approx(52.7, abs=0.3)
    assert found[0] > found[1] + 40


def test_unsettled_step_refused(tmp_path, monkeypatch):
    # still rising at the end of the run, as after an unsettled operating point
    write_run(tmp_path, 2e7)
    v = 0.4 + 2e3 * np.clip(T - 1e-6, 0, None)
    write_columns(tmp_path / "loop_step.txt", T, [v])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_loop.main()


def test_step_of_wrong_size_refused(tmp_path, monkeypatch):
    write_run(tmp_path, 2e7)
    write_step(tmp_path, size=-5e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_loop.main()


def test_wider_second_pole_gives_more_margin(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, 2e6)
    bench_loop.main()
    narrow = figures(capsys)["pm_deg"]
    write_run(tmp_path, 2e7)
    bench_loop.main()
    assert figures(capsys)["pm_deg"] > narrow + 10


@pytest.mark.parametrize("low_p, low_n, external, expected", [
    (2e-6, 0.40e-3, 60e-6, 0.40e-3),     # high pMOS with low nMOS
    (0.47e-3, 2e-6, -60e-6, 0.47e-3),    # low pMOS with high nMOS
    (0.43e-3, 0.43e-3, 0.0, 0.43e-3),    # both low devices at idle
    (2e-6, 0.30e-3, 37.5e-3, 0.30e-3),   # 16 ohm held at +0.6 V
    (0.33e-3, 2e-6, -37.5e-3, 0.33e-3),  # 16 ohm held at -0.6 V
])
def test_conducting_pair_current(low_p, low_n, external, expected):
    assert bench_loop.conducting_pair_current(low_p, low_n, external) == pytest.approx(expected)


def test_backward_low_device_refused():
    with pytest.raises(MeasureError):
        bench_loop.conducting_pair_current(-24e-3, 2e-6, 28e-3)


@pytest.mark.parametrize("name", ["loop_current.txt", "loop_step.txt", "loop_inner_current.txt"])
def test_missing_run_fails(tmp_path, monkeypatch, name):
    write_run(tmp_path, 5e6)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_loop.main()


def test_garbled_run_fails(tmp_path, monkeypatch):
    write_run(tmp_path, 5e6)
    (tmp_path / "loop_dc.txt").write_text("1.5 0.6 1.5 garbled\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_loop.main()


def test_recorded_run_into_1nf(monkeypatch, capsys):
    # schematic run at ff_hot, open 1 nF, OUT held at 0 V; inner Miller
    # capacitors of 6.8 pF with 9.8 kohm and CM1 of 33 pF
    folder = Path(__file__).parent / "cases" / "loop_1nf_ff_hot"
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    bench_loop.main()
    found = figures(capsys)
    assert found["pm_deg"] == pytest.approx(72.23, abs=0.05)
    assert found["pm_inner_deg"] == pytest.approx(49.26, abs=0.05)
    assert found["rhp_pole_hz"] == 0
    assert found["ring_ratio"] == 0
    assert found["iactive_ma"] == pytest.approx(0.495, rel=0.01)

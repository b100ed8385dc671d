# ============================================================================
# test_bench_clip.py : clip bench post script
# ============================================================================

import numpy as np
import pytest

from meas import bench_clip
from meas.report import MeasureError, run as run_post

PIN = 10e3 / 10.05e3


def write(path, t, vectors):
    columns = []
    for vector in vectors:
        columns += [t, vector]
    path.write_text("\n".join(" ".join(f"{value:.12e}" for value in row)
                              for row in zip(*columns)) + "\n")


def tone_run(clip=1.3, fold=0.0, into_vpl=0.0):
    t = np.linspace(0.5e-3, 1.5e-3, 2001)
    v_in = 1.6 * PIN * np.sin(2 * np.pi * 1e3 * t)
    magnitude = np.minimum(np.abs(v_in), clip)
    if fold:
        # positive OUT steps back once IN is 50 mV past the clip
        rising = np.sin(4 * np.pi * 1e3 * t) > 0
        beyond = (v_in < 0) & (np.abs(v_in) > clip + 0.05)
        magnitude[beyond & rising] = clip - fold
    v_out = -np.sign(v_in) * magnitude
    i_vpl = -0.4e-3 - np.clip(v_out, 0, None) / 32
    i_vnl = 0.4e-3 + np.clip(-v_out, 0, None) / 32
    if into_vpl:
        i_vpl[np.argmax(v_out)] = into_vpl
    return t, [v_in, v_out, i_vpl, i_vnl]


def ramp_run(knee=None, out_of_vnl=0.0):
    t = np.linspace(0, 2e-3, 4001)
    source = np.interp(t, [0, 0.5e-3, 1.5e-3, 2e-3], [0, 0.9, -0.9, 0])
    v_in = PIN * source
    v_out = -v_in
    if knee:
        beyond = np.abs(v_in) > knee
        v_out[beyond] = -np.sign(v_in[beyond]) * (knee + 0.2 * (np.abs(v_in[beyond]) - knee))
    i_vpl = -0.4e-3 - np.clip(v_out, 0, None) / 16
    i_vnl = 0.4e-3 + np.clip(-v_out, 0, None) / 16
    if out_of_vnl:
        i_vnl[np.argmin(v_out)] = -out_of_vnl
    return t, [v_in, v_out, i_vpl, i_vnl]


def run(folder, monkeypatch, capsys, tone=None, ramp=None):
    write(folder / "clip_tone.txt", *(tone or tone_run()))
    write(folder / "clip_ramp.txt", *(ramp or ramp_run()))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    bench_clip.main()
    out = capsys.readouterr().out
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line)}


def test_clean_clipping(tmp_path, monkeypatch, capsys):
    found = run(tmp_path, monkeypatch, capsys)
    assert found["reverse_ma"] == 0.0
    assert found["foldback_mv"] == 0.0
    assert found["swing16_v"] == pytest.approx(0.9 * PIN, abs=1e-4)


def test_fold_and_current_into_vpl(tmp_path, monkeypatch, capsys):
    found = run(tmp_path, monkeypatch, capsys, tone=tone_run(1.11, 0.25, 26.6e-3),
                ramp=ramp_run(0.5, 8.3e-3))
    assert found["reverse_ma"] == pytest.approx(26.6, rel=1e-6)
    assert found["foldback_mv"] == pytest.approx(250, abs=0.5)
    assert found["swing16_v"] == pytest.approx(0.5 + 0.2 * (0.4 / 0.79 - 0.5), abs=1e-4)


def test_current_out_of_vnl(tmp_path, monkeypatch, capsys):
    found = run(tmp_path, monkeypatch, capsys, ramp=ramp_run(out_of_vnl=8.3e-3))
    assert found["reverse_ma"] == pytest.approx(8.3, rel=1e-6)
    assert found["foldback_mv"] == 0.0


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "clip_tone.txt", *tone_run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_clip.main()


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "clip_tone.txt", *tone_run())
    tmp_path.joinpath("clip_ramp.txt").write_text("0 0 0 0 0 0 0 0\n1e-6 0 1e-6 x 1e-6 0 1e-6 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bench_clip.main()


def test_short_ramp_fails(tmp_path, monkeypatch, capsys):
    t, vectors = ramp_run()
    keep = t < 1.2e-3
    with pytest.raises(MeasureError, match="spans"):
        run(tmp_path, monkeypatch, capsys, ramp=(t[keep], [vector[keep] for vector in vectors]))


def test_dead_tone_fails(tmp_path, monkeypatch, capsys):
    t, vectors = tone_run()
    with pytest.raises(MeasureError, match="IN"):
        run(tmp_path, monkeypatch, capsys, tone=(t, [vector * 0.01 for vector in vectors]))


def test_error_exit_names_the_file(tmp_path, monkeypatch, capsys):
    write(tmp_path / "clip_ramp.txt", *ramp_run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run_post(bench_clip.main, "bench_clip")
    assert stop.value.code == 1
    assert "clip_tone.txt is missing" in capsys.readouterr().err

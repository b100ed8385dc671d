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
    t = np.linspace(0.5e-3, 1.5e-3, 20001)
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


def ramp_run(knee=0.95, out_of_vnl=0.0, slope=0.0):
    t = np.linspace(0, 2e-3, 40001)
    source = np.interp(t, [0, 0.5e-3, 1.5e-3, 2e-3], [0, 1.3, -1.3, 0])
    v_in = PIN * source
    v_out = -v_in
    beyond = np.abs(v_in) > knee
    v_out[beyond] = -np.sign(v_in[beyond]) * (knee + slope * (np.abs(v_in[beyond]) - knee))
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
    assert found["swing16_v"] == pytest.approx(0.95, abs=1e-4)
    assert found["recovery_us"] == pytest.approx(0, abs=0.1)
    assert found["ringing_mv"] == pytest.approx(0, abs=0.01)


def test_fold_and_current_into_vpl(tmp_path, monkeypatch, capsys):
    found = run(tmp_path, monkeypatch, capsys, tone=tone_run(1.11, 0.25, 26.6e-3),
                ramp=ramp_run(0.5, 8.3e-3, slope=0.05))
    assert found["reverse_ma"] == pytest.approx(26.6, rel=1e-6)
    assert found["foldback_mv"] == pytest.approx(250, abs=0.5)
    assert found["swing16_v"] == pytest.approx(0.5 + 0.05 * (0.475 / 0.94 - 0.5), abs=1e-4)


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


# ----------------------------------------------------------------------------
# Recovery and ringing
# ----------------------------------------------------------------------------
def recovering(run, tau=0.0, ring=0.0, side=1):
    """OUT lags behind -IN after the clip of one polarity by an exponential
    of `tau`, and a 3 MHz ringing of `ring` V follows for 50 us."""
    t, (v_in, v_out, i_vpl, i_vnl) = run
    level = np.max(np.abs(v_out[np.sign(v_in) == side]))
    peak = int(np.argmax(side * v_in))
    start = peak + int(np.argmax(np.abs(v_in[peak:]) <= level))
    x = t - t[start]
    after = (x >= 0) & (np.sign(v_in) == side)
    v_out = v_out.copy()
    if tau:
        v_out[after] += side * 0.05 * np.exp(-x[after] / tau)
    if ring:
        window = after & (x < 50e-6)
        v_out[window] += ring * np.sin(2 * np.pi * 3e6 * x[window])
    return t, [v_in, v_out, i_vpl, i_vnl]


def test_slow_recovery_either_run(tmp_path, monkeypatch, capsys):
    found = []
    for tone, ramp in ((recovering(tone_run(), tau=5e-6), recovering(ramp_run(), tau=2e-6, side=-1)),
                       (recovering(tone_run(), tau=2e-6, side=-1), recovering(ramp_run(), tau=5e-6))):
        found.append(run(tmp_path, monkeypatch, capsys, tone=tone, ramp=ramp)["recovery_us"])
    # 50 mV decaying with 5 us enters 1 % of about 1.29 V after 5 us * ln(50 / 12.9)
    assert found[0] == pytest.approx(5 * np.log(50 / 12.9), abs=0.3)
    assert found[1] == pytest.approx(5 * np.log(50 / 9.4), abs=0.3)


def test_ringing_after_recovery(tmp_path, monkeypatch, capsys):
    small = run(tmp_path, monkeypatch, capsys, tone=recovering(tone_run(), ring=2e-3))["ringing_mv"]
    large = run(tmp_path, monkeypatch, capsys, ramp=recovering(ramp_run(), ring=8e-3, side=-1))
    assert small == pytest.approx(2, abs=0.1)
    assert large["ringing_mv"] == pytest.approx(8, abs=0.3)
    # an 8 mV ringing at 0.95 V is inside 1 %, so it does not delay recovery
    assert large["recovery_us"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("which", ["tone", "ramp"])
def test_run_that_never_clips_fails(tmp_path, monkeypatch, capsys, which):
    runs = {"tone": tone_run(clip=2.0), "ramp": ramp_run(knee=2.0)}
    with pytest.raises(MeasureError, match="never clipped"):
        run(tmp_path, monkeypatch, capsys, **{which: runs[which]})


def test_output_that_never_recovers(tmp_path, monkeypatch, capsys):
    t, vectors = ramp_run()
    # 5 % short of -IN once the first clip is over: the recovery spans the
    # whole window, from IN back below 0.95 V to 0.475 V on a 2.6 V/ms ramp
    vectors[1] = np.where(t > 0.6e-3, 0.95 * vectors[1], vectors[1])
    found = run(tmp_path, monkeypatch, capsys, ramp=(t, vectors))
    assert found["recovery_us"] == pytest.approx(0.475 / 2.6 / PIN * 1e3, rel=0.02)
    assert found["recovery_us"] > 20

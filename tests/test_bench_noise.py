# ============================================================================
# test_bench_noise.py : noise bench post script
# ============================================================================

import math

import numpy as np
import pytest

from meas import bench_noise
from meas.report import MeasureError

# device, its separate sources (V rms at OUT)
DEVICES = {
    "n.xch.xamp.xstage1.xm1a.nsg13_hv_pmos": {"flicker": 3e-6, "idid": 1e-6},
    "n.xch.xamp.xstage1.xm1b.nsg13_hv_pmos": {"flicker": 3e-6, "idid": 1e-6},
    "n.xch.xamp.xstage1.xmsa.nsg13_hv_nmos": {"flicker": 1e-6},
    "n.xch.xfb.xrf1.nr1": {"body thermal noise": 2e-6, "end 1 resistance thermal noise": 0.0},
    "n.xch.xdac.xmu0.nsg13_hv_nmos": {"idid": 1e-6},
    "r.xch.xw_sum.rwire": {"thermal": 1e-6},
}


def write_run(folder, devices=DEVICES, total_scale=1.0):
    power = sum(v**2 for sources in devices.values() for v in sources.values())
    total = math.sqrt(power) * total_scale
    lines = [f"onoise_total = {total:.10e}"]
    for device, sources in devices.items():
        # a device total counted twice, as ngspice does with the kit's models
        device_total = math.sqrt(2 * sum(v**2 for v in sources.values()))
        lines.append(f"onoise_total_{device} = {device_total:.10e}")
        lines += [f"onoise_total_{device}_{name} = {value:.10e}" for name, value in sources.items()]
    folder.joinpath("noise_devices.txt").write_text("\n".join(lines) + "\n")
    f = np.logspace(np.log10(20), np.log10(20e3), 61)
    density = total / math.sqrt(20e3 - 20)
    folder.joinpath("noise_spectrum.txt").write_text(
        "\n".join(f"{a:.12e} {density:.12e}" for a in f) + "\n")
    return power


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    bench_noise.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_shares(tmp_path, monkeypatch, capsys):
    power = write_run(tmp_path)
    found = run(tmp_path, monkeypatch, capsys)
    assert found["vn_uvrms"] == pytest.approx(math.sqrt(power) * 1e6, rel=1e-3)
    assert found["share_input_pair_pct"] == pytest.approx(100 * 20e-12 / power, rel=1e-4)
    assert found["share_sinks_pct"] == pytest.approx(100 * 1e-12 / power, rel=1e-4)
    assert found["share_resistors_pct"] == pytest.approx(100 * 4e-12 / power, rel=1e-4)
    assert found["share_trimdac_pct"] == pytest.approx(100 * 1e-12 / power, rel=1e-4)
    assert found["share_rest_pct"] == pytest.approx(100 * 1e-12 / power, rel=1e-4)


@pytest.mark.parametrize("device, group", [
    ("n.xch.xamp.xstage1.xm1b.nsg13_hv_pmos", "input_pair"),
    ("n.xch.xamp.xstage1.xmsb.nsg13_hv_nmos", "sinks"),
    ("n.xch.xamp.xstage1.xmlb.nsg13_hv_pmos", "rest"),
    ("n.xch.xdac.xr1.nr1", "trimdac"),
    ("n.xch.xamp.xout.xrzpl.nr1", "resistors"),
    ("r.xch.xw_out.rwire", "rest"),
])
def test_group_of(device, group):
    assert bench_noise.group_of(device) == group


def test_sources_short_of_total_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, total_scale=1.5)
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_silent_resistors_fail(tmp_path, monkeypatch, capsys):
    devices = dict(DEVICES)
    devices["n.xch.xfb.xrf1.nr1"] = {"body thermal noise": 0.0}
    write_run(tmp_path, devices)
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_missing_summary_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    tmp_path.joinpath("noise_devices.txt").unlink()
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_garbled_summary_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    tmp_path.joinpath("noise_devices.txt").write_text("onoise_total = 5e-6\nonoise_total_rl = nan\n")
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys)

# ============================================================================
# test_model_fit.py : model parameter fits on signals with known answers
# ============================================================================

import numpy as np
import pytest

from meas import model_fit
from meas.loop import phase_margin
from meas.report import MeasureError

VSW = 0.4


# ----------------------------------------------------------------------------
# Gain network
# ----------------------------------------------------------------------------
def network_sweep(rf, kv, i_sum, rin=10e3):
    v_out = np.linspace(-0.9, 0.9, 181)
    v_sum = 1e-4 + 1e-6 * v_out
    # Rf/Rin from the mean potentials, then Vin from the current balance
    x = 0.5 * (v_out - (-v_out))
    ratio = rf / rin * (1 + kv * x)
    v_in = v_sum + (v_sum - v_out - rf * i_sum) / ratio
    return v_in, v_sum, v_out


@pytest.mark.parametrize("kv", [3e-4, -1e-4])
def test_network_recovers_ratio_coefficient_and_current(kv):
    rf, fitted_kv, i_sum = model_fit.network(*network_sweep(10.02e3, kv, 4e-9))
    assert rf == pytest.approx(10.02e3, rel=1e-5)
    assert fitted_kv == pytest.approx(kv, rel=0.02)
    assert i_sum == pytest.approx(4e-9, rel=0.02)


def test_network_fails_on_a_short_sweep():
    v_in, v_sum, v_out = network_sweep(10e3, 0, 0)
    with pytest.raises(MeasureError):
        model_fit.network(v_in[:5], v_sum[:5], v_out[:5])


def test_network_fails_on_nan():
    v_in, v_sum, v_out = network_sweep(10e3, 0, 0)
    v_sum[3] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model_fit.network(v_in, v_sum, v_out)


# ----------------------------------------------------------------------------
# Stage 1
# ----------------------------------------------------------------------------
def test_stage1_gain_and_offset():
    v_out = np.linspace(-0.9, 0.9, 101)
    v_1 = 0.88 + 2e-3 * np.sin(7 * v_out)
    v_sum = 1.6e-3 + (v_1 - 0.88) / 41.0
    gain, offset = model_fit.stage1(v_sum, v_1, v_out)
    assert gain == pytest.approx(41.0, rel=1e-6)
    assert offset == pytest.approx(1.6e-3, abs=1e-9)


def test_stage1_gain_is_capped_where_sum_does_not_move():
    v_out = np.linspace(-0.9, 0.9, 101)
    v_1 = 0.88 + 2e-3 * np.sin(7 * v_out)
    gain, _ = model_fit.stage1(np.full_like(v_out, 5e-5), v_1, v_out)
    assert gain == model_fit.A1_CEILING


# ----------------------------------------------------------------------------
# Back end
# ----------------------------------------------------------------------------
def test_back_end_recovers_steps_and_bumps():
    truth = [0.88, -6e-4, 2e-4, 1e-4, 3e-4, -7e-4, -4e-3, 4e-3, 7e-3, 6e-3, -1e-3, 1e-3, 8e-3]
    v_out = np.arange(-0.95, 0.95, 2.5e-3)
    v_1 = model_fit.back_end_curve(truth, v_out, VSW)
    fitted, residual = model_fit.back_end(v_out, v_1, VSW)
    assert residual < 1e-6
    assert fitted["step_p"] == pytest.approx(3e-4, rel=0.05)
    assert fitted["step_n"] == pytest.approx(-7e-4, rel=0.05)
    assert fitted["bump_p"] == pytest.approx(-4e-3, rel=0.05)
    assert fitted["bump_n"] == pytest.approx(4e-3, rel=0.05)
    assert fitted["c1"] == pytest.approx(-6e-4, rel=0.05)


def test_back_end_needs_a_positive_switching_point():
    v_out = np.linspace(-0.9, 0.9, 100)
    with pytest.raises(MeasureError):
        model_fit.back_end(v_out, v_out, -0.4)


# ----------------------------------------------------------------------------
# Idle current and noise
# ----------------------------------------------------------------------------
def test_idle_mean_over_the_window():
    t = np.linspace(0, 40e-6, 81)
    current = np.where(t < 20e-6, 1e-3, 2e-4)
    assert model_fit.idle(t, current, 20e-6) == pytest.approx(2e-4, rel=1e-9)


def test_noise_white_and_flicker_input_densities():
    f = np.logspace(1, 4.5, 71)
    white, flicker = 2.3e-16, 5e-13
    density = 2 * np.sqrt(white + flicker / f)
    fitted = model_fit.noise(f, density, gain=2.0)
    assert fitted[0] == pytest.approx(white, rel=1e-6)
    assert fitted[1] == pytest.approx(flicker, rel=1e-6)


def test_noise_fails_without_audio_band():
    f = np.logspace(5, 6, 10)
    with pytest.raises(MeasureError, match="audio band"):
        model_fit.noise(f, np.full(10, 1e-8))


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
CIRCUIT = dict(gm1=204e-6, a1=2600, cm1=23.8e-12, a2=450, cm2=8e-12, g3=0.103,
               beta=0.5, rload=32)


def test_loop_reads_gm1_from_an_integrator():
    f = np.logspace(-2, 8, 401)
    # 100 dB at DC, dominant pole where the integrator meets it
    dominant = 0.5 * 200e-6 / (2 * np.pi * 20e-12) / 1e5
    gain = 1e5 / (1 + 1j * f / dominant) / (1 + 1j * f / 3e6)
    gm1, margin, crossing = model_fit.loop(f, gain, 0.5, 20e-12)
    assert gm1 == pytest.approx(200e-6, rel=1e-3)
    assert crossing == pytest.approx(7.96e5, rel=0.05)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(crossing / 3e6)), abs=0.5)


@pytest.mark.parametrize("target", [60.0, 70.0])
def test_inner_gm_meets_the_margin(target):
    f = np.logspace(-3, 9, 481)
    gm2 = model_fit.inner_gm(f, target, **CIRCUIT)
    margin, _ = phase_margin(f, model_fit.model_loop_gain(f, gm2=gm2, **CIRCUIT))
    assert margin == pytest.approx(target, abs=0.05)


def test_inner_gm_rises_with_the_margin():
    f = np.logspace(-3, 9, 481)
    assert model_fit.inner_gm(f, 70.0, **CIRCUIT) > 1.5 * model_fit.inner_gm(f, 60.0, **CIRCUIT)

# ============================================================================
# test_loop.py : loop probe and phase margin
# ============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from meas.loop import (clip_hold, dominant_pole, inner_margin, margin_with_pole, phase_margin,
                       second_order_overshoot, step_ringing, tian)
from meas.report import MeasureError

F = np.logspace(0, 9, 2000)


def two_pole(f, gain, pole1, pole2):
    s = 2j * np.pi * f
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_margin(gain, pole1, pole2):
    crossing = brentq(lambda f: abs(two_pole(f, gain, pole1, pole2)) - 1, pole1, 1e10)
    return 180 + np.degrees(np.angle(two_pole(crossing, gain, pole1, pole2))), crossing


@pytest.mark.parametrize("pole2", [2e6, 8e6])
def test_margin_of_two_poles(pole2):
    margin, crossing = phase_margin(F, two_pole(F, 1e4, 100, pole2))
    expected, expected_crossing = exact_margin(1e4, 100, pole2)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_margin_orders_two_loops():
    wide = phase_margin(F, two_pole(F, 1e4, 100, 8e6))[0]
    narrow = phase_margin(F, two_pole(F, 1e4, 100, 2e6))[0]
    assert wide > narrow + 10


def test_swapped_sign_refused():
    with pytest.raises(MeasureError):
        phase_margin(F, -two_pole(F, 1e4, 100, 2e6))


def test_no_crossing_refused():
    with pytest.raises(MeasureError):
        phase_margin(F[:5], two_pole(F[:5], 1e4, 100, 2e6))


def test_tian_recovers_return_ratio():
    # forward gain -K(s) from the feedback node to a source behind z_out,
    # loaded by z_in on the feedback side; the return ratio is K z_in / (z_out + z_in)
    s = 2j * np.pi * F
    k = 1e4 / (1 + s / (2 * np.pi * 100))
    z_out = 200 + s * 1e-6
    z_in = 1e4 / (1 + s * 1e4 * 5e-12)
    denominator = k * z_in + z_out + z_in
    v_out_1 = -(k * z_in + z_out) / denominator
    v_fb_1 = z_in / denominator
    i_probe_2 = z_out / denominator
    expected = k * z_in / (z_out + z_in)
    assert np.allclose(tian(v_out_1, v_fb_1, i_probe_2), expected, rtol=1e-9)
    # voltage injection alone reads high where z_out is not small
    assert not np.allclose(-v_out_1 / v_fb_1, expected, rtol=1e-3)


# ----------------------------------------------------------------------------
# Right-half-plane pole at the handover
# ----------------------------------------------------------------------------
FRHP = np.logspace(-3, 9, 2000)


def rhp_loop(f, gain, pole, pole2):
    # the sign flips at DC and the dominant pole sits in the right half-plane
    s = 2j * np.pi * f
    return -gain / ((1 - s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * pole2)))


def rhp_margin(gain, pole, pole2):
    crossing = brentq(lambda f: abs(rhp_loop(f, gain, pole, pole2)) - 1, 10 * pole, 1e10)
    phase = -180 + np.degrees(np.arctan(crossing / pole) - np.arctan(crossing / pole2))
    return 180 + phase, crossing


@pytest.mark.parametrize("pole", [0.3, 40.0])
def test_dominant_pole_sign_and_size(pole):
    assert dominant_pole(FRHP, two_pole(FRHP, 1e5, pole, 2e6), 1e4) == pytest.approx(-pole, rel=0.01)
    assert dominant_pole(FRHP, rhp_loop(FRHP, 1e5, pole, 2e6), 1e4) == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("gain, pole, pole2", [(1e6, 0.3, 1e6), (1e5, 40.0, 8e6)])
def test_margin_above_rhp_pole(gain, pole, pole2):
    margin, crossing, found = margin_with_pole(FRHP, rhp_loop(FRHP, gain, pole, pole2))
    expected, expected_crossing = rhp_margin(gain, pole, pole2)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert found == pytest.approx(pole, rel=0.01)


def test_rhp_margin_orders_two_loops():
    wide = margin_with_pole(FRHP, rhp_loop(FRHP, 1e5, 40, 8e6))[0]
    narrow = margin_with_pole(FRHP, rhp_loop(FRHP, 1e5, 40, 2e6))[0]
    assert wide > narrow + 10


def test_ordinary_loop_keeps_its_margin():
    gain = two_pole(F, 1e4, 100, 2e6)
    margin, crossing, found = margin_with_pole(F, gain)
    assert (margin, crossing) == phase_margin(F, gain)
    assert found == 0


def test_antiphase_without_rhp_pole_refused():
    with pytest.raises(MeasureError):
        margin_with_pole(F, -two_pole(F, 1e4, 100, 2e6))


def test_clockwise_turn_refused():
    # the mirror image turns clockwise round the RHP pole: unstable
    with pytest.raises(MeasureError):
        margin_with_pole(FRHP, np.conj(rhp_loop(FRHP, 1e5, 40, 8e6)))


# ----------------------------------------------------------------------------
# Step overshoot
# ----------------------------------------------------------------------------
def test_two_pole_overshoot():
    # 45 deg: damping 0.420, 23.3 % overshoot
    assert second_order_overshoot(45) == pytest.approx(0.233, abs=0.002)
    assert second_order_overshoot(45) > second_order_overshoot(60) > second_order_overshoot(70)
    assert second_order_overshoot(80) == 0


def second_order_step(t, t_step, size, damping, f_natural):
    w = 2 * np.pi * f_natural
    wd = w * np.sqrt(1 - damping**2)
    x = np.clip(t - t_step, 0, None)
    shape = 1 - np.exp(-damping * w * x) * (np.cos(wd * x) + damping * w / wd * np.sin(wd * x))
    return 0.4 + size * shape


@pytest.mark.parametrize("size", [5e-3, -5e-3])
def test_step_ringing_either_way(size):
    t = np.linspace(0, 8e-6, 8001)
    v = second_order_step(t, 1e-6, size, 0.3, 2e6)
    overshoot, ratio, peaks = step_ringing(t, v, 1e-6, size)
    # each peak is exp(-pi zeta / sqrt(1 - zeta^2)) of the one before
    decay = np.exp(-np.pi * 0.3 / np.sqrt(1 - 0.3**2))
    assert overshoot == pytest.approx(decay, abs=0.003)
    assert ratio == pytest.approx(decay, abs=0.01)
    assert peaks[1] / peaks[0] == pytest.approx(decay, abs=0.01)


def test_ringing_orders_two_dampings():
    t = np.linspace(0, 8e-6, 8001)
    light = step_ringing(t, second_order_step(t, 1e-6, 5e-3, 0.1, 2e6), 1e-6, 5e-3)[1]
    heavy = step_ringing(t, second_order_step(t, 1e-6, 5e-3, 0.4, 2e6), 1e-6, 5e-3)[1]
    assert light > 0.7 > 0.3 > heavy


def test_step_without_ringing():
    t = np.linspace(0, 8e-6, 8001)
    v = 0.4 + 5e-3 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 0.2e-6))
    overshoot, ratio, peaks = step_ringing(t, v, 1e-6, 5e-3)
    assert overshoot < 1e-9
    assert ratio == 0
    assert peaks == []


def test_growing_ringing_exceeds_one():
    # a ringing that grows from 0.8 to 2.3 mV over 6 us, as into 500 pF
    t = np.linspace(0, 8e-6, 16001)
    x = np.clip(t - 1e-6, 0, None)
    v = 0.4 + 5e-3 * (t > 1e-6) + 0.8e-3 * np.exp(x / 5.7e-6) * np.sin(2 * np.pi * 5e6 * x)
    overshoot, ratio, _ = step_ringing(t, v, 1e-6, 5e-3)
    assert ratio > 1


def test_step_outside_run_refused():
    t = np.linspace(0, 8e-6, 801)
    with pytest.raises(MeasureError):
        step_ringing(t, second_order_step(t, 1e-6, 5e-3, 0.5, 1e6), 7.99e-6, 5e-3)


# ----------------------------------------------------------------------------
# Loop through the outer Miller capacitor
# ----------------------------------------------------------------------------
def miller_loop(f, gain, zero, pole, parasitic=80e6):
    # two integrators in the band, a lead from zero to pole and two
    # parasitic poles
    s = 2j * np.pi * f
    w = 2 * np.pi
    return (gain / (1 + s / (w * 1e3))**2 * (1 + s / (w * zero)) / (1 + s / (w * pole))
            / (1 + s / (w * parasitic)) / (1 + s / (w * 200e6)))


def exact_inner(gain, zero, pole, parasitic=80e6):
    crossing = brentq(lambda f: abs(miller_loop(f, gain, zero, pole, parasitic)) - 1, 1e5, 1e9)
    lag = np.degrees(-2 * np.arctan(crossing / 1e3) + np.arctan(crossing / zero) - np.arctan(crossing / pole)
                     - np.arctan(crossing / parasitic) - np.arctan(crossing / 200e6))
    return 180 + lag, crossing


FIN = np.logspace(2, 9, 1401)


@pytest.mark.parametrize("zero, pole", [(2e6, 20e6), (20e6, 200e6)])
def test_inner_margin_known(zero, pole):
    margin, crossing = inner_margin(FIN, miller_loop(FIN, 1e7, zero, pole))
    expected, expected_crossing = exact_inner(1e7, zero, pole)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_inner_margin_negative_when_lag_passes_180():
    # the lead starts above the crossing, so a parasitic pole at 5 MHz takes
    # the phase past -180 deg first
    margin, _ = inner_margin(FIN, miller_loop(FIN, 1e7, 20e6, 200e6, 5e6))
    assert margin == pytest.approx(exact_inner(1e7, 20e6, 200e6, 5e6)[0], abs=0.3)
    assert margin < 0
    assert inner_margin(FIN, miller_loop(FIN, 1e7, 2e6, 20e6))[0] > margin + 40


def test_inner_loop_without_crossing_refused():
    with pytest.raises(MeasureError):
        inner_margin(FIN, 1e-9 * miller_loop(FIN, 1e7, 2e6, 20e6))


def test_inner_loop_rising_at_the_top_refused():
    gain = miller_loop(FIN, 1e7, 2e6, 20e6)
    gain[-5:] = 2.0
    with pytest.raises(MeasureError):
        inner_margin(FIN, gain)


# ----------------------------------------------------------------------------
# Full-current hold point
# ----------------------------------------------------------------------------
def clipped_sweep(polarity, level, stop=1.8):
    v_in = -polarity * np.linspace(0, stop, 361)
    v_out = polarity * np.minimum(np.abs(v_in), level + 0.02 * np.tanh((np.abs(v_in) - level) / 0.05))
    return v_in, v_out


@pytest.mark.parametrize("polarity, level", [(1, 1.116), (-1, 0.81)])
def test_clip_hold_known(polarity, level):
    v_in, v_out = clipped_sweep(polarity, level)
    clip, target = clip_hold(v_in, v_out, polarity)
    assert clip == pytest.approx(polarity * (level + 0.02), abs=1e-3)
    assert target == pytest.approx(0.9 * clip)


def test_sweep_that_never_clips_refused():
    v_in = -np.linspace(0, 1.8, 361)
    with pytest.raises(MeasureError, match="never clipped"):
        clip_hold(v_in, -v_in, 1)


def test_sweep_of_wrong_polarity_refused():
    v_in, v_out = clipped_sweep(1, 1.1)
    with pytest.raises(MeasureError):
        clip_hold(v_in, v_out, -1)

# ============================================================================
# test_spectrum.py : THD, sine fit and gain
# ============================================================================

import numpy as np
import pytest

from meas.report import MeasureError
from meas.spectrum import gain, sine_fit, thd

F0 = 1e3


def uneven_time(stop, count=6000, seed=3):
    # simulator-like steps of uneven length
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    t = np.concatenate([[0], np.cumsum(steps)])
    return t / t[-1] * stop


def test_thd_known_harmonics():
    t = uneven_time(2.5e-3)
    v = (0.8 * np.sin(2 * np.pi * F0 * t)
         + 0.8e-3 * np.sin(2 * np.pi * 2 * F0 * t)
         + 0.8e-4 * np.sin(2 * np.pi * 3 * F0 * t + 1.0)
         + 0.05)
    ratio, v1 = thd(t, v, F0, 0.5e-3)
    assert ratio == pytest.approx(np.sqrt(1e-6 + 1e-8), rel=0.01)
    assert v1 == pytest.approx(0.8 / np.sqrt(2), rel=1e-4)


def test_thd_tells_levels_apart():
    t = uneven_time(2.5e-3)
    clean = np.sin(2 * np.pi * F0 * t) + 1e-3 * np.sin(2 * np.pi * 3 * F0 * t)
    dirty = np.sin(2 * np.pi * F0 * t) + 2e-3 * np.sin(2 * np.pi * 3 * F0 * t)
    assert thd(t, dirty, F0, 0.5e-3)[0] == pytest.approx(2 * thd(t, clean, F0, 0.5e-3)[0], rel=0.01)


def test_thd_window_outside_run():
    t = uneven_time(1e-3)
    with pytest.raises(MeasureError):
        thd(t, np.sin(2 * np.pi * F0 * t), F0, 0.5e-3)


def test_thd_refuses_repeated_time():
    t = uneven_time(2.5e-3)
    t[100] = t[99]
    with pytest.raises(MeasureError):
        thd(t, np.sin(2 * np.pi * F0 * t), F0, 0.5e-3)


def test_sine_fit_partial_window():
    t = uneven_time(1.4e-3)
    v = 0.3 * np.cos(2 * np.pi * F0 * t - 0.7) - 2e-3
    amplitude, phase, offset = sine_fit(t, v, F0, 0.25e-3, 1.0e-3)
    assert amplitude == pytest.approx(0.3, rel=1e-4)
    assert phase == pytest.approx(-0.7, abs=1e-4)
    assert offset == pytest.approx(-2e-3, abs=1e-5)


@pytest.mark.parametrize("expected", [-1.0, 1.0, -0.5, -2.0])
def test_gain_sign_and_size(expected):
    t = uneven_time(1.4e-3)
    vin = 0.8 * np.sin(2 * np.pi * F0 * t)
    vout = expected * vin * 0.999 + 1e-3
    assert gain(t, vin, vout, F0, 0.25e-3, 1.0e-3) == pytest.approx(expected * 0.999, rel=1e-4)


def test_gain_refuses_quadrature():
    t = uneven_time(1.4e-3)
    vin = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError):
        gain(t, vin, np.cos(2 * np.pi * F0 * t), F0, 0.25e-3, 1.0e-3)

# ============================================================================
# test_noise.py : noise integration and THD+N
# ============================================================================

import numpy as np
import pytest

from meas.noise import integrate, thdn_db
from meas.report import MeasureError

F = np.logspace(1, 5, 401)


def test_white_noise():
    rms = integrate(F, np.full_like(F, 10e-9))
    assert rms == pytest.approx(10e-9 * np.sqrt(20e3 - 20), rel=1e-6)


def test_flicker_noise():
    # 1/f power: integral is k * ln(f_hi / f_lo)
    density = np.sqrt(1e-14 / F)
    rms = integrate(F, density)
    assert rms == pytest.approx(np.sqrt(1e-14 * np.log(1000)), rel=0.01)


def test_sweep_too_short():
    f = np.logspace(2, 5, 100)
    with pytest.raises(MeasureError):
        integrate(f, np.full_like(f, 1e-9))


def test_negative_density():
    with pytest.raises(MeasureError):
        integrate(F, np.full_like(F, -1e-9))


def test_thdn_combines_both():
    assert thdn_db(1e-3, 0.0, 1.0) == pytest.approx(-60, abs=1e-9)
    assert thdn_db(0.0, 1e-4, 0.1) == pytest.approx(-60, abs=1e-9)
    assert thdn_db(1e-3, 1e-3, 1.0) == pytest.approx(-60 + 10 * np.log10(2), abs=1e-9)

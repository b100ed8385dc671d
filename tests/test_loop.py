# ============================================================================
# test_loop.py : loop probe and phase margin
# ============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from meas.loop import phase_margin, tian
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

# ============================================================================
# model_fit.py : channel model parameters from block runs
# ============================================================================

import numpy as np
from scipy.optimize import least_squares

from meas.loop import phase_margin
from meas.report import MeasureError

# stage-1 DC gain above this is taken as this: SUM then moves by less than
# the simulator's voltage tolerance and its slope is noise
A1_CEILING = 1e5


def steer(x, width):
    return 0.5 * (1 + np.tanh(x / (2 * width)))


def _checked(*arrays, least=20):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    if len({a.shape for a in arrays}) != 1:
        raise MeasureError("fit vectors differ in length")
    if arrays[0].size < least:
        raise MeasureError(f"fewer than {least} points to fit")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasureError("fit data holds a value that is not finite")
    return arrays


# ----------------------------------------------------------------------------
# Gain network
# ----------------------------------------------------------------------------
def network(v_in, v_sum, v_out, rin=10e3):
    """Rf at 0 V, the coefficient kv of R = R0 (1 + kv Vmean) and the DC current into SUM.

    kv is set by the mute switches, whose on-resistance moves with the
    signal current through them, not by the rppd arms.
    """
    v_in, v_sum, v_out = _checked(v_in, v_sum, v_out)
    use = np.abs(v_out) > 0.05
    if np.count_nonzero(use) < 10:
        raise MeasureError("the sweep holds too few points away from 0 V")
    across_in = v_in[use] - v_sum[use]
    across_f = v_sum[use] - v_out[use]
    # Vsum - Vout = (Rf/Rin)(1 + kv (Vmean,f - Vmean,in))(Vin - Vsum) + Rf Isum
    x = 0.5 * (v_out[use] - v_in[use])
    basis = np.column_stack([across_in, x * across_in, np.ones_like(x)])
    (ratio, ratio_kv, drop), *_ = np.linalg.lstsq(basis, across_f, rcond=None)
    if ratio <= 0:
        raise MeasureError("the gain network's ratio is not positive")
    rf = rin * ratio
    return rf, ratio_kv / ratio, drop / rf


# ----------------------------------------------------------------------------
# Stage 1: DC gain from SUM to V1 and offset
# ----------------------------------------------------------------------------
def stage1(v_sum, v_1, v_out):
    v_sum, v_1, v_out = _checked(v_sum, v_1, v_out)
    slope, _ = np.polyfit(v_1, v_sum, 1)
    gain = A1_CEILING if slope <= 1 / A1_CEILING else 1 / slope
    offset = float(np.interp(0.0, v_out[np.argsort(v_out)], v_sum[np.argsort(v_out)]))
    return gain, offset


# ----------------------------------------------------------------------------
# Back end: drive at V1 against OUT
# ----------------------------------------------------------------------------
BACK_END = ["c0", "c1", "c2", "c3", "step_p", "step_n", "bump_p", "bump_n",
            "wsw_p", "wsw_n", "sft_p", "sft_n", "delta"]


def back_end_curve(p, v_out, vsw):
    c0, c1, c2, c3, step_p, step_n, bump_p, bump_n, wsw_p, wsw_n, sft_p, sft_n, delta = p
    f_p = steer(v_out - vsw - sft_p, wsw_p)
    f_n = steer(-v_out - vsw - sft_n, wsw_n)
    return (c0 + c1 * v_out + c2 * v_out**2 + c3 * v_out**3
            + step_p * steer(v_out - vsw, delta) + step_n * steer(-v_out - vsw, delta)
            + bump_p * 2 * f_p * (1 - f_p) + bump_n * 2 * f_n * (1 - f_n))


def back_end(v_out, v_1, vsw):
    """Least-squares fit of V1(OUT): polynomial, a step and a bump at each switching point."""
    v_out, v_1 = _checked(v_out, v_1)
    if vsw <= 0:
        raise MeasureError("switching point must be positive")
    order = np.argsort(v_out)
    v_out, v_1 = v_out[order], v_1[order]
    c = np.polyfit(v_out, v_1, 3)[::-1]

    def level_change(side):
        inside = (side * v_out > vsw + 0.05) & (side * v_out < vsw + 0.2)
        outside = (side * v_out < vsw - 0.05) & (side * v_out > vsw - 0.2)
        if not inside.any() or not outside.any():
            return 0.0
        return float(np.median(v_1[inside]) - np.median(v_1[outside]))

    start = [c[0], c[1], c[2], c[3], level_change(1), level_change(-1), 0, 0,
             5e-3, 5e-3, 0, 0, 5e-3]
    lower = [-np.inf] * 8 + [0.5e-3, 0.5e-3, -0.05, -0.05, 0.5e-3]
    upper = [np.inf] * 8 + [0.05, 0.05, 0.05, 0.05, 0.05]
    scale = max(np.ptp(v_1), 1e-6)
    fit = least_squares(lambda p: (back_end_curve(p, v_out, vsw) - v_1) / scale,
                        start, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
    if not fit.success:
        raise MeasureError(f"back-end fit did not converge: {fit.message}")
    residual = np.sqrt(np.mean((back_end_curve(fit.x, v_out, vsw) - v_1) ** 2))
    return dict(zip(BACK_END, fit.x)), residual


# ----------------------------------------------------------------------------
# Supply currents
# ----------------------------------------------------------------------------
def idle(t, current, t_from):
    t, current = _checked(t, current, least=2)
    window = t >= t_from
    if np.count_nonzero(window) < 2:
        raise MeasureError("the idle window holds fewer than two points")
    return float(np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0]))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def noise(f, density, gain=2.0, f_lo=20.0, f_hi=20e3):
    """Input white density and flicker density at 1 Hz (V^2/Hz) from an output density (V/rtHz)."""
    f, density = _checked(f, density, least=5)
    band = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(band) < 5:
        raise MeasureError("fewer than 5 noise points in the audio band")
    power = (density[band] / gain) ** 2
    basis = np.column_stack([np.ones(np.count_nonzero(band)), 1 / f[band]])
    # relative least squares, so the white floor counts as much as the flicker
    weight = 1 / power
    (white, flicker), *_ = np.linalg.lstsq(basis * weight[:, None], power * weight, rcond=None)
    if white <= 0:
        raise MeasureError("fitted white noise density is not positive")
    return float(white), float(max(flicker, 0.0))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
def model_loop_gain(f, gm1, a1, cm1, gm2, a2, cm2, g3, beta, rload):
    """Loop gain of the model's small-signal circuit at OUT = 0, broken at SUM."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = np.empty(s.shape, dtype=complex)
    for k, sk in enumerate(s):
        # unknowns V1, V2, VO with SUM held at 1 V
        matrix = np.array([
            [gm1 / a1 + sk * cm1, 0, -sk * cm1],
            [-gm2, gm2 / a2 + sk * cm2, -sk * cm2],
            [-sk * cm1, g3 - sk * cm2, 1 / rload + sk * (cm1 + cm2)],
        ])
        v1, v2, vo = np.linalg.solve(matrix, np.array([gm1, 0, 0], dtype=complex))
        gain[k] = -beta * vo
    return gain


def inner_gm(f, target_margin, **circuit):
    """Stage-2 transconductance that gives the model the transistors' phase margin.

    The margin of the nested loops rises with gm2/CM2, the inner loop's
    bandwidth, so a bisection on log(gm2) finds it.
    """
    def margin(gm2):
        return phase_margin(f, model_loop_gain(f, gm2=gm2, **circuit))[0]

    low, high = np.log(1e-6), np.log(1e-2)
    if not margin(np.exp(low)) < target_margin < margin(np.exp(high)):
        raise MeasureError(f"no gm2 from 1 uS to 10 mS gives {target_margin:.3g} deg")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if margin(np.exp(middle)) < target_margin:
            low = middle
        else:
            high = middle
    return float(np.exp(0.5 * (low + high)))


def loop(f, loop_gain, beta, cm1, f_mid=10e3):
    """gm1 from the loop gain's integrator slope, with the margin and crossover."""
    margin, crossing = phase_margin(f, loop_gain)
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    if not (f[0] < f_mid < f[-1]) or crossing < 10 * f_mid:
        raise MeasureError(f"the loop gain has no integrator slope at {f_mid:g} Hz")
    at_mid = float(np.exp(np.interp(np.log(f_mid), np.log(f), np.log(magnitude))))
    gm1 = at_mid * 2 * np.pi * f_mid * cm1 / beta
    return gm1, float(margin), float(crossing)

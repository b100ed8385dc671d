# ============================================================================
# spectrum.py : THD, sine fits and gain from transients
# ============================================================================

import numpy as np
from scipy.interpolate import CubicSpline

from meas.report import MeasureError
from meas.wave import strictly_increasing


def resample(t, v, t0, t1, points):
    """Uniform samples of v on [t0, t1), by a cubic spline through the run's points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape:
        raise MeasureError("time and value vectors differ in length")
    strictly_increasing(t, "time")
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {t0:g}..{t1:g} s lies outside the run {t[0]:g}..{t[-1]:g} s")

    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 20:
        raise MeasureError("fewer than 20 simulated points in the window")

    grid = t0 + (t1 - t0) * np.arange(points) / points
    return grid, CubicSpline(t, v)(grid)


def thd(t, v, f0, t_start, cycles=2, harmonics=10, points_per_cycle=4096):
    """THD ratio and rms fundamental over whole cycles that start at t_start."""
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError("THD needs a whole number of cycles")
    cycles = int(cycles)
    points = cycles * points_per_cycle
    _, samples = resample(t, v, t_start, t_start + cycles / f0, points)

    spectrum = np.fft.rfft(samples) / points * 2
    fundamental = abs(spectrum[cycles])
    if fundamental == 0:
        raise MeasureError("no fundamental")

    bins = [k * cycles for k in range(2, harmonics + 1) if k * cycles < len(spectrum)]
    distortion = np.sqrt(np.sum(np.abs(spectrum[bins]) ** 2))
    return distortion / fundamental, fundamental / np.sqrt(2)


def sine_fit(t, v, f0, t0, t1, points=8192):
    """Least-squares amplitude, phase (rad, of a cosine) and offset at a known frequency."""
    grid, samples = resample(t, v, t0, t1, points)
    omega = 2 * np.pi * f0
    basis = np.column_stack([np.cos(omega * grid), np.sin(omega * grid), np.ones_like(grid)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return np.hypot(a, b), np.arctan2(-b, a), offset


def gain(t, vin, vout, f0, t0, t1):
    """Signed gain of vout against vin at f0: negative for an inverting stage."""
    amp_in, phase_in, _ = sine_fit(t, vin, f0, t0, t1)
    amp_out, phase_out, _ = sine_fit(t, vout, f0, t0, t1)
    if amp_in <= 0:
        raise MeasureError("no input signal")

    shift = np.angle(np.exp(1j * (phase_out - phase_in)))
    # a gain is in phase or in antiphase; anything near quadrature is a fault
    if abs(np.cos(shift)) < 0.5:
        raise MeasureError(f"output is {np.degrees(shift):.0f} deg from the input")
    return np.sign(np.cos(shift)) * amp_out / amp_in

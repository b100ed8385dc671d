# ============================================================================
# noise.py : integrated output noise and THD+N
# ============================================================================

import numpy as np

from meas.report import MeasureError
from meas.wave import strictly_increasing


def integrate(f, density, f_lo=20.0, f_hi=20e3):
    """RMS of a noise density (V/sqrt(Hz)) over f_lo..f_hi, trapezoids on V^2/Hz."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape:
        raise MeasureError("frequency and density vectors differ in length")
    strictly_increasing(f, "frequency")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if f[0] > f_lo * 1.001 or f[-1] < f_hi * 0.999:
        raise MeasureError(f"sweep {f[0]:g}..{f[-1]:g} Hz does not cover {f_lo:g}..{f_hi:g} Hz")

    power = density**2
    inside = (f > f_lo) & (f < f_hi)
    grid = np.concatenate([[f_lo], f[inside], [f_hi]])
    values = np.interp(grid, f, power)
    return float(np.sqrt(np.trapezoid(values, grid)))


def thdn_db(thd_ratio, vn_rms, v1_rms):
    """THD+N in dB: transient harmonics and integrated noise against the fundamental."""
    if v1_rms <= 0:
        raise MeasureError("no fundamental")
    if thd_ratio < 0 or vn_rms < 0:
        raise MeasureError("negative distortion or noise")
    return 20 * np.log10(np.sqrt(thd_ratio**2 + (vn_rms / v1_rms) ** 2))

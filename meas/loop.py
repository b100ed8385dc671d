# ============================================================================
# loop.py : loop gain from a two-injection probe, phase margin
# ============================================================================

import numpy as np

from meas.report import MeasureError
from meas.wave import strictly_increasing


def tian(v_out_1, v_fb_1, i_probe_2):
    """Loop gain from Middlebrook's voltage and current injection.

    Run 1 drives the probe's voltage source (feedback side positive, so
    v_fb - v_out = 1), run 2 injects 1 A into the amplifier-side node.
    i_probe_2 is the run-2 current through the probe towards the feedback
    side. T = (Tv*Ti - 1) / (Tv + Ti + 2).
    """
    v_out_1 = np.asarray(v_out_1, dtype=complex)
    v_fb_1 = np.asarray(v_fb_1, dtype=complex)
    i_probe_2 = np.asarray(i_probe_2, dtype=complex)
    if np.any(v_fb_1 == 0) or np.any(i_probe_2 == 0):
        raise MeasureError("probe run gave a zero where a ratio is needed")

    voltage_ratio = -v_out_1 / v_fb_1
    current_ratio = (1 - i_probe_2) / i_probe_2
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(f, loop_gain):
    """Phase margin (deg) and unity-gain frequency of a negative-feedback loop gain."""
    f = np.asarray(f, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if f.shape != loop_gain.shape:
        raise MeasureError("frequency and loop gain differ in length")
    strictly_increasing(f, "frequency")

    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # negative feedback starts in phase; a start near 180 deg means a swapped probe
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the first frequency")
    if abs(np.angle(loop_gain[0], deg=True)) > 90:
        raise MeasureError("loop gain starts in antiphase: probe or sign swapped")

    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below one")
    k = below[0]

    # log-log interpolation of the crossing
    x0, x1 = np.log10(f[k - 1]), np.log10(f[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + phase_at, crossing

# ============================================================================
# bench_clip.py : reverse current, fold-back and recovery of the clip bench
# ============================================================================

import numpy as np

from meas.clip import clipped_peaks, foldback, output_offset, recovery, reverse_current, ringing, tracking_swing
from meas.report import MeasureError, emit, run, run_dir
from meas.wave import read_vectors, strictly_increasing

# ----------------------------------------------------------------------------
# Bench drives
# ----------------------------------------------------------------------------
TONE_PEAK  = 1.6
TONE_SPAN  = 1e-3
RAMP_PEAK  = 1.3
RAMP_SPAN  = 2e-3
SOURCE     = 50.0
RIN        = 10e3
MIN_POINTS = 200

# IN must come within this share of the source's peak at the pin
REACH = 0.97


def load(path, span, peak):
    t, (v_in, v_out, i_vpl, i_vnl) = read_vectors(path, 4)
    if len(t) < MIN_POINTS:
        raise MeasureError(f"{path} holds {len(t)} points, fewer than {MIN_POINTS}")
    strictly_increasing(t, f"time in {path}")
    if t[-1] - t[0] < span * (1 - 1e-6):
        raise MeasureError(f"{path} spans {(t[-1] - t[0]) * 1e3:.4g} ms, not {span * 1e3:.4g} ms")

    expected = peak * RIN / (RIN + SOURCE) * REACH
    if np.max(v_in) < expected or np.min(v_in) > -expected:
        raise MeasureError(f"IN in {path} spans {np.min(v_in):.4g} to {np.max(v_in):.4g} V, "
                           f"not +/-{peak:g} V from the source")
    return t, v_in, v_out, i_vpl, i_vnl


def main():
    folder = run_dir()
    tone = load(folder / "clip_tone.txt", TONE_SPAN, TONE_PEAK)
    ramp = load(folder / "clip_ramp.txt", RAMP_SPAN, RAMP_PEAK)

    reverse = {}
    fold = {}
    for label, (_, v_in, v_out, i_vpl, i_vnl) in (("tone", tone), ("ramp", ramp)):
        reverse[label] = reverse_current(i_vpl, i_vnl)
        fold[label] = foldback(v_in, v_out)
        print(f"{label}: OUT from {np.min(v_out):.4g} to {np.max(v_out):.4g} V, "
              f"current into VPL up to {max(0.0, np.max(i_vpl)) * 1e3:.4g} mA, "
              f"out of VNL up to {max(0.0, np.max(-i_vnl)) * 1e3:.4g} mA, "
              f"fold-back {fold[label] * 1e3:.4g} mV")

    emit("reverse_ma", max(reverse.values()) * 1e3)
    emit("foldback_mv", max(fold.values()) * 1e3)

    # recovery and ringing after every clip of both runs
    recoveries = []
    ringings = []
    for label, (t, v_in, v_out, _, _) in (("tone", tone), ("ramp", ramp)):
        for peak, level in clipped_peaks(v_in, v_out):
            start, recovered, end = recovery(t, v_in, v_out, peak, level)
            recoveries.append(recovered - start)
            message = (f"{label}: clip at {level:.4g} V near {t[peak] * 1e6:.4g} us, IN back inside at "
                       f"{start * 1e6:.4g} us, ")
            if recovered >= end:
                print(message + f"not within 1 % of -IN by {end * 1e6:.4g} us, where |IN| is half the clip")
                continue
            ring = ringing(t, v_in, v_out, recovered, end)
            ringings.append(ring)
            print(message + f"recovered after {(recovered - start) * 1e6:.3g} us, ringing {ring * 1e3:.3g} mV")
    emit("recovery_us", max(recoveries) * 1e6)
    if ringings:
        emit("ringing_mv", max(ringings) * 1e3)

    # OUT from its level at IN = 0, so the untrimmed offset at code 32 does
    # not count against 1% of a small IN
    t, v_in, v_out, _, _ = ramp
    offset = output_offset(t, v_in, v_out)
    emit("swing16_v", tracking_swing(v_in, v_out - offset))


if __name__ == "__main__":
    run(main, "bench_clip")

# ============================================================================
# clip.py : reverse rail current, fold-back and swing at clipping
# ============================================================================

import numpy as np

from meas.report import MeasureError

# The summing node pulls IN by 0.5 % of its own excursion through the 50 ohm
# source. A dip of |IN| below this size does not end a rising stretch, to
# avoid splitting a stretch at its own fold-back.
DIP = 2e-3


def reverse_current(i_vpl, i_vnl):
    """Largest current pushed back into VPL or drawn out of VNL, in A.

    ngspice counts the current of a voltage source as positive when it flows
    from the positive node through the source to the negative node. A
    supplying VPL therefore reads negative and a sinking VNL positive, and the
    reverse currents are +i(vpl) into VPL and -i(vnl) out of VNL. Normal
    conduction gives 0.
    """
    i_vpl = np.asarray(i_vpl, dtype=float)
    i_vnl = np.asarray(i_vnl, dtype=float)
    if i_vpl.size == 0 or i_vpl.shape != i_vnl.shape:
        raise MeasureError("rail currents are empty or of unequal length")
    return max(0.0, float(np.max(i_vpl)), float(np.max(-i_vnl)))


def half_waves(v_in):
    """(start, stop) index ranges over which IN keeps one sign."""
    sign = np.sign(np.asarray(v_in, dtype=float))
    edges = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    bounds = np.concatenate(([0], edges, [len(sign)]))
    return [(int(a), int(b)) for a, b in zip(bounds[:-1], bounds[1:]) if sign[a] != 0]


def rising_stretches(v_in, dip=DIP):
    """(start, stop) index ranges over which |IN| rises, stop past the peak.

    Each half-wave is walked from its start. A stretch ends at its running
    peak once |IN| falls more than `dip` below it, and the next one starts at
    the lowest |IN| before it rises by more than `dip` again.
    """
    magnitude = np.abs(np.asarray(v_in, dtype=float))
    stretches = []
    for first, last in half_waves(v_in):
        start = first
        while start < last:
            peak = start
            index = start + 1
            while index < last and magnitude[index] >= magnitude[peak] - dip:
                if magnitude[index] >= magnitude[peak]:
                    peak = index
                index += 1
            stretches.append((start, peak + 1))

            if index >= last:
                break
            low = index
            while index < last and magnitude[index] <= magnitude[low] + dip:
                if magnitude[index] < magnitude[low]:
                    low = index
                index += 1
            if index >= last:
                break
            start = low
    return stretches


def foldback(v_in, v_out, dip=DIP):
    """Largest fall of |OUT| below its running peak while |IN| rises, in V."""
    v_in = np.asarray(v_in, dtype=float)
    magnitude = np.abs(np.asarray(v_out, dtype=float))
    if v_in.size < 2 or v_in.shape != magnitude.shape:
        raise MeasureError("IN and OUT are too short or of unequal length")

    worst = 0.0
    for start, stop in rising_stretches(v_in, dip):
        segment = magnitude[start:stop]
        worst = max(worst, float(np.max(np.maximum.accumulate(segment) - segment)))
    return worst


def tracking_swing(v_in, v_out, band=0.01, floor=0.1, dip=DIP):
    """Largest |OUT| while OUT = -IN within `band`, the smaller polarity, in V.

    Only rising stretches count. Below |IN| = `floor` the output offset would
    dominate the relative error, so those points always count as following.
    The band edge is interpolated between the last point inside and the first
    outside. A stretch that never leaves the band gives its largest |OUT|.
    """
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if v_in.size < 2 or v_in.shape != v_out.shape:
        raise MeasureError("IN and OUT are too short or of unequal length")

    # error beyond the band, positive outside
    excess = np.abs(v_out + v_in) - band * np.abs(v_in)
    excess[np.abs(v_in) < floor] = -np.inf
    magnitude = np.abs(v_out)

    swings = {1.0: [], -1.0: []}
    for start, stop in rising_stretches(v_in, dip):
        if np.max(np.abs(v_in[start:stop])) < floor:
            continue
        outside = np.nonzero(excess[start:stop] > 0)[0]
        if len(outside) == 0:
            swing = float(np.max(magnitude[start:stop]))
        else:
            edge = start + int(outside[0])
            swing = float(np.max(magnitude[start:edge])) if edge > start else 0.0
            if edge > start and np.isfinite(excess[edge - 1]):
                share = -excess[edge - 1] / (excess[edge] - excess[edge - 1])
                crossing = magnitude[edge - 1] + share * (magnitude[edge] - magnitude[edge - 1])
                swing = max(swing, float(crossing))
        swings[float(np.sign(v_in[start]))].append(swing)

    for polarity, found in swings.items():
        if not found:
            raise MeasureError(f"IN never reaches {'+' if polarity > 0 else '-'}{floor:g} V")
    return min(min(found) for found in swings.values())


# ----------------------------------------------------------------------------
# Recovery and ringing after a clip
# ----------------------------------------------------------------------------
def clipped_peaks(v_in, v_out, depth=0.05, margin=0.05):
    """Index of |IN|'s peak and the clip level |OUT| of each clipped half-wave.

    A half-wave counts as clipped when, at its peak, |OUT| stays below |IN|
    by more than `depth` times |IN| and by more than `margin` volts, so that
    the output offset on a short partial half-wave at the end of a run does
    not count. Both polarities must clip, or there is no recovery to measure.
    """
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if v_in.size < 2 or v_in.shape != v_out.shape:
        raise MeasureError("IN and OUT are too short or of unequal length")

    peaks = []
    for start, stop in half_waves(v_in):
        peak = start + int(np.argmax(np.abs(v_in[start:stop])))
        short = abs(v_in[peak]) - abs(v_out[peak])
        if short > depth * abs(v_in[peak]) and short > margin:
            level = float(np.max(np.abs(v_out[start:stop])))
            peaks.append((peak, level, float(np.sign(v_in[peak]))))
    for polarity in (1.0, -1.0):
        if not any(sign == polarity for _, _, sign in peaks):
            raise MeasureError(f"OUT never clipped while IN was {'positive' if polarity > 0 else 'negative'}")
    return [(peak, level) for peak, level, _ in peaks]


def output_offset(t, v_in, v_out, near=0.05):
    """Output offset (V): OUT + IN at IN = 0, with the loop's lag taken out.

    Near a zero crossing OUT + IN is the offset plus the closed loop's delay
    times dIN/dt, which has the sign of the slope (about 3 mV of a 1.6 V,
    1 kHz tone), so a plain mean or median of those points gives one slope's
    lag as offset. The offset is the intercept of a straight-line fit of
    OUT + IN against dIN/dt over the points with |IN| below `near`, which
    needs crossings of both slopes.
    """
    t = np.asarray(t, dtype=float)
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    near_zero = np.abs(v_in) < near
    if not np.any(near_zero):
        raise MeasureError("IN never passes zero, so the output offset is unknown")
    slope = np.gradient(v_in, t)[near_zero]
    if not (np.any(slope > 0) and np.any(slope < 0)):
        raise MeasureError("IN passes zero on one slope only, so lag and offset cannot be told apart")
    fit = np.polyfit(slope, (v_out + v_in)[near_zero], 1)
    return float(fit[1])


def recovery(t, v_in, v_out, peak, level, band=0.01, floor=0.1):
    """Recovery after a clip: (start, recovered, end) times in s.

    The start is where |IN| falls back below the clip level after the peak,
    and the end where it falls below half of it. OUT has recovered once
    |OUT + IN| stays within `band` of |IN| up to the end; an output still
    outside the band at the end gives the end, so the recovery time is then a
    lower bound that spans the whole window. OUT is taken from
    its level at IN = 0 (the untrimmed offset, `output_offset`), and below |IN| = `floor`
    every point counts as inside the band.
    """
    t = np.asarray(t, dtype=float)
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    magnitude = np.abs(v_in)

    after = np.arange(peak, len(t))
    inside = after[magnitude[after] <= level]
    if len(inside) == 0:
        raise MeasureError(f"IN never falls back below the {level:.3g} V clip level")
    first = int(inside[0])
    below_half = after[magnitude[after] <= level / 2]
    if len(below_half) == 0:
        raise MeasureError("the run ends before IN falls to half the clip level")
    last = int(below_half[0])

    offset = output_offset(t, v_in, v_out)
    error = np.abs(v_out + v_in - offset)
    allowed = np.maximum(band * magnitude, band * floor)

    window = np.arange(first, last + 1)
    outside = window[error[window] > allowed[window]]
    recovered = first if len(outside) == 0 else min(int(outside[-1]) + 1, last)
    return float(t[first]), float(t[recovered]), float(t[last])


def ringing(t, v_in, v_out, start, stop, smooth=2e-6, step=10e-9):
    """Largest deviation (V) of OUT + IN from its moving mean between two times.

    The record is resampled on a uniform `step` and the trend is the mean over
    `smooth`, which passes the tone and the recovery but not a ringing of
    1 MHz or more. Half a window at each end is left out.
    """
    t = np.asarray(t, dtype=float)
    total = np.asarray(v_out, dtype=float) + np.asarray(v_in, dtype=float)
    if stop - start < 2 * smooth:
        raise MeasureError(f"{(stop - start) * 1e6:.3g} us after recovery is too short to judge ringing")
    grid = np.arange(start, stop, step)
    sampled = np.interp(grid, t, total)
    width = int(round(smooth / step))
    trend = np.convolve(sampled, np.ones(width) / width, mode="valid")
    centre = sampled[width // 2:width // 2 + len(trend)]
    return float(np.max(np.abs(centre - trend)))

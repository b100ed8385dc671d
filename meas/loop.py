# ============================================================================
# loop.py : loop gain, phase margin and right-half-plane pole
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

    crossing, phase_at = unity_crossing(f, magnitude, phase)
    return 180.0 + phase_at, crossing


def first_below_one(magnitude):
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below one")
    return below[0]


def unity_crossing(f, magnitude, phase):
    """Frequency and phase where the loop gain first falls through one."""
    k = first_below_one(magnitude)

    # log-log interpolation of the crossing
    x0, x1 = np.log10(f[k - 1]), np.log10(f[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    return crossing, phase[k - 1] + share * (phase[k] - phase[k - 1])


def dominant_pole(f, loop_gain, f_top):
    """Dominant pole (Hz, negative in the left half-plane) of a loop gain.

    Fits 1/T = c0 + c1*s below f_top, each point weighted by |T| so that the
    flat band and the roll-off count alike. A right-half-plane pole comes out
    positive.
    """
    f = np.asarray(f, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    band = f <= f_top
    if np.count_nonzero(band) < 4:
        raise MeasureError(f"fewer than four points below {f_top:g} Hz for the pole fit")

    s = 2j * np.pi * f[band]
    weight = np.abs(loop_gain[band])
    rows = np.column_stack([np.ones_like(s), s]) * weight[:, None]
    rhs = weight / loop_gain[band]
    stacked = np.vstack([rows.real, rows.imag])
    (c0, c1), *_ = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)
    if c1 == 0:
        raise MeasureError("the loop gain shows no pole below the crossover")
    # the pole sits at s = -c0/c1, so a positive ratio is a right-half-plane pole
    return float(-c0 / c1 / (2 * np.pi))


def margin_with_pole(f, loop_gain):
    """Phase margin (deg), unity-gain frequency and right-half-plane pole (Hz, 0 if none).

    Where the dominant pole lies in the right half-plane the loop gain starts
    in antiphase. Such a loop is stable when the phase turns counterclockwise
    from -180 deg towards -90 deg above the pole, because that gives the one
    encirclement of -1 that a single open-loop RHP pole needs. The margin is
    then read at the crossover as for an ordinary loop, with the phase
    continued from -180 deg. A start in antiphase without an RHP pole, or a
    clockwise turn, is refused.
    """
    f = np.asarray(f, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if f.shape != loop_gain.shape:
        raise MeasureError("frequency and loop gain differ in length")
    strictly_increasing(f, "frequency")
    if abs(np.angle(loop_gain[0], deg=True)) <= 90:
        margin, crossing = phase_margin(f, loop_gain)
        return margin, crossing, 0.0

    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the first frequency")
    band_top = f[first_below_one(magnitude)] / 100
    pole = dominant_pole(f, loop_gain, band_top)
    if pole <= 0:
        raise MeasureError("loop gain starts in antiphase with no right-half-plane pole: probe or sign swapped")
    if f[0] > pole / 3:
        raise MeasureError(f"the sweep starts at {f[0]:g} Hz, too close to the RHP pole at {pole:.3g} Hz")

    start = np.angle(loop_gain[0], deg=True)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase += (start - 360 if start > 0 else start) - phase[0]
    above = np.interp(min(10 * pole, band_top), f, phase)
    if above < -135:
        raise MeasureError(f"phase reaches {above:.0f} deg above the RHP pole, a clockwise turn, so the closed loop is unstable")

    crossing, phase_at = unity_crossing(f, magnitude, phase)
    return 180.0 + phase_at, crossing, pole


def second_order_overshoot(margin):
    """Step overshoot (fraction) of a two-pole loop with this phase margin (deg)."""
    if not 0 < margin < 90:
        raise MeasureError(f"no two-pole loop has a margin of {margin:.1f} deg")
    # T = K/(s*(1 + s/p2)) has tan(PM) = p2/wc and K = wc*sqrt(1 + (wc/p2)^2)
    ratio = np.tan(np.radians(margin))
    unity = np.sqrt(1 + 1 / ratio**2)
    damping = 0.5 * np.sqrt(ratio / unity)
    if damping >= 1:
        return 0.0
    return float(np.exp(-np.pi * damping / np.sqrt(1 - damping**2)))


def inner_margin(f, loop_gain):
    """Phase margin (deg) and frequency of the last unity crossing of a loop gain.

    A loop that closes through a Miller capacitor has no gain at DC, rises
    through one and falls through one again, so the margin is read where the
    gain falls through one for the last time. The phase there is counted
    from the decade below that crossing, where the loop integrates once or
    twice: its turns of 360 deg are chosen so that this decade lies between
    -315 and +45 deg. A crossing below -180 deg gives a negative margin.
    """
    f = np.asarray(f, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if f.shape != loop_gain.shape:
        raise MeasureError("frequency and loop gain differ in length")
    strictly_increasing(f, "frequency")

    magnitude = np.abs(loop_gain)
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falling) == 0:
        raise MeasureError("the inner loop gain never falls through one")
    k = falling[-1] + 1
    if np.any(magnitude[k:] >= 1):
        raise MeasureError("the inner loop gain rises through one again at the top of the sweep")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossing, phase_at = unity_crossing(f[k - 1:], magnitude[k - 1:], phase[k - 1:])
    below = (f >= crossing / 10) & (f <= crossing)
    if np.count_nonzero(below) < 3:
        raise MeasureError("fewer than three points in the decade below the inner crossing")
    reference = np.median(phase[below])
    turns = np.ceil((reference - 45) / 360)
    return 180.0 + phase_at - 360 * turns, crossing


def step_ringing(t, v, t_step, size, floor=0.01, judged=0.05):
    """Overshoot (fraction) and ringing decay of a step response of known size.

    The level before the step is the mean of the half step-time before it,
    and the deviation is counted from that level plus `size`. The deviation
    is split into lobes of one sign, each ending where it crosses back
    through `floor` times the step, and each lobe gives its largest
    deviation. The ringing decay is the largest ratio of a lobe's peak to the
    peak before it, over lobes whose predecessor reaches `judged` times the
    step; a ringing that grows gives a ratio above one, a step without
    ringing 0.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape:
        raise MeasureError("time and voltage differ in length")
    strictly_increasing(t, "time")
    if size == 0:
        raise MeasureError("the step has no size")
    before = (t >= t_step / 2) & (t < t_step)
    after = t > t_step
    if not np.any(before) or np.count_nonzero(after) < 10:
        raise MeasureError("the run does not cover the level before and after the step")

    start = v[before].mean()
    error = (v[after] - start) / size - 1
    overshoot = float(max(np.max(error), 0.0))

    # lobes with hysteresis: a lobe starts once the error leaves the floor
    peaks = []
    sign = 0
    for value in error:
        if sign == 0 and value > -floor:
            if value > floor:
                sign = 1
                peaks.append(value)
            continue
        if sign == 0:
            continue
        if value * sign > floor:
            if len(peaks) == 0 or np.sign(peaks[-1]) != sign:
                peaks.append(value)
            elif abs(value) > abs(peaks[-1]):
                peaks[-1] = value
        elif value * sign < -floor:
            sign = -sign
            peaks.append(value)

    ratio = 0.0
    for first, second in zip(peaks[:-1], peaks[1:]):
        if abs(first) >= judged:
            ratio = max(ratio, abs(second) / abs(first))
    return overshoot, float(ratio), [float(abs(peak)) for peak in peaks]


def clip_hold(v_in, v_out, polarity, share=0.9, flat=0.1):
    """Clip level (V, signed) of a DC sweep of IN and the hold level at `share` of it.

    The sweep must end clipped: over its last tenth OUT may move by no more
    than `flat` times the change of IN, or the clip was never reached.
    """
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if v_in.size < 20 or v_in.shape != v_out.shape:
        raise MeasureError("the DC sweep is too short or its columns differ in length")
    if polarity not in (1, -1):
        raise MeasureError(f"polarity must be +1 or -1, not {polarity}")
    if np.max(np.abs(v_out)) < 0.1 or np.sign(v_out[np.argmax(np.abs(v_out))]) != polarity:
        raise MeasureError("the DC sweep drives OUT the wrong way")

    tail = slice(int(0.9 * v_in.size), None)
    moved_in = abs(v_in[tail][-1] - v_in[tail][0])
    moved_out = abs(v_out[tail][-1] - v_out[tail][0])
    if moved_in == 0 or moved_out > flat * moved_in:
        raise MeasureError(f"OUT still follows IN at the end of the sweep ({moved_out * 1e3:.3g} mV "
                           f"for {moved_in * 1e3:.3g} mV), so it never clipped")
    clip = polarity * float(np.max(polarity * v_out))
    return clip, share * clip

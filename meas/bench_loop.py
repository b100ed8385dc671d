# ============================================================================
# bench_loop.py : loop margins, RHP pole, pair current and step
# ============================================================================

import numpy as np

from meas.loop import (clip_hold, inner_margin, margin_with_pole, second_order_overshoot,
                       step_ringing, tian)
from meas.report import MeasureError, emit, run, run_dir
from meas.wave import read_vectors

# closed-loop step of the deck, gain Rf/(Rin + 50 ohm)
VSTEP = 5e-3
T_STEP = 1e-6
STEP_GAIN = 1e4 / (1e4 + 50)

# a full-current hold point must sit within this share of its target
HOLD_TOLERANCE = 0.02


def conducting_pair_current(low_p_supply, low_n_supply, external):
    """Smaller of the total pull-up and total pull-down output currents (A).

    low_p_supply is the current out of VPL, low_n_supply the current into VNL
    and external the current that OUT delivers to the load and to Rf. The high
    devices draw from VPH and VNH together with the rest of the amplifier, so
    their share follows from KCL at OUT. That holds while at most one high
    device conducts, which the handover guarantees at every hold point.
    """
    if low_p_supply < 0 or low_n_supply < 0:
        raise MeasureError("a low output device conducts backwards into its rail")
    pull_up = max(low_p_supply, low_n_supply + external)
    pull_down = pull_up - external
    return min(pull_up, pull_down)


def loop_gain(folder, prefix="loop"):
    f, (out_re, out_im, fb_re, fb_im) = read_vectors(folder / f"{prefix}_voltage.txt", 4)
    f_current, (probe_re, probe_im) = read_vectors(folder / f"{prefix}_current.txt", 2)
    if f.shape != f_current.shape or not np.allclose(f, f_current, rtol=1e-9, atol=0):
        raise MeasureError(f"the two {prefix} probe runs differ in frequency")
    return f, tian(out_re + 1j * out_im, fb_re + 1j * fb_im, probe_re + 1j * probe_im)


def hold_point(folder):
    _, (v_out, i_vpl, i_vnl, i_load, i_probe) = read_vectors(folder / "loop_dc.txt", 5)
    if len(v_out) != 1:
        raise MeasureError("loop_dc.txt must hold one operating point")
    # source currents flow into the positive node; the probe runs from FB to OUT
    external = i_load[0] - i_probe[0]
    return v_out[0], conducting_pair_current(-i_vpl[0], i_vnl[0], external)


def closed_loop_step(folder, margin):
    """Overshoot (fraction) and ringing decay of the 5 mV step."""
    t, (v_out,) = read_vectors(folder / "loop_step.txt", 1)
    expected = VSTEP * STEP_GAIN
    overshoot, ratio, peaks = step_ringing(t, v_out, T_STEP, expected)

    # the output must end at the step's size, with any ringing inside 10 %
    end = t >= t[-1] - 0.5e-6
    moved = np.mean(v_out[end]) - np.mean(v_out[(t >= T_STEP / 2) & (t < T_STEP)])
    if abs(moved / expected - 1) > 0.1:
        raise MeasureError(f"the step moved OUT by {moved * 1e3:.3g} mV, not {expected * 1e3:.3g} mV, "
                           "so the operating point was not settled")

    # The two-pole figure is only a guide for a three-stage loop, so it is
    # printed beside the overshoot and not judged.
    guide = second_order_overshoot(margin) if margin < 90 else 0.0
    print(f"step overshoot {overshoot * 100:.3g} %, {guide * 100:.3g} % for two poles at this margin")
    print("ringing peaks " + ", ".join(f"{peak * 100:.3g} %" for peak in peaks[:8]))
    return overshoot, ratio


def full_current_hold(folder, v_out):
    """Clip level and hold level of a full-current run, checked against the hold point."""
    sweep = folder / "loop_sweep.txt"
    if not sweep.is_file():
        return None
    _, (v_in, v_sweep) = read_vectors(sweep, 2)
    polarity = 1 if v_sweep[np.argmax(np.abs(v_sweep))] > 0 else -1
    clip, target = clip_hold(v_in, v_sweep, polarity)
    if abs(v_out - target) > HOLD_TOLERANCE * abs(target):
        raise MeasureError(f"OUT held at {v_out:.4g} V, not at 90 % of the {clip:.4g} V clip ({target:.4g} V)")
    return clip, target


def main():
    folder = run_dir()
    f, gain = loop_gain(folder)

    # At +/-VSW the dominant pole lies in the right half-plane: its frequency
    # is printed and the margin is read above it, as margin_with_pole says.
    margin, crossing, pole = margin_with_pole(f, gain)
    v_out, current = hold_point(folder)
    full = full_current_hold(folder, v_out)

    f_inner, gain_inner = loop_gain(folder, "loop_inner")
    inner, crossing_inner = inner_margin(f_inner, gain_inner)

    if full is not None:
        print(f"clip at {full[0]:.4g} V, hold point set to {full[1]:.4g} V")
    print(f"hold point {v_out:.4g} V, unity loop gain at {crossing / 1e6:.3g} MHz")
    print(f"loop through CM1: unity gain at {crossing_inner / 1e6:.3g} MHz")
    if pole > 0:
        print(f"right-half-plane pole at {pole:.3g} Hz, margin read above it")
    else:
        print("no right-half-plane pole")
    overshoot, ratio = closed_loop_step(folder, margin)

    emit("pm_deg", margin)
    emit("pm_inner_deg", inner)
    emit("rhp_pole_hz", pole)
    emit("iactive_ma", current * 1e3)
    emit("vhold_v", v_out)
    if full is not None:
        emit("vclip_v", full[0])
    emit("overshoot_pct", overshoot * 100)
    emit("ring_ratio", ratio)


if __name__ == "__main__":
    run(main, "bench_loop")

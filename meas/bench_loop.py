# ============================================================================
# bench_loop.py : loop margin, RHP pole, pair current and step
# ============================================================================

import numpy as np

from meas.loop import margin_with_pole, second_order_overshoot, step_overshoot, tian
from meas.report import MeasureError, emit, run, run_dir
from meas.wave import read_vectors

# closed-loop step of the deck, gain Rf/(Rin + 50 ohm)
VSTEP = 5e-3
T_STEP = 1e-6
STEP_GAIN = 1e4 / (1e4 + 50)
SETTLE = 1e-6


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


def loop_gain(folder):
    f, (out_re, out_im, fb_re, fb_im) = read_vectors(folder / "loop_voltage.txt", 4)
    f_current, (probe_re, probe_im) = read_vectors(folder / "loop_current.txt", 2)
    if f.shape != f_current.shape or not np.allclose(f, f_current, rtol=1e-9, atol=0):
        raise MeasureError("the two probe runs differ in frequency")
    return f, tian(out_re + 1j * out_im, fb_re + 1j * fb_im, probe_re + 1j * probe_im)


def hold_point(folder):
    _, (v_out, i_vpl, i_vnl, i_load, i_probe) = read_vectors(folder / "loop_dc.txt", 5)
    if len(v_out) != 1:
        raise MeasureError("loop_dc.txt must hold one operating point")
    # source currents flow into the positive node; the probe runs from FB to OUT
    external = i_load[0] - i_probe[0]
    return v_out[0], conducting_pair_current(-i_vpl[0], i_vnl[0], external)


def closed_loop_step(folder, margin):
    """Overshoot (fraction) of the 5 mV step, which must settle at its size."""
    t, (v_out,) = read_vectors(folder / "loop_step.txt", 1)
    overshoot, size = step_overshoot(t, v_out, T_STEP, SETTLE)
    expected = VSTEP * STEP_GAIN
    if abs(size / expected - 1) > 0.1:
        raise MeasureError(f"the step moved OUT by {size * 1e3:.3g} mV, not {expected * 1e3:.3g} mV, "
                           "so the loop rings or the operating point was not settled")

    # The two-pole figure is only a guide for a three-stage loop, so it is
    # printed beside the overshoot and not judged.
    guide = second_order_overshoot(margin) if margin < 90 else 0.0
    print(f"step overshoot {overshoot * 100:.3g} %, {guide * 100:.3g} % for two poles at this margin")
    return overshoot


def main():
    folder = run_dir()
    f, gain = loop_gain(folder)

    # At +/-VSW the dominant pole lies in the right half-plane: its frequency
    # is printed and the margin is read above it, as margin_with_pole says.
    margin, crossing, pole = margin_with_pole(f, gain)
    v_out, current = hold_point(folder)

    print(f"hold point {v_out:.4g} V, unity loop gain at {crossing / 1e6:.3g} MHz")
    if pole > 0:
        print(f"right-half-plane pole at {pole:.3g} Hz, margin read above it")
    else:
        print("no right-half-plane pole")
    overshoot = closed_loop_step(folder, margin)

    emit("pm_deg", margin)
    emit("rhp_pole_hz", pole)
    emit("iactive_ma", current * 1e3)
    emit("overshoot_pct", overshoot * 100)


if __name__ == "__main__":
    run(main, "bench_loop")

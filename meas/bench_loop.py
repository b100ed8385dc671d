# ============================================================================
# bench_loop.py : phase margin and output pair current of the loop bench
# ============================================================================

import numpy as np

from meas.loop import phase_margin, tian
from meas.report import MeasureError, emit, run, run_dir
from meas.wave import read_vectors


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
    return conducting_pair_current(-i_vpl[0], i_vnl[0], external)


def main():
    folder = run_dir()
    f, gain = loop_gain(folder)
    margin, crossing = phase_margin(f, gain)
    print(f"unity loop gain at {crossing / 1e6:.3g} MHz")
    emit("pm_deg", margin)
    emit("iactive_ma", hold_point(folder) * 1e3)


if __name__ == "__main__":
    run(main, "bench_loop")

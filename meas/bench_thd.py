# ============================================================================
# bench_thd.py : THD, output noise and THD+N of the thd bench
# ============================================================================

import os

import numpy as np

from meas.noise import integrate, thdn_db
from meas.report import MeasureError, emit, run, run_dir
from meas.spectrum import thd
from meas.wave import read_vectors

TONE = 1e3
SETTLE = 0.5e-3


def parameter(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not a number: {text!r}")


def check_level(v1_rms, pout, rload):
    # a clipped, muted or dead channel still yields a THD figure, so the
    # fundamental must carry the requested power within 5 %
    delivered = v1_rms**2 / rload
    if abs(delivered / pout - 1) > 0.05:
        raise MeasureError(f"fundamental delivers {delivered * 1e3:.3g} mW, not {pout * 1e3:.3g} mW")


def main():
    folder = run_dir()
    t, (v_out,) = read_vectors(folder / "thd_tran.txt", 1)
    ratio, v1_rms = thd(t, v_out, TONE, SETTLE, cycles=2)
    check_level(v1_rms, parameter("pout"), parameter("rload"))

    f, (density,) = read_vectors(folder / "thd_noise.txt", 1)
    vn_rms = integrate(f, density)

    print("THD+N adds the .noise output integrated from 20 Hz to 20 kHz to the transient THD")
    emit("thd_db", 20 * np.log10(ratio))
    emit("vn_uvrms", vn_rms * 1e6)
    emit("thdn_db", thdn_db(ratio, vn_rms, v1_rms))


if __name__ == "__main__":
    run(main, "bench_thd")

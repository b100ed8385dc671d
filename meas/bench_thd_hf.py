# ============================================================================
# bench_thd_hf.py : THD of the 20 kHz bench
# ============================================================================

import numpy as np

from meas.bench_thd import check_level, parameter
from meas.report import MeasureError, emit, run, run_dir
from meas.spectrum import thd
from meas.wave import read_vectors

TONE   = 20e3
SETTLE = 100e-6
CYCLES = 2

# the cycle before the window must already read the same distortion and level
SETTLED_DB    = 0.2
SETTLED_LEVEL = 1e-3


def settled_thd(t, v_out):
    """THD ratio and rms fundamental over the window, once the cycle before it agrees."""
    ratio, v1_rms = thd(t, v_out, TONE, SETTLE, cycles=CYCLES)
    ratio_before, v1_before = thd(t, v_out, TONE, SETTLE - 1 / TONE, cycles=1)

    moved_db = abs(20 * np.log10(ratio_before / ratio))
    moved_level = abs(v1_before / v1_rms - 1)
    if moved_db > SETTLED_DB or moved_level > SETTLED_LEVEL:
        raise MeasureError(f"the tone has not settled: the cycle before the window reads "
                           f"{moved_db:.3g} dB and {moved_level * 100:.3g} % of level away")
    return ratio, v1_rms


def main():
    folder = run_dir()
    t, (v_out,) = read_vectors(folder / "thd_hf_tran.txt", 1)
    ratio, v1_rms = settled_thd(t, v_out)
    check_level(v1_rms, parameter("pout"), parameter("rload"))
    emit("thd_db", 20 * np.log10(ratio))


if __name__ == "__main__":
    run(main, "bench_thd_hf")

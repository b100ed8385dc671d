# ============================================================================
# bench_thd_hf.py : THD of the 20 kHz bench
# ============================================================================

import numpy as np

from meas.bench_thd import check_level, parameter
from meas.report import emit, run, run_dir
from meas.spectrum import thd
from meas.wave import read_vectors

TONE = 20e3
SETTLE = 200e-6
CYCLES = 4


def main():
    folder = run_dir()
    t, (v_out,) = read_vectors(folder / "thd_hf_tran.txt", 1)
    ratio, v1_rms = thd(t, v_out, TONE, SETTLE, cycles=CYCLES)
    check_level(v1_rms, parameter("pout"), parameter("rload"))
    emit("thd_db", 20 * np.log10(ratio))


if __name__ == "__main__":
    run(main, "bench_thd_hf")

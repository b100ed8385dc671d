# ============================================================================
# bench_system.py : calibration, gain and idle power of hpdrv
# ============================================================================

import numpy as np

from meas.report import MeasureError, emit, run, run_dir
from meas.spectrum import gain
from meas.wave import read_vectors

# ----------------------------------------------------------------------------
# Bench timing
# ----------------------------------------------------------------------------
TONE_HZ       = 1e3
TONE_END      = 0.5e-3
DOWN_START    = 6e-6
DOWN_END      = 9.5e-6
IDLE_START    = 0.55e-3
IDLE_END      = 0.6e-3
UNMUTE_SETTLE = 50e-6
MIN_WINDOW    = 0.2e-3
OFFSET_LIMIT  = 2e-3
SEARCH_TIME   = 48e-6

# the two halves of the idle window must agree
SETTLED_POWER  = 1e-3
SETTLED_OFFSET = 20e-6

COLUMNS = ["in", "out", "en", "ready", "code5", "code4", "code3", "code2", "code1", "code0",
           "vph", "vnh", "vpl", "vnl", "dvdd", "i_vph", "i_vnh", "i_vpl", "i_vnl", "i_dvdd"]
RAILS = ["vph", "vnh", "vpl", "vnl", "dvdd"]


def load(path):
    t, vectors = read_vectors(path, len(COLUMNS))
    if t[-1] < IDLE_END * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {t[-1]:g} s, before {IDLE_END:g} s")
    return t, dict(zip(COLUMNS, vectors))


def rising_edge(t, v, threshold, after=0.0):
    """First time after `after` at which v rises through threshold, or None."""
    above = v > threshold
    starts = np.nonzero(~above[:-1] & above[1:] & (t[1:] > after))[0]
    if len(starts) == 0:
        return None
    k = starts[0]
    return t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def window(t, t0, t1):
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {t0:g} and {t1:g} s")
    return inside


def logic_threshold(wave):
    return float(np.median(wave["vnh"] + 0.5 * (wave["dvdd"] - wave["vnh"])))


def final_code(wave, threshold):
    return sum(int(wave[f"code{k}"][-1] > threshold) << k for k in range(6))


def idle_power(t, wave, t0=IDLE_START, t1=IDLE_END):
    """Mean power that the five rails deliver over a window (W), by default the idle one."""
    inside = window(t, t0, t1)
    # a source's current flows into its positive node, so it delivers -V * I
    power = -sum(wave[rail] * wave[f"i_{rail}"] for rail in RAILS)
    return float(np.mean(power[inside]))


def settled_idle(t, wave):
    """Output offset (V) and power (W) over the idle window, once both halves agree."""
    middle = 0.5 * (IDLE_START + IDLE_END)
    halves = [(IDLE_START, middle), (middle, IDLE_END)]
    offsets = [float(np.mean(wave["out"][window(t, t0, t1)])) for t0, t1 in halves]
    powers = [idle_power(t, wave, t0, t1) for t0, t1 in halves]
    if abs(offsets[1] - offsets[0]) > SETTLED_OFFSET:
        raise MeasureError(f"OUT still moves by {(offsets[1] - offsets[0]) * 1e3:.3g} mV across "
                           "the idle window")
    if abs(powers[1] / powers[0] - 1) > SETTLED_POWER:
        raise MeasureError(f"idle power still moves by {(powers[1] / powers[0] - 1) * 100:.3g} % "
                           "across the idle window")
    offset = float(np.mean(wave["out"][window(t, IDLE_START, IDLE_END)]))
    return offset, idle_power(t, wave)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def main():
    t, wave = load(run_dir() / "system.txt")
    threshold = logic_threshold(wave)

    t_enable = rising_edge(t, wave["en"], threshold)
    if t_enable is None:
        raise MeasureError("EN never rises")
    t_ready = rising_edge(t, wave["ready"], threshold, after=t_enable)

    offset, power = settled_idle(t, wave)
    emit("offset_mv", offset * 1e3)
    emit("code", final_code(wave, threshold))
    emit("pq_mw", power * 1e3)
    # rails up since 2 us, EN low until 10 us: the power-down draw
    emit("pd_uw", idle_power(t, wave, DOWN_START, DOWN_END) * 1e6)

    if t_ready is None:
        raise MeasureError("READY never rises, calibration did not finish")
    print(f"READY at {t_ready * 1e6:.2f} us")

    calibrating = window(t, t_enable, t_ready)
    emit("vout_cal_mv", float(np.max(np.abs(wave["out"][calibrating]))) * 1e3)

    # six bits of eight 1 us cycles end at READY
    searching = window(t, t_ready - SEARCH_TIME, t_ready)
    emit("vout_search_mv", float(np.max(np.abs(wave["out"][searching]))) * 1e3)

    start = t_ready + UNMUTE_SETTLE
    if TONE_END - start < MIN_WINDOW:
        raise MeasureError(f"READY at {t_ready * 1e6:.1f} us leaves too little tone for the gain")
    emit("gain", gain(t, wave["in"], wave["out"], TONE_HZ, start, TONE_END))

    # a wrong code leaves no calibration time at all
    if abs(offset) <= OFFSET_LIMIT:
        emit("t_ready_us", (t_ready - t_enable) * 1e6)
    else:
        print(f"offset {offset * 1e3:.3f} mV is outside +/-2 mV, so t_ready_us is not given")


if __name__ == "__main__":
    run(main, "bench_system")

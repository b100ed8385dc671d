# ============================================================================
# test_clip.py : reverse current, fold-back and swing measures
# ============================================================================

import numpy as np
import pytest

from meas.clip import foldback, half_waves, reverse_current, rising_stretches, tracking_swing
from meas.report import MeasureError

T = np.linspace(0, 1e-3, 4001)
TONE = 1.6 * np.sin(2 * np.pi * 1e3 * T)


def folded(v_in, knee, drop, polarity, overdrive=0.05):
    """OUT = -IN clipped at `knee`, stepping back by `drop` on one polarity."""
    magnitude = np.abs(v_in)
    out = np.minimum(magnitude, knee)
    side = np.sign(v_in) == polarity
    rising = np.zeros_like(v_in, dtype=bool)
    for start, stop in half_waves(v_in):
        peak = start + int(np.argmax(magnitude[start:stop]))
        rising[start:peak + 1] = True
    past = side & rising & (magnitude > knee + overdrive)
    out[past] = knee - drop
    # falling side stays at the folded level until IN comes back below it
    falling = side & ~rising & (magnitude > knee - drop)
    out[falling] = knee - drop
    return -np.sign(v_in) * out


def ramp(peak=0.9, leg=500):
    up = np.linspace(0, peak, leg + 1)
    return np.concatenate((up, up[-2::-1], -up[1:], -up[-2::-1]))


def compressed(v_in, knee_positive, knee_negative, slope=0.2):
    magnitude = np.abs(v_in)
    knee = np.where(v_in > 0, knee_positive, knee_negative)
    out = np.where(magnitude > knee, knee + slope * (magnitude - knee), magnitude)
    return -np.sign(v_in) * out


def band_edge(knee, slope=0.2, band=0.01):
    level = (1 - slope) * knee / (1 - slope - band)
    return knee + slope * (level - knee)


# ----------------------------------------------------------------------------
# Reverse current
# ----------------------------------------------------------------------------
def test_normal_conduction_is_zero():
    # VPL supplies (negative), VNL sinks (positive), both up to 50 mA
    swing = np.sin(2 * np.pi * 1e3 * T)
    i_vpl = -0.4e-3 - 50e-3 * np.clip(swing, 0, None)
    i_vnl = 0.4e-3 + 50e-3 * np.clip(-swing, 0, None)
    assert reverse_current(i_vpl, i_vnl) == 0.0


def test_current_into_vpl():
    i_vpl = np.full_like(T, -0.4e-3)
    i_vnl = np.full_like(T, 0.4e-3)
    i_vpl[1000:1100] = 26.6e-3
    assert reverse_current(i_vpl, i_vnl) == pytest.approx(26.6e-3, rel=1e-9)


def test_current_out_of_vnl():
    i_vpl = np.full_like(T, -0.4e-3)
    i_vnl = np.full_like(T, 0.4e-3)
    i_vnl[3000:3100] = -8.3e-3
    assert reverse_current(i_vpl, i_vnl) == pytest.approx(8.3e-3, rel=1e-9)


@pytest.mark.parametrize("into_vpl, out_of_vnl", [(5e-3, 8e-3), (8e-3, 5e-3)])
def test_larger_rail_wins(into_vpl, out_of_vnl):
    i_vpl = np.full_like(T, -0.4e-3)
    i_vnl = np.full_like(T, 0.4e-3)
    i_vpl[500] = into_vpl
    i_vnl[2500] = -out_of_vnl
    assert reverse_current(i_vpl, i_vnl) == pytest.approx(8e-3, rel=1e-9)


def test_unequal_currents_refused():
    with pytest.raises(MeasureError):
        reverse_current(np.zeros(10), np.zeros(9))


# ----------------------------------------------------------------------------
# Fold-back
# ----------------------------------------------------------------------------
def test_clean_clipped_sine():
    out = -np.clip(TONE, -1.2, 1.2)
    assert foldback(TONE, out) == 0.0


def test_linear_sine():
    assert foldback(TONE, -TONE) == 0.0


@pytest.mark.parametrize("polarity", [1, -1])
def test_fold_of_50_mv(polarity):
    out = folded(TONE, 1.11, 0.05, polarity)
    assert foldback(TONE, out) == pytest.approx(0.05, abs=1e-6)


def test_fold_survives_a_small_dip_of_in():
    v_in = TONE.copy()
    out = folded(v_in, 1.11, 0.05, 1)
    knee = np.nonzero(np.abs(v_in) > 1.16)[0][0]
    v_in[knee:knee + 5] = v_in[knee - 1] - 1.5e-3
    assert len(rising_stretches(v_in)) == 2
    assert foldback(v_in, out) == pytest.approx(0.05, abs=1e-6)


def test_falling_in_does_not_count():
    # two humps in one half-wave, OUT follows both
    v_in = 0.5 * np.abs(np.sin(2 * np.pi * 1e3 * T)) + 0.1
    assert len(rising_stretches(v_in)) == 2
    assert foldback(v_in, -v_in) == 0.0


def test_fold_larger_on_one_side():
    out = folded(TONE, 1.11, 0.25, 1)
    out = np.where(TONE < 0, folded(TONE, 1.11, 0.02, -1), out)
    assert foldback(TONE, out) == pytest.approx(0.25, abs=1e-6)
    out = folded(TONE, 1.11, 0.02, 1)
    out = np.where(TONE < 0, folded(TONE, 1.11, 0.25, -1), out)
    assert foldback(TONE, out) == pytest.approx(0.25, abs=1e-6)


# ----------------------------------------------------------------------------
# Swing within 1 %
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("positive, negative", [(0.5, 0.6), (0.6, 0.5)])
def test_band_edge_of_ramp(positive, negative):
    v_in = ramp()
    swing = tracking_swing(v_in, compressed(v_in, positive, negative))
    assert swing == pytest.approx(band_edge(0.5), abs=1e-5)
    assert swing == pytest.approx(0.501266, abs=1e-5)


def test_linear_ramp_gives_its_peak():
    v_in = ramp()
    assert tracking_swing(v_in, -v_in) == pytest.approx(0.9, abs=1e-9)


def test_offset_near_zero_ignored():
    v_in = ramp()
    assert tracking_swing(v_in, -v_in + 0.5e-3) == pytest.approx(0.9, abs=1e-3)


def test_missing_polarity_refused():
    v_in = np.abs(ramp())
    with pytest.raises(MeasureError):
        tracking_swing(v_in, -v_in)


# ----------------------------------------------------------------------------
# Recovery and ringing after a clip
# ----------------------------------------------------------------------------
from meas.clip import clipped_peaks, recovery, ringing

TF = np.linspace(0, 1e-3, 100001)
TONEF = 1.6 * np.sin(2 * np.pi * 1e3 * TF)


def test_clipped_peaks_levels():
    v_out = -np.sign(TONEF) * np.minimum(np.abs(TONEF), np.where(TONEF > 0, 1.1, 0.9))
    found = clipped_peaks(TONEF, v_out)
    assert [level for _, level in found] == pytest.approx([1.1, 0.9])


def test_clipped_peaks_need_both_polarities():
    v_out = -np.sign(TONEF) * np.minimum(np.abs(TONEF), np.where(TONEF > 0, 1.1, 2.0))
    with pytest.raises(MeasureError, match="negative"):
        clipped_peaks(TONEF, v_out)


def test_recovery_known():
    v_out = -np.sign(TONEF) * np.minimum(np.abs(TONEF), 1.1)
    peak, level = clipped_peaks(TONEF, v_out)[0]
    start = peak + int(np.argmax(np.abs(TONEF[peak:]) <= level))
    late = np.arange(len(TF)) >= start
    # 30 mV short of -IN, decaying with 4 us
    v_out[late] -= 0.03 * np.exp(-(TF[late] - TF[start]) / 4e-6)
    first, recovered, end = recovery(TF, TONEF, v_out, peak, level)
    assert first == pytest.approx(TF[start])
    assert (recovered - first) * 1e6 == pytest.approx(4 * np.log(30 / 11), abs=0.2)
    assert end == pytest.approx(0.5e-3 - np.arcsin(0.55 / 1.6) / (2 * np.pi * 1e3), abs=1e-7)


@pytest.mark.parametrize("amplitude", [1e-3, 6e-3])
def test_ringing_known(amplitude):
    wave = TONEF + amplitude * np.sin(2 * np.pi * 2.6e6 * TF) * (TF > 0.3e-3) * (TF < 0.32e-3)
    # the 2 us mean holds 5.2 periods, so it keeps a few percent of the ringing
    assert ringing(TF, -TONEF, wave, 0.29e-3, 0.36e-3) == pytest.approx(amplitude, rel=0.1)


def test_ringing_window_too_short():
    with pytest.raises(MeasureError):
        ringing(TF, -TONEF, TONEF, 0.3e-3, 0.3e-3 + 3e-6)


def test_partial_half_wave_with_offset_not_clipped():
    # the run ends 10 us into the next cycle, with 6 mV of output offset
    t = np.linspace(0, 1.01e-3, 101001)
    tone = 1.6 * np.sin(2 * np.pi * 1e3 * t)
    v_out = -np.sign(tone) * np.minimum(np.abs(tone), 1.1) + 0.006
    found = clipped_peaks(tone, v_out)
    assert len(found) == 2


def lagging(offset, delay=0.34e-6):
    """-IN delayed by the closed loop, clipped at 1.1 V, plus an offset."""
    late = 1.6 * np.sin(2 * np.pi * 1e3 * (TF - delay))
    return -np.sign(late) * np.minimum(np.abs(late), 1.1) + offset


@pytest.mark.parametrize("offset", [-2e-3, 0.0, 4e-3])
def test_output_offset_takes_out_the_lag(offset):
    from meas.clip import output_offset
    assert output_offset(TF, TONEF, lagging(offset)) == pytest.approx(offset, abs=0.1e-3)


def test_output_offset_needs_both_slopes():
    from meas.clip import output_offset
    rising = TF < 0.2e-3
    with pytest.raises(MeasureError, match="one slope"):
        output_offset(TF[rising], TONEF[rising], -TONEF[rising])


def test_recovery_of_a_lagging_output_is_short():
    # a 3.4 mV lag of opposite sign on the two slopes is no failed recovery
    v_out = lagging(3e-3)
    peak, level = clipped_peaks(TONEF, v_out)[0]
    first, recovered, end = recovery(TF, TONEF, v_out, peak, level)
    assert (recovered - first) * 1e6 < 2

# ============================================================================
# bench_sequencer.py : self-checking sequencer bench on the channel model
# ============================================================================
# Each case is one transient of benches/sequencer.sp: the sequencer's RTL
# through d_cosim, the channel model with an output offset, and the
# comparator model. The trace is sampled in the middle of every clock cycle
# and checked against the calibration sequence. Every failed check is
# printed, and their number is the figure.

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.report import MeasureError, emit, run, run_dir
from meas.wave import read_vectors

DECK = Path("benches/sequencer.sp")
IMAGE = Path("build/rtl/sequencer.vvp")
PERIOD = 1e-6
FIRST_EDGE = 0.25e-6
LSB = 0.5e-3
VDD, VLV, VDIG = 1.5, 0.6, 1.2

# cycles from the first clock edge after EN rises: two synchroniser edges,
# START, 96 cycles of wait and 8 a bit
ENA_EDGE = 3
DRIVE_AFTER_ENA = 72
READY_EDGE = 3 + 96 + 6 * 8
RESIDUE = 0.5 * LSB + 20e-6
SIGNALS = ["CLK", "EN", "ENA", "DRIVE", "MUTE", "D5", "D4", "D3", "D2", "D1", "D0",
           "CMPCLK", "READY", "OUT"]
TIMEOUT = 10 * 60


@dataclass
class Case:
    name: str
    vos_out: float          # output offset before trim (V)
    t_en: float             # EN rises (s)
    t_drop: float = 0.0     # EN falls again, 0 for never
    t_back: float = 0.0     # EN rises once more


def cases():
    # in range, at the rounding boundaries, at the ends and beyond them
    offsets = [0.0, 0.5 * LSB, -0.5 * LSB, LSB, -LSB, 15.5e-3, -15.5e-3, 17e-3, -17e-3]
    phases = [0.05e-6, 0.3e-6, 0.55e-6, 0.8e-6]
    found = [Case(f"offset {v * 1e3:+.2f} mV", v, 10e-6 + phases[k % 4])
             for k, v in enumerate(offsets)]
    found += [Case(f"EN at {p * 1e6:.2f} us of the cycle", 0.3e-3, 10e-6 + p) for p in phases]
    # dropped in the wait, and in the search at bit 3, then raised again
    found.append(Case("EN dropped in the wait", 2.2e-3, 10.3e-6, 60e-6, 75.55e-6))
    found.append(Case("EN dropped in the search", -3.1e-3, 10.55e-6, 133.3e-6, 150.8e-6))
    return found


# ----------------------------------------------------------------------------
# Expected result
# ----------------------------------------------------------------------------
def residue(vos_out, code):
    """OUT after calibration, unmuted."""
    return vos_out + (code - 32) * LSB


def acceptable_codes(vos_out):
    """Codes that the search may end on: within half an LSB, or the end of range."""
    codes = [c for c in range(64) if abs(residue(vos_out, c)) <= RESIDUE]
    if codes:
        return codes
    return [0] if vos_out > 0 else [63]


# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------
def edge_after(time):
    """First rising clock edge after a time."""
    edge = FIRST_EDGE + np.ceil((time - FIRST_EDGE) / PERIOD) * PERIOD
    return edge + PERIOD if edge - time < 1e-9 else edge


def sample(t, traces, t_en, t_stop):
    """Times and levels (0/1 for logic, volts for OUT) in the middle of each cycle after EN rises."""
    first = edge_after(t_en)
    middles = first + (np.arange(int((t_stop - first) / PERIOD)) + 0.5) * PERIOD
    middles = middles[middles < t[-1]]
    threshold = -VDD + VDIG / 2
    levels = {}
    for name in SIGNALS:
        values = np.interp(middles, t, traces[name])
        levels[name] = values if name == "OUT" else (values > threshold).astype(int)
    return middles, levels


def code_of(levels, k):
    return int(sum(levels[f"D{b}"][k] << b for b in range(6)))


def check_sequence(levels, start, vos_out, label):
    """Failures of one calibration whose release counts edges from sample index start.

    Sample k lies after edge k + 1 of the count, so a signal that changes at
    edge n shows first in sample n - 1.
    """
    failures = []
    n = len(levels["ENA"])
    if n < start + READY_EDGE + 10:
        return [f"{label}: the trace ends before READY is due"]

    def first_high(name):
        high = np.nonzero(levels[name][start:] == 1)[0]
        return int(high[0]) + 1 if high.size else None

    ena, drive, ready = first_high("ENA"), first_high("DRIVE"), first_high("READY")
    if ena != ENA_EDGE:
        failures.append(f"{label}: ENA rose at edge {ena}, not {ENA_EDGE}")
    if drive is None or ena is None or drive - ena != DRIVE_AFTER_ENA:
        failures.append(f"{label}: DRIVE rose at edge {drive}, not {DRIVE_AFTER_ENA} after ENA")
    if ready != READY_EDGE:
        failures.append(f"{label}: READY rose at edge {ready}, not {READY_EDGE}")
    if ready is None:
        return failures

    before = slice(start, start + ready - 1)
    if np.any(levels["MUTE"][before] == 0):
        failures.append(f"{label}: MUTE fell before READY")
    after = slice(start + ready - 1, n)
    if np.any(levels["MUTE"][after] == 1) or np.any(levels["READY"][after] == 0):
        failures.append(f"{label}: MUTE or READY changed after READY")
    if np.any(levels["ENA"][after] == 0) or np.any(levels["DRIVE"][after] == 0):
        failures.append(f"{label}: ENA or DRIVE fell while EN was high")
    if np.any(levels["CMPCLK"][after] == 1):
        failures.append(f"{label}: the comparator is still clocked after READY")

    codes = {code_of(levels, k) for k in range(after.start, n)}
    allowed = acceptable_codes(vos_out)
    if len(codes) != 1 or not codes <= set(allowed):
        failures.append(f"{label}: code after READY {sorted(codes)}, expected one of {allowed}")
    settled = levels["OUT"][after.start + 10:]
    expected = residue(vos_out, allowed[0]) if len(allowed) == 1 else 0.0
    bound = RESIDUE if abs(expected) <= RESIDUE else 0.05 * LSB
    if settled.size == 0 or np.max(np.abs(settled - expected)) > bound:
        failures.append(f"{label}: OUT after READY is {np.max(np.abs(settled)) * 1e3:.3g} mV "
                        f"from 0, expected {expected * 1e3:.3g} mV")
    return failures


def check_reset(levels, begin, end, label):
    """While EN is low, the sequencer is in reset: off, muted, code 32."""
    failures = []
    for name, level in [("ENA", 0), ("DRIVE", 0), ("MUTE", 1), ("READY", 0), ("CMPCLK", 0)]:
        if np.any(levels[name][begin:end] != level):
            failures.append(f"{label}: {name} left its reset level while EN was low")
    if any(code_of(levels, k) != 32 for k in range(begin, end)):
        failures.append(f"{label}: code left 32 while EN was low")
    return failures


def check_case(t, traces, case):
    t_stop = (case.t_back or case.t_en) + (READY_EDGE + 20) * PERIOD
    middles, levels = sample(t, traces, case.t_en, t_stop)
    if not case.t_drop:
        return check_sequence(levels, 0, case.vos_out, case.name)

    # reset from one cycle after the drop until EN rises again
    low = np.nonzero((middles > case.t_drop + PERIOD) & (middles < case.t_back))[0]
    if low.size == 0:
        return [f"{case.name}: no sample while EN was low"]
    failures = check_reset(levels, low[0], low[-1] + 1, case.name)
    start = int(np.nonzero(middles > edge_after(case.t_back))[0][0])
    failures += check_sequence(levels, start, case.vos_out, case.name + ", raised again")
    return failures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def enable_wave(case):
    low, high = -VDD, -VDD + VDIG
    points = [(0, low), (case.t_en, low), (case.t_en + 5e-9, high)]
    if case.t_drop:
        points += [(case.t_drop, high), (case.t_drop + 5e-9, low),
                   (case.t_back, low), (case.t_back + 5e-9, high)]
    return " ".join(f"{time:.9g} {level:g}" for time, level in points)


def deck_text(case):
    t_stop = (case.t_back or case.t_en) + (READY_EDGE + 20) * PERIOD
    saved = " ".join(f"v({name})" for name in SIGNALS)
    return (f"* sequencer case: {case.name}\n"
            f".param vdd = {VDD}\n.param vlv = {VLV}\n.param vdig = {VDIG}\n"
            f".param vos_out = {case.vos_out:.9g}\n"
            f"ven EN_S 0 pwl({enable_wave(case)})\n"
            f"{DECK.read_text()}\n"
            f".control\nsave {saved}\ntran 20n {t_stop:.9g} 0 50n\n"
            f"wrdata sequencer.txt {saved}\n.endc\n.end\n")


def simulate(folder, index, case):
    work = folder / f"case{index}"
    work.mkdir(exist_ok=True)
    shutil.copy(IMAGE, work / "sequencer.vvp")
    (work / "sequencer.sp").write_text(deck_text(case))
    try:
        with open(work / "sequencer.log", "w") as out:
            done = subprocess.run(["ngspice", "-b", "sequencer.sp"], cwd=work, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"case {index}: ngspice ran past {TIMEOUT // 60} minutes") from None
    text = (work / "sequencer.log").read_text()
    if done.returncode != 0 or "rror" in text or "aborted" in text:
        raise MeasureError(f"case {index} ({case.name}): ngspice failed; see {work}/sequencer.log")
    t, values = read_vectors(work / "sequencer.txt", len(SIGNALS))
    return t, dict(zip(SIGNALS, values))


def main():
    folder = run_dir()
    if not IMAGE.is_file():
        raise MeasureError(f"{IMAGE} is missing; run make rtl")
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise MeasureError("SPICE_USERINIT_DIR is not set, so the model is not loaded")
    failures = []
    for index, case in enumerate(cases()):
        t, traces = simulate(folder, index, case)
        found = check_case(t, traces, case)
        print(f"case {index} ({case.name}): {'pass' if not found else 'FAIL'}", flush=True)
        for line in found:
            print(f"  {line}")
        failures += found
    emit("failures", len(failures))


if __name__ == "__main__":
    run(main, "bench_sequencer")

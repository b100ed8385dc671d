# ============================================================================
# bench_trim.py : trim search bench, one transient of benches/trim.sp
# ============================================================================
# A transient that stops with a time step too small is run again under the
# next solver (meas/rerun.py). No attempt adds node capacitance.

from pathlib import Path

from meas import rerun
from meas.report import MeasureError, run, run_dir

DECK = Path("benches/trim.sp")
# The first attempt allows 10/7 of the default truncation error, which moved
# no figure by more than 1 uV and cut the run time by 7 % at ss_cold; the
# retries keep the default. Each attempt sets the deck's step limit, and the
# last one takes 0.2 us where a stop recurred at the same instant under every
# solver with 0.5 us.
ATTEMPTS = [("KLU", ".option klu trtol=10\n.param maxstep = 0.5u\n"),
            ("sparse solver", ".param maxstep = 0.5u\n"),
            ("KLU and rshunt", ".option klu rshunt=1e12\n.param maxstep = 0.5u\n"),
            ("KLU with a 0.2 us step limit", ".option klu\n.param maxstep = 0.2u\n")]
FIGURES = ["offset_raw_mv", "offset_mv", "code", "lsb_mv"]
STATE = ["repeat_mv", "unsure"]
REPEAT_MV = 0.05
CODES = 64


def judge(found, log):
    if found["unsure"] != 0:
        raise MeasureError(f"CMP not settled at {found['unsure']:g} of the six reads; see {log}")

    # the raw offset is read again at the end of the run
    if abs(found["repeat_mv"]) > REPEAT_MV:
        raise MeasureError(f"raw offset did not repeat: {found['offset_raw_mv']:g} mV, then "
                           f"{found['repeat_mv']:g} mV apart; see {log}")

    code = found["code"]
    if code != int(code) or not 0 <= code < CODES:
        raise MeasureError(f"code {code:g} is not one of the {CODES} codes; see {log}")


def deck_text(options):
    return rerun.deck_text(DECK, options)


def simulate(folder, attempt, options):
    return rerun.simulate(folder, DECK, "trim", attempt, options)


def main():
    rerun.run_attempts(run_dir(), ATTEMPTS, FIGURES, simulate, stem="trim",
                       state=STATE, judge=judge)


if __name__ == "__main__":
    run(main, "bench_trim")

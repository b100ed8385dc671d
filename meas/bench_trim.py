# ============================================================================
# bench_trim.py : trim search bench, one transient of benches/trim.sp
# ============================================================================
# The channel's start-up makes ngspice stop now and then about 2 us after
# ENA, where stage 1's fold sinks come on (doc/failures.rst), so a stopped
# transient is run again with KLU, then with KLU and 1 pA/V from every node
# to ground, and last with 100 fF on every node (meas/rerun.py).

from pathlib import Path

from meas import rerun
from meas.report import run, run_dir

DECK = Path("benches/trim.sp")
ATTEMPTS = [("sparse solver", ""), ("KLU", ".option klu\n"),
            ("KLU and rshunt", ".option klu rshunt=1e12\n"),
            ("100 fF on every node", ".option cshunt=1e-13\n"),
            ("KLU and 100 fF on every node", ".option klu cshunt=1e-13\n")]
FIGURES = ["offset_raw_mv", "offset_mv", "code", "lsb_mv"]
REFUSED = ("CMP not settled", "raw offset did not repeat")


def deck_text(options):
    return rerun.deck_text(DECK, options)


def simulate(folder, attempt, options):
    return rerun.simulate(folder, DECK, "trim", attempt, options)


def main():
    rerun.run_attempts(run_dir(), ATTEMPTS, FIGURES, simulate, REFUSED, stem="trim")


if __name__ == "__main__":
    run(main, "bench_trim")

# ============================================================================
# bench_comparator.py : comparator offset search, benches/comparator.sp
# ============================================================================
# At ff_hot about one mismatch sample in 30 stops at the clock edge with a
# time step too small on a bias node at rest; the sample that stops moves
# with the solver (default, KLU, a 2 ns step limit each stopped another one),
# so a stopped search is run again under the next solver (meas/rerun.py).

from pathlib import Path

from meas import rerun
from meas.report import run, run_dir

DECK = Path("benches/comparator.sp")
ATTEMPTS = [("sparse solver", ""), ("KLU", ".option klu\n"),
            ("KLU and rshunt", ".option klu rshunt=1e12\n")]
FIGURES = ["offset_mv"]
REFUSED = ("comparator lost its decision", "decision search reached its limit")


def simulate(folder, attempt, options):
    return rerun.simulate(folder, DECK, "comparator", attempt, options)


def main():
    rerun.run_attempts(run_dir(), ATTEMPTS, FIGURES, simulate, REFUSED, stem="comparator")


if __name__ == "__main__":
    run(main, "bench_comparator")

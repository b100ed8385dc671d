# ============================================================================
# bench_trim.py : trim search bench, one transient of benches/trim.sp
# ============================================================================
# Runs the deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at one corner
# or mismatch sample and prints its figures. The channel's start-up makes
# ngspice stop now and then with "timestep too small" about 2 us after ENA,
# where stage 1's fold sinks come on (doc/failures.rst). Which sample it
# hits follows the solver's rounding, not the circuit: a stopped sample runs
# through with KLU, and KLU stops others. A stopped transient is therefore
# run again from the start with KLU, and then with KLU and 1 pA/V from every
# node to ground. Every attempt is printed; a run that stops in every
# attempt, or that ends with any other message, fails.

import os
import re
import subprocess
from pathlib import Path

from meas.report import MeasureError, emit, run, run_dir

DECK = Path("benches/trim.sp")
# solver options added to the deck, one set for each attempt
ATTEMPTS = [("sparse solver", ""), ("KLU", ".option klu\n"),
            ("KLU and rshunt", ".option klu rshunt=1e12\n")]
FIGURES = ["offset_raw_mv", "offset_mv", "code", "lsb_mv"]
STOPPED = re.compile(r"transient ended at (\S+) s")


def deck_text(options):
    body = DECK.read_text().replace("$ROOT", str(Path.cwd()))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"{header}{options}.include \"{netlist}\"\n{body}\n.end\n"


def simulate(folder, attempt, options):
    deck = folder / f"trim_{attempt}.sp"
    log = folder / f"trim_{attempt}.log"
    deck.write_text(deck_text(options))
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=20 * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran past 20 minutes; see {log}") from None
    return log.read_text(), done.returncode


def figures(text, log):
    found = {}
    for name in FIGURES:
        match = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(match) != 1:
            raise MeasureError(f"{log} holds {len(match)} lines for {name}, not one")
        found[name] = float(match[0])
    return found


def main():
    folder = run_dir()
    for attempt, (solver, options) in enumerate(ATTEMPTS, start=1):
        text, code = simulate(folder, attempt, options)
        log = folder / f"trim_{attempt}.log"
        stopped = STOPPED.search(text)
        if stopped:
            print(f"attempt {attempt}, {solver}: ngspice stopped at {stopped[1]} s "
                  "with a time step too small", flush=True)
            continue
        if code != 0:
            raise MeasureError(f"ngspice exited with {code}; see {log}")
        for line in ("CMP not settled", "raw offset did not repeat"):
            if line in text:
                raise MeasureError(f"{line}; see {log}")
        found = figures(text, log)
        print(f"attempt {attempt}, {solver}: ran to the end", flush=True)
        for name in FIGURES:
            emit(name, found[name])
        return
    raise MeasureError(f"the transient stopped early in all {len(ATTEMPTS)} attempts")


if __name__ == "__main__":
    run(main, "bench_trim")

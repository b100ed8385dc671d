# ============================================================================
# rerun.py : a deck run again with other solvers where ngspice stops
# ============================================================================
# A transient of the channel now and then stops with "timestep too small",
# and which sample it hits follows the solver's rounding as much as the
# circuit, so a stopped deck is run again from the start with the next set of
# solver options. The node that ngspice names is the first in node order that
# fails its convergence test, which in a channel deck is IN or a node of the
# D5 level shifter, whichever node stalls. Every attempt is printed; a deck that
# stops in every attempt, or that ends with any other message, fails.

import os
import re
import subprocess
from pathlib import Path

from meas.report import MeasureError, emit

STOPS = ("imestep too small", "simulation(s) aborted", "transient ended at")
STOPPED_AT = (re.compile(r"transient ended at (\S+) s"),
              re.compile(r"[Tt]imestep too small; time = (\S+?),"))


def deck_text(deck, options):
    body = Path(deck).read_text().replace("$ROOT", str(Path.cwd()))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"{header}{options}.include \"{netlist}\"\n{body}\n.end\n"


def simulate(folder, deck, stem, attempt, options, minutes=20):
    path = folder / f"{stem}_{attempt}.sp"
    log = folder / f"{stem}_{attempt}.log"
    path.write_text(deck_text(deck, options))
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran past {minutes} minutes; see {log}") from None
    return log.read_text(), done.returncode


def figures(text, names, log):
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(match) != 1:
            raise MeasureError(f"{log} holds {len(match)} lines for {name}, not one")
        found[name] = float(match[0])
    return found


def run_attempts(folder, attempts, names, simulate_attempt, refused=(), stem="deck",
                 state=(), judge=None):
    """Emit the figures of the first attempt that runs to the end.

    The lines named in state are read with the figures but not emitted, and
    judge(found, log) raises when they show that the figures are not valid.
    """
    for attempt, (solver, options) in enumerate(attempts, start=1):
        text, code = simulate_attempt(folder, attempt, options)
        log = folder / f"{stem}_{attempt}.log"
        if any(stop in text for stop in STOPS):
            where = [match[1] for match in (pattern.search(text) for pattern in STOPPED_AT)
                     if match]
            at = f" at {where[0]} s" if where else ""
            print(f"attempt {attempt}, {solver}: ngspice stopped{at} with a time step too small",
                  flush=True)
            continue
        if code != 0:
            raise MeasureError(f"ngspice exited with {code}; see {log}")
        for line in refused:
            if line in text:
                raise MeasureError(f"{line}; see {log}")
        if re.search(r"(?m)^Error:", text):
            raise MeasureError(f"ngspice reported an error; see {log}")
        found = figures(text, [*names, *state], log)
        print(f"attempt {attempt}, {solver}: ran to the end", flush=True)
        if judge:
            judge(found, log)
        for name in names:
            emit(name, found[name])
        return
    raise MeasureError(f"the transient stopped early in all {len(attempts)} attempts")

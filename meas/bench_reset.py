# ============================================================================
# bench_reset.py : sequencer reset test in Icarus Verilog
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

from meas.report import MeasureError, emit, run, run_dir

SOURCES = [Path("rtl/sequencer.sv"), Path("benches/sequencer_reset.sv")]
IMAGE = "sequencer_reset.vvp"
SUMMARY = re.compile(r"(?m)^summary samples=(\d+) unknown=(\d+) "
                     r"calibrations=(\d+) expected=(\d+)$")


def tool(name, arguments, folder, log):
    if shutil.which(name) is None:
        raise MeasureError(f"{name} is not installed")
    try:
        with open(folder / log, "w") as out:
            done = subprocess.run([name, *arguments], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=2 * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name} ran past 2 minutes; see {folder / log}") from None
    if done.returncode != 0:
        raise MeasureError(f"{name} exited with {done.returncode}; see {folder / log}")
    return (folder / log).read_text()


def simulate(folder, sources=SOURCES):
    sources = [str(Path(path).resolve()) for path in sources]
    tool("iverilog", ["-g2012", "-o", IMAGE, *sources], folder, "iverilog.log")
    return tool("vvp", ["-n", IMAGE], folder, "vvp.log")


def unknown_outputs(text):
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the simulation printed {len(found)} summary lines, not one")
    samples, unknown, calibrations, expected = (int(value) for value in found[0])
    if samples == 0:
        raise MeasureError("no output sample was taken after EN went low")
    # a calibration that never reached READY leaves states unwatched
    if expected == 0 or calibrations != expected:
        raise MeasureError(f"{calibrations} of {expected} calibrations reached READY")
    return unknown


def main():
    folder = run_dir()
    text = simulate(folder)
    unknown = unknown_outputs(text)
    for line in text.splitlines():
        if line.startswith("unknown ") or line.startswith("summary "):
            print(line, flush=True)
    emit("unknown_outputs", unknown)


if __name__ == "__main__":
    run(main, "bench_reset")

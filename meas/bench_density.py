# ============================================================================
# bench_density.py : output path current density of the drawn outstage
# ============================================================================

import os
from pathlib import Path

from meas import density
from meas.report import MeasureError, emit, run

GDS  = Path("build/layout/outstage.gds")
CELL = "outstage"

# Each output device may carry the whole peak output current (the low ones
# too, see layout/core.py), and each net carries at most that in all.
PEAK_MA = 75.0
DEVICES = {gate: PEAK_MA for gate in ("GPH", "GPL", "GNH", "GNL")}
NETS    = {net: PEAK_MA for net in ("OUT", "VPH", "VNH", "VPL", "VNL")}


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("SIGNOFF_NETLIST is not set")
    sections, counts = density.measure(GDS, DEVICES, NETS, cell=CELL)

    # the drawing measured must be the one extracted
    extracted = density.netlist_fingers(netlist, DEVICES)
    if extracted != counts:
        raise MeasureError(f"{GDS} has output fingers {counts}, the extracted netlist {extracted}")
    fingers = ", ".join(f"{gate} {count}" for gate, count in counts.items())
    print(f"output fingers: {fingers}", flush=True)
    for net in NETS:
        section = density.worst([item for item in sections if item.net == net])
        print(f"{net}: ratio {section.ratio:.3f}, {section.describe()}", flush=True)
    section = density.worst(sections)
    print(f"worst section: {section.net} {section.layer}, {section.describe()}", flush=True)
    emit("density_ratio", section.ratio)


if __name__ == "__main__":
    run(main, "bench_density")

# ============================================================================
# datasheet_plots.py : offset and calibration plots from a signoff run
# ============================================================================
# Writes doc/trim_offset.png (offset before and after trim, every mismatch
# sample of the trim bench) and doc/calibration.png (enable and calibration
# of the system bench at tt) from the run folder of `signoff run
# signoff/hpdrv.toml`. Usage: python3 -m meas.datasheet_plots RUN_FOLDER

import re
import sys
from pathlib import Path

import numpy as np

from meas.bench_system import load
from meas.report import MeasureError

FIGURE = re.compile(r"(?m)^(offset_raw_mv|offset_mv) = (\S+)$")
CORNERS = ["tt", "ss_cold", "ff_hot"]


def trim_samples(run):
    """Raw and trimmed offsets (mV) of every trim sample, by corner."""
    found = {corner: [] for corner in CORNERS}
    for log in sorted(Path(run).glob("spec/trim/**/command.log")):
        corner = next((c for c in CORNERS if log.parent.name.startswith(c)), None)
        values = dict(FIGURE.findall(log.read_text()))
        if corner is None or len(values) != 2:
            raise MeasureError(f"{log} holds no corner or not both offsets")
        found[corner].append((float(values["offset_raw_mv"]), float(values["offset_mv"])))
    if not all(found.values()):
        raise MeasureError(f"no trim samples at some corner under {run}")
    return {corner: np.array(pairs) for corner, pairs in found.items()}


def plot_trim(samples, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for offset, (corner, pairs) in enumerate(samples.items()):
        x = np.arange(len(pairs)) + 0.25 * (offset - 1)
        axis.plot(x, pairs[:, 0], "o", markersize=3, label=f"{corner}, before trim")
        axis.plot(x, pairs[:, 1], "s", markersize=3, label=f"{corner}, after trim")
    axis.axhline(2, color="grey", linewidth=0.8, linestyle="--")
    axis.axhline(-2, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("output offset (mV)")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_calibration(system_txt, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, v = load(system_txt)
    threshold = 0.5 * (v["dvdd"] + v["vnh"])
    code = sum(((v[f"code{b}"] > threshold).astype(int) << b) for b in range(6))
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    top.plot(t * 1e6, v["in"], linewidth=0.6, label="IN")
    top.plot(t * 1e6, v["en"], linewidth=0.8, label="EN")
    top.plot(t * 1e6, v["ready"], linewidth=0.8, label="READY")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper right")
    middle.plot(t * 1e6, v["out"] * 1e3, linewidth=0.6)
    middle.set_ylabel("OUT (mV)")
    bottom.step(t * 1e6, code, where="post", linewidth=0.8)
    bottom.set_ylabel("CODE")
    bottom.set_xlabel("time (us)")
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: python3 -m meas.datasheet_plots RUN_FOLDER")
    run = Path(argv[1])
    plot_trim(trim_samples(run), "doc/trim_offset.png")
    systems = sorted(run.glob("spec/system/tt*/system.txt"))
    if len(systems) != 1:
        raise MeasureError(f"{len(systems)} system runs at tt under {run}, not one")
    plot_calibration(systems[0], "doc/calibration.png")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)

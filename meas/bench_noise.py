# ============================================================================
# bench_noise.py : output noise and each group's share
# ============================================================================

import math

from meas.noise import integrate
from meas.report import MeasureError, emit, run, run_dir
from meas.wave import read_vectors

PREFIX = "onoise_total_"

# device name fragments of each group, first match wins
GROUPS = [
    ("input_pair", (".xamp.xstage1.xm1a.", ".xamp.xstage1.xm1b.")),
    ("sinks", (".xamp.xstage1.xmsa.", ".xamp.xstage1.xmsb.")),
    ("trimdac", (".xdac.",)),
    ("resistors", ()),
    ("rest", ()),
]


def is_rppd(device):
    # the kit's rppd subcircuit holds one r3_cmc instance named NR1
    return device.endswith(".nr1")


def group_of(device):
    for name, fragments in GROUPS:
        if any(fragment in device for fragment in fragments):
            return name
    return "resistors" if is_rppd(device) else "rest"


def read_contributions(path):
    """Total output noise and the per-source entries of an ngspice noise2 print."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    total = None
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, separator, text = line.partition(" = ")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a noise entry: {line[:60]!r}")
        if not separator or not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: not a noise entry: {line[:60]!r}")
        if name == "onoise_total":
            total = value
        elif name.startswith(PREFIX):
            entries.append((name[len(PREFIX):], value))
    if total is None or not entries:
        raise MeasureError(f"{path} holds no output noise summary")
    return total, entries


def shares(total, entries):
    """Percent of the output noise power in each group.

    ngspice lists every device's total beside its separate sources. With the
    kit's OSDI devices the device totals count some sources twice (an rppd
    total reads sqrt(2) times its body thermal noise), so only the separate
    sources are summed, each under the device whose name prefixes it.
    """
    names = {name for name, _ in entries}
    devices = {name for name in names if not any(name.startswith(other + "_") for other in names)}
    power = {name: 0.0 for name, _ in GROUPS}
    for name, value in entries:
        if name in devices:
            continue
        owner = max((device for device in devices if name.startswith(device + "_")), key=len, default=None)
        if owner is None:
            raise MeasureError(f"noise source {name!r} belongs to no device")
        power[group_of(owner)] += value**2

    summed = sum(power.values())
    if abs(math.sqrt(summed) / total - 1) > 0.01:
        raise MeasureError(f"sources add up to {math.sqrt(summed):.3g} V, total is {total:.3g} V")
    if not any(is_rppd(device) for device in devices) or power["resistors"] <= 0:
        raise MeasureError("no rppd resistor shows noise")
    return {name: 100 * value / summed for name, value in power.items()}


def main():
    folder = run_dir()
    f, (density,) = read_vectors(folder / "noise_spectrum.txt", 1)
    vn_rms = integrate(f, density)
    total, entries = read_contributions(folder / "noise_devices.txt")
    if abs(total / vn_rms - 1) > 0.05:
        raise MeasureError(f"summary total {total:.3g} V disagrees with the spectrum {vn_rms:.3g} V")

    emit("vn_uvrms", vn_rms * 1e6)
    for name, value in shares(total, entries).items():
        emit(f"share_{name}_pct", value)


if __name__ == "__main__":
    run(main, "bench_noise")

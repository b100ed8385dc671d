# ============================================================================
# model_sweeps.py : sweeps of the channel model and its stereo pair
# ============================================================================
# Each target rewrites its own block of doc/model_sweeps.rst, failures too.

import fcntl
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import bench_model
from meas.bench_thd import check_level
from meas.noise import integrate, thdn_db
from meas.report import MeasureError
from meas.spectrum import thd
from meas.wave import read_vectors, read_wrdata, strictly_increasing

# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------
SWEEPS    = Path("build/sweeps")
DOC       = Path("doc/model_sweeps.rst")
CONFIG    = "signoff/hpdrv.toml"
CORNER    = "tt"
LOADS     = (32, 16)
SOURCE    = 50.0
RF        = 10e3
TONE      = 1e3
SETTLE    = 0.5e-3
CYCLES    = 2
STEPS     = 2000          # largest time step, per period of the tone
POUT      = 10e-3
THDN_CLIP = -40.0         # 1 % THD+N
THD_CLIP  = 0.01

# requested powers, 5 a decade from 0.01 mW; each sweep stops past clipping
POWERS    = [1e-5 * 10 ** (k / 5) for k in range(21)]
BISECTION = 10

# transistor run beside the frequency sweep, settled for 0.2 ms
HIGH_TONE   = 20e3
HIGH_SETTLE = 0.2e-3

# Jack sleeve contact and board trace shared by both earpieces. The cable's
# own common wire adds to it, and crosstalk scales with the sum.
RETURN = 0.1
CROSSTALK_TONES = (1e3, 10e3)

# DC sweeps to the output current limit
DC_SPAN = 1.6
DC_STEP = 5e-3
# the fit keeps the points below this share of a clipped polarity's swing
CLIP_SHARE = 0.85

MODEL_TIMEOUT      = 300
TRANSISTOR_TIMEOUT = 40 * 60
FAILED = bench_model.FAILED

FIGURE_SIZE = (6.4, 4.0)
FIGURE_DPI  = 100


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def window(f0, t_start, cycles):
    if f0 <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError("a window needs a positive frequency and whole cycles")
    return t_start, t_start + cycles / f0


def cycle_mean(t, x, f0, t_start, cycles=CYCLES):
    """Mean of x over whole cycles from t_start, trapezoids with interpolated ends."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape:
        raise MeasureError("time and value vectors differ in length")
    strictly_increasing(t, "time")
    t0, t1 = window(f0, t_start, cycles)
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {t0:g}..{t1:g} s lies outside the run {t[0]:g}..{t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    if np.count_nonzero(inside) < 20:
        raise MeasureError("fewer than 20 simulated points in the window")
    grid = np.concatenate([[t0], t[inside], [t1]])
    values = np.interp(grid, t, x)
    return float(np.trapezoid(values, grid) / (t1 - t0))


def supply_power(t, rails, f0, t_start, cycles=CYCLES):
    """Power drawn from the rails, in W.

    rails holds (voltage, current) pairs with ngspice's sign for the current
    of a voltage source, which is positive from its positive node through the
    source, so a source that supplies power reads -V I > 0.
    """
    if not rails:
        raise MeasureError("no rails")
    return -sum(voltage * cycle_mean(t, current, f0, t_start, cycles)
                for voltage, current in rails)


def load_power(t, v_out, rload, f0, t_start, cycles=CYCLES):
    if rload <= 0:
        raise MeasureError("load must be positive")
    return cycle_mean(t, np.asarray(v_out, dtype=float) ** 2 / rload, f0, t_start, cycles)


def crosstalk_db(t, driven, other, f0, t_start, cycles=CYCLES):
    """Tone on the other channel against the tone on the driven one, in dB."""
    _, driven_rms = thd(t, driven, f0, t_start, cycles)
    _, other_rms = thd(t, other, f0, t_start, cycles)
    if other_rms <= 0:
        raise MeasureError("no tone on the other channel")
    return float(20 * np.log10(other_rms / driven_rms))


def clip_level(v_out, polarity):
    """Largest excursion of OUT in one polarity, in V (positive)."""
    v_out = np.asarray(v_out, dtype=float)
    if v_out.size == 0:
        raise MeasureError("no points")
    level = float(np.max(polarity * v_out))
    if level <= 0:
        raise MeasureError(f"OUT never goes {'positive' if polarity > 0 else 'negative'}")
    return level


def clipped(v_in, v_out, polarity):
    """True when the DC transfer goes flat at the end of one polarity."""
    order = np.argsort(v_in)
    v_in, v_out = np.asarray(v_in)[order], np.asarray(v_out)[order]
    ends = slice(-3, None) if polarity < 0 else slice(0, 3)
    slope = np.gradient(v_out, v_in)[ends]
    return bool(np.all(np.abs(slope) < 0.5))


def crossing_power(powers, levels, target=THDN_CLIP):
    """Power at which the level first rises through target, log-interpolated."""
    powers = np.asarray(powers, dtype=float)
    levels = np.asarray(levels, dtype=float)
    order = np.argsort(powers)
    powers, levels = powers[order], levels[order]
    above = np.nonzero(levels >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError(f"the sweep does not rise through {target:g} dB")
    k = above[0]
    share = (target - levels[k - 1]) / (levels[k] - levels[k - 1])
    return float(np.exp(np.log(powers[k - 1]) + share * np.log(powers[k] / powers[k - 1])))


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def simulate(folder, name, text, timeout=MODEL_TIMEOUT, userinit=None):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ)
    if userinit is not None:
        environment["SPICE_USERINIT_DIR"] = str(userinit)
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {timeout} s") from None
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    output = log.read_text()
    if done.returncode != 0 or any(word in output for word in FAILED):
        raise MeasureError(f"{name}: ngspice failed; see {log}")


def fit_folder(load):
    return SWEEPS / f"fit{load}"


def run_folder(load):
    """The model bench's own folder of one signoff run, with its decks and data."""
    found = sorted((fit_folder(load) / "spec" / "model").glob(f"{CORNER}*"))
    found = [path for path in found if path.is_dir()]
    if len(found) != 1:
        raise MeasureError(f"{fit_folder(load)} holds {len(found)} model runs, not one; "
                           "run `make sweep-fit`")
    return found[0]


def userinit(load):
    init = fit_folder(load) / "spice"
    text = (init / ".spiceinit").read_text() if (init / ".spiceinit").is_file() else ""
    if "channel.osdi" not in text:
        raise MeasureError(f"{init}/.spiceinit does not load the channel model")
    return init


def corner_parameters(load):
    header = run_folder(load) / "header.spice"
    if not header.is_file():
        raise MeasureError(f"{header} is missing")
    values = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", header.read_text(), re.M))
    missing = [name for name in ("vdd", "vlv", "vdig") if name not in values]
    if missing:
        raise MeasureError(f"{header} sets no {', '.join(missing)}")
    return {name: float(values[name]) for name in ("vdd", "vlv", "vdig")}


def fit_results():
    path = SWEEPS / "fit.json"
    if not path.is_file():
        raise MeasureError(f"{path} is missing; run `make sweep-fit`")
    try:
        results = json.loads(path.read_text())
        for load in LOADS:
            if not results[str(load)]["card"].startswith(".model channel_fit"):
                raise KeyError(load)
    except (ValueError, KeyError, TypeError):
        raise MeasureError(f"{path} is not a fit of both loads") from None
    return results


# ----------------------------------------------------------------------------
# Model decks
# ----------------------------------------------------------------------------
MODEL_CIRCUIT = """\
.param dvdd = {-vdd + vdig}

vph     VPH     0  {vdd}
vnh     VNH     0  {-vdd}
vpl     VPL     0  {vlow_rail}
vnl     VNL     0  {-vlow_rail}
vdig    DVDD    0  {dvdd}
vhigh   HIGH    0  {dvdd}
vlow    LOW     0  {-vdd}

* code 32, unmuted, enabled and driven
nch     IN OUT 0 VPH VNH VPL VNL DVDD HIGH LOW LOW LOW LOW LOW LOW HIGH HIGH
+       channel_fit
vsig    INS     0  dc 0 ac 1 sin(0 {amplitude} {tone})
rsig    INS     IN {source}
rl      OUT     0  {rload}
"""

# both channels share one card, and their loads one return to AGND
STEREO_CIRCUIT = """\
.param dvdd = {-vdd + vdig}

vph     VPH     0  {vdd}
vnh     VNH     0  {-vdd}
vpl     VPL     0  {vlv}
vnl     VNL     0  {-vlv}
vdig    DVDD    0  {dvdd}
vhigh   HIGH    0  {dvdd}
vlow    LOW     0  {-vdd}

nleft   INL OUTL 0 VPH VNH VPL VNL DVDD HIGH LOW LOW LOW LOW LOW LOW HIGH HIGH
+       channel_fit
nright  INR OUTR 0 VPH VNH VPL VNL DVDD HIGH LOW LOW LOW LOW LOW LOW HIGH HIGH
+       channel_fit
vsig    INS     0  dc 0 sin(0 {amplitude} {tone})
rsigl   INS     INL {source}
rsigr   INR     0   {source}
rll     OUTL    RET {rload}
rlr     OUTR    RET {rload}
rret    RET     0   {rreturn}
"""


def model_deck(title, card, corner, circuit, control, **parameters):
    lines = [f"* {title}"]
    lines += [f".param {name} = {value:.10g}" for name, value in corner.items()]
    lines += [f".param {name} = {value:.10g}" for name, value in parameters.items()]
    return "\n".join(lines) + f"\n{card}\n\n{circuit}\n{control}\n.end\n"


def tone_control(f0, settle=SETTLE, cycles=CYCLES):
    step = 1 / (f0 * STEPS)
    stop = settle + (cycles + 0.1) / f0
    return (".control\n"
            "save v(out) i(vph) i(vnh) i(vpl) i(vnl)\n"
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\n"
            "wrdata tone.txt v(out) i(vph) i(vnh) i(vpl) i(vnl)\n"
            ".endc")


NOISE_CONTROL = """\
.control
noise v(out) vsig dec 20 10 30k
setplot noise1
wrdata noise.txt onoise_spectrum
.endc"""


def dc_control(name):
    return (".control\n"
            "save v(out) v(in)\n"
            f"dc vsig {-DC_SPAN:g} {DC_SPAN:g} {DC_STEP:g}\n"
            f"wrdata {name}.txt v(out) v(in)\n"
            ".endc")


class Model:
    """The channel model on one card, with the corner's rails."""

    def __init__(self, results, load):
        self.load = load
        self.card = results[str(load)]["card"]
        self.corner = corner_parameters(load)
        self.init = userinit(load)
        self.folder = SWEEPS / "runs"

    def deck(self, title, circuit, control, **parameters):
        return model_deck(f"{title}, card fitted at {CORNER} into {self.load} ohm", self.card,
                          self.corner, circuit, control, **parameters)

    def parameters(self, amplitude, tone, rload, high_rails=False):
        return dict(amplitude=amplitude, tone=tone, source=SOURCE, rload=rload,
                    vlow_rail=self.corner["vdd"] if high_rails else self.corner["vlv"])

    def tone(self, name, amplitude, tone, rload=None, high_rails=False):
        """OUT and the four rail currents of one tone run."""
        rload = self.load if rload is None else rload
        folder = self.folder / name
        text = self.deck("channel model, tone into the load", MODEL_CIRCUIT, tone_control(tone),
                         **self.parameters(amplitude, tone, rload, high_rails))
        simulate(folder, "tone", text, userinit=self.init)
        return read_vectors(folder / "tone.txt", 5)

    def noise(self):
        """Output noise from 20 Hz to 20 kHz, Vrms."""
        folder = self.folder / f"noise{self.load}"
        text = self.deck("channel model, output noise", MODEL_CIRCUIT, NOISE_CONTROL,
                         **self.parameters(0, TONE, self.load))
        simulate(folder, "noise", text, userinit=self.init)
        f, (density,) = read_vectors(folder / "noise.txt", 1)
        return integrate(f, density)

    def dc(self, rload):
        folder = self.folder / f"dc{rload}"
        text = self.deck("channel model, DC sweep to the limit", MODEL_CIRCUIT, dc_control("dc"),
                         **self.parameters(0, TONE, rload))
        simulate(folder, "dc", text, userinit=self.init)
        return read_vectors(folder / "dc.txt", 2)


def amplitude_for(power, rload):
    return float(np.sqrt(2 * power * rload))


# ----------------------------------------------------------------------------
# Transistor decks
# ----------------------------------------------------------------------------
def transistor_body(source, title, control, replace=()):
    """A bench's circuit with a new title and control block, in the run folder."""
    text = Path(source).read_text()
    lines = text.splitlines()
    if not lines or ".control" not in text:
        raise MeasureError(f"{source} has no title line or no control block")
    circuit = "\n".join(lines[1:]).split("\n.control")[0]
    for old, new in replace:
        if circuit.count(old) != 1:
            raise MeasureError(f"{source} does not hold {old!r} exactly once")
        circuit = circuit.replace(old, new)
    return f"* {title}\n{circuit}\n\n{control}\n.end\n"


def transistor_run(folder, name, body, parameters, fit_run):
    """One deck on the transistors through the header and netlist of a model bench run."""
    folder.mkdir(parents=True, exist_ok=True)
    body_path = folder / f"{name}.body"
    body_path.write_text(body)
    os.environ["SIGNOFF_HEADER"] = str(fit_run / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str((fit_run / "cells.spice").resolve())
    for path in (fit_run / "header.spice", fit_run / "cells.spice"):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    text = bench_model.transistor_deck(body_path, parameters)
    simulate(folder, name, text, timeout=TRANSISTOR_TIMEOUT, userinit=userinit(32))


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def command(target):
    return f"``make sweep-{target}`` (``python3 -m meas.model_sweeps {target}``)"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def block(target, parts, failures=()):
    """A document block: its parts, the command that made it and any failures."""
    return "\n\n".join(list(parts) + [f"Made by {command(target)}."]
                        + [f"Failed: {failure}." for failure in failures])


def figure(name, caption):
    return f".. figure:: {name}\n   :width: 640px\n\n   {caption}"


def publish(target, text, document=None):
    """Replace the block between `.. begin TARGET` and `.. end TARGET`."""
    document = Path(document or DOC)
    lock = SWEEPS / ".doc.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        if not document.is_file():
            raise MeasureError(f"{document} is missing")
        content = document.read_text()
        begin, end = f".. begin {target}\n", f".. end {target}\n"
        if content.count(begin) != 1 or content.count(end) != 1:
            raise MeasureError(f"{document} has no single block for {target}")
        head, rest = content.split(begin)
        _, tail = rest.split(end)
        document.write_text(f"{head}{begin}\n{text.strip()}\n\n{end}{tail}")


def failure_text(target, error):
    return f"The last run of {command(target)} failed: {error}"


def plot(name, draw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    draw(axes)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(Path("doc") / name, dpi=FIGURE_DPI)
    plt.close(figure_)


def db(value, digits=1):
    return f"{value:.{digits}f}"


# ----------------------------------------------------------------------------
# Fit at both loads
# ----------------------------------------------------------------------------
def trimmed_sweep(source, destination):
    """Copy of the bench's DC sweep without the points near a clipped polarity.

    Into 16 ohm the transistors reach their current limit inside the bench's
    +/-0.95 V sweep, and the flat ends would set the back end's polynomial.
    The model's own current limit (imax) stands for them instead.
    """
    data = read_wrdata(source)
    _, (v_out, v_in, *_) = read_vectors(source, 8)
    keep = np.ones(len(v_out), dtype=bool)
    for polarity in (1, -1):
        if clipped(v_in, v_out, polarity):
            keep &= polarity * v_out < CLIP_SHARE * clip_level(v_out, polarity)
    rows = data[keep]
    destination.write_text("\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return len(data) - len(rows)


def fit_one(load):
    """Signoff's model bench at one load, then the fit on the trimmed DC sweep."""
    folder = fit_folder(load)
    log = SWEEPS / f"fit{load}.log"
    arguments = ["signoff", "sim", CONFIG, "model", "--corner", CORNER, "--out", str(folder)]
    if load != 32:
        arguments += ["--at", f"rload={load}"]
    try:
        done = subprocess.run(arguments, capture_output=True, text=True, timeout=TRANSISTOR_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"signoff sim of the model bench at {load} ohm ran past "
                           f"{TRANSISTOR_TIMEOUT // 60} minutes") from None
    log.write_text(done.stdout + done.stderr)
    print(done.stdout.strip())

    run = run_folder(load)
    refit = SWEEPS / f"refit{load}"
    refit.mkdir(parents=True, exist_ok=True)
    for name in ("model_idle.txt", "loop_voltage.txt", "loop_current.txt", "thd_noise.txt"):
        if not (run / name).is_file():
            raise MeasureError(f"the model bench left no {name} at {load} ohm; see {log}")
        (refit / name).write_text((run / name).read_text())
    dropped = trimmed_sweep(run / "model_dc.txt", refit / "model_dc.txt")

    # bench_model reads the load and the rails from the environment of a
    # signoff run, the load once at import, so both are set for this fit
    corner = corner_parameters(load)
    for name, value in corner.items():
        os.environ[f"SIGNOFF_{name.upper()}"] = repr(value)
    os.environ["SIGNOFF_CORNER"] = CORNER
    bench_model.RLOAD = float(load)
    os.environ["SPICE_USERINIT_DIR"] = str(userinit(load))

    parameters = bench_model.fit(refit, *bench_model.idle_currents(refit))
    card = bench_model.card(parameters)
    bench_model.simulate(refit, "model_thd", bench_model.model_deck(card, POUT))
    thd_t, vn_t, thdn_t = bench_model.thdn(run, "thd_tran.txt", "thd_noise.txt")
    thd_m, vn_m, thdn_m = bench_model.thdn(refit, "model_tran.txt", "model_noise.txt")
    return dict(card=card, parameters=parameters, dropped=dropped, run=str(run),
                thd_transistor_db=thd_t, thdn_transistor_db=thdn_t, vn_transistor=vn_t,
                thd_model_db=thd_m, thdn_model_db=thdn_m, vn_model=vn_m)


def sweep_fit():
    target = SWEEPS / "fit.json"
    if target.exists():
        target.unlink()
    results = {str(load): fit_one(load) for load in LOADS}

    rows = []
    for load in LOADS:
        one = results[str(load)]
        p = one["parameters"]
        rows.append([f"{load}", f"{p['gm1'] * 1e6:.1f}", f"{p['gm2'] * 1e6:.1f}", f"{p['g3'] * 1e3:.1f}",
                     f"{p['a1']:.0f}", f"{p['iho_p'] * 1e6:.2f} / {p['iho_n'] * 1e6:.2f}",
                     f"{(p['iq_high'] + p['iq_low']) * 1e3:.3f}", f"{one['dropped']}",
                     db(one["thdn_transistor_db"]), db(one["thdn_model_db"])])
    text = block("fit", [
        "The cards fitted at tt are summarised in the following table. The THD+N "
        "columns hold 10 mW at 1 kHz into the card's own load, from the transistors "
        "of the fit run and from the model on its card.",
        table(["Load (ohm)", "gm1 (uS)", "gm2 (uS)", "g3 (mS)", "A1", "iho_p / iho_n (uA)",
               "Idle, both pairs (mA)", "Points dropped", "THD+N trans. (dB)", "THD+N model (dB)"], rows)])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(results, indent=1))
    return text, []


# ----------------------------------------------------------------------------
# Output current limit
# ----------------------------------------------------------------------------
def limit_control(name):
    return (".control\n"
            "save v(out) v(in) v(xch.sum)\n"
            f"dc vsig {-DC_SPAN:g} {DC_SPAN:g} {DC_STEP:g}\n"
            f"wrdata {name}.txt v(out) v(in) v(xch.sum)\n"
            ".endc")


def output_current(v_out, v_sum, rload):
    """Current that the output stage delivers, into the load and into Rf."""
    return np.asarray(v_out) / rload + (np.asarray(v_out) - np.asarray(v_sum)) / RF


def sweep_limit():
    results = fit_results()
    folder = SWEEPS / "limit"
    fit_run = Path(results["32"]["run"])

    def transistors(load):
        body = transistor_body("benches/model_blocks.sp",
                               f"DC sweep of the channel into {load} ohm to its limit",
                               limit_control(f"limit{load}"))
        transistor_run(folder, f"limit{load}", body, {"rload": load}, fit_run)
        _, (v_out, v_in, v_sum) = read_vectors(folder / f"limit{load}.txt", 3)
        return v_in, v_out, v_sum

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(LOADS, pool.map(transistors, LOADS)))

    rows = []
    imax = {}
    for load in LOADS:
        v_in, v_out, v_sum = runs[load]
        _, (model_out, _) = Model(results, load).dc(load)
        current = output_current(v_out, v_sum, load)
        for polarity, name in ((1, "pull-up"), (-1, "pull-down")):
            if not clipped(v_in, v_out, polarity):
                raise MeasureError(f"the transistors do not clip {name} into {load} ohm "
                                   f"within +/-{DC_SPAN:g} V")
            level = clip_level(v_out, polarity)
            model_level = clip_level(model_out, polarity)
            imax[(load, name)] = float(np.max(polarity * current))
            rows.append([f"{load}", name, f"{level:.3f}", f"{imax[(load, name)] * 1e3:.1f}",
                         f"{model_level:.3f}", f"{model_level / load * 1e3:.1f}"])

    found = min(imax[(16, "pull-up")], imax[(16, "pull-down")])
    text = block("limit", [
        "The following table gives the largest output of a DC sweep of IN to "
        f"+/-{DC_SPAN:g} V, from the transistors at tt and from the model on the card "
        "fitted at tt into the same load. The transistor current includes the "
        "current into Rf, as the model's output current does.",
        table(["Load (ohm)", "Side", "Trans. OUT (V)", "Trans. current (mA)",
               "Model OUT (V)", "Model load current (mA)"], rows),
        f"The smaller flat top into 16 ohm is {found * 1e3:.1f} mA, which sets imax."])
    return text, []


# ----------------------------------------------------------------------------
# THD+N against output power
# ----------------------------------------------------------------------------
def tone_point(model, name, power, rload=None, tone=TONE, high_rails=False):
    rload = model.load if rload is None else rload
    t, (v_out, *currents) = model.tone(name, amplitude_for(power, rload), tone, rload, high_rails)
    return t, v_out, currents


def power_sweep(model, vn_rms):
    """THD+N at the grid powers until clipping, then a bisection on the 1 % point."""
    points = []

    def measure(power, tag):
        t, v_out, _ = tone_point(model, f"power{model.load}_{tag}", power)
        ratio, v1_rms = thd(t, v_out, TONE, SETTLE, CYCLES)
        level = thdn_db(ratio, vn_rms, v1_rms)
        if level < THDN_CLIP:
            check_level(v1_rms, power, model.load)
        points.append(dict(requested=power, power=v1_rms**2 / model.load,
                           thd_db=20 * np.log10(ratio), thdn_db=level))
        return level

    below = None
    above = None
    for k, power in enumerate(POWERS):
        if measure(power, f"{k:02d}") >= THDN_CLIP:
            above = power
            break
        below = power
    if above is None or below is None:
        raise MeasureError(f"the sweep into {model.load} ohm does not rise through 1 % THD+N "
                           f"between {POWERS[0] * 1e3:g} and {POWERS[-1] * 1e3:g} mW")
    # two grid points past the first clipped one show the rise
    for k in range(2):
        measure(above * 10 ** ((k + 1) / 5), f"past{k}")

    low, high = np.log(below), np.log(above)
    for k in range(BISECTION):
        middle = 0.5 * (low + high)
        if measure(float(np.exp(middle)), f"bisect{k}") < THDN_CLIP:
            low = middle
        else:
            high = middle
    points.sort(key=lambda point: point["requested"])
    return points


def sweep_power():
    results = fit_results()
    sweeps = {}
    noise = {}
    for load in LOADS:
        model = Model(results, load)
        noise[load] = model.noise()
        sweeps[load] = power_sweep(model, noise[load])

    rows = []
    for load in LOADS:
        points = sweeps[load]
        powers = [point["power"] for point in points]
        levels = [point["thdn_db"] for point in points]
        at = {}
        for requested in (1e-5, 1e-4, 1e-3, 1e-2):
            match = [p for p in points if abs(p["requested"] / requested - 1) < 1e-6]
            at[requested] = db(match[0]["thdn_db"]) if match else "n/a"
        clip = crossing_power(powers, levels)
        rows.append([f"{load}", f"{noise[load] * 1e6:.2f}", at[1e-5], at[1e-4], at[1e-3], at[1e-2],
                     db(results[str(load)]["thdn_transistor_db"]), f"{clip * 1e3:.1f}"])

    def draw(axes):
        for load, style in zip(LOADS, ("o-", "s-")):
            points = [p for p in sweeps[load]]
            axes.semilogx([p["power"] * 1e3 for p in points], [p["thdn_db"] for p in points],
                          style, markersize=3, label=f"model, {load} ohm card")
            axes.semilogx([POUT * 1e3], [results[str(load)]["thdn_transistor_db"]], "kx",
                          markersize=7, label="transistors, 10 mW" if load == LOADS[0] else None)
        axes.set_xlabel("Output power at the fundamental (mW)")
        axes.set_ylabel("THD+N (dB)")
        axes.set_title("Channel model at tt, 1 kHz, 20 Hz to 20 kHz noise", fontsize=9)
        axes.set_ylim(top=0)

    plot("model_thdn_power.png", draw)
    text = block("power", [
        "THD+N of the model at 1 kHz is given in the following table, each load on the "
        "card fitted at tt into that load. The noise column is the model's .noise output "
        "from 20 Hz to 20 kHz, and the 1 % column is the fundamental power at which "
        "THD+N rises through -40 dB.",
        table(["Load (ohm)", "Noise (uVrms)", "0.01 mW (dB)", "0.1 mW (dB)", "1 mW (dB)",
               "10 mW (dB)", "10 mW trans. (dB)", "1 % THD+N (mW)"], rows),
        figure("model_thdn_power.png",
               "THD+N against output power at 1 kHz, channel model at tt on the card of "
               f"each load, with the transistors at 10 mW. Made by {command('power')}.")])
    return text, []


# ----------------------------------------------------------------------------
# THD against frequency
# ----------------------------------------------------------------------------
FREQUENCIES = [float(f"{10 ** (k / 10):.3g}") for k in range(13, 44)]
FREQUENCY_POWERS = (1e-3, 10e-3)
TABLE_FREQUENCIES = (20.0, 100.0, 1000.0, 10000.0, 20000.0)


def thd_control(f0):
    step = 1 / (f0 * STEPS)
    stop = HIGH_SETTLE + (CYCLES + 0.1) / f0
    return (".control\n"
            "save v(out)\n"
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\n"
            "wrdata thd_tran.txt v(out)\n"
            ".endc")


def transistor_high_tone(results):
    folder = SWEEPS / "frequency"
    body = transistor_body("benches/thd.sp",
                           f"THD at {HIGH_TONE / 1e3:g} kHz after {HIGH_SETTLE * 1e3:g} ms, "
                           "circuit of benches/thd.sp",
                           thd_control(HIGH_TONE),
                           replace=[("sin(0 {amplitude} 1k)", f"sin(0 {{amplitude}} {HIGH_TONE:g})")])
    transistor_run(folder, "thd20k", body, {"pout": POUT, "rload": 32}, Path(results["32"]["run"]))
    t, (v_out,) = read_vectors(folder / "thd_tran.txt", 1)
    ratio, v1_rms = thd(t, v_out, HIGH_TONE, HIGH_SETTLE, CYCLES)
    check_level(v1_rms, POUT, 32)
    return float(20 * np.log10(ratio))


def sweep_frequency():
    results = fit_results()
    model = Model(results, 32)
    failures = []

    with ThreadPoolExecutor(max_workers=1) as pool:
        transistors = pool.submit(transistor_high_tone, results)
        sweeps = {}
        for power in FREQUENCY_POWERS:
            points = []
            for k, f0 in enumerate(FREQUENCIES):
                t, v_out, _ = tone_point(model, f"frequency{power * 1e3:g}mw_{k:02d}", power, tone=f0)
                ratio, v1_rms = thd(t, v_out, f0, SETTLE, CYCLES)
                check_level(v1_rms, power, 32)
                points.append((f0, float(20 * np.log10(ratio))))
            sweeps[power] = points
        try:
            transistor_db = transistors.result()
        except MeasureError as error:
            failures.append(f"the transistor run at {HIGH_TONE / 1e3:g} kHz failed: {error}")
            transistor_db = None

    rows = []
    for f0 in TABLE_FREQUENCIES:
        row = [f"{f0:g}"]
        for power in FREQUENCY_POWERS:
            row.append(db(dict(sweeps[power])[f0]))
        rows.append(row)
    rows.append(["1000, transistors", "", db(results["32"]["thd_transistor_db"])])
    rows.append([f"{HIGH_TONE:g}, transistors", "",
                 db(transistor_db) if transistor_db is not None else "failed"])

    def draw(axes):
        for power, style in zip(FREQUENCY_POWERS, ("o-", "s-")):
            axes.semilogx([f for f, _ in sweeps[power]], [v for _, v in sweeps[power]], style,
                          markersize=3, label=f"model, {power * 1e3:g} mW")
        axes.semilogx([TONE], [results["32"]["thd_transistor_db"]], "kx", markersize=7,
                      label="transistors, 10 mW")
        if transistor_db is not None:
            axes.semilogx([HIGH_TONE], [transistor_db], "kx", markersize=7)
        axes.set_xlabel("Frequency (Hz)")
        axes.set_ylabel("THD (dB)")
        axes.set_title("Channel model at tt into 32 ohm, 32 ohm card", fontsize=9)

    plot("model_thd_frequency.png", draw)
    text = block("frequency", [
        "THD of the model into 32 ohm on the card fitted at tt into 32 ohm is given in the "
        "following table, with the transistors at 10 mW beside it at 1 kHz (from the fit "
        f"run) and at {HIGH_TONE / 1e3:g} kHz. The harmonics are counted to the tenth.",
        table(["Frequency (Hz)", "1 mW (dB)", "10 mW (dB)"], rows),
        figure("model_thd_frequency.png",
               "THD against frequency into 32 ohm, channel model at tt on the 32 ohm card, "
               f"with the transistors at 10 mW. Made by {command('frequency')}.")], failures)
    return text, failures


# ----------------------------------------------------------------------------
# Supply power against load power
# ----------------------------------------------------------------------------
def supply_point(model, name, power, high_rails):
    corner = model.corner
    low = corner["vdd"] if high_rails else corner["vlv"]
    t, v_out, (i_vph, i_vnh, i_vpl, i_vnl) = tone_point(
        model, name, power, high_rails=high_rails)
    rails = [(corner["vdd"], i_vph), (-corner["vdd"], i_vnh), (low, i_vpl), (-low, i_vnl)]
    drawn = supply_power(t, rails, TONE, SETTLE)
    delivered = load_power(t, v_out, model.load, TONE, SETTLE)
    ratio = thd(t, v_out, TONE, SETTLE, CYCLES)[0] if power > 0 else 0.0
    return dict(requested=power, load=delivered, supply=drawn, thd=ratio)


def supply_sweep(model):
    sweeps = {}
    for high_rails in (False, True):
        points = []
        for k, power in enumerate([0.0] + POWERS):
            tag = "high" if high_rails else "classg"
            point = supply_point(model, f"supply{model.load}_{tag}_{k:02d}", power, high_rails)
            points.append(point)
            if point["thd"] > THD_CLIP:
                break
        else:
            raise MeasureError(f"the supply sweep into {model.load} ohm never clips")
        sweeps[high_rails] = points
    return sweeps


def sweep_supply():
    results = fit_results()
    sweeps = {load: supply_sweep(Model(results, load)) for load in LOADS}

    rows = []
    for load in LOADS:
        class_g = {p["requested"]: p for p in sweeps[load][False]}
        high = {p["requested"]: p for p in sweeps[load][True]}
        shared = [power for power in class_g if power in high]
        last = max(power for power in shared if class_g[power]["thd"] <= THD_CLIP
                   and high[power]["thd"] <= THD_CLIP)
        for requested in sorted({0.0, 1e-4, 1e-3, 1e-2, last}):
            match = [power for power in shared if abs(power - requested) <= 1e-6 * requested]
            if not match:
                continue
            g, h = class_g[match[0]], high[match[0]]
            delivered = f"{g['load'] * 1e3:.3g}" if requested > 0 else "idle"
            rows.append([f"{load}", delivered, f"{g['supply'] * 1e3:.3g}",
                         f"{h['supply'] * 1e3:.3g}", f"{(1 - g['supply'] / h['supply']) * 100:.0f}"])

    def draw(axes):
        for load, colour in zip(LOADS, ("C0", "C1")):
            for high_rails, style in ((False, "o-"), (True, "s--")):
                points = [p for p in sweeps[load][high_rails] if p["requested"] > 0]
                label = f"{load} ohm, {'high rails only' if high_rails else 'class G'}"
                axes.loglog([p["load"] * 1e3 for p in points], [p["supply"] * 1e3 for p in points],
                            style, color=colour, markersize=3, label=label)
        axes.set_xlabel("Load power (mW)")
        axes.set_ylabel("Supply power (mW)")
        axes.set_title("Channel model at tt, 1 kHz, card of each load", fontsize=9)

    plot("model_supply_power.png", draw)
    text = block("supply", [
        "Supply power of the model at 1 kHz is given in the following table, class G "
        "against the same model with VPL tied to VPH and VNL to VNH, on the card "
        "fitted at tt into each load. The last row of each load is the highest "
        "grid power below 1 % THD in both.",
        table(["Load (ohm)", "Load power (mW)", "Class G (mW)", "High rails only (mW)",
               "Saved (%)"], rows),
        figure("model_supply_power.png",
               "Supply power against load power at 1 kHz, channel model at tt on the card "
               f"of each load. Made by {command('supply')}.")])
    return text, []


# ----------------------------------------------------------------------------
# Stereo crosstalk
# ----------------------------------------------------------------------------
def stereo_control(f0):
    step = 1 / (f0 * STEPS)
    stop = SETTLE + (CYCLES + 0.1) / f0
    return (".control\n"
            "save v(outl) v(outr) v(ret)\n"
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\n"
            "wrdata stereo.txt v(outl) v(outr) v(ret)\n"
            ".endc")


def sweep_stereo():
    results = fit_results()
    model = Model(results, 32)
    rows = []
    for f0 in CROSSTALK_TONES:
        folder = model.folder / f"stereo{f0:g}"
        text = model.deck("stereo pair of channel models, shared return", STEREO_CIRCUIT,
                          stereo_control(f0), amplitude=amplitude_for(POUT, 32), tone=f0,
                          source=SOURCE, rload=32, rreturn=RETURN)
        simulate(folder, "stereo", text, userinit=model.init)
        t, (v_left, v_right, v_return) = read_vectors(folder / "stereo.txt", 3)
        across_left = v_left - v_return
        across_right = v_right - v_return
        _, left_rms = thd(t, across_left, f0, SETTLE, CYCLES)
        check_level(left_rms, POUT, 32)
        rows.append([f"{f0:g}", f"{left_rms ** 2 / 32 * 1e3:.2f}",
                     db(crosstalk_db(t, across_left, across_right, f0, SETTLE)),
                     db(crosstalk_db(t, v_left, v_right, f0, SETTLE))])

    text = block("stereo", [
        "Crosstalk of the stereo pair is given in the following table, from two channel "
        "models on the card fitted at tt into 32 ohm, with both loads returned through "
        f"{RETURN:g} ohm to AGND. The left channel delivers 10 mW, and the right one has "
        "its input at AGND through the source resistance. Crosstalk is the right tone "
        "over the left one, across the earpieces and at the output pins.",
        table(["Tone (Hz)", "Left power (mW)", "Across the loads (dB)", "At the pins (dB)"], rows)])
    return text, []


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
TARGETS = {
    "fit": sweep_fit,
    "limit": sweep_limit,
    "power": sweep_power,
    "frequency": sweep_frequency,
    "supply": sweep_supply,
    "stereo": sweep_stereo,
}


def main(arguments):
    global SWEEPS
    if len(arguments) == 3 and arguments[1] == "--out":
        SWEEPS = Path(arguments[2])
        arguments = arguments[:1]
    if len(arguments) != 1 or arguments[0] not in TARGETS:
        print(f"usage: python3 -m meas.model_sweeps {{{'|'.join(TARGETS)}}} [--out DIR]",
              file=sys.stderr)
        return 2
    target = arguments[0]
    if not Path(CONFIG).is_file():
        print(f"model_sweeps: run from the project's root ({CONFIG} is missing)", file=sys.stderr)
        return 2

    try:
        text, failures = TARGETS[target]()
    except (MeasureError, OSError, ValueError, subprocess.SubprocessError) as error:
        text, failures = failure_text(target, error), [str(error)]
        if target == "fit":
            for other in TARGETS:
                if other != "fit":
                    publish(other, f"Not run: the fit of the cards failed ({command('fit')}).")
    publish(target, text)
    for failure in failures:
        print(f"model_sweeps {target}: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

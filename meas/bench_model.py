# ============================================================================
# bench_model.py : model fit and model against transistors
# ============================================================================
# Runs the block decks of the channel through $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST at one corner, fits the parameters of the Verilog-A model
# (model/channel.va), runs the model's THD+N at 10 mW into 32 ohm and the
# transistors' THD+N at the same point, and prints the difference.

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import model_fit
from meas.bench_loop import loop_gain
from meas.bench_thd import SETTLE, TONE, check_level
from meas.noise import integrate, thdn_db
from meas.report import MeasureError, emit, run, run_dir
from meas.spectrum import thd
from meas.wave import read_vectors

POUT = 10e-3
# the model row is at 32 ohm; the sweeps fit the model at 16 ohm as well
RLOAD = float(os.environ.get("SIGNOFF_RLOAD", "32"))
RIN = 10e3
RSOURCE = 50.0
CM1 = 33e-12
CM2 = 27.2e-12
# Rin and Rf in series load OUT beside the 32 ohm
RF_LOAD = 2 * RIN
A2 = 450.0
# ngspice stops a run that hangs; each deck takes minutes
TIMEOUT = 30 * 60
FAILED = ("Timestep too small", "timestep too small", "simulation(s) aborted",
          "doAnalyses: iteration limit")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def corner_parameter(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(text)


def parameter_lines(parameters):
    return "".join(f".param {name} = {value}\n" for name, value in parameters.items())


def transistor_deck(body, parameters, overrides=None):
    """Deck of a bench body at the corner; overrides replace the body's own .param defaults."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = Path(body).read_text().replace("$ROOT", str(Path.cwd()))
    if "\n.end" not in text:
        text += "\n.end\n"

    # ngspice keeps the last definition of a parameter
    if overrides:
        lines = text.rstrip().splitlines()
        if lines[-1].strip().lower() != ".end":
            raise MeasureError(f"{body} does not close with .end")
        text = "\n".join(lines[:-1]) + "\n" + parameter_lines(overrides) + ".end\n"
    return f"{header}{parameter_lines(parameters)}.include \"{netlist}\"\n{text}"


def model_deck(card, pout):
    lines = "".join(f".param {name} = {corner_parameter(name)}\n" for name in ("vdd", "vlv", "vdig"))
    body = Path("benches/model_thd.sp").read_text()
    return f"* channel model at {os.environ.get('SIGNOFF_CORNER', '?')}\n{lines}" \
           f".param pout = {pout:.9g}\n.param rload = {RLOAD}\n{card}\n{body}"


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {TIMEOUT // 60} minutes") from None
    output = log.read_text()
    if done.returncode != 0 or any(word in output for word in FAILED):
        raise MeasureError(f"{name}: ngspice failed; see {log}")
    return output


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def idle_currents(folder):
    """Idle current of the high and the low rail pair (A), from the idle transient."""
    t, (i_vph, i_vnh, i_vpl, i_vnl) = read_vectors(folder / "model_idle.txt", 4)
    iq_high = 0.5 * (model_fit.idle(t, -i_vph, 20e-6) + model_fit.idle(t, i_vnh, 20e-6))
    iq_low = 0.5 * (model_fit.idle(t, -i_vpl, 20e-6) + model_fit.idle(t, i_vnl, 20e-6))
    return iq_high, iq_low


def fit(folder, iq_high, iq_low):
    vlv = corner_parameter("vlv")
    vsw = 2 * vlv / 3
    _, (v_out, v_in, v_sum, v_1, *_) = read_vectors(folder / "model_dc.txt", 8)
    rf, kv, i_sum = model_fit.network(v_in, v_sum, v_out, RIN)
    a1, vos = model_fit.stage1(v_sum, v_1, v_out)
    back, residual = model_fit.back_end(v_out, v_1, vsw)
    if back["c1"] >= 0:
        raise MeasureError("OUT does not fall as V1 rises: the back end lost its sign")
    g3 = -1 / (RLOAD * back["c1"] * A2)

    f, gain = loop_gain(folder)
    beta = (RIN + RSOURCE) / (RIN + RSOURCE + rf)
    gm1, margin, crossing = model_fit.loop(f, gain, beta, CM1)
    circuit = dict(gm1=gm1, a1=a1, cm1=CM1, a2=A2, cm2=CM2, g3=g3, beta=beta,
                   rload=RLOAD * RF_LOAD / (RLOAD + RF_LOAD))
    gm2 = model_fit.inner_gm(f, margin, **circuit)

    f_noise, (density,) = read_vectors(folder / "thd_noise.txt", 1)
    white, flicker = model_fit.noise(f_noise, density, gain=1 + rf / RIN)

    parameters = dict(rin=RIN, rf=rf, kv=kv, i_sum=i_sum, vos=vos, gm1=gm1, a1=a1, cm1=CM1,
                      gm2=gm2, a2=A2, cm2=CM2, g3=g3, c2=back["c2"], c3=back["c3"],
                      ksw=2 / 3, delta=back["delta"], step_p=back["step_p"],
                      step_n=back["step_n"], iho_p=-back["bump_p"] * gm2,
                      iho_n=-back["bump_n"] * gm2, wsw_p=back["wsw_p"], wsw_n=back["wsw_n"],
                      sft_p=back["sft_p"], sft_n=back["sft_n"], iq_high=iq_high,
                      iq_low=iq_low, sv_white=white, sv_flicker=flicker)
    print(f"fit: V1 residual {residual * 1e6:.3g} uV rms, loop crossover {crossing / 1e3:.4g} kHz "
          f"at {margin:.3g} deg")
    return parameters


def quiescent_power(iq_high, iq_low):
    """Supply power of the model at idle (W), from its rail currents."""
    return 2 * (corner_parameter("vdd") * iq_high + corner_parameter("vlv") * iq_low)


def card(parameters):
    values = "\n".join(f"+ {name} = {value:.8g}" for name, value in parameters.items())
    return f".model channel_fit channel_model\n{values}"


# ----------------------------------------------------------------------------
# THD+N
# ----------------------------------------------------------------------------
class LevelError(MeasureError):
    pass


def thdn(folder, tran, noise):
    t, (v_out,) = read_vectors(folder / tran, 1)
    ratio, v1_rms = thd(t, v_out, TONE, SETTLE, cycles=2)
    try:
        check_level(v1_rms, POUT, RLOAD)
    except MeasureError as error:
        raise LevelError(f"{tran}: {error}") from None
    f, (density,) = read_vectors(folder / noise, 1)
    vn_rms = integrate(f, density)
    return 20 * np.log10(ratio), vn_rms, thdn_db(ratio, vn_rms, v1_rms)


def closed_loop_gain(folder):
    """Magnitude of the DC gain from the source to OUT over the middle of the sweep."""
    v_source, (v_out, *_) = read_vectors(folder / "model_dc.txt", 8)
    middle = np.abs(v_source) <= 0.5
    if np.count_nonzero(middle) < 10:
        raise MeasureError("the DC sweep holds too few points within 0.5 V")
    gain = abs(np.polyfit(v_source[middle], v_out[middle], 1)[0])
    if not 0.5 < gain < 2:
        raise MeasureError(f"the channel's DC gain is {gain:.3g}, far from 1")
    return gain


def main():
    folder = run_dir()
    simulate(folder, "model_blocks", transistor_deck("benches/model_blocks.sp", {"rload": RLOAD}))

    # idle power first, so that a channel whose loop cannot be fitted still
    # gives the figure that its idle currents set
    iq_high, iq_low = idle_currents(folder)
    emit("pq_mw", quiescent_power(iq_high, iq_low) * 1e3)

    # A failed loop or THD+N run leaves the agreement row without a value,
    # which fails it; the bench itself returns normally.
    try:
        compare(folder, iq_high, iq_low)
    except MeasureError as error:
        print(f"no model fit or THD+N comparison: {error}")


def compare(folder, iq_high, iq_low):
    # The source is set from the measured gain, so that model and transistors
    # both deliver 10 mW even where the gain is off; the thd deck takes the
    # tone's level as a power into the load at unity gain.
    gain = closed_loop_gain(folder)
    load = {"pout": POUT / gain**2, "rload": RLOAD}
    tone = transistor_deck("benches/thd.sp", load)
    loop = transistor_deck("benches/loop.sp", {"vhold": 0, "rload": RLOAD, "cload": 0},
                           overrides={"outer_only": 1})
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(simulate, folder, "thd", tone)
        simulate(folder, "loop", loop)
        transistors.result()

    parameters = fit(folder, iq_high, iq_low)
    (folder / "channel_fit.txt").write_text(card(parameters) + "\n")
    print(f"DC gain {gain:.5f}; the source is set for 10 mW into {RLOAD:g} ohm")
    emit("gain", gain)
    emit("gm1_us", parameters["gm1"] * 1e6)
    emit("a1", parameters["a1"])
    emit("kv_ppm", parameters["kv"] * 1e6)
    emit("iho_p_ua", parameters["iho_p"] * 1e6)
    emit("iho_n_ua", parameters["iho_n"] * 1e6)

    simulate(folder, "model_thd", model_deck(card(parameters), POUT / gain**2))

    # A channel or model that cannot deliver the tone gives no THD+N, so the
    # agreement row has no value and fails, while the fit's figures stand.
    thd_t, vn_t, thdn_t = thdn(folder, "thd_tran.txt", "thd_noise.txt")
    thd_m, vn_m, thdn_m = thdn(folder, "model_tran.txt", "model_noise.txt")
    print(f"transistors: THD {thd_t:.2f} dB, noise {vn_t * 1e6:.3g} uVrms, THD+N {thdn_t:.2f} dB")
    print(f"model:       THD {thd_m:.2f} dB, noise {vn_m * 1e6:.3g} uVrms, THD+N {thdn_m:.2f} dB")
    print("THD+N adds the .noise output integrated from 20 Hz to 20 kHz to the transient THD")
    emit("thdn_transistor_db", thdn_t)
    emit("thdn_model_db", thdn_m)
    emit("thdn_delta_db", abs(thdn_m - thdn_t))


if __name__ == "__main__":
    run(main, "bench_model")

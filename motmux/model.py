"""Channel model bench: the blocks' characterisation, the fits, and THD against the transistors."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from motmux import measure
from motmux.modelfit import FitError, evaluate, first_order, polynomial, read_table, slew_rates

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build/model/motmux.osdi"

EDGE_V = 0.3
DC_STEP_V = 0.025
LEVELS = 21
RESPONSE_BAND_HZ = (1e3, 1e6)
PATH_CURRENT_A = 10e-6
SOURCE_OHM = 1e3
LOAD_F = 5e-12
CHANNELS = 8
TONE_HZ = 10e3
TONE_PEAK_V = 1.2
SETTLE_S = 10e-6

RON_DEGREE = 6
CMUX_DEGREE = 4
ERROR_DEGREE = 8
BANDWIDTH_DEGREE = 10

TIMEOUT_MINUTES = 20
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                    r"unable to open|undefined parameter|could not find|not a valid .* line", re.I | re.M)
CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
EXTRACTED = re.compile(r"(?m)^\* (\w+), extracted by Magic$")


class ModelError(RuntimeError):
    """A run that gives no figure."""


def levels(vdd):
    """Input levels of the responses, evenly over the range."""
    low, high = EDGE_V, vdd - EDGE_V
    return [low + (high - low) * index / (LEVELS - 1) for index in range(LEVELS)]


def channel(source):
    """The selected channel onto node mux, with the other seven off, as in the whole circuit."""
    lines = [
        "* supplies and controls",
        "Vvdda VDDA 0 {vdd}",
        "Ven en 0 {vdd}",
        "Venb en_b 0 0",
        "Vpark park 0 0",
        "",
        "* selected channel",
        f"Rsrc0 {source} pad0 {SOURCE_OHM:g}",
        "Xpad0 pad0 core0 VDDA 0 padprot",
        "Xsw0 core0 mux VDDA 0 VDDA 0 tgate",
        "",
        "* other channels off, their sources at mid-supply",
        "Vrest rest 0 {vdd/2}",
    ]
    for index in range(1, CHANNELS):
        lines += [f"Rsrc{index} rest pad{index} {SOURCE_OHM:g}",
                  f"Xpad{index} pad{index} core{index} VDDA 0 padprot",
                  f"Xsw{index} core{index} mux 0 VDDA VDDA 0 tgate"]
    lines += [
        "",
        "* bias, buffer and load",
        "Xbias en en_b ibn ibp VDDA 0 bias",
        "Xbuf mux out out en en_b park ibn ibp VDDA 0 buffer",
        f"Cload out 0 {LOAD_F:g}",
    ]
    return lines


def characterisation_deck(header, netlist, folder, vdd):
    """DC transfer and path resistance, the response at each level, and a large step."""
    low, high = EDGE_V, vdd - EDGE_V
    lines = [
        "motmux model characterisation",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".option klu",
        "",
        "* level, step and source",
        "Vlevel level 0 dc {vdd/2} ac 1",
        f"Vstep src level pulse(0 {high - low:.6g} 100n 1n 1n 1u 10u)",
        *channel("src"),
        "",
        "* copy of the selected path with a test current",
        "Xpadr level rcore VDDA 0 padprot",
        "Xswr rcore rmux VDDA 0 VDDA 0 tgate",
        f"Ipath rmux 0 {PATH_CURRENT_A:g}",
        "",
        *CONTROL,
        "",
        "* sweep the input over the range",
        f"dc Vlevel {low:.6g} {high:.6g} {DC_STEP_V:g}",
        f"wrdata {folder}/dc.txt v(mux) v(out) v(rcore) v(rmux)",
    ]
    for index, level in enumerate(levels(vdd)):
        lines += [
            "",
            f"* response at {level:.4g} V",
            f"alter @Vlevel[dc] = {level:.6g}",
            f"ac dec 10 {RESPONSE_BAND_HZ[0]:g} {RESPONSE_BAND_HZ[1]:g}",
            "let mux_re = real(v(mux))",
            "let mux_im = imag(v(mux))",
            "let out_re = real(v(out))",
            "let out_im = imag(v(out))",
            f"wrdata {folder}/ac{index}.txt mux_re mux_im out_re out_im",
        ]
    lines += [
        "",
        "* step from the low edge to the high edge and back",
        f"alter @Vlevel[dc] = {low:.6g}",
        "tran 1n 2.2u 0 2n",
        f"wrdata {folder}/step.txt v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_thd_deck(header, netlist, folder):
    """The THD stimulus on the transistors of the channel."""
    return "\n".join([
        "motmux channel distortion on transistors",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* Sparse adds a second harmonic near -87 dBc at the default tolerance, KLU does not.",
        ".option reltol=1e-5 klu",
        "",
        f"Vsrc src 0 sin({{vdd/2}} {TONE_PEAK_V:g} {TONE_HZ:g})",
        *channel("src"),
        "",
        *CONTROL,
        "",
        "* start from the operating point, and keep one period after 10 us",
        f"tran 5n {SETTLE_S + 1 / TONE_HZ:.6g} 0 80n",
        f"wrdata {folder}/thd.txt v(out)",
        ".endc",
        ".end",
    ]) + "\n"


def model_deck(parameters, vdd, folder, name, freq, peak, periods):
    """The model on a sine at mid-supply through the source into the load, the last periods written out."""
    stop = SETTLE_S + periods / freq
    step = min(20e-9, 1 / (freq * 1000))
    instance = " ".join(f"{key}={value:.12g}" for key, value in parameters.items())
    return "\n".join([
        f"motmux channel model at {freq:g} Hz, {2 * peak:g} Vpp",
        ".model channel motmux_channel",
        ".option method=gear reltol=1e-6 vntol=1e-9",
        "",
        f"Vsrc src 0 sin({vdd / 2:.6g} {peak:.6g} {freq:.6g})",
        f"Rsrc src pad {SOURCE_OHM:g}",
        f"Von on 0 {vdd:.6g}",
        f"Nchannel pad mux out on 0 channel {instance}",
        f"Cload out 0 {LOAD_F:g}",
        "",
        *CONTROL,
        f"pre_osdi {OSDI}",
        f"tran {step / 4:.6g} {stop:.6g} {SETTLE_S / 2:.6g} {step:.6g}",
        f"wrdata {folder}/{name}.txt v(out)",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(deck, folder, name):
    """Run one deck in ngspice and refuse a run that failed."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                timeout=TIMEOUT_MINUTES * 60, cwd=folder)
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice ran past {TIMEOUT_MINUTES} minutes on {path}") from None
    log.write_text(result.stdout + result.stderr)
    found = ERRORS.search(result.stdout + result.stderr)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {result.returncode}"
        raise ModelError(f"ngspice failed on {path} ({reason}), see {log}")


def fit(folder, vdd):
    """The model's parameters and the figures of the fits, from the characterisation's files."""
    centre, span = vdd / 2, vdd / 2 - EDGE_V

    # path resistance and the buffer's DC transfer
    dc = read_table(folder / "dc.txt", "v-sweep", ["v(mux)", "v(out)", "v(rcore)", "v(rmux)"], least=20)
    level = dc["v-sweep"]
    if level[0] > centre - span + DC_STEP_V or level[-1] < centre + span - DC_STEP_V:
        raise FitError(f"{folder / 'dc.txt'}: the sweep does not reach {EDGE_V} V from both rails")
    rpad = (level - dc["v(rcore)"]) / PATH_CURRENT_A
    ron = (dc["v(rcore)"] - dc["v(rmux)"]) / PATH_CURRENT_A
    if np.any(rpad <= 0) or np.any(ron <= 0):
        raise FitError(f"{folder / 'dc.txt'}: the path's resistance is not positive over the sweep")
    ron_fit, ron_residual = polynomial(0.5 * (dc["v(rcore)"] + dc["v(rmux)"]), ron, centre, span, RON_DEGREE)
    error_fit, error_residual = polynomial(dc["v(mux)"], dc["v(out)"] - dc["v(mux)"], centre, span, ERROR_DEGREE)

    # mux node capacitance from the input's pole, and the buffer's bandwidth, at each level
    capacitance, bandwidth = [], []
    for index, at in enumerate(levels(vdd)):
        ac = read_table(folder / f"ac{index}.txt", "frequency", ["mux_re", "mux_im", "out_re", "out_im"])
        mux = ac["mux_re"] + 1j * ac["mux_im"]
        out = ac["out_re"] + 1j * ac["out_im"]
        series = SOURCE_OHM + np.interp(at, level, rpad) + np.interp(at, level, ron)
        _, input_corner = first_order(ac["frequency"], mux)
        _, loop_corner = first_order(ac["frequency"], out / mux)
        capacitance.append(1 / (2 * math.pi * input_corner * series))
        bandwidth.append(loop_corner)
    cmux_fit, _ = polynomial(levels(vdd), capacitance, centre, span, CMUX_DEGREE)
    bandwidth_fit, bandwidth_residual = polynomial(levels(vdd), bandwidth, centre, span, BANDWIDTH_DEGREE)

    # slew from the step
    step = read_table(folder / "step.txt", "time", ["v(out)"], least=100)
    rise, fall = slew_rates(step["time"], step["v(out)"], EDGE_V, vdd - EDGE_V)

    parameters = {"vmid": centre, "vspan": span, "rpad": np.mean(rpad)}
    parameters |= {f"ron{order}": value for order, value in enumerate(ron_fit)}
    parameters |= {f"cmux{order}": value for order, value in enumerate(cmux_fit)}
    parameters |= {"offset": error_fit[0], "gain": 1 + error_fit[1] / span}
    parameters |= {f"err{order}": value for order, value in enumerate(error_fit) if order >= 2}
    parameters |= {f"bw{order}": value for order, value in enumerate(bandwidth_fit)}
    parameters |= {"slewup": rise, "slewdown": fall}

    grid = np.linspace(-1, 1, 201)
    figures = {
        "ron_mid_ohm": ron_fit[0],
        "ron_max_ohm": np.max(evaluate(ron_fit, grid)),
        "ron_fit_ohm": ron_residual,
        "rpad_ohm": parameters["rpad"],
        "cmux_mid_ff": cmux_fit[0] * 1e15,
        "offset_mv": error_fit[0] * 1e3,
        "gain_error_ppm": (parameters["gain"] - 1) * 1e6,
        "error_fit_uv": error_residual * 1e6,
        "bandwidth_min_mhz": np.min(evaluate(bandwidth_fit, grid)) / 1e6,
        "bandwidth_max_mhz": np.max(evaluate(bandwidth_fit, grid)) / 1e6,
        "bandwidth_fit_mhz": bandwidth_residual / 1e6,
        "slew_rise_v_per_us": rise / 1e6,
        "slew_fall_v_per_us": fall / 1e6,
    }
    return ({key: float(value) for key, value in parameters.items()},
            {key: float(value) for key, value in figures.items()})


def thd_of(path, freq, periods=1):
    wave = read_table(path, "time", ["v(out)"], least=100)
    return measure.thd_dbc(list(wave["time"]), list(wave["v(out)"]), freq, periods)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; signoff runs this bench")
    return value


def views(netlist):
    """Each cell of the netlist with the view that it came from."""
    text = Path(netlist).read_text()
    drawn = set(EXTRACTED.findall(text))
    cells = sorted(set(re.findall(r"(?im)^\.subckt\s+(\S+)", text)))
    return ", ".join(f"{cell} {'extracted' if cell in drawn else 'schematic'}" for cell in cells)


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    vdd = float(setting("SIGNOFF_VDD"))
    if not OSDI.is_file():
        raise ModelError(f"{OSDI}: no compiled model, run 'make model' first")

    print(f"model: characterising the blocks at {setting('SIGNOFF_CORNER')} ({views(netlist)})", flush=True)
    simulate(characterisation_deck(header, netlist, folder, vdd), folder, "characterise")
    print("model: running the THD stimulus on the transistors", flush=True)
    simulate(transistor_thd_deck(header, netlist, folder), folder, "thd")

    print("model: fitting the parameters", flush=True)
    parameters, figures = fit(folder, vdd)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    print("model: running the THD stimulus on the model", flush=True)
    simulate(model_deck(parameters, vdd, folder, "model_thd", TONE_HZ, TONE_PEAK_V, 1), folder, "model_thd")

    transistors = thd_of(folder / "thd.txt", TONE_HZ)
    model = thd_of(folder / "model_thd.txt", TONE_HZ)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"thd_transistor_dbc = {transistors:.3f}")
    print(f"thd_model_dbc = {model:.3f}")
    print(f"thd_delta_db = {abs(model - transistors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, FitError, measure.MeasureError) as error:
        sys.exit(f"model: {error}")

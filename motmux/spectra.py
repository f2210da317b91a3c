"""Long spectra of the channel model at each corner, outside CI."""

import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from motmux import measure, model
from motmux.modelfit import FitError, read_table

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/spectra"
CONFIG = "signoff/motmux.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
FREQUENCIES_HZ = (1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3)
AMPLITUDES_VPP = (0.5, 1.0, 1.5, 2.0, 2.4, 2.8)
THD_PERIODS = 16
SPECTRUM_PERIODS = 64
SPECTRUM_HARMONICS = 15
TIMEOUT_MINUTES = 30


def characterise(corner):
    """Run the model bench at one corner, and return its folder."""
    out = OUT / corner
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "1", "--out", str(out)]
    log = OUT / f"{corner}.log"
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_MINUTES * 60)
    log.write_text(result.stdout + result.stderr)
    folder = out / "spec/model" / corner
    if result.returncode != 0 or not (folder / "parameters.json").is_file():
        raise model.ModelError(f"the model bench failed at {corner}, see {log}")
    return folder


def bench_figures(folder):
    """The figures that the model bench printed."""
    figures = {}
    for line in (folder / "command.log").read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            figures[name] = float(value)
    for name in ("thd_transistor_dbc", "thd_model_dbc", "thd_delta_db"):
        if name not in figures:
            raise model.ModelError(f"{folder / 'command.log'}: no line for {name}")
    return figures


def harmonic_amplitudes(time, values, freq, periods, count, points=1024):
    """Amplitudes of harmonics 1 to count over the last whole periods, from a coherent FFT."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    stop = time[-1]
    start = stop - periods / freq
    if start < time[0]:
        raise measure.MeasureError(f"the record is shorter than {periods} periods of {freq:.6g} Hz")
    if count * 2 >= points:
        raise measure.MeasureError(f"{points} points a period can't resolve {count} harmonics")
    grid = start + (stop - start) * np.arange(points * periods) / (points * periods)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, values))) * 2 / len(grid)
    return spectrum[periods * np.arange(1, count + 1)]


def harmonics_dbc(path, freq, periods, count):
    """Harmonics 2 to count against the fundamental, in dBc."""
    wave = read_table(path, "time", ["v(out)"], least=100)
    amplitudes = harmonic_amplitudes(wave["time"], wave["v(out)"], freq, periods, count)
    if amplitudes[0] <= 0:
        raise measure.MeasureError(f"{path}: the fundamental is zero")
    return [20 * math.log10(max(level, 1e-30) / amplitudes[0]) for level in amplitudes[1:]]


def thd_dbc(levels):
    """THD from harmonics 2 to 9 in dBc, as the benches count it."""
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels[:8]))


def model_run(parameters, folder, name, freq, peak, periods):
    vdd = 2 * parameters["vmid"]
    model.simulate(model.model_deck(parameters, vdd, folder, name, freq, peak, periods), folder, name)
    return harmonics_dbc(folder / f"{name}.txt", freq, periods, SPECTRUM_HARMONICS)


def corner_spectra(corner, folder):
    parameters = json.loads((folder / "parameters.json").read_text())
    work = OUT / corner / "spectra"
    work.mkdir(parents=True, exist_ok=True)
    edge = parameters["vspan"]
    print(f"spectra: {corner}, THD against frequency and amplitude", flush=True)

    frequency = [[freq, thd_dbc(model_run(parameters, work, f"f{index}", freq, model.TONE_PEAK_V, THD_PERIODS))]
                 for index, freq in enumerate(FREQUENCIES_HZ)]
    amplitude = [[vpp, thd_dbc(model_run(parameters, work, f"a{index}", model.TONE_HZ, vpp / 2, THD_PERIODS)),
                  vpp / 2 > edge + 1e-9] for index, vpp in enumerate(AMPLITUDES_VPP)]
    print(f"spectra: {corner}, spectrum over {SPECTRUM_PERIODS} periods", flush=True)
    spectrum = model_run(parameters, work, "spectrum", model.TONE_HZ, model.TONE_PEAK_V, SPECTRUM_PERIODS)
    fitted = [parameters["vmid"] - edge, parameters["vmid"] + edge]
    return {"parameters": parameters, "bench": bench_figures(folder), "fitted_range_v": fitted,
            "frequency": frequency, "amplitude": amplitude, "spectrum": spectrum}


def table(results):
    lines = ["| Corner | " + " | ".join(f"{freq / 1e3:g} kHz" for freq in FREQUENCIES_HZ) + " |",
             "|---" * (len(FREQUENCIES_HZ) + 1) + "|"]
    lines += [f"| {corner} | " + " | ".join(f"{thd:.1f}" for _, thd in result["frequency"]) + " |"
              for corner, result in results.items()]
    lines += ["", "| Corner | " + " | ".join(f"{vpp:g} Vpp" for vpp in AMPLITUDES_VPP) + " |",
              "|---" * (len(AMPLITUDES_VPP) + 1) + "|"]
    lines += [f"| {corner} | " + " | ".join(f"{thd:.1f}" + " (extrapolated)" * beyond
                                          for _, thd, beyond in result["amplitude"]) + " |"
              for corner, result in results.items()]
    lines += ["", "| Corner | " + " | ".join(f"H{order}" for order in range(2, SPECTRUM_HARMONICS + 1)) + " |",
              "|---" * SPECTRUM_HARMONICS + "|"]
    lines += [f"| {corner} | " + " | ".join(f"{level:.1f}" for level in result["spectrum"]) + " |"
              for corner, result in results.items()]
    return "\n".join(lines)


def main():
    if not model.OSDI.is_file():
        raise model.ModelError(f"{model.OSDI}: no compiled model, run 'make model' first")
    OUT.mkdir(parents=True, exist_ok=True)
    print(f"spectra: characterising the blocks at {', '.join(CORNERS)}", flush=True)
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        folders = dict(zip(CORNERS, pool.map(characterise, CORNERS)))
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        results = dict(zip(CORNERS, pool.map(lambda corner: corner_spectra(corner, folders[corner]), CORNERS)))
    (OUT / "spectra.json").write_text(json.dumps(results, indent=2) + "\n")
    print(table(results))
    print(f"spectra: wrote {OUT / 'spectra.json'}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, FitError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"spectra: {error}")

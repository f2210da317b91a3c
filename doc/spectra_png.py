# Generates doc/model_thd.png and doc/model_spectrum.png from the model's long spectra.
# Run make spectra, which writes build/spectra/spectra.json and calls this script; it needs matplotlib.

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

STYLE = {"tt": ("C0", "o"), "ss_cold": ("C1", "s"), "ff_hot": ("C3", "^")}


def main():
    if len(sys.argv) != 3:
        print("spectra_png: usage: spectra_png.py SPECTRA_JSON FOLDER", file=sys.stderr)
        return 2
    source, folder = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        print(f"spectra_png: {source}: no such file, run make spectra first", file=sys.stderr)
        return 1
    results = json.loads(source.read_text())
    for corner in results:
        if corner not in STYLE:
            print(f"spectra_png: {source}: unknown corner {corner}", file=sys.stderr)
            return 1

    # THD against frequency and against amplitude
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner, result in results.items():
        colour, marker = STYLE[corner]
        freq, thd = zip(*result["frequency"])
        left.semilogx([value / 1e3 for value in freq], thd, color=colour, marker=marker, label=corner)
        inside = [(vpp, level) for vpp, level, beyond in result["amplitude"] if not beyond]
        beyond = [(vpp, level) for vpp, level, beyond in result["amplitude"] if beyond]
        right.plot(*zip(*inside), color=colour, marker=marker, label=corner)
        if beyond:
            right.plot([inside[-1][0], beyond[0][0]], [inside[-1][1], beyond[0][1]], color=colour, linestyle=":")
            right.plot(*zip(*beyond), color=colour, marker=marker, markerfacecolor="none", linestyle="none")
    left.set(xlabel="frequency (kHz)", ylabel="THD (dBc)", title="model, 2.4 Vpp")
    right.set(xlabel="amplitude (Vpp)", title="model, 10 kHz (open: beyond the fit)")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "model_thd.png")

    # harmonics at 10 kHz, 2.4 Vpp
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    width = 0.27
    for index, (corner, result) in enumerate(results.items()):
        orders = range(2, len(result["spectrum"]) + 2)
        axes.bar([order + (index - 1) * width for order in orders], [level + 160 for level in result["spectrum"]],
                 width, bottom=-160, color=STYLE[corner][0], label=corner)
    axes.set(xlabel="harmonic", ylabel="level (dBc)", ylim=(-160, -80), title="model, 10 kHz, 2.4 Vpp, 64 periods")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "model_spectrum.png")
    print(f"spectra_png: wrote {folder / 'model_thd.png'} and {folder / 'model_spectrum.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

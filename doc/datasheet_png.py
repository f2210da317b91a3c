# Datasheet plots of settling and offset
# Writes doc/settling.png and doc/offset.png from a signoff run; needs matplotlib:
#   python3 doc/datasheet_png.py build/signoff doc

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
FIGURE = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.M)
SAMPLE = re.compile(r"^(tt|ss_cold|ff_hot)_vin_([\d.]+)_sample_\d+$")


class PlotError(ValueError):
    """A run folder that lacks what a plot needs."""


def read_wave(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such waveform, run signoff first")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time", "v(out)"]:
        raise PlotError(f"{path}: columns are not time and v(out)")
    try:
        rows = [tuple(map(float, line.split())) for line in lines[1:] if line.strip()]
    except ValueError:
        raise PlotError(f"{path}: a line is not numeric") from None
    return [row[0] for row in rows], [row[1] for row in rows]


def read_mark(path, mark):
    if not path.is_file():
        raise PlotError(f"{path}: no such mark file")
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == mark:
            return float(value)
    raise PlotError(f"{path}: no {mark} mark")


def settling(spec, output):
    figure, (whole, error) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner, colour in CORNERS.items():
        folder = spec / "settle" / corner
        time, out = read_wave(folder / "settle.txt")
        start = read_mark(folder / "settle.marks", "start_s")
        stop = read_mark(folder / "settle.marks", "fall_s")

        # plot the rising change up to the falling one, which the bench runs next
        window = [(1e9 * (point - start), value) for point, value in zip(time, out) if -100e-9 <= point - start < stop - start]
        whole.plot(*zip(*window), color=colour, label=corner)
        error.semilogy([point for point, _ in window], [max(abs(value - window[-1][1]) * 1e3, 1e-3) for _, value in window],
                       color=colour, label=corner)
    error.axhline(1.0, color="k", linewidth=0.8, linestyle="--")
    whole.set(xlabel="time from the select edge (ns)", ylabel="out (V)", title="extracted core, 0.3 V to 2.7 V")
    error.set(xlabel="time from the select edge (ns)", ylabel="distance from final (mV)", ylim=(1e-3, 3e3),
              title="1 mV band dashed")
    for axes in (whole, error):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "settling.png")


def offset(spec, output):
    samples = {}
    for folder in sorted((spec / "offset").iterdir()):
        match = SAMPLE.match(folder.name)
        if not match:
            continue
        text = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
        found = FIGURE.findall(text)
        if len(found) != 1:
            raise PlotError(f"{folder}: expected one offset_mv line, found {len(found)}")
        samples.setdefault(match[1], []).append(float(found[0]))
    if set(samples) != set(CORNERS) or any(len(values) < 30 for values in samples.values()):
        raise PlotError(f"{spec / 'offset'}: samples missing for a corner")

    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    bins = [step * 0.5 - 8 for step in range(33)]
    axes.hist([samples[corner] for corner in CORNERS], bins=bins, color=list(CORNERS.values()),
              label=[f"{corner} ({len(samples[corner])})" for corner in CORNERS])
    axes.set(xlabel="offset (mV)", ylabel="runs", title="extracted buffer and bias, 30 seeds at five inputs")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "offset.png")


def main():
    if len(sys.argv) != 3:
        print("datasheet_png: usage: datasheet_png.py SIGNOFF_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    spec, output = Path(sys.argv[1]) / "motmux" / "spec", Path(sys.argv[2])
    try:
        settling(spec, output)
        offset(spec, output)
    except PlotError as error:
        print(f"datasheet_png: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_png: wrote {output / 'settling.png'} and {output / 'offset.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

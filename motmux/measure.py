"""Waveform measurements for the motmux benches."""

import argparse
import math
import os
import sys
from pathlib import Path


class MeasureError(ValueError):
    """A waveform or mark file that can't be measured."""


def read_waveform(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")

    names = lines[0].split()
    if names[0] != "time":
        raise MeasureError(f"{path}: line 1 does not start with the time column")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def read_marks(path):
    """Read 'name = number' lines that a deck echoed to a file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such mark file")
    marks = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            marks[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not 'name = number'") from None
        if not equals or not math.isfinite(marks[name.strip()]):
            raise MeasureError(f"{path}: line {number} is not 'name = number'")
    return marks


def column(columns, name, path="waveform"):
    if name not in columns:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(columns)})")
    return columns[name]


def interpolate(time, values, at):
    """Linear interpolation of a sampled waveform at increasing times."""
    result = []
    index = 0
    for point in at:
        if point < time[0] or point > time[-1]:
            raise MeasureError(f"time {point:.6g} s lies outside the record")
        while time[index + 1] < point:
            index += 1
        span = time[index + 1] - time[index]
        weight = (point - time[index]) / span
        result.append(values[index] + weight * (values[index + 1] - values[index]))
    return result


def period_grid(time, freq, periods, points=1024):
    """Even time points over the last whole periods of the record."""
    stop = time[-1]
    start = stop - periods / freq
    if start < time[0]:
        raise MeasureError(f"the record is shorter than {periods} periods of {freq:.6g} Hz")
    count = points * periods
    return [start + (stop - start) * index / count for index in range(count)]


def tone(time, values, freq, periods, harmonic=1):
    """Amplitude of one harmonic over the last whole periods of the record."""
    grid = period_grid(time, freq, periods)
    samples = interpolate(time, values, grid)
    phase = [2 * math.pi * harmonic * freq * (point - grid[0]) for point in grid]
    real = sum(sample * math.cos(angle) for sample, angle in zip(samples, phase))
    imag = sum(sample * math.sin(angle) for sample, angle in zip(samples, phase))
    return 2 * math.hypot(real, imag) / len(grid)


def mean_over(time, values, freq, periods):
    """Mean of a waveform over the last whole periods of the record."""
    grid = period_grid(time, freq, periods)
    return sum(interpolate(time, values, grid)) / len(grid)


def lowest_over(time, values, freq, periods):
    """Least sample of a waveform over the last whole periods of the record."""
    start = period_grid(time, freq, periods)[0]
    return min(value for point, value in zip(time, values) if point >= start)


def thd_dbc(time, values, freq, periods=1, harmonics=9):
    """Total harmonic distortion, harmonics 2 to N against the fundamental, in dBc."""
    fundamental = tone(time, values, freq, periods)
    if fundamental <= 0:
        raise MeasureError("the fundamental is zero")
    distortion = math.sqrt(sum(tone(time, values, freq, periods, order) ** 2
                               for order in range(2, harmonics + 1)))
    return 20 * math.log10(max(distortion, 1e-30) / fundamental)


def settle_time(time, values, start, band, stop=None, hold=100e-9):
    """Time from start until the waveform stays within band of its final value.

    The final value is the last sample at or before stop (default: the end of
    the record). The waveform counts as settled at the first sample after its
    last excursion, since it is still outside the band at the excursion's own
    sample. Returns (seconds, settled). A window that ends less than hold after
    that sample has not shown that it settled, so its whole span is returned
    with settled False.
    """
    window = window_samples(time, values, start, stop)
    final = window[-1][1]
    settled_at = start
    for index, (point, value) in enumerate(window):
        if abs(value - final) > band:
            settled_at = window[min(index + 1, len(window) - 1)][0]
    if window[-1][0] - settled_at < hold:
        return window[-1][0] - start, False
    return settled_at - start, True


def window_samples(time, values, start, stop=None):
    """The (time, value) pairs from start to stop, at least two of them."""
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s lies outside the record")
    window = [(point, value) for point, value in zip(time, values) if start <= point <= stop]
    if len(window) < 2:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s holds fewer than two samples")
    return window


def final_error(time, values, start, target, stop=None):
    """Final value of a window minus the level that it must reach."""
    return window_samples(time, values, start, stop)[-1][1] - target


def worst_window(results):
    """The longest of several settling results {name: (seconds, settled)}."""
    if not results:
        raise MeasureError("no settling window to pick from")
    name = max(results, key=lambda key: results[key][0])
    seconds = results[name][0]
    return name, seconds, all(settled for _, settled in results.values())


def run(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m motmux.measure", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="total harmonic distortion of one signal")
    thd.add_argument("--wave", required=True)
    thd.add_argument("--signal", default="v(out)")
    thd.add_argument("--freq", type=float, required=True)
    thd.add_argument("--periods", type=int, default=1)
    thd.add_argument("--name", default="thd_dbc")

    ratio = commands.add_parser("tone", help="a tone at the output against the same tone at a source")
    ratio.add_argument("--wave", required=True)
    ratio.add_argument("--signal", default="v(out)")
    ratio.add_argument("--reference", required=True)
    ratio.add_argument("--freq", type=float, required=True)
    ratio.add_argument("--periods", type=int, default=1)
    ratio.add_argument("--name", default="tone_db")
    ratio.add_argument("--centre", help="column whose mean the signal's mean must match")
    ratio.add_argument("--high", help="COLUMN=VOLTS, a column that must stay above VOLTS")
    ratio.add_argument("--tolerance", type=float, default=9e-3)

    settle = commands.add_parser("settle", help="settling time to a band around the final value")
    settle.add_argument("--wave", required=True)
    settle.add_argument("--marks", required=True)
    settle.add_argument("--window", action="append", required=True,
                        help="NAME:START[:STOP]=TARGET, START and STOP naming marks, TARGET in "
                             "volts or naming a mark; repeat for more")
    settle.add_argument("--signal", default="v(out)")
    settle.add_argument("--band", type=float, default=1e-3)
    settle.add_argument("--tolerance", type=float, default=9e-3,
                        help="largest distance of a window's final value from its target")
    settle.add_argument("--name", help="figure for the worst window, when there are several")

    args = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave_path = folder / args.wave
    columns = read_waveform(wave_path)
    time = columns["time"]

    if args.command == "thd":
        values = column(columns, args.signal, wave_path)
        figure = thd_dbc(time, values, args.freq, args.periods)
        print(f"{args.name} = {figure:.3f}")
    elif args.command == "tone":
        values = column(columns, args.signal, wave_path)
        signal = tone(time, values, args.freq, args.periods)
        reference = tone(time, column(columns, args.reference, wave_path), args.freq, args.periods)
        if reference <= 0:
            raise MeasureError(f"{wave_path}: the reference {args.reference} carries no tone")
        print(f"{args.name} = {20 * math.log10(max(signal, 1e-30) / reference):.3f}")
        problems = []
        if args.centre:
            level = mean_over(time, column(columns, args.centre, wave_path), args.freq, args.periods)
            offset = mean_over(time, values, args.freq, args.periods) - level
            print(f"{args.name.rsplit('_', 1)[0]}_centre_error_mv = {offset * 1e3:.3f}")
            if abs(offset) > args.tolerance:
                problems.append(f"{args.signal} sits {offset * 1e3:.1f} mV from the mean of {args.centre}")
        if args.high:
            name, equals, volts = args.high.rpartition("=")
            try:
                threshold = float(volts)
            except ValueError:
                threshold = None
            if not equals or not name or threshold is None:
                raise MeasureError(f"--high {args.high} is not COLUMN=VOLTS")
            lowest = lowest_over(time, column(columns, name, wave_path), args.freq, args.periods)
            if lowest <= threshold:
                problems.append(f"{name} falls to {lowest:.3f} V, not above {threshold:g} V")
        if problems:
            raise MeasureError(f"{wave_path}: " + "; ".join(problems))
    else:
        marks_path = folder / args.marks
        marks = read_marks(marks_path)
        values = column(columns, args.signal, wave_path)
        results = {}
        problems = []
        for window in args.window:
            span, equals, target_text = window.partition("=")
            parts = span.split(":")
            if not equals or not target_text or len(parts) not in (2, 3) or not all(parts):
                raise MeasureError(f"window {window} is not NAME:START[:STOP]=TARGET")
            for mark in parts[1:]:
                if mark not in marks:
                    raise MeasureError(f"{marks_path}: no mark {mark}")
            target = target_level(target_text, marks, marks_path)
            name, start = parts[0], marks[parts[1]]
            stop = marks[parts[2]] if len(parts) == 3 else None
            results[name] = settle_time(time, values, start, args.band, stop)
            error = final_error(time, values, start, target, stop)
            base = name.rsplit("_", 1)[0]
            print(f"{name} = {results[name][0] * 1e9:.2f}")
            print(f"{base}_settled = {int(results[name][1])}")
            print(f"{base}_final_error_mv = {error * 1e3:.3f}")
            if abs(error) > args.tolerance:
                problems.append(f"{name} ends {error * 1e3:.1f} mV from its target {target:g} V")
            if not results[name][1]:
                problems.append(f"{name} has not settled {args.band * 1e3:g} mV before its end")
        if args.name:
            _, seconds, settled = worst_window(results)
            print(f"{args.name} = {seconds * 1e9:.2f}")
            print(f"{args.name.rsplit('_', 1)[0]}_settled = {int(settled)}")
        if problems:
            raise MeasureError(f"{wave_path}: " + "; ".join(problems))


def target_level(text, marks, marks_path):
    """A window's target, in volts or as the name of a mark."""
    try:
        level = float(text)
    except ValueError:
        if text not in marks:
            raise MeasureError(f"{marks_path}: target {text} is neither a number nor a mark") from None
        return marks[text]
    if not math.isfinite(level):
        raise MeasureError(f"target {text} is not finite")
    return level

def main():
    try:
        run(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"measure: {error}")


if __name__ == "__main__":
    main()

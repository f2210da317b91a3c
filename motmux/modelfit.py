"""Fits of the channel model's parameters."""

import math
from pathlib import Path

import numpy as np


class FitError(ValueError):
    """A sweep or waveform that can't be fitted."""


def read_table(path, scale, names, least=3):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) with its scale and columns in order."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such sweep file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path}: the file is empty")

    header = lines[0]
    if header != [scale, *names]:
        raise FitError(f"{path}: columns {' '.join(header)}, expected {' '.join([scale, *names])}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise FitError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < least:
        raise FitError(f"{path}: {len(rows)} rows, at least {least} needed")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FitError(f"{path}: the scale {header[0]} does not increase")
    return {name: table[:, index] for index, name in enumerate(header)}


def polynomial(x, y, centre, span, degree):
    """Least-squares coefficients, lowest first, of y in u = (x - centre) / span, and the worst residual."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError("the sweep's two columns differ in length")
    if len(x) < degree + 2:
        raise FitError(f"{len(x)} points can't fit a polynomial of degree {degree} with a residual left")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("the sweep holds a value that is not finite")
    if span <= 0:
        raise FitError(f"the span {span} is not positive")

    u = (x - centre) / span
    basis = np.vander(u, degree + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = float(np.max(np.abs(basis @ coefficients - y)))
    return coefficients, residual


def evaluate(coefficients, u):
    """Value of a polynomial, lowest coefficient first, at u."""
    return np.polynomial.polynomial.polyval(u, coefficients)


def first_order(freq, response):
    """Gain and corner frequency of a one-pole low-pass fitted to a complex response.

    The imaginary part of 1/H grows as f / (gain * corner) for one pole, and a second pole
    adds only to its real part, so the corner comes from a line through the origin.
    """
    freq, response = np.asarray(freq, float), np.asarray(response, complex)
    if freq.shape != response.shape or len(freq) < 3:
        raise FitError("a response needs at least three frequencies, each with one value")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise FitError("the frequencies are not positive and increasing")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError("the response holds a zero or a value that is not finite")

    inverse = 1 / response
    gain = 1 / inverse.real[0]
    if gain <= 0:
        raise FitError("the response is inverted at its lowest frequency")
    slope = float(np.sum(freq * inverse.imag) / np.sum(freq * freq))
    if slope <= 0:
        raise FitError("the response does not lag its input")
    return gain, 1 / (gain * slope)


def crossing(time, values, level, rising, start=0.0):
    """First time after start at which the waveform crosses level in the given direction."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
    raise FitError(f"the waveform never {'rises' if rising else 'falls'} through {level:.4g} V")


def slew_rates(time, values, low, high):
    """Rising and falling slew, in V/s, from 30% and 70% of a step from low to high and back."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or len(time) < 3:
        raise FitError("a step needs at least three samples, each with one value")
    if high <= low:
        raise FitError(f"the step's high level {high} is not above its low level {low}")

    lower, upper = low + 0.3 * (high - low), low + 0.7 * (high - low)
    rise_start = crossing(time, values, lower, True)
    rise_end = crossing(time, values, upper, True, rise_start)
    fall_start = crossing(time, values, upper, False, rise_end)
    fall_end = crossing(time, values, lower, False, fall_start)
    swing = upper - lower
    return swing / (rise_end - rise_start), swing / (fall_end - fall_start)

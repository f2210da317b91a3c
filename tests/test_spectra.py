# Model spectra

import math

import numpy as np
import pytest

from motmux import measure, spectra


def record(stop, count, parts, freq=1e4):
    # uneven time points, as a simulator takes them
    time = stop * (np.arange(count + 1) / count) ** 1.3
    values = 1.65 + sum(amplitude * np.sin(2 * np.pi * order * freq * time + 0.3 * order)
                        for order, amplitude in parts.items())
    return time, values


def test_harmonic_amplitudes_known_answer():
    print("reading planted harmonics over four periods")
    time, values = record(5e-4, 200000, {1: 1.2, 2: 0.012, 3: 0.006})
    amplitudes = spectra.harmonic_amplitudes(time, values, 1e4, 4, 5)
    assert amplitudes == pytest.approx([1.2, 0.012, 0.006, 0.0, 0.0], abs=2e-6)


def test_thd_matches_the_bench_measure():
    time, values = record(5e-4, 200000, {1: 1.2, 2: 0.0012, 3: 0.003, 5: 0.0005})
    amplitudes = spectra.harmonic_amplitudes(time, values, 1e4, 4, 15)
    levels = [20 * math.log10(max(level, 1e-30) / amplitudes[0]) for level in amplitudes[1:]]
    expected = measure.thd_dbc(list(time), list(values), 1e4, 4)
    assert spectra.thd_dbc(levels) == pytest.approx(expected, abs=0.01)
    assert spectra.thd_dbc(levels) == pytest.approx(20 * math.log10(math.sqrt(0.0012 ** 2 + 0.003 ** 2 + 0.0005 ** 2) / 1.2), abs=0.01)


def test_thd_counts_harmonics_two_to_nine():
    levels = [-200.0] * 14
    levels[7] = -80.0
    assert spectra.thd_dbc(levels) == pytest.approx(-80.0, abs=1e-6)
    levels[7], levels[8] = -200.0, -60.0
    assert spectra.thd_dbc(levels) < -180


def test_harmonic_amplitudes_refuse_a_short_record():
    time, values = record(2e-4, 20000, {1: 1.2})
    with pytest.raises(measure.MeasureError, match="shorter than 4 periods"):
        spectra.harmonic_amplitudes(time, values, 1e4, 4, 5)

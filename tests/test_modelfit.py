# Channel model fits

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from motmux import model
from motmux.modelfit import FitError, evaluate, first_order, polynomial, read_table, slew_rates

CASES = Path(__file__).parent / "cases/model"


def write_table(path, names, columns):
    rows = zip(*columns)
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n")
    return path


def one_pole(freq, gain, corner):
    return gain / (1 + 1j * np.asarray(freq) / corner)


def trapezoid(low, high, rise, fall, start=100e-9, hold=1e-6, stop=2.2e-6, count=4401):
    # ramp up at rise V/s, hold, ramp down at fall V/s
    time = np.linspace(0, stop, count)
    up = np.clip(low + rise * (time - start), low, high)
    down_start = start + hold
    down = np.clip(high - fall * (time - down_start), low, high)
    return time, np.where(time < down_start, up, down)


def test_polynomial_known_answer():
    print("fitting a planted polynomial in u")
    x = np.linspace(0.3, 3.0, 60)
    planted = [0.02, -0.5, 1.5, 0.0, -0.25]
    y = evaluate(planted, (x - 1.65) / 1.35)
    coefficients, residual = polynomial(x, y, 1.65, 1.35, 4)
    assert coefficients == pytest.approx(planted, abs=1e-9)
    assert residual < 1e-9


def test_polynomial_keeps_sign_of_odd_terms():
    x = np.linspace(0.3, 3.0, 60)
    coefficients, _ = polynomial(x, -(x - 1.65), 1.65, 1.35, 2)
    assert coefficients[1] == pytest.approx(-1.35)


@pytest.mark.parametrize("x, y, reason", [
    ([0.3, 0.6, 0.9], [1.0, 2.0, 3.0], "can't fit"),
    ([0.3, 0.6, 0.9, 1.2, 1.5, 1.8], [1.0, 2.0, 3.0], "differ in length"),
    ([0.3, 0.6, 0.9, 1.2, 1.5, 1.8], [1.0, 2.0, math.nan, 1.0, 1.0, 1.0], "not finite"),
])
def test_polynomial_refuses(x, y, reason):
    with pytest.raises(FitError, match=reason):
        polynomial(x, y, 1.65, 1.35, 3)


def test_first_order_known_answer():
    print("fitting a one-pole response")
    freq = np.logspace(3, 6, 31)
    gain, corner = first_order(freq, one_pole(freq, 0.9999, 7.5e6))
    assert gain == pytest.approx(0.9999, rel=1e-9)
    assert corner == pytest.approx(7.5e6, rel=1e-9)


def test_first_order_ignores_a_second_pole():
    freq = np.logspace(3, 6, 31)
    response = one_pole(freq, 1.0, 7.5e6) / (1 + 1j * freq / 40e6)
    # Two poles give 1/H = 1 + j f (1/f1 + 1/f2) - f^2/(f1 f2), so the fit sees their sum.
    _, corner = first_order(freq, response)
    assert corner == pytest.approx(1 / (1 / 7.5e6 + 1 / 40e6), rel=1e-6)


def test_first_order_refuses_a_leading_response():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(FitError, match="does not lag"):
        first_order(freq, np.conj(one_pole(freq, 1.0, 7.5e6)))


@pytest.mark.parametrize("freq, response, reason", [
    ([1e3, 1e4], [1.0, 1.0], "at least three"),
    ([1e4, 1e3, 1e5], [1.0, 1.0, 1.0], "increasing"),
    ([1e3, 1e4, 1e5], [1.0, 0.0, 1.0], "zero"),
    ([1e3, 1e4, 1e5], [-1.0, -1.0, -1.0], "inverted"),
])
def test_first_order_refuses(freq, response, reason):
    with pytest.raises(FitError, match=reason):
        first_order(freq, response)


def test_slew_rates_known_answer_both_orders():
    print("measuring planted rising and falling slew")
    time, values = trapezoid(0.3, 3.0, 5e6, 8e6)
    rise, fall = slew_rates(time, values, 0.3, 3.0)
    assert rise == pytest.approx(5e6, rel=1e-3)
    assert fall == pytest.approx(8e6, rel=1e-3)

    time, values = trapezoid(0.3, 3.0, 8e6, 5e6)
    rise, fall = slew_rates(time, values, 0.3, 3.0)
    assert rise == pytest.approx(8e6, rel=1e-3)
    assert fall == pytest.approx(5e6, rel=1e-3)


def test_slew_rates_refuse_a_short_step():
    time, values = trapezoid(0.3, 1.5, 5e6, 5e6)
    with pytest.raises(FitError, match="never rises"):
        slew_rates(time, values, 0.3, 3.0)
    with pytest.raises(FitError, match="not above"):
        slew_rates(time, values, 3.0, 0.3)


def test_read_table_reads_a_sweep():
    table = read_table(CASES / "dc_good.txt", "v-sweep", ["v(mux)", "v(out)", "v(rcore)", "v(rmux)"])
    assert len(table["v-sweep"]) == 5
    assert table["v(out)"][0] == pytest.approx(0.30002257345)


@pytest.mark.parametrize("name, reason", [
    ("missing.txt", "no such sweep file"),
    ("dc_empty.txt", "empty"),
    ("dc_columns.txt", "columns"),
    ("dc_cut.txt", "fields"),
    ("dc_garbled.txt", "not numeric"),
    ("dc_nan.txt", "not finite"),
    ("dc_backwards.txt", "does not increase"),
])
def test_read_table_refuses(name, reason):
    with pytest.raises(FitError, match=reason):
        read_table(CASES / name, "v-sweep", ["v(mux)", "v(out)", "v(rcore)", "v(rmux)"])


def planted_characterisation(folder, vdd, parameters):
    """Files as the characterisation deck writes them, from known parameters."""
    centre, span = vdd / 2, vdd / 2 - model.EDGE_V
    level = np.arange(model.EDGE_V, vdd - model.EDGE_V + 1e-9, model.DC_STEP_V)
    u = (level - centre) / span
    error = parameters["offset"] + (parameters["gain"] - 1) * (level - centre) + evaluate([0, 0, *parameters["err"]], u)
    rcore = level - model.PATH_CURRENT_A * parameters["rpad"]

    # set the switch's resistance by the mean of its terminals, as the fit reads it
    middle = rcore
    for _ in range(10):
        middle = rcore - 0.5 * model.PATH_CURRENT_A * evaluate(parameters["ron"], (middle - centre) / span)
    rmux = 2 * middle - rcore
    write_table(folder / "dc.txt", ["v-sweep", "v(mux)", "v(out)", "v(rcore)", "v(rmux)"],
                [level, level, level + error, rcore, rmux])

    freq = np.logspace(3, 6, 31)
    for index, at in enumerate(model.levels(vdd)):
        series = model.SOURCE_OHM + parameters["rpad"] + evaluate(parameters["ron"], (at - centre) / span)
        mux = one_pole(freq, 1.0, 1 / (2 * math.pi * series * parameters["cmux"]))
        out = mux * one_pole(freq, 1.0, evaluate(parameters["bw"], (at - centre) / span))
        write_table(folder / f"ac{index}.txt", ["frequency", "mux_re", "mux_im", "out_re", "out_im"],
                    [freq, mux.real, mux.imag, out.real, out.imag])

    time, values = trapezoid(model.EDGE_V, vdd - model.EDGE_V, parameters["rise"], parameters["fall"])
    write_table(folder / "step.txt", ["time", "v(out)"], [time, values])


def test_fit_recovers_planted_parameters(tmp_path):
    print("fitting a planted characterisation")
    planted = {"rpad": 500.0, "ron": [250.0, -20.0, 60.0], "offset": 0.5e-3, "gain": 1 - 80e-6,
               "err": [30e-6, -10e-6], "cmux": 0.75e-12, "bw": [8e6, 0.2e6, -0.6e6],
               "rise": 5e6, "fall": 6e6}
    planted_characterisation(tmp_path, 3.3, planted)
    parameters, figures = model.fit(tmp_path, 3.3)

    assert parameters["rpad"] == pytest.approx(500.0, rel=1e-9)
    assert parameters["ron0"] == pytest.approx(250.0, abs=1e-6)
    assert parameters["ron1"] == pytest.approx(-20.0, abs=1e-6)
    assert parameters["ron2"] == pytest.approx(60.0, abs=1e-6)
    assert parameters["offset"] == pytest.approx(0.5e-3, abs=1e-9)
    assert parameters["gain"] == pytest.approx(1 - 80e-6, abs=1e-9)
    assert parameters["err2"] == pytest.approx(30e-6, abs=1e-9)
    assert parameters["err3"] == pytest.approx(-10e-6, abs=1e-9)
    assert parameters["cmux0"] == pytest.approx(0.75e-12, rel=1e-3)
    assert parameters["bw0"] == pytest.approx(8e6, rel=1e-6)
    assert parameters["bw1"] == pytest.approx(0.2e6, rel=1e-4)
    assert parameters["slewup"] == pytest.approx(5e6, rel=1e-3)
    assert parameters["slewdown"] == pytest.approx(6e6, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(0.5)
    assert figures["bandwidth_min_mhz"] == pytest.approx(7.2, rel=1e-4)
    assert figures["bandwidth_max_mhz"] == pytest.approx(8.0 + 0.2 ** 2 / 4 / 0.6, rel=1e-4)
    json.dumps(parameters)


def test_fit_refuses_a_missing_level(tmp_path):
    planted = {"rpad": 500.0, "ron": [250.0], "offset": 0.0, "gain": 1.0, "err": [0.0], "cmux": 0.75e-12,
               "bw": [8e6], "rise": 5e6, "fall": 5e6}
    planted_characterisation(tmp_path, 3.3, planted)
    (tmp_path / "ac7.txt").unlink()
    with pytest.raises(FitError, match="ac7.txt: no such sweep file"):
        model.fit(tmp_path, 3.3)


def test_fit_refuses_a_short_sweep(tmp_path):
    planted = {"rpad": 500.0, "ron": [250.0], "offset": 0.0, "gain": 1.0, "err": [0.0], "cmux": 0.75e-12,
               "bw": [8e6], "rise": 5e6, "fall": 5e6}
    planted_characterisation(tmp_path, 3.3, planted)
    shutil.copy(CASES / "dc_good.txt", tmp_path / "dc.txt")
    with pytest.raises(FitError, match="rows, at least 20"):
        model.fit(tmp_path, 3.3)

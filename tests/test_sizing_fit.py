# Posynomial fits

import numpy as np
import pytest

from motmux.sizing import fit, sweep
from motmux.sizing.corners import Corner

GRID = [(w, l, i) for w in (2, 5, 10, 20, 50, 100) for l in (0.45, 1, 2, 5)
        for i in (1, 5, 20, 100, 500)]
PLANTED = [(2.0, (1.0, -1.0, 0.0)), (0.3, (0.0, 0.5, 0.5))]


def planted_value(w, l, current):
    return sum(c * w ** a * l ** b * current ** d for c, (a, b, d) in PLANTED)


def write_synthetic_sweep(path):
    rows = []
    for w, l, current in GRID:
        rows.append({"w_um": w, "l_um": l, "ng": sweep.fingers(w), "id_ua": current,
                     "vsb_v": 0.0, "vds_v": 1.0, "vgs_v": 1.0, "vth_v": 0.6, "veff_v": 0.4,
                     "gm_us": planted_value(w, l, current), "gds_us": 1.0, "coff_ff": 0.45 * w,
                     "vdsat_v": 0.2})
    sweep.write_sweep(path, "synthetic", Corner("tt", "tt", 3.3, 27.0), rows)
    return path


def test_planted_exponents_are_recovered(tmp_path):
    print("fit a synthetic sweep with two planted terms")
    rows = sweep.read_sweep(write_synthetic_sweep(tmp_path / "synthetic.csv"))
    points = np.column_stack([rows["w_um"], rows["l_um"], rows["id_ua"]])
    result = fit.fit_posynomial(points, rows["gm_us"], ("W", "L", "Id"))

    assert result.max_error < 1e-4
    terms = result.model.terms()
    # near-duplicate terms may split one planted coefficient between them
    for coefficient, exponents in PLANTED:
        match = [c for c, e in terms if np.allclose(e, exponents, atol=0.05)]
        assert match, f"planted term {exponents} not found in {result.model.describe()}"
        assert sum(match) == pytest.approx(coefficient, rel=0.01), result.model.describe()
    assert result.monomial_mean_error > 10 * result.mean_error


def test_fit_is_repeatable():
    print("fit twice with the fixed seed")
    points = np.array(GRID, dtype=float)
    values = np.array([planted_value(*p) for p in GRID]) * (1 + 0.02 * np.sin(np.arange(len(GRID))))
    first = fit.fit_posynomial(points, values, ("W", "L", "Id"), generations=10)
    second = fit.fit_posynomial(points, values, ("W", "L", "Id"), generations=10)
    assert first.model.describe() == second.model.describe()


def test_monomial_fit_known_answer():
    print("recover a single monomial exactly")
    points = np.array(GRID, dtype=float)
    values = 3.0 * points[:, 0] ** 0.5 * points[:, 1] ** -1.0 * points[:, 2] ** 0.25
    model = fit.fit_monomial(points, values, ("W", "L", "Id"))
    assert model.coefficients[0] == pytest.approx(3.0, rel=1e-9)
    assert model.exponents[0] == pytest.approx([0.5, -1.0, 0.25], abs=1e-9)


def test_posynomial_evaluation_known_answer():
    print("evaluate 2 W / L + 0.5 Id at one point")
    model = fit.Posynomial(("W", "L", "Id"), [2.0, 0.5], [[1, -1, 0], [0, 0, 1]])
    assert model(4.0, 2.0, 6.0) == pytest.approx(2.0 * 4 / 2 + 0.5 * 6)


def test_relative_error_catches_factor_two():
    print("a model twice the data reads 100 percent error")
    model = fit.Posynomial(("W",), [2.0], [[1.0]])
    points = np.array([[1.0], [3.0]])
    assert fit.relative_errors(model, points, [1.0, 3.0]) == pytest.approx([1.0, 1.0])
    assert fit.relative_errors(model, points, [4.0, 12.0]) == pytest.approx([0.5, 0.5])


def test_coefficients_known_answer():
    print("NNLS returns the planted coefficients")
    points = np.array(GRID, dtype=float)
    values = 2.0 * points[:, 0] + 5.0 * points[:, 2]
    exponents = np.array([[1.0, 0.0, 0.0], [0.0, 0.0, 1.0]])
    coefficients, rms = fit.fit_coefficients(np.log(points), values, exponents)
    assert coefficients == pytest.approx([2.0, 5.0], rel=1e-9)
    assert rms < 1e-12


def test_coefficients_are_never_negative():
    print("a falling term gets a zero coefficient rather than a negative one")
    points = np.array(GRID, dtype=float)
    values = 2.0 * points[:, 0]
    exponents = np.array([[1.0, 0.0, 0.0], [-1.0, 0.0, 0.0]])
    coefficients, _ = fit.fit_coefficients(np.log(points), values, exponents)
    assert np.all(coefficients >= 0)


def test_exponent_bounds_are_kept():
    print("a model held rising in Id has no falling Id term")
    points = np.array(GRID, dtype=float)
    values = 1.0 / points[:, 2] + points[:, 2]
    result = fit.fit_posynomial(points, values, ("W", "L", "Id"), generations=10,
                                bounds=((-3, 3), (-3, 3), (0, 3)))
    assert np.all(result.model.exponents[:, 2] >= 0)
    with pytest.raises(ValueError):
        fit.fit_posynomial(points, values, ("W", "L", "Id"), bounds=((-4, 3), (-3, 3), (0, 3)))


def test_body_effect_known_answer():
    print("recover gamma 0.45 and phi 0.9 from threshold shifts")
    vsb = np.array([0.5, 1.0, 1.5, 2.0, 2.5, 3.0])
    shift = 0.45 * (np.sqrt(0.9 + vsb) - np.sqrt(0.9))
    body = fit.fit_body_effect(vsb, shift)
    assert body.gamma == pytest.approx(0.45, rel=1e-4)
    assert body.phi == pytest.approx(0.9, rel=1e-4)
    assert body(1.0) > 0


@pytest.mark.parametrize("values", [[1.0, -2.0, 3.0, 4.0], [1.0, 0.0, 3.0, 4.0]])
def test_non_positive_data_is_refused(values):
    print("refuse data a posynomial cannot fit")
    points = np.array([[1.0], [2.0], [3.0], [4.0]])
    with pytest.raises(ValueError):
        fit.fit_posynomial(points, values, ("W",))


def test_drain_shift_known_answer():
    print("recover a DIBL slope of -22 mV/V through VDS 1 V")
    vds = np.array([1.5, 2.0, 2.5, 3.0, 3.5])
    shift = -0.022 * (vds - 1.0)
    drain = fit.fit_drain_shift(vds, shift, 1.0)
    assert drain.slope == pytest.approx(-0.022, rel=1e-9)
    assert drain(3.3) == pytest.approx(-0.022 * 2.3, rel=1e-9)
    assert drain(1.0) == 0.0


@pytest.mark.parametrize("vds, shift", [([1.5], [-0.01]), ([1.0, 1.0], [0.0, 0.0]),
                                        ([1.5, 2.0], [-0.01, float("nan")])])
def test_drain_shift_refuses_bad_data(vds, shift):
    print("refuse a drain-shift fit with too few, degenerate or garbled points")
    with pytest.raises(ValueError):
        fit.fit_drain_shift(vds, shift, 1.0)

# Geometric programs and their figures

import math

import pytest

from motmux.sizing import fit, size
from motmux.sizing.corners import BufferTargets, Corner, load_buffer_targets

TT = Corner("tt", "tt", 3.3, 27.0)
TARGETS = BufferTargets(gbw_hz=8e6, miller_farad=2e-12, load_farad=5e-12, pair_tail_amp=20e-6,
                        summing_branch_amp=25e-6, output_quiescent_amp=80e-6,
                        offset_target_mv=7.0, inputs_volt=(0.3, 1.65, 2.7))


def result(model):
    return fit.FitResult(model, model, 0.0, 0.0, 0.0, 0.0)


def square_law(device, k, vt, gamma=0.0, coff_per_um=0.4, gm=None):
    """Device with Id = k/2 (W/L) Veff^2 (k in uA/V^2), constant Vt and linear Coff."""
    variables = ("W", "L", "Id")
    gm_model = gm or fit.Posynomial(variables, [math.sqrt(2 * k)], [[0.5, -0.5, 0.5]])
    fits = {"gm": result(gm_model),
            "veff": result(fit.Posynomial(variables, [math.sqrt(2 / k)], [[-0.5, 0.5, 0.5]])),
            "vth": result(fit.Posynomial(variables, [vt], [[0, 0, 0]])),
            "gds": result(fit.Posynomial(variables, [0.01], [[0, -1, 1]])),
            "coff": result(fit.Posynomial(("W", "L"), [coff_per_um], [[1, 0]]))}
    return size.DeviceModel(device, "tt", fits, fit.BodyEffect(gamma, 0.8), (0.05, 2.0),
                            (0.1, 1e4))


def test_worst_case_either_order():
    print("pick the smallest margin whatever order the inputs come in")
    first = {("tt", 0.3): 0.2, ("ss_cold", 1.65): -0.1}
    second = dict(reversed(list(first.items())))
    assert size.worst_case(first) == ("ss_cold", 1.65)
    assert size.worst_case(second) == ("ss_cold", 1.65)
    swapped = {("tt", 0.3): -0.1, ("ss_cold", 1.65): 0.2}
    assert size.worst_case(swapped) == ("tt", 0.3)
    assert size.worst_case(dict(reversed(list(swapped.items())))) == ("tt", 0.3)
    with pytest.raises(ValueError):
        size.worst_case({})


def test_triode_conductance_known_answer():
    print("square law: 200 uA/V^2, W/L 10, Vov 0.3 V gives 600 uS")
    model = square_law("sg13_hv_nmos", 200.0, 0.7)
    assert size.triode_conductance(model, 10.0, 1.0, 0.3) == pytest.approx(600.0, rel=1e-6)
    assert size.triode_conductance(model, 10.0, 1.0, 0.02) == pytest.approx(40.0, rel=1e-6)
    assert size.triode_conductance(model, 10.0, 1.0, 3.0) == pytest.approx(6000.0, rel=1e-6)
    assert size.triode_conductance(model, 10.0, 1.0, -0.2) == 0.0


def test_switch_conductance_known_answer():
    print("tgate at 1.0 V input with NMOS body effect")
    nmos = square_law("sg13_hv_nmos", 200.0, 0.7, gamma=0.5)
    pmos = square_law("sg13_hv_pmos", 80.0, 0.65, gamma=0.9)
    vov_n = 3.3 - 1.0 - 0.7 - 0.5 * (math.sqrt(1.8) - math.sqrt(0.8))
    expected = 200.0 * (5 / 0.5) * vov_n + 80.0 * (20 / 0.4) * (1.0 - 0.65)
    conductance = size.switch_conductance(nmos, pmos, (5.0, 0.5, 20.0, 0.4), 1.0, 3.3)
    assert conductance == pytest.approx(expected, rel=1e-6)


def test_gate_drive_has_the_right_sign():
    print("the NMOS weakens and the PMOS strengthens as the input rises")
    nmos = square_law("sg13_hv_nmos", 200.0, 0.7)
    pmos = square_law("sg13_hv_pmos", 80.0, 0.65)
    nmos_only = (5.0, 0.5, 2.0, 5.0)
    pmos_only = (2.0, 5.0, 20.0, 0.4)
    low, high = 0.5, 2.5
    assert (size.switch_conductance(nmos, pmos, nmos_only, low, 3.3)
            > size.switch_conductance(nmos, pmos, nmos_only, high, 3.3))
    assert (size.switch_conductance(nmos, pmos, pmos_only, high, 3.3)
            > size.switch_conductance(nmos, pmos, pmos_only, low, 3.3))


def test_buffer_targets_known_answer():
    print("gm for 8 MHz with 2 pF, output pole into 5 pF, summing current")
    assert size.pair_gm_target_us(TARGETS) == pytest.approx(2 * math.pi * 8e6 * 2e-12 * 1e6)
    assert size.pair_gm_target_us(TARGETS) == pytest.approx(100.53, rel=1e-4)
    assert size.output_gm_target_us(TARGETS) == pytest.approx(628.32, rel=1e-4)
    assert size.summing_current_ua(TARGETS) == pytest.approx(35.0)


def offset_models():
    gm = fit.Posynomial(("W", "L", "Id"), [10.0], [[0, 0, 1]])
    return {"nmos": square_law("sg13_hv_nmos", 200.0, 0.7, gm=gm),
            "pmos": square_law("sg13_hv_pmos", 80.0, 0.65, gm=gm)}


SIZES = {"pair_nmos": (100.0, 1.0), "pair_pmos": (100.0, 1.0),
         "sink_nmos": (50.0, 2.0), "source_pmos": (50.0, 2.0)}


def test_offset_known_answer_nmos_pair():
    print("offset sigma at 2.7 V, where the NMOS pair alone conducts")
    pair = 2 * (0.7 ** 2 + (100.0 * math.sqrt(0.003 ** 2 + 0.00003 ** 2 + 0.0005 ** 2)) ** 2)
    sink = 2 * ((3.5 * 0.7) ** 2 + (350.0 * math.sqrt(0.0015 ** 2 + 0.00006 ** 2 + 0.0005 ** 2)) ** 2)
    source = 2 * ((3.5 * 0.45) ** 2 + (350.0 * math.sqrt(0.0015 ** 2 + 0.00006 ** 2 + 0.0004 ** 2)) ** 2)
    expected = math.sqrt(pair + sink + source)
    sigma = size.offset_sigma_mv(offset_models(), SIZES, TARGETS, 2.7, 3.3)
    assert sigma == pytest.approx(expected, rel=1e-9)
    assert sigma == pytest.approx(4.397, rel=1e-3)


def test_offset_mid_supply_shares_the_tail():
    print("offset sigma at mid-supply, both pairs at half current")
    pair_n = 2 * (0.7 ** 2 + (100.0 * math.sqrt(0.003 ** 2 + 0.00003 ** 2 + 0.0005 ** 2)) ** 2)
    pair_p = 2 * (0.45 ** 2 + (100.0 * math.sqrt(0.003 ** 2 + 0.00003 ** 2 + 0.0004 ** 2)) ** 2)
    sink = 2 * ((3.5 * 0.7) ** 2 + (350.0 * math.sqrt(0.0015 ** 2 + 0.00006 ** 2 + 0.0005 ** 2)) ** 2)
    source = 2 * ((3.5 * 0.45) ** 2 + (350.0 * math.sqrt(0.0015 ** 2 + 0.00006 ** 2 + 0.0004 ** 2)) ** 2)
    expected = math.sqrt(0.25 * pair_n + 0.25 * pair_p + sink + source)
    sigma = size.offset_sigma_mv(offset_models(), SIZES, TARGETS, 1.65, 3.3)
    assert sigma == pytest.approx(expected, rel=1e-9)


def test_active_pairs():
    print("which pair conducts at each input")
    assert size.active_pairs(0.3, 3.3) == {"pmos": 1.0}
    assert size.active_pairs(2.7, 3.3) == {"nmos": 1.0}
    assert size.active_pairs(1.65, 3.3) == {"nmos": 0.5, "pmos": 0.5}


def test_output_devices_known_answer():
    print("output devices: W/L = gm^2 / (2 k Id) at minimum L")
    models = {("sg13_hv_nmos", "tt"): square_law("sg13_hv_nmos", 200.0, 0.7),
              ("sg13_hv_pmos", "tt"): square_law("sg13_hv_pmos", 80.0, 0.65)}
    sizing = size.size_buffer_output(models, [TT], TARGETS)
    gm = size.output_gm_target_us(TARGETS)
    assert sizing.sizes["Lon"] == pytest.approx(0.45, rel=1e-4)
    assert sizing.sizes["Lop"] == pytest.approx(0.40, rel=1e-4)
    assert sizing.sizes["Won"] == pytest.approx(0.45 * gm ** 2 / (2 * 200.0 * 80.0), rel=1e-3)
    assert sizing.sizes["Wop"] == pytest.approx(0.40 * gm ** 2 / (2 * 80.0 * 80.0), rel=1e-3)


def test_tgate_known_answer():
    print("tgate with a PMOS that never conducts: the NMOS alone meets Ron at the top input")
    models = {("sg13_hv_nmos", "tt"): square_law("sg13_hv_nmos", 200.0, 0.1),
              ("sg13_hv_pmos", "tt"): square_law("sg13_hv_pmos", 80.0, 5.0)}
    sizing = size.size_tgate(models, [TT])
    overdrive = 3.3 - (3.3 - 0.3) - 0.1
    expected = 0.45 * 1e6 / size.RON_DESIGN_OHM / (200.0 * overdrive)
    assert sizing.sizes["Wn"] == pytest.approx(expected, rel=1e-3)
    assert sizing.sizes["Ln"] == pytest.approx(0.45, rel=1e-4)
    assert sizing.sizes["Wp"] == pytest.approx(2.0, rel=1e-3)
    ron, vin = sizing.values["ron_ohm"]["tt"]
    assert ron == pytest.approx(size.RON_DESIGN_OHM, rel=1e-3)
    assert vin == pytest.approx(3.0)
    assert sizing.values["coff_ff"]["tt"] == pytest.approx(0.4 * (expected + 2.0), rel=1e-3)


def test_buffer_input_meets_its_constraints():
    print("buffer input sizing holds every constraint at its worst corner and input")
    models = {("sg13_hv_nmos", "tt"): square_law("sg13_hv_nmos", 50.0, 0.7),
              ("sg13_hv_pmos", "tt"): square_law("sg13_hv_pmos", 20.0, 0.65)}
    sizing = size.size_buffer_input(models, [TT], TARGETS)
    margins = sizing.margins(sizing.x)
    assert min(margins.values()) > -1e-4
    worst = size.worst_case(margins)
    assert margins[worst] < 1e-3


def test_buffer_targets_refused(tmp_path):
    print("refuse a targets file with a missing or garbled entry")
    missing = tmp_path / "missing.toml"
    missing.write_text("gbw_hz = 8e6\n")
    with pytest.raises(ValueError, match="missing.toml: missing"):
        load_buffer_targets(missing)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("gbw_hz = = 8e6\n")
    with pytest.raises(ValueError, match="garbled.toml"):
        load_buffer_targets(garbled)

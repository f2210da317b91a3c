# Geometric programs and their figures

import math

import pytest

from motmux.sizing import fit, size
from motmux.sizing.corners import BUFFER_TARGETS, BufferTargets, Corner, load_buffer_targets

TT = Corner("tt", "tt", 3.3, 27.0)
TARGETS = BufferTargets(gbw_hz=8e6, miller_farad=2e-12, load_farad=5e-12, pair_tail_amp=20e-6,
                        summing_branch_amp=25e-6, output_quiescent_amp=80e-6,
                        offset_target_mv=7.0, inputs_volt=(0.3, 1.65, 2.7), thd_limit_dbc=-62.0,
                        mismatch_samples=30, signal_peak_v=1.2,
                        matched_thd_dbc={"tt": -86.0}, handover_v={"tt": (1.29, 2.08)},
                        bias_nominal_ua=10.0, bias_ua={"tt": 10.0},
                        sink_resistor_um=(4.0, 49.2), source_resistor_um=(4.0, 36.0),
                        nmos_cascode_um=(20.0, 0.5), pmos_cascode_um=(40.0, 0.5),
                        cascode_bias_amp=5e-6, nmos_cascode_bias_um=(4.0, 0.5),
                        pmos_cascode_bias_um=(8.0, 0.5), nmos_cascode_resistor_um=(0.5, 125.0),
                        pmos_cascode_resistor_um=(0.5, 116.5))


def result(model):
    return fit.FitResult(model, model, 0.0, 0.0, 0.0, 0.0)


def square_law(device, k, vt, gamma=0.0, coff_per_um=0.4, gm=None, vdsat=0.2):
    """Device with Id = k/2 (W/L) Veff^2 (k in uA/V^2), constant Vt, Vdsat and linear Coff."""
    variables = ("W", "L", "Id")
    gm_model = gm or fit.Posynomial(variables, [math.sqrt(2 * k)], [[0.5, -0.5, 0.5]])
    fits = {"gm": result(gm_model),
            "veff": result(fit.Posynomial(variables, [math.sqrt(2 / k)], [[-0.5, 0.5, 0.5]])),
            "vth": result(fit.Posynomial(variables, [vt], [[0, 0, 0]])),
            "gds": result(fit.Posynomial(variables, [0.01], [[0, -1, 1]])),
            "vdsat": result(fit.Posynomial(variables, [vdsat], [[0, 0, 0]])),
            "coff": result(fit.Posynomial(("W", "L"), [coff_per_um], [[1, 0]]))}
    return size.DeviceModel(device, "tt", fits, fit.BodyEffect(gamma, 0.8), (0.05, 2.0),
                            (0.1, 1e4), fit.DrainShift(0.0, 1.0))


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
    print("gm for 8 MHz with 2 pF, output pole into 5 pF, currents of each branch")
    assert size.pair_gm_target_us(TARGETS) == pytest.approx(2 * math.pi * 8e6 * 2e-12 * 1e6)
    assert size.pair_gm_target_us(TARGETS) == pytest.approx(100.53, rel=1e-4)
    assert size.output_gm_target_us(TARGETS) == pytest.approx(628.32, rel=1e-4)
    low = size.branch_currents(TARGETS, 1.0, {"pmos": 1.0})
    assert low == {"pair": {"pmos": 10.0}, "sink": 25.0, "cascode": 15.0, "source": 15.0}
    high = size.branch_currents(TARGETS, 1.45, {"nmos": 1.0})
    assert high["source"] == pytest.approx(1.45 * 35.0)
    assert high["cascode"] == pytest.approx(1.45 * 25.0)


def test_rppd_known_answer():
    print("rppd: 260 Ohm/sq at tt, 234 at bcs and 170 ppm/K, width grown by 6 nm")
    assert size.rppd_ohm((4.0, 49.2), TT) == pytest.approx(260 * 49.2 / 4.006)
    hot = Corner("ff_hot", "ff", 3.6, 105.0, res="bcs")
    assert size.rppd_ohm((4.0, 49.2), hot) == pytest.approx(234 * 49.2 / 4.006 * (1 + 170e-6 * 78))
    sigma = math.sqrt((0.015 / math.sqrt(4 * 49.2)) ** 2 + (0.01 / math.sqrt(49.2) / 4) ** 2
                      + (0.01 / math.sqrt(4) / 49.2) ** 2)
    assert size.rppd_sigma((4.0, 49.2)) == pytest.approx(sigma)
    assert size.rppd_sigma((4.0, 49.2)) == pytest.approx(1.13e-3, rel=0.01)


def offset_models():
    gm = fit.Posynomial(("W", "L", "Id"), [10.0], [[0, 0, 1]])
    return {"nmos": square_law("sg13_hv_nmos", 200.0, 0.7, gm=gm),
            "pmos": square_law("sg13_hv_pmos", 80.0, 0.65, gm=gm)}


SIZES = {"pair_nmos": (100.0, 1.0), "pair_pmos": (100.0, 1.0),
         "sink_nmos": (50.0, 2.0), "source_pmos": (50.0, 2.0)}


def beta(device_mm, w, l):
    return math.sqrt((0.003 / l) ** 2 + (0.003 / w) ** 2 + (device_mm / math.sqrt(w * l)) ** 2)


def summing_variance(delvto, factuo, current, resistor, total_gm):
    """Both devices of a degenerated summing source with gm = 10 uS/uA, in mV^2."""
    gm = 10.0 * current
    loop = gm * 1e-6 * size.rppd_ohm(resistor, TT)
    vt = gm * delvto / 10.0 * 1e-3 / (1 + loop)
    beta_term = current * beta(factuo, 50.0, 2.0) / (1 + loop)
    resistor_term = current * loop * size.rppd_sigma(resistor) / (1 + loop)
    return 2 * sum((1e3 * term / total_gm) ** 2 for term in (vt, beta_term, resistor_term))


def test_offset_known_answer_nmos_pair():
    print("offset sigma at 2.7 V, where the NMOS pair alone conducts")
    pair = 2 * (0.7 ** 2 + (100.0 * beta(0.005, 100.0, 1.0)) ** 2)
    sink = summing_variance(7.0, 0.005, 25.0, TARGETS.sink_resistor_um, 100.0)
    source = summing_variance(4.5, 0.004, 35.0, TARGETS.source_resistor_um, 100.0)
    expected = math.sqrt(pair + sink + source)
    sigma = size.offset_sigma_mv(offset_models(), SIZES, TARGETS, TT, 2.7)
    assert sigma == pytest.approx(expected, rel=1e-9)
    assert sigma == pytest.approx(2.226, rel=1e-3)


def test_offset_mid_supply_shares_the_tail():
    print("offset sigma at mid-supply, both pairs at half current")
    pair_n = 2 * (0.7 ** 2 + (100.0 * beta(0.005, 100.0, 1.0)) ** 2)
    pair_p = 2 * (0.45 ** 2 + (100.0 * beta(0.004, 100.0, 1.0)) ** 2)
    sink = summing_variance(7.0, 0.005, 25.0, TARGETS.sink_resistor_um, 100.0)
    source = summing_variance(4.5, 0.004, 25.0, TARGETS.source_resistor_um, 100.0)
    expected = math.sqrt(0.25 * pair_n + 0.25 * pair_p + sink + source)
    sigma = size.offset_sigma_mv(offset_models(), SIZES, TARGETS, TT, 1.65)
    assert sigma == pytest.approx(expected, rel=1e-9)


def test_step_known_answer():
    print("N-to-P step: both pairs, and the summing source's change from 15 to 35 uA")
    pair_n = 2 * (0.7 ** 2 + (100.0 * beta(0.005, 100.0, 1.0)) ** 2)
    pair_p = 2 * (0.45 ** 2 + (100.0 * beta(0.004, 100.0, 1.0)) ** 2)
    resistor = TARGETS.source_resistor_um
    change = 0.0
    for part in ("vt", "beta", "resistor"):
        top = size._degenerated(offset_models()["pmos"], 50.0, 2.0, 35.0,
                                size.rppd_ohm(resistor, TT), resistor)[part]
        bottom = size._degenerated(offset_models()["pmos"], 50.0, 2.0, 15.0,
                                   size.rppd_ohm(resistor, TT), resistor)[part]
        change += 2 * (1e3 * (top - bottom) / 100.0) ** 2
    expected = math.sqrt(pair_n + pair_p + change)
    step = size.step_sigma_mv(offset_models(), SIZES, TARGETS, TT)
    assert step == pytest.approx(expected, rel=1e-9)
    assert step > math.sqrt(pair_n + pair_p)


def test_step_thd_known_answer():
    print("a 3.1 mV step on a 1.2 V sine gives -62 dBc, and twice the step 6 dB more")
    # square wave of half the step: harmonics sqrt(1 - 8/pi^2) of its rms
    ratio = (0.0031 / 2) * math.sqrt(1 - 8 / math.pi ** 2) / (1.2 / math.sqrt(2))
    assert size.step_thd_dbc(3.1, 1.2) == pytest.approx(20 * math.log10(ratio), abs=1e-9)
    assert size.step_thd_dbc(3.1, 1.2) == pytest.approx(-61.99, abs=0.01)
    assert size.step_thd_dbc(6.2, 1.2) - size.step_thd_dbc(3.1, 1.2) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(ValueError):
        size.step_thd_dbc(0.0, 1.2)


def test_handover_harmonics_known_answer():
    print("a narrow hand-over at mid-supply gives the sharp step's harmonics, a wide one fewer")
    sharp = size.handover_harmonics((1.6499, 1.6501), 1.65, 1.2)
    assert sharp == pytest.approx(size.STEP_HARMONICS / 1.2, rel=2e-3)
    assert sharp == pytest.approx(0.2565, rel=2e-3)
    wide = size.handover_harmonics((1.29, 2.08), 1.65, 1.2)
    assert 0.5 * sharp < wide < 0.8 * sharp
    # a line reaching past both peaks is no distortion at all
    assert size.handover_harmonics((0.0, 3.3), 1.65, 1.2) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        size.handover_harmonics((2.0, 1.0), 1.65, 1.2)


def test_thd_statistic_limits():
    print("a floor far above the step sets the figure; with no floor THD in dB spreads 9.65 dB")
    mean, sigma, figure, error = size.thd_statistic(0.2, 0.1, -40.0, 30)
    assert mean == pytest.approx(-40.0, abs=0.01)
    assert sigma < 0.05
    mean, sigma, figure, error = size.thd_statistic(0.2, 1.0, -200.0, 30)
    # log of |normal|: sigma pi/sqrt(8) nepers, mean (ln 2 + Euler's gamma)/2 nepers below
    assert sigma == pytest.approx(20 / math.log(10) * math.pi / math.sqrt(8), rel=0.02)
    assert mean == pytest.approx(20 * math.log10(0.2e-3) - 8.686 * 0.6352, abs=0.3)
    assert figure == pytest.approx(mean + 3 * sigma)
    assert error == pytest.approx(sigma * math.sqrt(1 / 30 + 9 / 58))


def test_thd_statistic_grows_with_the_step():
    print("twice the step sigma raises the figure, in either order of evaluation")
    small = size.thd_statistic(0.18, 0.8, -85.0, 30)[2]
    large = size.thd_statistic(0.18, 1.6, -85.0, 30)[2]
    assert large > small + 3.0
    assert size.thd_statistic(0.18, 0.8, -85.0, 30)[2] == small
    with pytest.raises(ValueError):
        size.thd_statistic(0.18, 0.0, -85.0, 30)


def test_fold_levels_known_answer():
    print("replicas at their cascodes' density put each fold node one resistor drop from its rail")
    models = {"nmos": square_law("sg13_hv_nmos", 200.0, 0.7),
              "pmos": square_law("sg13_hv_pmos", 80.0, 0.65)}
    bottom, top = size.fold_levels(models, TARGETS, TT, 25.0, (1.0, 1.0))
    assert bottom == pytest.approx(5e-6 * size.rppd_ohm((0.5, 125.0), TT), rel=1e-6)
    assert TT.vdd - top == pytest.approx(5e-6 * size.rppd_ohm((0.5, 116.5), TT), rel=1e-6)
    # less cascode current needs less gate voltage, so the fold node moves off its rail
    lower, upper = size.fold_levels(models, TARGETS, TT, 15.0, (1.0, 1.0))
    assert lower > bottom
    assert upper < top


def test_headroom_known_answer():
    print("sink headroom: fold level less the degeneration drop and the bounded Vdsat")
    models = {"nmos": square_law("sg13_hv_nmos", 200.0, 0.7, vdsat=0.2),
              "pmos": square_law("sg13_hv_pmos", 80.0, 0.65, vdsat=0.2)}
    output = {"nmos": (15.0, 0.45), "pmos": (47.0, 0.4)}
    margins = size.headroom_margins(models, SIZES, output, TARGETS, TT)
    fold = 5e-6 * size.rppd_ohm((0.5, 125.0), TT)
    expected = fold - 25e-6 * size.rppd_ohm((4.0, 49.2), TT) - 0.2
    assert margins[("summing sink", 3.0)] == pytest.approx(expected, rel=1e-6)
    assert margins[("summing sink", 3.0)] == pytest.approx(0.0413, abs=0.0005)
    gate_n = 0.7 + math.sqrt(2 * 80.0 * 0.45 / (200.0 * 15.0))
    assert margins[("NMOS cascode under gate_n", 3.0)] == pytest.approx(gate_n - fold - 0.2,
                                                                         rel=1e-6)
    assert ("PMOS pair", 0.3) in margins and ("PMOS pair", 3.0) not in margins
    assert ("NMOS pair", 3.0) in margins and ("NMOS pair", 0.3) not in margins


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
    print("T-switch with a PMOS that never conducts: two NMOS in series meet Ron at the top input")
    models = {("sg13_hv_nmos", "tt"): square_law("sg13_hv_nmos", 200.0, 0.1),
              ("sg13_hv_pmos", "tt"): square_law("sg13_hv_pmos", 80.0, 5.0)}
    sizing = size.size_tgate(models, [TT])
    overdrive = 3.3 - (3.3 - 0.3) - 0.1
    expected = 2 * 0.45 * 1e6 / size.RON_DESIGN_OHM / (200.0 * overdrive)
    assert sizing.sizes["Wn"] == pytest.approx(expected, rel=1e-3)
    assert sizing.sizes["Ln"] == pytest.approx(0.45, rel=1e-4)
    assert sizing.sizes["Wp"] == pytest.approx(2.0, rel=1e-3)
    ron, vin = sizing.values["ron_ohm"]["tt"]
    assert ron == pytest.approx(size.RON_DESIGN_OHM, rel=1e-3)
    assert vin == pytest.approx(3.0)
    assert sizing.values["coff_ff"]["tt"] == pytest.approx(0.4 * (expected + 2.0), rel=1e-3)


def test_clamp_known_answer():
    print("midpoint clamp: 1 mA within 0.1 V with its gate at VDDA, at minimum L")
    models = {("sg13_hv_nmos", "tt"): square_law("sg13_hv_nmos", 200.0, 0.7)}
    sizing = size.size_clamp(models, [TT])
    expected = 0.45 * (1000.0 / 0.1) / (200.0 * (3.3 - 0.7))
    assert sizing.sizes["Wc"] == pytest.approx(expected, rel=1e-3)
    assert sizing.sizes["Lc"] == pytest.approx(0.45, rel=1e-4)
    assert sizing.values["clamp_ohm"]["tt"] == pytest.approx(100.0, rel=1e-3)


def test_path_is_half_a_switch():
    print("the T-switch path conducts half as well as one of its switches")
    nmos = square_law("sg13_hv_nmos", 200.0, 0.7, gamma=0.5)
    pmos = square_law("sg13_hv_pmos", 80.0, 0.65, gamma=0.9)
    sizes = (5.0, 0.5, 20.0, 0.4)
    for vin in (0.3, 1.65, 3.0):
        assert size.path_conductance(nmos, pmos, sizes, vin, 3.3) == pytest.approx(
            size.switch_conductance(nmos, pmos, sizes, vin, 3.3) / 2, rel=1e-12)


def test_buffer_input_meets_its_constraints():
    print("buffer input sizing holds every constraint at its worst corner and input")
    models = {("sg13_hv_nmos", "tt"): square_law("sg13_hv_nmos", 50.0, 0.7, vdsat=0.15),
              ("sg13_hv_pmos", "tt"): square_law("sg13_hv_pmos", 20.0, 0.65, vdsat=0.15)}
    output = {"nmos": (15.0, 0.45), "pmos": (47.0, 0.4)}
    sizing = size.size_buffer_input(models, [TT], TARGETS, output)
    margins = sizing.margins(sizing.x)
    assert min(margins.values()) > -1e-4
    worst = size.worst_case(margins)
    assert margins[worst] < 1e-3
    _, _, _, figure, error = sizing.values["thd_dbc"]["tt"]
    assert figure + error <= TARGETS.thd_limit_dbc + 1e-3


def test_binding_prefers_the_specific_constraint_in_either_order():
    print("the constraint on fewer sizes names what holds a size, whatever the order")
    tight = size.Constraint("headroom", "ff_hot", ("Wsn", "Lsn"), lambda x: 0.0, 3.3)
    shared = size.Constraint("offset", "tt", ("Wpn", "Wsn", "Lsn"), lambda x: -1e-6, 0.3)
    loose = size.Constraint("gm", "tt", ("Wsn",), lambda x: 0.5)
    for order in ([tight, shared, loose], [loose, shared, tight]):
        sizing = size.Sizing("buffer", ("Wpn", "Wsn", "Lsn"), [1.0, 1.0, 1.0], [0.1] * 3,
                             [10.0] * 3, order)
        notes, bounds = size.binding(sizing)
        assert notes["Wsn"][0] is tight
        assert notes["Wpn"][0] is shared
        assert loose not in notes["Wsn"]
        assert bounds == {}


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


def test_buffer_targets_need_every_corner(tmp_path):
    print("refuse targets that give no bias current at one of the corners")
    text = BUFFER_TARGETS.read_text().replace("ff_hot = 14.47", "ff_cold = 14.47")
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="no entry for corner ff_hot"):
        load_buffer_targets(path)
    limit = tmp_path / "limit.toml"
    limit.write_text(BUFFER_TARGETS.read_text().replace("thd_limit_dbc = -62.0",
                                                        "thd_limit_dbc = 62.0"))
    with pytest.raises(ValueError, match="thd_limit_dbc must be negative"):
        load_buffer_targets(limit)
    falling = tmp_path / "falling.toml"
    falling.write_text(BUFFER_TARGETS.read_text().replace("ss_cold = [1.19, 1.82]",
                                                          "ss_cold = [1.82, 1.19]"))
    with pytest.raises(ValueError, match="handover_v.ss_cold must rise"):
        load_buffer_targets(falling)

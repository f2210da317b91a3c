"""Geometric programs for the tgate and the buffer."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, minimize

from . import fit
from .corners import load_buffer_targets, load_corners
from .sweep import DEVICES, VDS_V, read_sweep, sweep_path

VARIABLES = ("W", "L", "Id")
QUANTITIES = {"gm": "gm_us", "veff": "veff_v", "vth": "vth_v", "gds": "gds_us",
              "vdsat": "vdsat_v"}
FREE = (-3.0, 3.0)
RISING = (0.0, 3.0)
FALLING = (-3.0, 0.0)
EXPONENT_BOUNDS = {
    "gm": (RISING, FALLING, RISING),
    "veff": (FALLING, RISING, RISING),
    "vth": (FREE, FREE, FREE),
    "gds": (FREE, FREE, RISING),
    "vdsat": (FALLING, RISING, RISING),
}

RON_MAX_OHM = 400.0
RON_DESIGN_OHM = 340.0
SERIES_SWITCHES = 2
INJECTED_UA = 1000.0
CLAMP_HOLD_V = 0.1
COFF_BUDGET_FF = 45.0
MUX_WIRE_FF = 11.0
SWITCH_EDGE_V = 0.3
SWITCH_STEP_V = 0.05
WELL_SWITCH = (2.0, 0.4)
CLAMP_DRIVER_NMOS = (2.0, 0.45)
CLAMP_DRIVER_PMOS = (0.5, 4.0)
WIDTH_RANGE_UM = (2.0, 200.0)
LENGTH_MAX_UM = 5.0
PAIR_LENGTH_UM = (1.0, 5.0)
PAIR_GM_SPREAD = 1.35
PAIR_HEADROOM_V = 1.2
INPUT_EDGE_V = 0.3
OUTPUT_POLE_RATIO = 5.0
DELVTO_MV_UM = {"sg13_hv_nmos": 7.0, "sg13_hv_pmos": 4.5}
FACTUO_UM = {"sg13_hv_nmos": 0.005, "sg13_hv_pmos": 0.004}
DIMENSION_SIGMA_UM = 0.003
RPPD_SHEET_OHM = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_TC1 = 170e-6
RPPD_NOMINAL_C = 27.0
RPPD_WIDTH_GAIN_UM = 0.006
RPPD_SHEET_MISMATCH_PCT_UM = 1.5
RPPD_EDGE_MISMATCH_UM = 0.01
REFERENCE_CURRENT_UA = 100.0
BINDING_TOLERANCE = 1e-3

# harmonics of a sharp step d at the centre of a sine of peak A, against the fundamental, times A / d
STEP_HARMONICS = math.sqrt(0.5 - 4 / math.pi ** 2)
HANDOVER_POINTS = 4096
THD_GRID_SIGMAS = 9.0
THD_GRID_POINTS = 40001


# Device models

@dataclass
class DeviceModel:
    device: str
    corner: str
    fits: dict
    body: fit.BodyEffect
    veff_range: tuple
    current_range: tuple
    drain: fit.DrainShift = None

    def gm(self, w, l, current):
        return float(self.fits["gm"].model(w, l, current))

    def veff(self, w, l, current):
        return float(self.fits["veff"].model(w, l, current))

    def vth(self, w, l, current, vsb=0.0):
        return float(self.fits["vth"].model(w, l, current)) + float(self.body(vsb))

    def gds(self, w, l, current):
        return float(self.fits["gds"].model(w, l, current))

    def vdsat(self, w, l, current):
        return float(self.fits["vdsat"].model(w, l, current))

    def vdsat_bound(self, w, l, current):
        """Vdsat raised by its fit's largest error over the sweep, for headroom."""
        return self.vdsat(w, l, current) * (1 + self.fits["vdsat"].max_error)

    def vgs(self, w, l, current, vsb=0.0, vds=None):
        """|VGS| at a current, with the body effect and, given |VDS|, the drain's pull."""
        value = self.vth(w, l, current, vsb) + self.veff(w, l, current)
        if vds is not None:
            if self.drain is None:
                raise ValueError(f"{self.device} {self.corner}: no drain-shift fit")
            value += float(self.drain(vds))
        return value

    def coff(self, w, l):
        return float(self.fits["coff"].model(w, l))


def _shifts(rows, main, selected, swept, shifted, missing):
    """Each selected row's swept value, and its shift from the main sweep's matching row."""
    values, shifts = [], []
    for index in np.flatnonzero(selected):
        reference = _reference_rows(rows, main, index)
        if not np.any(reference):
            raise ValueError(missing.format(index))
        values.append(rows[swept][index])
        shifts.append(rows[shifted][index] - rows[shifted][reference][0])
    return values, shifts


def _reference_rows(rows, main, index):
    return (main & (rows["w_um"] == rows["w_um"][index])
            & (rows["l_um"] == rows["l_um"][index])
            & (rows["id_ua"] == rows["id_ua"][index]))


def build_model(device, corner, rows, log=print):
    """Fit gm, Veff, Vt, gds, Vdsat, the off capacitance, the body effect and the drain shift."""
    main = (rows["vsb_v"] == 0) & (rows["vds_v"] == VDS_V)
    points = np.column_stack([rows["w_um"][main], rows["l_um"][main], rows["id_ua"][main]])
    fits = {}
    for name, column in QUANTITIES.items():
        fits[name] = fit.fit_posynomial(points, rows[column][main], VARIABLES,
                                        bounds=EXPONENT_BOUNDS[name])
        log(f"  fit {device} {corner} {name}: posynomial {fits[name].mean_error:.1%} mean, "
            f"monomial {fits[name].monomial_mean_error:.1%} mean")

    geometry = np.unique(np.column_stack([rows["w_um"][main], rows["l_um"][main],
                                          rows["coff_ff"][main]]), axis=0)
    fits["coff"] = fit.fit_posynomial(geometry[:, :2], geometry[:, 2], ("W", "L"), terms=3,
                                      bounds=(RISING, FREE))

    body_rows = rows["vsb_v"] > 0
    if not np.any(body_rows):
        raise ValueError(f"{device} {corner}: sweep has no body-effect rows")
    vsb, shifts = _shifts(rows, main, body_rows, "vsb_v", "vth_v",
                          f"{device} {corner}: body row {{}} has no VSB 0 reference")
    body = fit.fit_body_effect(vsb, shifts)

    drain_rows = (rows["vsb_v"] == 0) & (rows["vds_v"] != VDS_V)
    if not np.any(drain_rows):
        raise ValueError(f"{device} {corner}: sweep has no drain-voltage rows")
    vds, shifts = _shifts(rows, main, drain_rows, "vds_v", "vgs_v",
                          f"{device} {corner}: drain row {{}} has no VDS {VDS_V:g} V reference")
    drain = fit.fit_drain_shift(vds, shifts, VDS_V)

    return DeviceModel(device, corner, fits, body,
                       (float(rows["veff_v"][main].min()), float(rows["veff_v"][main].max())),
                       (float(rows["id_ua"][main].min()), float(rows["id_ua"][main].max())),
                       drain)


def load_models(folder=None, log=print):
    """Read every sweep file first, so a bad file stops the flow before any fit."""
    tables = {}
    for corner in load_corners():
        for device in DEVICES:
            path = sweep_path(device, corner.name) if folder is None else \
                sweep_path(device, corner.name, folder)
            tables[(device, corner.name)] = read_sweep(path)
    return {key: build_model(*key, rows, log) for key, rows in tables.items()}


# Worst-case pick

def worst_case(margins):
    """Key with the smallest margin, independent of the order the margins arrive in."""
    if not margins:
        raise ValueError("no margins to pick from")
    return min(sorted(margins), key=lambda key: margins[key])


# Switch figures

def solve_current(model, w, l, veff):
    """Drain current (uA) at which the fitted Veff equals `veff`."""
    low, high = model.current_range
    bracket = (math.log(low / 100.0), math.log(high * 100.0))
    target = math.log(veff)

    def error(log_current):
        return math.log(model.veff(w, l, math.exp(log_current))) - target

    if error(bracket[0]) * error(bracket[1]) > 0:
        raise ValueError(f"{model.device} {model.corner}: no current gives Veff {veff:.3f} V "
                         f"at W {w:.3g} um L {l:.3g} um")
    return math.exp(brentq(error, *bracket, xtol=1e-12))


def triode_conductance(model, w, l, overdrive):
    """Channel conductance (uS) near VDS 0, taken as the saturation gm at Veff = overdrive.

    Below the swept Veff the conductance falls linearly to zero, and above it grows in
    proportion to the overdrive, which ignores the further mobility loss.
    """
    low, high = model.veff_range
    if overdrive <= 0:
        return 0.0
    if overdrive < low:
        return triode_conductance(model, w, l, low) * overdrive / low
    if overdrive > high:
        return triode_conductance(model, w, l, high) * overdrive / high
    return model.gm(w, l, solve_current(model, w, l, overdrive))


def switch_overdrive(model, w, l, gate_drive, vsb):
    """Overdrive for a gate drive |VGS|, with Vt taken at the current it sets."""
    current = REFERENCE_CURRENT_UA
    overdrive = gate_drive - model.vth(w, l, current, vsb)
    low, high = model.veff_range
    for _ in range(3):
        if not low <= overdrive <= high:
            break
        current = solve_current(model, w, l, overdrive)
        overdrive = gate_drive - model.vth(w, l, current, vsb)
    return overdrive


def switch_conductance(nmos, pmos, sizes, vin, vdd):
    """Conductance (uS) of the on tgate at input `vin`: NMOS gate at VDDA, PMOS gate at 0.

    The NMOS bulk is VSS, so its source sits vin above the bulk. The PMOS well follows the
    input, so it has no body effect.
    """
    wn, ln, wp, lp = sizes
    g_n = triode_conductance(nmos, wn, ln, switch_overdrive(nmos, wn, ln, vdd - vin, vin))
    g_p = triode_conductance(pmos, wp, lp, switch_overdrive(pmos, wp, lp, vin, 0.0))
    return g_n + g_p


def path_conductance(nmos, pmos, sizes, vin, vdd):
    """Conductance (uS) of the on T-switch: two equal switches in series, midpoint at `vin`."""
    return switch_conductance(nmos, pmos, sizes, vin, vdd) / SERIES_SWITCHES


def clamp_conductance(nmos, sizes, vdd):
    """Conductance (uS) of the midpoint clamp NMOS, gate at VDDA and source at VSS."""
    w, l = sizes
    return triode_conductance(nmos, w, l, switch_overdrive(nmos, w, l, vdd, 0.0))


def switch_inputs(vdd):
    count = int(round((vdd - 2 * SWITCH_EDGE_V) / SWITCH_STEP_V))
    return [round(SWITCH_EDGE_V + k * SWITCH_STEP_V, 4) for k in range(count + 1)]


def switch_coff(nmos, pmos, sizes):
    wn, ln, wp, lp = sizes
    return nmos.coff(wn, ln) + pmos.coff(wp, lp)


# Buffer figures

def pair_gm_target_us(targets):
    return 2 * math.pi * targets.gbw_hz * targets.miller_farad * 1e6


def output_gm_target_us(targets):
    """gm of each output device; the two together set the output pole."""
    return OUTPUT_POLE_RATIO * 2 * math.pi * targets.gbw_hz * targets.load_farad * 1e6 / 2


def beta_sigma(device, w, l):
    """Relative current-factor sigma of one device from L, W and mobility mismatch."""
    return math.sqrt((DIMENSION_SIGMA_UM / l) ** 2 + (DIMENSION_SIGMA_UM / w) ** 2
                     + (FACTUO_UM[device] / math.sqrt(w * l)) ** 2)


def vt_sigma_mv(device, w, l):
    return DELVTO_MV_UM[device] / math.sqrt(w * l)


def rppd_ohm(geometry, corner):
    """Resistance of an rppd resistor, W and L in um, at the corner's sheet and temperature."""
    w, l = geometry
    return (RPPD_SHEET_OHM[corner.res] * l / (w + RPPD_WIDTH_GAIN_UM)
            * (1 + RPPD_TC1 * (corner.temp - RPPD_NOMINAL_C)))


def rppd_sigma(geometry):
    """Relative resistance sigma of one rppd resistor from sheet, width and length mismatch."""
    w, l = geometry
    return math.sqrt((RPPD_SHEET_MISMATCH_PCT_UM / 100 / math.sqrt(w * l)) ** 2
                     + (RPPD_EDGE_MISMATCH_UM / math.sqrt(l) / w) ** 2
                     + (RPPD_EDGE_MISMATCH_UM / math.sqrt(w) / l) ** 2)


def input_range(vdd):
    return INPUT_EDGE_V, vdd - INPUT_EDGE_V


def active_pairs(vin, vdd):
    """Pairs that conduct at `vin` and the share of the tail current each receives."""
    nmos_on = vin >= PAIR_HEADROOM_V
    pmos_on = vin <= vdd - PAIR_HEADROOM_V
    if nmos_on and pmos_on:
        return {"nmos": 0.5, "pmos": 0.5}
    if nmos_on:
        return {"nmos": 1.0}
    if pmos_on:
        return {"pmos": 1.0}
    raise ValueError(f"input {vin} V leaves neither pair conducting at VDDA {vdd} V")


def branch_currents(targets, scale, shares):
    """Currents (uA) of one side of the buffer for the pairs' shares of the tail.

    The summing sinks carry a fixed current, the PMOS pair's drain current folds out of
    them into the cascodes, and the summing sources carry the cascode current plus the
    NMOS pair's drain current.
    """
    pair = {kind: scale * targets.pair_tail_amp / 2 * 1e6 * share for kind, share in shares.items()}
    sink = scale * targets.summing_branch_amp * 1e6
    cascode = sink - pair.get("pmos", 0.0)
    return {"pair": pair, "sink": sink, "cascode": cascode,
            "source": cascode + pair.get("nmos", 0.0)}


def _degenerated(model, w, l, current, resistance, geometry):
    """Mismatch terms (uA per unit sigma) of a source degenerated by an rppd resistor."""
    gm = model.gm(w, l, current)
    loop = gm * 1e-6 * resistance
    return {"vt": gm * vt_sigma_mv(model.device, w, l) * 1e-3 / (1 + loop),
            "beta": current * beta_sigma(model.device, w, l) / (1 + loop),
            "resistor": current * loop * rppd_sigma(geometry) / (1 + loop)}


def offset_terms(models, sizes, targets, corner, vin):
    """Input-referred offset (mV) per unit-sigma mismatch variable at `vin`.

    models maps "nmos" and "pmos" to device models; sizes maps "pair_nmos", "pair_pmos",
    "sink_nmos" and "source_pmos" to (W, L). Each device of a matched pair has its own
    variables, and the two enter with opposite signs.
    """
    scale = targets.bias_scale(corner.name)
    shares = active_pairs(vin, corner.vdd)
    currents = branch_currents(targets, scale, shares)
    gm = {kind: models[kind].gm(*sizes[f"pair_{kind}"], currents["pair"][kind]) for kind in shares}
    total_gm = sum(gm.values())

    terms = {}
    for kind in shares:
        model = models[kind]
        w, l = sizes[f"pair_{kind}"]
        vt = gm[kind] * vt_sigma_mv(model.device, w, l) / total_gm
        beta = 1e3 * currents["pair"][kind] * beta_sigma(model.device, w, l) / total_gm
        for side, sign in (("1", 1.0), ("2", -1.0)):
            terms[f"pair_{kind}{side} vt"] = sign * vt
            terms[f"pair_{kind}{side} beta"] = sign * beta

    summing = (("sink", "nmos", "sink_nmos", targets.sink_resistor_um),
               ("source", "pmos", "source_pmos", targets.source_resistor_um))
    for branch, kind, name, geometry in summing:
        parts = _degenerated(models[kind], *sizes[name], currents[branch],
                             rppd_ohm(geometry, corner), geometry)
        for side, sign in (("1", 1.0), ("2", -1.0)):
            for part, value in parts.items():
                terms[f"{name}{side} {part}"] = sign * 1e3 * value / total_gm
    return terms


def offset_sigma_mv(models, sizes, targets, corner, vin):
    return math.sqrt(sum(value ** 2 for value in offset_terms(models, sizes, targets,
                                                              corner, vin).values()))


def step_sigma_mv(models, sizes, targets, corner):
    """Sigma of the offset step from the PMOS pair alone to the NMOS pair alone."""
    low, high = input_range(corner.vdd)
    bottom = offset_terms(models, sizes, targets, corner, low)
    top = offset_terms(models, sizes, targets, corner, high)
    return math.sqrt(sum((top.get(key, 0.0) - bottom.get(key, 0.0)) ** 2
                         for key in sorted(set(top) | set(bottom))))


def step_thd_dbc(step_mv, peak_v):
    """THD of a sharp step of `step_mv` at the centre of a sine of peak `peak_v`."""
    if step_mv <= 0:
        raise ValueError(f"offset step must be positive, got {step_mv} mV")
    return 20 * math.log10(step_mv * 1e-3 * STEP_HARMONICS / peak_v)


def handover_harmonics(edges, centre, peak, points=HANDOVER_POINTS):
    """Harmonics (rms against the fundamental) per volt of step, for a step spread in a line
    between the hand-over's edges, on a sine of `peak` about `centre`."""
    low, high = edges
    if not high > low or peak <= 0:
        raise ValueError(f"hand-over {edges} V or peak {peak} V cannot be used")
    phase = 2 * math.pi * np.arange(points) / points
    share = np.clip((centre + peak * np.sin(phase) - low) / (high - low), 0.0, 1.0)
    spectrum = np.abs(np.fft.rfft(share)) * 2 / points
    return float(np.sqrt(np.sum(spectrum[2:] ** 2))) / peak


def thd_statistic(harmonics, step_sigma_mv, floor_dbc, samples):
    """Mean, sigma and the row's figure (mean plus three sigma) of THD in dBc over seeds.

    Each seed's THD adds the harmonics of its step, normal with `step_sigma_mv`, to the
    floor in power. Also returns the standard error of the figure estimated from
    `samples` seeds.
    """
    if step_sigma_mv <= 0 or harmonics <= 0:
        raise ValueError("the THD statistic needs a positive step sigma and harmonic factor")
    # A fine grid rather than Gauss-Hermite nodes, which miss the dip of the log near a
    # zero step when the floor is far below the step's harmonics.
    nodes = np.linspace(-THD_GRID_SIGMAS, THD_GRID_SIGMAS, THD_GRID_POINTS)
    weights = np.exp(-nodes ** 2 / 2)
    weights = weights / weights.sum()
    floor = 10 ** (floor_dbc / 20)
    thd = 10 * np.log10((harmonics * step_sigma_mv * 1e-3 * nodes) ** 2 + floor ** 2)
    mean = float(np.dot(weights, thd))
    sigma = math.sqrt(float(np.dot(weights, (thd - mean) ** 2)))
    error = sigma * math.sqrt(1 / samples + 9 / (2 * (samples - 1)))
    return mean, sigma, mean + 3 * sigma, error


def thd_margin(models, sizes, targets, corner):
    """dB by which the row's expected figure and one standard error stay below its limit."""
    harmonics = handover_harmonics(targets.handover_v[corner.name], corner.vdd / 2,
                                   targets.signal_peak_v)
    _, _, figure, error = thd_statistic(harmonics, step_sigma_mv(models, sizes, targets, corner),
                                        targets.matched_thd_dbc[corner.name],
                                        targets.mismatch_samples)
    return targets.thd_limit_dbc - (figure + error)


def _settle(level, update, passes=6):
    """Fixed-point iterate a node level whose own body effect moves it slightly."""
    for _ in range(passes):
        level = update(level)
    return level


def fold_levels(models, targets, corner, cascode_current, drains):
    """Levels (V) of the fold nodes that the cascode bias sets for a cascode current (uA).

    Each cascode gate is a diode-connected replica of its cascode on an rppd resistor,
    at the cascode's current density when the cascode carries the whole sink current.
    A fold node then sits one resistor drop from its rail, plus the replica's gate
    voltage less the cascode's. The replica's drain sits at its gate and the cascode's
    near its saturation voltage, so the drain shift is taken at each; drains gives the
    levels (V) of the NMOS and PMOS cascodes' drains from their rails.
    """
    nmos, pmos = models["nmos"], models["pmos"]
    scale = targets.bias_scale(corner.name)
    bias = scale * targets.cascode_bias_amp * 1e6
    levels = []
    for model, replica, resistor, cascode, drain in (
            (nmos, targets.nmos_cascode_bias_um, targets.nmos_cascode_resistor_um,
             targets.nmos_cascode_um, drains[0]),
            (pmos, targets.pmos_cascode_bias_um, targets.pmos_cascode_resistor_um,
             targets.pmos_cascode_um, drains[1])):
        drop = bias * 1e-6 * rppd_ohm(resistor, corner)
        diode = _settle(model.vgs(*replica, bias, vsb=drop),
                        lambda vgs: model.vgs(*replica, bias, vsb=drop, vds=vgs))
        gate = drop + diode
        levels.append(_settle(
            gate - model.vgs(*cascode, cascode_current),
            lambda level: gate - model.vgs(*cascode, cascode_current, vsb=max(level, 0.0),
                                           vds=max(drain - level, 0.0))))
    bottom, top = levels
    return bottom, corner.vdd - top


def headroom_margins(models, sizes, output, targets, corner):
    """Spare voltage (V) of each stacked device at both ends of the input range.

    output maps "nmos" and "pmos" to the output devices' (W, L). The output follows the
    input in unity gain, which sets the output devices' VDS and so their gate levels.
    """
    nmos, pmos = models["nmos"], models["pmos"]
    scale = targets.bias_scale(corner.name)
    quiescent = scale * targets.output_quiescent_amp * 1e6
    sink_r = rppd_ohm(targets.sink_resistor_um, corner)
    source_r = rppd_ohm(targets.source_resistor_um, corner)
    margins = {}
    for vin in input_range(corner.vdd):
        currents = branch_currents(targets, scale, active_pairs(vin, corner.vdd))
        sink_drop = currents["sink"] * 1e-6 * sink_r
        source_drop = currents["source"] * 1e-6 * source_r
        cascode_n = nmos.vdsat_bound(*targets.nmos_cascode_um, currents["cascode"])
        cascode_p = pmos.vdsat_bound(*targets.pmos_cascode_um, currents["cascode"])
        gate_n = nmos.vgs(*output["nmos"], quiescent, vds=vin)
        gate_p = corner.vdd - pmos.vgs(*output["pmos"], quiescent, vds=corner.vdd - vin)
        bottom, top = fold_levels(models, targets, corner, currents["cascode"],
                                  (gate_n, corner.vdd - gate_p))
        mirror_gate = corner.vdd - source_drop - pmos.vgs(*sizes["source_pmos"],
                                                          currents["source"], vsb=source_drop)

        margins[("summing sink", vin)] = \
            bottom - sink_drop - nmos.vdsat_bound(*sizes["sink_nmos"], currents["sink"])
        margins[("summing source", vin)] = \
            corner.vdd - source_drop - top - pmos.vdsat_bound(*sizes["source_pmos"], currents["source"])
        margins[("NMOS cascode under gate_n", vin)] = gate_n - bottom - cascode_n
        margins[("PMOS cascode over gate_p", vin)] = top - gate_p - cascode_p
        margins[("PMOS cascode over the mirror gate", vin)] = top - mirror_gate - cascode_p

        pair = currents["pair"]
        if "pmos" in pair:
            w, l = sizes["pair_pmos"]
            tail = vin + pmos.vgs(w, l, pair["pmos"])
            margins[("PMOS pair", vin)] = tail - bottom - pmos.vdsat_bound(w, l, pair["pmos"])
        if "nmos" in pair:
            w, l = sizes["pair_nmos"]
            tail = _settle(vin - nmos.vgs(w, l, pair["nmos"]),
                           lambda level: vin - nmos.vgs(w, l, pair["nmos"], vsb=max(level, 0.0)))
            margins[("NMOS pair", vin)] = top - tail - nmos.vdsat_bound(w, l, pair["nmos"])
    return margins


# Solver

@dataclass
class Constraint:
    name: str
    corner: str
    variables: tuple
    margin: object
    vin: float = None


@dataclass
class Sizing:
    block: str
    names: tuple
    x: np.ndarray
    lower: list
    upper: list
    constraints: list
    values: dict = field(default_factory=dict)

    @property
    def sizes(self):
        return dict(zip(self.names, self.x))

    def margins(self, x):
        return {(c.name, c.corner, c.vin): c.margin(x) for c in self.constraints}


def _solve(start, lower, upper, objective, constraints):
    """SLSQP on log sizes; constraint margins are >= 0 when met.

    Two further fixed starts are tried only when the first ends outside the constraints.
    """
    low, high = np.log(lower), np.log(upper)
    starts = [np.log(np.asarray(start, dtype=float)), (low + high) / 2, low + 0.75 * (high - low)]
    best = None
    for x0 in starts:
        result = minimize(lambda x: objective(np.exp(x)), np.clip(x0, low, high), method="SLSQP",
                          bounds=list(zip(low, high)),
                          constraints=[{"type": "ineq", "fun": (lambda x, c=c: c.margin(np.exp(x)))}
                                       for c in constraints],
                          options={"maxiter": 300, "ftol": 1e-10})
        sizes = np.exp(result.x)
        worst = min(c.margin(sizes) for c in constraints)
        score = (worst < -1e-4, objective(sizes))
        if best is None or score < best[0]:
            best = (score, sizes, worst, result.message)
        if not score[0]:
            break
    (infeasible, _), sizes, worst, message = best
    if infeasible:
        raise RuntimeError(f"sizing did not meet its constraints ({message}); "
                           f"worst margin {worst:.3g}")
    return sizes


def binding(sizing):
    """For each size, the tight constraints that hold it, and the sizes held by a bound.

    The tight constraints come most specific first (fewest sizes involved), then by margin,
    so the first names what holds that size rather than a constraint it only takes part in.
    """
    x, names, lower, upper = sizing.x, sizing.names, sizing.lower, sizing.upper
    notes = {name: [] for name in names}
    for name in names:
        tight = [(len(c.variables), c.margin(x), c.corner, c.vin or 0.0, c.name, c)
                 for c in sizing.constraints if name in c.variables]
        tight = [entry for entry in tight if entry[1] < BINDING_TOLERANCE]
        notes[name] = [entry[-1] for entry in sorted(tight, key=lambda entry: entry[:5])]
    bound_notes = {}
    for i, name in enumerate(names):
        if abs(math.log(x[i] / lower[i])) < 1e-3:
            bound_notes[name] = "lower bound"
        elif abs(math.log(x[i] / upper[i])) < 1e-3:
            bound_notes[name] = "upper bound"
    return notes, bound_notes


def size_tgate(models, corners):
    names = ("Wn", "Ln", "Wp", "Lp")
    nmos_l, pmos_l = DEVICES["sg13_hv_nmos"].l_min_um, DEVICES["sg13_hv_pmos"].l_min_um
    lower = [WIDTH_RANGE_UM[0], nmos_l, WIDTH_RANGE_UM[0], pmos_l]
    upper = [WIDTH_RANGE_UM[1], LENGTH_MAX_UM, WIDTH_RANGE_UM[1], LENGTH_MAX_UM]

    constraints = []
    for corner in corners:
        nmos = models[("sg13_hv_nmos", corner.name)]
        pmos = models[("sg13_hv_pmos", corner.name)]
        for vin in switch_inputs(corner.vdd):
            constraints.append(Constraint(
                "Ron", corner.name, names,
                lambda x, n=nmos, p=pmos, v=vin, vdd=corner.vdd:
                    path_conductance(n, p, x, v, vdd) * 1e-6 * RON_DESIGN_OHM - 1.0,
                vin))

        constraints.append(Constraint(
            "Coff budget with wiring", corner.name, names,
            lambda x, n=nmos, p=pmos: 1.0 - (switch_coff(n, p, x) + MUX_WIRE_FF) / COFF_BUDGET_FF))

    def objective(x):
        return max(switch_coff(models[("sg13_hv_nmos", c.name)],
                               models[("sg13_hv_pmos", c.name)], x) for c in corners)

    start = [20.0, nmos_l, 40.0, pmos_l]
    x = _solve(start, lower, upper, lambda x: math.log(objective(x)), constraints)
    sizing = Sizing("tgate", names, x, lower, upper, constraints)
    sizing.values["coff_ff"] = {c.name: switch_coff(models[("sg13_hv_nmos", c.name)],
                                                    models[("sg13_hv_pmos", c.name)], x)
                                for c in corners}
    sizing.values["ron_ohm"] = {}
    for corner in corners:
        nmos = models[("sg13_hv_nmos", corner.name)]
        pmos = models[("sg13_hv_pmos", corner.name)]
        conductance = {vin: path_conductance(nmos, pmos, x, vin, corner.vdd)
                       for vin in switch_inputs(corner.vdd)}
        vin = worst_case(conductance)
        sizing.values["ron_ohm"][corner.name] = (1e6 / conductance[vin], vin)

    well_w, well_l = WELL_SWITCH
    sizing.values["well_switch_ohm"] = {}
    for corner in corners:
        pmos = models[("sg13_hv_pmos", corner.name)]
        overdrive = switch_overdrive(pmos, well_w, well_l, corner.vdd, 0.0)
        conductance = triode_conductance(pmos, well_w, well_l, overdrive)
        sizing.values["well_switch_ohm"][corner.name] = \
            1e6 / conductance if conductance > 0 else math.inf
    return sizing


def size_clamp(models, corners):
    """Midpoint clamp that holds the off T-switch's midpoint near VSS.

    The input switch can pass no more than the injected current, so the clamp is sized to
    carry all of it within CLAMP_HOLD_V.
    """
    names = ("Wc", "Lc")
    nmos_l = DEVICES["sg13_hv_nmos"].l_min_um
    lower = [WIDTH_RANGE_UM[0], nmos_l]
    upper = [WIDTH_RANGE_UM[1], LENGTH_MAX_UM]
    needed_us = INJECTED_UA / CLAMP_HOLD_V

    constraints = []
    for corner in corners:
        nmos = models[("sg13_hv_nmos", corner.name)]
        constraints.append(Constraint(
            "injected current through the clamp", corner.name, names,
            lambda x, n=nmos, vdd=corner.vdd: clamp_conductance(n, x, vdd) / needed_us - 1.0))

    x = _solve([20.0, nmos_l], lower, upper, lambda x: math.log(x[0] * x[1]), constraints)
    sizing = Sizing("tgate", names, x, lower, upper, constraints)
    sizing.values["clamp_ohm"] = {
        corner.name: 1e6 / clamp_conductance(models[("sg13_hv_nmos", corner.name)], x, corner.vdd)
        for corner in corners}
    return sizing


HEADROOM_SIZES = {
    "summing sink": ("Wsn", "Lsn"),
    "summing source": ("Wsp", "Lsp"),
    "NMOS cascode under gate_n": (),
    "PMOS cascode over gate_p": (),
    "PMOS cascode over the mirror gate": ("Wsp", "Lsp"),
    "PMOS pair": ("Wpp", "Lpp"),
    "NMOS pair": ("Wpn", "Lpn"),
}


def _buffer_models(models, corner):
    return {"nmos": models[("sg13_hv_nmos", corner.name)],
            "pmos": models[("sg13_hv_pmos", corner.name)]}


def _input_sizes(x):
    return {"pair_nmos": (x[0], x[1]), "pair_pmos": (x[2], x[3]),
            "sink_nmos": (x[4], x[5]), "source_pmos": (x[6], x[7])}


def size_buffer_input(models, corners, targets, output):
    """Input pairs and summing sources; output maps "nmos" and "pmos" to the output's (W, L)."""
    names = ("Wpn", "Lpn", "Wpp", "Lpp", "Wsn", "Lsn", "Wsp", "Lsp")
    nmos_l, pmos_l = DEVICES["sg13_hv_nmos"].l_min_um, DEVICES["sg13_hv_pmos"].l_min_um
    lower = [WIDTH_RANGE_UM[0], PAIR_LENGTH_UM[0], WIDTH_RANGE_UM[0], PAIR_LENGTH_UM[0],
             WIDTH_RANGE_UM[0], nmos_l, WIDTH_RANGE_UM[0], pmos_l]
    upper = [WIDTH_RANGE_UM[1], PAIR_LENGTH_UM[1], WIDTH_RANGE_UM[1], PAIR_LENGTH_UM[1],
             WIDTH_RANGE_UM[1], LENGTH_MAX_UM, WIDTH_RANGE_UM[1], LENGTH_MAX_UM]
    pair_current = targets.pair_tail_amp / 2 * 1e6
    gm_target = pair_gm_target_us(targets)
    sigma_target = targets.offset_target_mv / 3.0

    constraints = []
    for corner in corners:
        pair = _buffer_models(models, corner)
        current = pair_current * targets.bias_scale(corner.name)

        # gm window at the corner's own current, which sets its GBW
        constraints.append(Constraint(
            "gm NMOS pair", corner.name, ("Wpn", "Lpn"),
            lambda x, m=pair["nmos"], i=current: m.gm(x[0], x[1], i) / gm_target - 1.0))
        constraints.append(Constraint(
            "gm PMOS pair", corner.name, ("Wpp", "Lpp"),
            lambda x, m=pair["pmos"], i=current: m.gm(x[2], x[3], i) / gm_target - 1.0))
        constraints.append(Constraint(
            "gm NMOS pair within spread", corner.name, ("Wpn", "Lpn"),
            lambda x, m=pair["nmos"], i=current:
                PAIR_GM_SPREAD - m.gm(x[0], x[1], i) / gm_target))
        constraints.append(Constraint(
            "gm PMOS pair within spread", corner.name, ("Wpp", "Lpp"),
            lambda x, m=pair["pmos"], i=current:
                PAIR_GM_SPREAD - m.gm(x[2], x[3], i) / gm_target))

        # offset at each input, and the THD that the step between the pairs gives over the seeds
        for vin in targets.inputs_volt:
            constraints.append(Constraint(
                "offset 3 sigma", corner.name, names,
                lambda x, p=pair, c=corner, v=vin:
                    1.0 - offset_sigma_mv(p, _input_sizes(x), targets, c, v) / sigma_target,
                vin))
        constraints.append(Constraint(
            "THD of the N-to-P step over the seeds", corner.name, names,
            lambda x, p=pair, c=corner: thd_margin(p, _input_sizes(x), targets, c) / 10.0))

        # saturation voltages against headroom, at both ends of the input range
        for key in headroom_margins(pair, _input_sizes(upper), output, targets, corner):
            label, vin = key
            constraints.append(Constraint(
                f"headroom of the {label}", corner.name, HEADROOM_SIZES[label],
                lambda x, p=pair, c=corner, k=key:
                    headroom_margins(p, _input_sizes(x), output, targets, c)[k],
                vin))

    def area(x):
        return 2 * (x[0] * x[1] + x[2] * x[3] + x[4] * x[5] + x[6] * x[7])

    start = [120.0, 4.0, 150.0, 2.0, 12.0, 1.4, 45.0, 1.4]
    x = _solve(start, lower, upper, lambda x: math.log(area(x)), constraints)
    sizing = Sizing("buffer", names, x, lower, upper, constraints)
    sizes = _input_sizes(x)
    sizing.values["thd_dbc"] = {}
    sizing.values["offset_sigma_mv"] = {}
    sizing.values["step_sigma_mv"] = {}
    sizing.values["headroom_v"] = {}
    for corner in corners:
        pair = _buffer_models(models, corner)
        for vin in targets.inputs_volt:
            sizing.values["offset_sigma_mv"][(corner.name, vin)] = \
                offset_sigma_mv(pair, sizes, targets, corner, vin)
        sigma = step_sigma_mv(pair, sizes, targets, corner)
        sizing.values["step_sigma_mv"][corner.name] = sigma
        harmonics = handover_harmonics(targets.handover_v[corner.name], corner.vdd / 2,
                                       targets.signal_peak_v)
        sizing.values["thd_dbc"][corner.name] = (harmonics, *thd_statistic(
            harmonics, sigma, targets.matched_thd_dbc[corner.name], targets.mismatch_samples))
        for (label, vin), margin in headroom_margins(pair, sizes, output, targets, corner).items():
            sizing.values["headroom_v"][(corner.name, label, vin)] = margin
    sizing.values["pair_gm_us"] = {}
    for corner in corners:
        current = pair_current * targets.bias_scale(corner.name)
        sizing.values["pair_gm_us"][corner.name] = (
            models[("sg13_hv_nmos", corner.name)].gm(x[0], x[1], current),
            models[("sg13_hv_pmos", corner.name)].gm(x[2], x[3], current))
    return sizing


def size_buffer_output(models, corners, targets):
    names = ("Won", "Lon", "Wop", "Lop")
    nmos_l, pmos_l = DEVICES["sg13_hv_nmos"].l_min_um, DEVICES["sg13_hv_pmos"].l_min_um
    lower = [WIDTH_RANGE_UM[0], nmos_l, WIDTH_RANGE_UM[0], pmos_l]
    upper = [WIDTH_RANGE_UM[1], LENGTH_MAX_UM, WIDTH_RANGE_UM[1], LENGTH_MAX_UM]
    current = targets.output_quiescent_amp * 1e6
    gm_target = output_gm_target_us(targets)

    constraints = []
    for corner in corners:
        nmos = models[("sg13_hv_nmos", corner.name)]
        pmos = models[("sg13_hv_pmos", corner.name)]
        constraints.append(Constraint(
            "output pole NMOS", corner.name, ("Won", "Lon"),
            lambda x, m=nmos: m.gm(x[0], x[1], current) / gm_target - 1.0))
        constraints.append(Constraint(
            "output pole PMOS", corner.name, ("Wop", "Lop"),
            lambda x, m=pmos: m.gm(x[2], x[3], current) / gm_target - 1.0))

    start = [20.0, 0.6, 40.0, 0.6]
    x = _solve(start, lower, upper, lambda x: math.log(x[0] * x[1] + x[2] * x[3]), constraints)
    sizing = Sizing("buffer", names, x, lower, upper, constraints)
    sizing.values["output_gm_us"] = {
        corner.name: (models[("sg13_hv_nmos", corner.name)].gm(x[0], x[1], current),
                      models[("sg13_hv_pmos", corner.name)].gm(x[2], x[3], current))
        for corner in corners}
    return sizing


def output_sizes(sizing):
    sizes = sizing.sizes
    return {"nmos": (sizes["Won"], sizes["Lon"]), "pmos": (sizes["Wop"], sizes["Lop"])}


def size_all(models, corners=None, targets=None):
    corners = corners or load_corners()
    targets = targets or load_buffer_targets(corners=corners)
    output = size_buffer_output(models, corners, targets)
    return {"tgate": size_tgate(models, corners),
            "tgate_clamp": size_clamp(models, corners),
            "buffer_input": size_buffer_input(models, corners, targets, output_sizes(output)),
            "buffer_output": output}

"""Geometric programs for the tgate and the buffer."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, minimize

from . import fit
from .corners import load_buffer_targets, load_corners
from .sweep import DEVICES, fingers, read_sweep, sweep_path

VARIABLES = ("W", "L", "Id")
QUANTITIES = {"gm": "gm_us", "veff": "veff_v", "vth": "vth_v", "gds": "gds_us"}
FREE = (-3.0, 3.0)
RISING = (0.0, 3.0)
FALLING = (-3.0, 0.0)
EXPONENT_BOUNDS = {
    "gm": (RISING, FALLING, RISING),
    "veff": (FALLING, RISING, RISING),
    "vth": (FREE, FREE, FREE),
    "gds": (FREE, FREE, RISING),
}

RON_MAX_OHM = 400.0
RON_DESIGN_OHM = 340.0
COFF_BUDGET_FF = 45.0
MUX_WIRE_FF = 11.0
SWITCH_EDGE_V = 0.3
SWITCH_STEP_V = 0.05
WELL_SWITCH = (2.0, 0.4)
WIDTH_RANGE_UM = (2.0, 100.0)
LENGTH_MAX_UM = 5.0
PAIR_LENGTH_UM = (1.0, 2.0)
PAIR_GM_SPREAD = 1.35
SUMMING_VEFF_MAX_V = 0.4
PAIR_HEADROOM_V = 1.2
OUTPUT_POLE_RATIO = 5.0
DELVTO_MV_UM = {"sg13_hv_nmos": 7.0, "sg13_hv_pmos": 4.5}
FACTUO_UM = {"sg13_hv_nmos": 0.005, "sg13_hv_pmos": 0.004}
DIMENSION_SIGMA_UM = 0.003
REFERENCE_CURRENT_UA = 100.0
BINDING_TOLERANCE = 1e-3


# Device models

@dataclass
class DeviceModel:
    device: str
    corner: str
    fits: dict
    body: fit.BodyEffect
    veff_range: tuple
    current_range: tuple

    def gm(self, w, l, current):
        return float(self.fits["gm"].model(w, l, current))

    def veff(self, w, l, current):
        return float(self.fits["veff"].model(w, l, current))

    def vth(self, w, l, current, vsb=0.0):
        return float(self.fits["vth"].model(w, l, current)) + float(self.body(vsb))

    def gds(self, w, l, current):
        return float(self.fits["gds"].model(w, l, current))

    def coff(self, w, l):
        return float(self.fits["coff"].model(w, l))


def build_model(device, corner, rows, log=print):
    """Fit gm, Veff, Vt, gds, the off capacitance and the body effect of one sweep."""
    main = rows["vsb_v"] == 0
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

    body_rows = ~main
    if not np.any(body_rows):
        raise ValueError(f"{device} {corner}: sweep has no body-effect rows")
    shifts, vsb = [], []
    for index in np.flatnonzero(body_rows):
        reference = (main & (rows["w_um"] == rows["w_um"][index])
                     & (rows["l_um"] == rows["l_um"][index])
                     & (rows["id_ua"] == rows["id_ua"][index]))
        if not np.any(reference):
            raise ValueError(f"{device} {corner}: body row {index} has no VSB 0 reference")
        vsb.append(rows["vsb_v"][index])
        shifts.append(rows["vth_v"][index] - rows["vth_v"][reference][0])
    body = fit.fit_body_effect(vsb, shifts)

    return DeviceModel(device, corner, fits, body,
                       (float(rows["veff_v"][main].min()), float(rows["veff_v"][main].max())),
                       (float(rows["id_ua"][main].min()), float(rows["id_ua"][main].max())))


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


def summing_current_ua(targets):
    """Summing source current with the folded pair current added, the highest it carries."""
    return (targets.summing_branch_amp + targets.pair_tail_amp / 2) * 1e6


def beta_sigma(device, w, l):
    """Relative current-factor sigma of one device from L, W and mobility mismatch."""
    return math.sqrt((DIMENSION_SIGMA_UM / l) ** 2 + (DIMENSION_SIGMA_UM / w) ** 2
                     + (FACTUO_UM[device] / math.sqrt(w * l)) ** 2)


def vt_sigma_mv(device, w, l):
    return DELVTO_MV_UM[device] / math.sqrt(w * l)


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


def offset_sigma_mv(models, sizes, targets, vin, vdd):
    """Input-referred offset sigma (mV) with each pair's and summing source's share.

    models maps "nmos" and "pmos" to device models; sizes maps "pair_nmos", "pair_pmos",
    "sink_nmos" and "source_pmos" to (W, L).
    """
    pair_current = targets.pair_tail_amp / 2 * 1e6
    variance = 0.0
    gm = {}
    for kind, share in active_pairs(vin, vdd).items():
        w, l = sizes[f"pair_{kind}"]
        gm[kind] = models[kind].gm(w, l, pair_current * share)
    total_gm = sum(gm.values())

    for kind, pair_gm in gm.items():
        model = models[kind]
        w, l = sizes[f"pair_{kind}"]
        current = pair_current * active_pairs(vin, vdd)[kind]
        pair_variance = 2 * (vt_sigma_mv(model.device, w, l) ** 2
                             + (1e3 * current / pair_gm * beta_sigma(model.device, w, l)) ** 2)
        variance += (pair_gm / total_gm) ** 2 * pair_variance

    source_current = summing_current_ua(targets)
    for kind, name in (("nmos", "sink_nmos"), ("pmos", "source_pmos")):
        model = models[kind]
        w, l = sizes[name]
        source_gm = model.gm(w, l, source_current)
        variance += 2 * ((source_gm / total_gm * vt_sigma_mv(model.device, w, l)) ** 2
                         + (1e3 * source_current / total_gm * beta_sigma(model.device, w, l)) ** 2)
    return math.sqrt(variance)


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
    """For each size, the constraint that holds it, and the sizes held by a bound."""
    x, names, lower, upper = sizing.x, sizing.names, sizing.lower, sizing.upper
    notes = {name: [] for name in names}
    for name in names:
        tight = {(c.corner, c.vin or 0.0, c.name): (c, c.margin(x))
                 for c in sizing.constraints if name in c.variables}
        tight = {key: value for key, value in tight.items() if value[1] < BINDING_TOLERANCE}
        if tight:
            key = worst_case({key: margin for key, (_, margin) in tight.items()})
            notes[name].append(tight[key][0])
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
                    switch_conductance(n, p, x, v, vdd) * 1e-6 * RON_DESIGN_OHM - 1.0,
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
        conductance = {vin: switch_conductance(nmos, pmos, x, vin, corner.vdd)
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


def size_buffer_input(models, corners, targets):
    names = ("Wpn", "Lpn", "Wpp", "Lpp", "Wsn", "Lsn", "Wsp", "Lsp")
    nmos_l, pmos_l = DEVICES["sg13_hv_nmos"].l_min_um, DEVICES["sg13_hv_pmos"].l_min_um
    lower = [WIDTH_RANGE_UM[0], PAIR_LENGTH_UM[0], WIDTH_RANGE_UM[0], PAIR_LENGTH_UM[0],
             WIDTH_RANGE_UM[0], nmos_l, WIDTH_RANGE_UM[0], pmos_l]
    upper = [WIDTH_RANGE_UM[1], PAIR_LENGTH_UM[1], WIDTH_RANGE_UM[1], PAIR_LENGTH_UM[1],
             WIDTH_RANGE_UM[1], LENGTH_MAX_UM, WIDTH_RANGE_UM[1], LENGTH_MAX_UM]
    pair_current = targets.pair_tail_amp / 2 * 1e6
    gm_target = pair_gm_target_us(targets)
    source_current = summing_current_ua(targets)
    sigma_target = targets.offset_target_mv / 3.0

    def sizes_of(x):
        return {"pair_nmos": (x[0], x[1]), "pair_pmos": (x[2], x[3]),
                "sink_nmos": (x[4], x[5]), "source_pmos": (x[6], x[7])}

    constraints = []
    for corner in corners:
        pair = {"nmos": models[("sg13_hv_nmos", corner.name)],
                "pmos": models[("sg13_hv_pmos", corner.name)]}
        constraints.append(Constraint(
            "gm NMOS pair", corner.name, ("Wpn", "Lpn"),
            lambda x, m=pair["nmos"]: m.gm(x[0], x[1], pair_current) / gm_target - 1.0))
        constraints.append(Constraint(
            "gm PMOS pair", corner.name, ("Wpp", "Lpp"),
            lambda x, m=pair["pmos"]: m.gm(x[2], x[3], pair_current) / gm_target - 1.0))
        constraints.append(Constraint(
            "gm NMOS pair within spread", corner.name, ("Wpn", "Lpn"),
            lambda x, m=pair["nmos"]: PAIR_GM_SPREAD - m.gm(x[0], x[1], pair_current) / gm_target))
        constraints.append(Constraint(
            "gm PMOS pair within spread", corner.name, ("Wpp", "Lpp"),
            lambda x, m=pair["pmos"]: PAIR_GM_SPREAD - m.gm(x[2], x[3], pair_current) / gm_target))
        constraints.append(Constraint(
            "Veff NMOS sink", corner.name, ("Wsn", "Lsn"),
            lambda x, m=pair["nmos"]: 1.0 - m.veff(x[4], x[5], source_current) / SUMMING_VEFF_MAX_V))
        constraints.append(Constraint(
            "Veff PMOS source", corner.name, ("Wsp", "Lsp"),
            lambda x, m=pair["pmos"]: 1.0 - m.veff(x[6], x[7], source_current) / SUMMING_VEFF_MAX_V))
        for vin in targets.inputs_volt:
            constraints.append(Constraint(
                "offset 3 sigma", corner.name, names,
                lambda x, p=pair, v=vin, vdd=corner.vdd:
                    1.0 - offset_sigma_mv(p, sizes_of(x), targets, v, vdd) / sigma_target,
                vin))

    def area(x):
        return 2 * (x[0] * x[1] + x[2] * x[3] + x[4] * x[5] + x[6] * x[7])

    start = [50.0, 1.5, 50.0, 1.5, 20.0, 2.0, 40.0, 2.0]
    x = _solve(start, lower, upper, lambda x: math.log(area(x)), constraints)
    sizing = Sizing("buffer", names, x, lower, upper, constraints)
    sizing.values["offset_sigma_mv"] = {}
    for corner in corners:
        pair = {"nmos": models[("sg13_hv_nmos", corner.name)],
                "pmos": models[("sg13_hv_pmos", corner.name)]}
        for vin in targets.inputs_volt:
            sizing.values["offset_sigma_mv"][(corner.name, vin)] = \
                offset_sigma_mv(pair, sizes_of(x), targets, vin, corner.vdd)
    sizing.values["pair_gm_us"] = {
        corner.name: (models[("sg13_hv_nmos", corner.name)].gm(x[0], x[1], pair_current),
                      models[("sg13_hv_pmos", corner.name)].gm(x[2], x[3], pair_current))
        for corner in corners}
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


def size_all(models, corners=None, targets=None):
    corners = corners or load_corners()
    targets = targets or load_buffer_targets()
    return {"tgate": size_tgate(models, corners),
            "buffer_input": size_buffer_input(models, corners, targets),
            "buffer_output": size_buffer_output(models, corners, targets)}

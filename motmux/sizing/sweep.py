"""Device sweeps in ngspice."""

import math
import os
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .corners import ROOT, load_corners

SWEEP_DIR = ROOT / "sizing" / "sweeps"
GENERATOR = "motmux.sizing.sweep (python -m motmux.sizing sweep)"

COLUMNS = ("w_um", "l_um", "ng", "id_ua", "vsb_v", "vds_v", "vgs_v", "vth_v", "veff_v",
           "gm_us", "gds_us", "coff_ff", "vdsat_v")
POSITIVE_COLUMNS = ("w_um", "l_um", "ng", "id_ua", "vds_v", "vgs_v", "vth_v", "veff_v",
                    "gm_us", "gds_us", "coff_ff", "vdsat_v")

WIDTHS_UM = (2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0)
CURRENTS_UA = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0, 2000.0, 5000.0)
VDS_V = 1.0
VEFF_WINDOW_V = (0.08, 0.75)
VGS_MAX_V = 3.6
VGS_STEP_V = 0.005
BODY_VSB_V = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0)
BODY_WIDTH_UM = 10.0
BODY_CURRENT_UA = 100.0
DIBL_VDS_V = (1.5, 2.0, 2.5, 3.0, 3.5)
AC_FREQUENCY_HZ = 1e6
MAX_PARALLEL_RUNS = 2


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    l_min_um: float

    @property
    def lengths_um(self):
        return (self.l_min_um, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0)


DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", +1, 0.45),
    "sg13_hv_pmos": Device("sg13_hv_pmos", -1, 0.40),
}


class SweepFileError(ValueError):
    """A sweep file that cannot be used."""

    def __init__(self, path, line, reason):
        super().__init__(f"{path}:{line}: {reason}")
        self.path = path
        self.line = line


def fingers(width_um):
    """Even finger count with fingers of 5 um or less, so the drain sits inside."""
    return 2 * max(1, math.ceil(width_um / 10.0 - 1e-9))


def sweep_path(device, corner_name, folder=SWEEP_DIR):
    return Path(folder) / f"{device}_{corner_name}.csv"


# Deck

def _model_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech"


def _spiceinit(tech):
    osdi = tech / "ngspice" / "osdi"
    return "".join(f"osdi '{osdi / name}'\n"
                   for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))


def _geometries(device):
    return [(w, l) for l in device.lengths_um for w in WIDTHS_UM]


def _deck(device, corner, tech):
    sign = device.polarity
    models = tech / "ngspice" / "models" / "cornerMOShv.lib"
    lines = [f"{device.name} sweep at {corner.name}",
             f".lib \"{models}\" mos_{corner.process}",
             f".temp {corner.temp:g}",
             "Vgate g 0 dc 0"]
    for k, (w, l) in enumerate(_geometries(device)):
        lines.append(f"Vd{k} d{k} 0 dc {sign * VDS_V:g} ac 1")
        lines.append(f"Xg{k} d{k} g 0 0 {device.name} w={w:g}u l={l:g}u ng={fingers(w)}")
    for j, vsb in enumerate(BODY_VSB_V):
        w, l = BODY_WIDTH_UM, device.l_min_um
        lines.append(f"Vs{j} s{j} 0 dc {sign * vsb:g}")
        lines.append(f"Vo{j} o{j} g dc {sign * vsb:g}")
        lines.append(f"Ve{j} e{j} s{j} dc {sign * VDS_V:g}")
        lines.append(f"Xb{j} e{j} o{j} s{j} 0 {device.name} w={w:g}u l={l:g}u ng={fingers(w)}")
    for j, vds in enumerate(DIBL_VDS_V):
        w, l = BODY_WIDTH_UM, device.l_min_um
        lines.append(f"Vh{j} h{j} 0 dc {sign * vds:g}")
        lines.append(f"Xh{j} h{j} g 0 0 {device.name} w={w:g}u l={l:g}u ng={fingers(w)}")

    instances = [f"g{k}" for k in range(len(_geometries(device)))]
    instances += [f"b{j}" for j in range(len(BODY_VSB_V))]
    instances += [f"h{j}" for j in range(len(DIBL_VDS_V))]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name in instances:
        device_path = f"@n.x{name}.n{device.name}"
        control.append("save " + " ".join(f"{device_path}[{q}]"
                                          for q in ("ids", "gm", "gds", "vth", "vdss")))
    for k in range(len(_geometries(device))):
        control.append(f"save vd{k}#branch")
    control.append(f"dc Vgate 0 {sign * VGS_MAX_V:g} {sign * VGS_STEP_V:g}")
    for name in instances:
        device_path = f"@n.x{name}.n{device.name}"
        vectors = " ".join(f"{device_path}[{q}]" for q in ("ids", "gm", "gds", "vth", "vdss"))
        control.append(f"wrdata dc_{name}.txt {vectors}")
    control.append(f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}")
    for k in range(len(_geometries(device))):
        control.append(f"let coff{k} = abs(imag(vd{k}#branch)) / (2 * 3.141592653589793 * {AC_FREQUENCY_HZ:g})")
        control.append(f"wrdata ac_g{k}.txt coff{k}")
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# Run

def _read_columns(path):
    return np.loadtxt(path, skiprows=1, ndmin=2)


def _interpolate(curve, target_amp):
    vgs, ids, gm, gds, vth, vdss = curve
    if target_amp <= ids[0] or target_amp >= ids[-1]:
        return None
    above = int(np.argmax(ids >= target_amp))
    if above == 0 or np.any(np.diff(ids[:above + 1]) <= 0):
        return None
    below = above - 1
    t = (math.log(target_amp) - math.log(ids[below])) / (math.log(ids[above]) - math.log(ids[below]))
    pick = lambda values: values[below] + t * (values[above] - values[below])
    return pick(vgs), pick(gm), pick(gds), pick(vth), pick(vdss)


def _curve(folder, name):
    data = _read_columns(folder / f"dc_{name}.txt")
    vgs = np.abs(data[:, 0])
    ids, gm, gds, vth, vdss = (np.abs(data[:, i]) for i in range(1, 6))
    keep = ids > 0
    return vgs[keep], ids[keep], gm[keep], gds[keep], vth[keep], vdss[keep]


def _row(w, l, current_ua, vsb, point, coff_farad, vds=VDS_V):
    vgs, gm, gds, vth, vdss = point
    return {"w_um": w, "l_um": l, "ng": fingers(w), "id_ua": current_ua, "vsb_v": vsb,
            "vds_v": vds, "vgs_v": vgs, "vth_v": vth, "veff_v": vgs - vth,
            "gm_us": gm * 1e6, "gds_us": gds * 1e6, "coff_ff": coff_farad * 1e15,
            "vdsat_v": vdss}


def _saturated(row):
    low, high = VEFF_WINDOW_V
    return low <= row["veff_v"] <= high and row["vdsat_v"] < 0.8 * VDS_V


def run_one(device, corner, workdir=None, ngspice="ngspice"):
    """Sweep one device at one corner and return its rows."""
    tech = _model_dir()
    with tempfile.TemporaryDirectory(prefix=f"sweep_{device.name}_{corner.name}_",
                                     dir=workdir) as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text(_spiceinit(tech))
        (folder / "sweep.sp").write_text(_deck(device, corner, tech))
        result = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
        output = result.stdout + result.stderr
        if result.returncode != 0 or any(line.lstrip().startswith("Error")
                                         for line in output.splitlines()):
            tail = "\n".join(output.splitlines()[-20:])
            raise RuntimeError(f"ngspice failed on {device.name} at {corner.name}:\n{tail}")

        rows = []
        coff = {}
        for k, (w, l) in enumerate(_geometries(device)):
            coff[(w, l)] = float(_read_columns(folder / f"ac_g{k}.txt")[0, 1])
            curve = _curve(folder, f"g{k}")
            for current in CURRENTS_UA:
                point = _interpolate(curve, current * 1e-6)
                if point is None:
                    continue
                row = _row(w, l, current, 0.0, point, coff[(w, l)])
                if _saturated(row):
                    rows.append(row)

        body_geometry = (BODY_WIDTH_UM, device.l_min_um)
        if not any((r["w_um"], r["l_um"], r["id_ua"]) == (*body_geometry, BODY_CURRENT_UA)
                   for r in rows):
            raise RuntimeError(f"{device.name} at {corner.name}: body reference point left the "
                               "saturation window")
        for j, vsb in enumerate(BODY_VSB_V):
            point = _interpolate(_curve(folder, f"b{j}"), BODY_CURRENT_UA * 1e-6)
            if point is None:
                raise RuntimeError(f"{device.name} at {corner.name}: no body point at VSB {vsb} V")
            rows.append(_row(*body_geometry, BODY_CURRENT_UA, vsb, point, coff[body_geometry]))
        for j, vds in enumerate(DIBL_VDS_V):
            point = _interpolate(_curve(folder, f"h{j}"), BODY_CURRENT_UA * 1e-6)
            if point is None:
                raise RuntimeError(f"{device.name} at {corner.name}: no drain point at VDS {vds} V")
            rows.append(_row(*body_geometry, BODY_CURRENT_UA, 0.0, point, coff[body_geometry], vds))
    return rows


# Sweep files

def write_sweep(path, device_name, corner, rows):
    path = Path(path)
    lines = [f"# generated by {GENERATOR}",
             f"# {device_name} at {corner.name} ({corner.process}, {corner.temp:g} C); "
             f"saturation at |VDS| {VDS_V:g} V, source and bulk tied, except rows with vsb_v > 0 "
             f"or another vds_v; "
             f"coff_ff is the drain capacitance held off at |VDB| {VDS_V:g} V; "
             "vdsat_v is the model's drain saturation voltage",
             ",".join(COLUMNS)]
    for row in rows:
        fields = []
        for column in COLUMNS:
            value = row[column]
            fields.append(str(int(value)) if column == "ng" else f"{value:.6g}")
        lines.append(",".join(fields))
    lines.append(f"# end {len(rows)} rows")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_sweep(path):
    """Read a sweep file into a dict of numpy columns, refusing anything malformed."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SweepFileError(path, 0, "sweep file not found") from None
    except UnicodeDecodeError:
        raise SweepFileError(path, 0, "not a text file") from None

    lines = text.splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise SweepFileError(path, 1, "first line must name the generator")
    body_start = next((i for i, line in enumerate(lines) if not line.startswith("#")), None)
    if body_start is None:
        raise SweepFileError(path, len(lines), "no column header")
    header = [name.strip() for name in lines[body_start].split(",")]
    if tuple(header) != COLUMNS:
        raise SweepFileError(path, body_start + 1,
                             f"column header must be {','.join(COLUMNS)}")

    values = []
    trailer = None
    for number, line in enumerate(lines[body_start + 1:], start=body_start + 2):
        if trailer is not None:
            raise SweepFileError(path, number, "text after the end line")
        if line.startswith("# end "):
            trailer = (number, line)
            continue
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise SweepFileError(path, number,
                                 f"expected {len(COLUMNS)} fields, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SweepFileError(path, number, f"not a number in '{line}'") from None
        for column, value in zip(COLUMNS, row):
            if not math.isfinite(value):
                raise SweepFileError(path, number, f"{column} is not finite")
            if column in POSITIVE_COLUMNS and value <= 0:
                raise SweepFileError(path, number, f"{column} must be positive, got {value:g}")
            if column == "vsb_v" and value < 0:
                raise SweepFileError(path, number, f"vsb_v must not be negative, got {value:g}")
        values.append(row)

    if trailer is None:
        raise SweepFileError(path, len(lines), "truncated: no end line")
    number, line = trailer
    try:
        count = int(line.split()[2])
    except (IndexError, ValueError):
        raise SweepFileError(path, number, f"unreadable end line '{line}'") from None
    if count != len(values):
        raise SweepFileError(path, number, f"end line counts {count} rows, file holds {len(values)}")
    if not values:
        raise SweepFileError(path, number, "no data rows")

    table = np.array(values)
    return {column: table[:, i] for i, column in enumerate(COLUMNS)}


# Flow

def run_all(folder=SWEEP_DIR, corner_names=None, workdir=None):
    corners = [c for c in load_corners() if corner_names is None or c.name in corner_names]
    jobs = [(device, corner) for corner in corners for device in DEVICES.values()]

    def job(item):
        device, corner = item
        print(f"sweep {device.name} at {corner.name}", flush=True)
        rows = run_one(device, corner, workdir=workdir)
        path = sweep_path(device.name, corner.name, folder)
        write_sweep(path, device.name, corner, rows)
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
              f"({len(rows)} rows)", flush=True)
        return path

    with ThreadPoolExecutor(max_workers=MAX_PARALLEL_RUNS) as pool:
        return list(pool.map(job, jobs))


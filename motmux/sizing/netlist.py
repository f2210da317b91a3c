"""Sized devices as drawn in the netlists."""

import re
from dataclasses import dataclass
from pathlib import Path

from .corners import ROOT
from .sweep import fingers

FINGER_GRID_UM = 0.05
LENGTH_GRID_UM = 0.05

# program sizes and the instances that carry them
SIZED_DEVICES = (
    ("tgate", "switch NMOS", "tgate", "Wn", "Ln", ("XMN1", "XMN2")),
    ("tgate", "switch PMOS", "tgate", "Wp", "Lp", ("XMP1", "XMP2")),
    ("tgate_clamp", "midpoint clamp NMOS", "tgate", "Wc", "Lc", ("XMC",)),
    ("buffer_input", "input pair NMOS", "buffer", "Wpn", "Lpn", ("XMN1", "XMN2")),
    ("buffer_input", "input pair PMOS", "buffer", "Wpp", "Lpp", ("XMP1", "XMP2")),
    ("buffer_input", "summing sink NMOS", "buffer", "Wsn", "Lsn", ("XMB1", "XMB2")),
    ("buffer_input", "summing source PMOS", "buffer", "Wsp", "Lsp", ("XMT1", "XMT2")),
    ("buffer_output", "output NMOS", "buffer", "Won", "Lon", ("XMNO",)),
    ("buffer_output", "output PMOS", "buffer", "Wop", "Lop", ("XMPO",)),
)

_SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}
_VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unm]?)$")


class NetlistError(ValueError):
    """A netlist that cannot be read for its device sizes."""


@dataclass(frozen=True)
class Drawn:
    name: str
    w_um: float
    l_um: float
    ng: int


def netlist_path(block, folder=None):
    return Path(folder or ROOT / "circuit") / f"{block}.sp"


def _micron(path, number, key, text):
    match = _VALUE.match(text)
    if not match:
        raise NetlistError(f"{path}:{number}: {key}={text} is not a length")
    return float(match.group(1)) * _SCALE[match.group(2)]


def read_devices(path):
    """Every MOS instance of a netlist by name, with W and L in um and its finger count."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise NetlistError(f"{path}: netlist not found") from None
    devices = {}
    for number, line in enumerate(lines, start=1):
        body = line.split("$")[0].split()
        if not body or not body[0].upper().startswith("XM"):
            continue
        params = {}
        for token in body[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                params[key.lower()] = value
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{path}:{number}: {body[0]} has no w= or l=")
        try:
            ng = int(params.get("ng", "1"))
        except ValueError:
            raise NetlistError(f"{path}:{number}: ng={params['ng']} is not a count") from None
        name = body[0].upper()
        if name in devices:
            raise NetlistError(f"{path}:{number}: {name} appears twice")
        devices[name] = Drawn(name, _micron(path, number, "w", params["w"]),
                              _micron(path, number, "l", params["l"]), ng)
    return devices


def total_units(devices, instance):
    """A device as the sum of its units (INSTANCE_1, INSTANCE_2, ...), or the instance itself.

    Units must share L and the finger width. Returns None when neither is in the netlist.
    """
    unit_name = re.compile(re.escape(instance) + r"_[0-9]+$")
    units = [drawn for name, drawn in sorted(devices.items()) if unit_name.match(name)]
    whole = devices.get(instance)
    if whole is not None and units:
        raise NetlistError(f"{instance} appears both whole and as units")
    if whole is not None or not units:
        return whole
    first = units[0]
    for unit in units[1:]:
        if abs(unit.l_um - first.l_um) > 1e-6:
            raise NetlistError(f"{unit.name} has L {unit.l_um:g} um, {first.name} {first.l_um:g} um")
        if abs(unit.w_um / unit.ng - first.w_um / first.ng) > 1e-6:
            raise NetlistError(f"{unit.name} has another finger width than {first.name}")
    return Drawn(instance, round(sum(unit.w_um for unit in units), 6), first.l_um,
                 sum(unit.ng for unit in units))


def on_grid(w_um, l_um):
    """Width, length and fingers as drawn: each finger and the length on a 0.05 um grid."""
    ng = fingers(w_um)
    finger = round(w_um / ng / FINGER_GRID_UM) * FINGER_GRID_UM
    length = round(l_um / LENGTH_GRID_UM) * LENGTH_GRID_UM
    return round(finger * ng, 6), round(length, 6), ng


def tolerance(ng):
    """Largest difference that rounding to the grid leaves in W and in L (um)."""
    return ng * FINGER_GRID_UM / 2, LENGTH_GRID_UM / 2


def compare(program, folder=None):
    """Program sizes against the netlists' instances.

    program maps (key, W name) to the program's W and (key, L name) to its L. Returns one
    row per sized device and a list of the differences beyond the rounding.
    """
    netlists = {}
    rows, errors = [], []
    for key, label, block, width, length, instances in SIZED_DEVICES:
        if block not in netlists:
            netlists[block] = read_devices(netlist_path(block, folder))
        w_prog, l_prog = program[(key, width)], program[(key, length)]
        for instance in instances:
            try:
                drawn = total_units(netlists[block], instance)
            except NetlistError as error:
                errors.append(f"{block}: {error}")
                continue
            if drawn is None:
                errors.append(f"{block}: {instance} ({label}) is not in the netlist")
                continue
            w_tol, l_tol = tolerance(drawn.ng)
            # the program's sizes are read back from the report at three decimals
            slack = 1e-3
            if abs(drawn.w_um - w_prog) > w_tol + slack or abs(drawn.l_um - l_prog) > l_tol + slack:
                errors.append(f"{block}: {instance} ({label}) is W {drawn.w_um:g} L {drawn.l_um:g} "
                              f"um, the program gives W {w_prog:.3f} L {l_prog:.3f} um")
            rows.append((block, label, instance, w_prog, l_prog, drawn))
    return rows, errors

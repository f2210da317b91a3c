"""Corners and buffer targets."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "motmux.limits.toml"
BUFFER_TARGETS = ROOT / "sizing" / "buffer_targets.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class BufferTargets:
    gbw_hz: float
    miller_farad: float
    load_farad: float
    pair_tail_amp: float
    summing_branch_amp: float
    output_quiescent_amp: float
    offset_target_mv: float
    inputs_volt: tuple
    thd_limit_dbc: float
    mismatch_samples: float
    signal_peak_v: float
    matched_thd_dbc: dict
    handover_v: dict
    bias_nominal_ua: float
    bias_ua: dict
    sink_resistor_um: tuple
    source_resistor_um: tuple
    nmos_cascode_um: tuple
    pmos_cascode_um: tuple
    cascode_bias_amp: float
    nmos_cascode_bias_um: tuple
    pmos_cascode_bias_um: tuple
    nmos_cascode_resistor_um: tuple
    pmos_cascode_resistor_um: tuple

    def bias_scale(self, corner_name):
        """Every buffer current at a corner over its nominal value."""
        if corner_name not in self.bias_ua:
            raise ValueError(f"buffer targets give no bias current at {corner_name}")
        return self.bias_ua[corner_name] / self.bias_nominal_ua


GEOMETRIES = ("sink_resistor_um", "source_resistor_um", "nmos_cascode_um", "pmos_cascode_um",
              "nmos_cascode_bias_um", "pmos_cascode_bias_um", "nmos_cascode_resistor_um",
              "pmos_cascode_resistor_um")


def _read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def load_corners(path=LIMITS):
    data = _read_toml(path)
    corners = []
    for entry in data.get("corner", []):
        corners.append(Corner(
            name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
            temp=float(entry["temp"]), res=entry.get("res", "typ"), cap=entry.get("cap", "typ")))
    if not corners:
        raise ValueError(f"{path}: no [[corner]] entries")
    return corners


def _positive(path, name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{path}: {name} must be a number, got {value!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{path}: {name} must be positive, got {value}")
    return number


def load_buffer_targets(path=BUFFER_TARGETS, corners=None):
    data = _read_toml(path)
    fields = BufferTargets.__dataclass_fields__
    missing = [name for name in fields if name not in data]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    values = {}
    for name in fields:
        value = data[name]
        if name == "inputs_volt":
            values[name] = tuple(_positive(path, name, v) for v in value)
        elif name == "bias_ua":
            if not isinstance(value, dict) or not value:
                raise ValueError(f"{path}: bias_ua must map each corner to a current")
            values[name] = {corner: _positive(path, f"bias_ua.{corner}", v)
                            for corner, v in value.items()}
        elif name in GEOMETRIES:
            if not isinstance(value, list) or len(value) != 2:
                raise ValueError(f"{path}: {name} must be [W, L] in um")
            values[name] = tuple(_positive(path, name, v) for v in value)
        elif name == "thd_limit_dbc":
            number = float(value)
            if not (math.isfinite(number) and number < 0):
                raise ValueError(f"{path}: thd_limit_dbc must be negative, got {value}")
            values[name] = number
        elif name == "mismatch_samples":
            if not isinstance(value, int) or value < 3:
                raise ValueError(f"{path}: mismatch_samples must be a count of 3 or more")
            values[name] = value
        elif name == "matched_thd_dbc":
            if not isinstance(value, dict) or not value:
                raise ValueError(f"{path}: matched_thd_dbc must map each corner to a THD")
            values[name] = {}
            for corner, thd in value.items():
                if not (isinstance(thd, (int, float)) and math.isfinite(thd) and thd < 0):
                    raise ValueError(f"{path}: matched_thd_dbc.{corner} must be negative, "
                                     f"got {thd!r}")
                values[name][corner] = float(thd)
        elif name == "handover_v":
            if not isinstance(value, dict) or not value:
                raise ValueError(f"{path}: handover_v must map each corner to [low, high]")
            values[name] = {}
            for corner, edges in value.items():
                if not isinstance(edges, list) or len(edges) != 2:
                    raise ValueError(f"{path}: handover_v.{corner} must be [low, high] in V")
                low, high = (_positive(path, f"handover_v.{corner}", v) for v in edges)
                if not high > low:
                    raise ValueError(f"{path}: handover_v.{corner} must rise, got {edges}")
                values[name][corner] = (low, high)
        else:
            values[name] = _positive(path, name, value)
    for corner in corners or load_corners():
        for name in ("bias_ua", "matched_thd_dbc", "handover_v"):
            if corner.name not in values[name]:
                raise ValueError(f"{path}: {name} has no entry for corner {corner.name}")
    return BufferTargets(**values)

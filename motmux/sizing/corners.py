"""Corners and buffer targets."""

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


def load_buffer_targets(path=BUFFER_TARGETS):
    data = _read_toml(path)
    fields = BufferTargets.__dataclass_fields__
    missing = [name for name in fields if name not in data]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    values = {name: data[name] for name in fields}
    values["inputs_volt"] = tuple(float(v) for v in values["inputs_volt"])
    for name, value in values.items():
        if name != "inputs_volt" and not float(value) > 0:
            raise ValueError(f"{path}: {name} must be positive, got {value}")
        if name != "inputs_volt":
            values[name] = float(value)
    return BufferTargets(**values)

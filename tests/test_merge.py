# Finger merge of extracted netlists

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge.py"
CASES = Path(__file__).parent / "cases" / "merge"

spec = importlib.util.spec_from_file_location("layout_merge", SCRIPT)
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def devices(text):
    """Return (name, model, w, l, m) of every MOS line."""
    found = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in merge.MOS_MODELS:
            values = dict(word.split("=") for word in words[6:])
            found.add((words[0], words[5], values["w"], values["l"], values["m"]))
    return found


def test_known_netlist_merged_exactly(tmp_path):
    print("two units of two NMOS fingers, one PMOS of three, a shorted dummy and a single finger")
    target = tmp_path / "amp.spice"
    result = run(CASES / "known.spice", target)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert target.read_text() == (CASES / "known_merged.spice").read_text()
    assert "9 MOS fingers into 4 devices, 1 shorted dummies dropped" in result.stdout


def test_units_with_equal_terminals_kept_apart():
    print("each unit of a pair keeps its own device, named after its first finger")
    text, counts = merge.merge(merge.read(CASES / "known.spice"))
    assert ("X0", "sg13_hv_nmos", "2u", "1u", "2") in devices(text)
    assert ("X3", "sg13_hv_nmos", "2u", "1u", "2") in devices(text)
    assert counts["devices"] == 4


def test_unequal_length_width_or_model_not_merged():
    print("fingers alike but for L, W or model stay separate devices")
    text, counts = merge.merge(merge.read(CASES / "unequal.spice"))
    assert devices(text) == {
        ("X0", "sg13_hv_nmos", "2u", "1u", "2"),
        ("X2", "sg13_hv_nmos", "2u", "2u", "2"),
        ("X4", "sg13_hv_pmos", "2u", "1u", "2"),
        ("X6", "sg13_hv_nmos", "3u", "1u", "2"),
    }
    assert counts == {"fingers": 8, "devices": 4, "dropped": 0, "farads": 0.0}


def test_junctions_follow_their_nets():
    print("a finger written source first adds its source to the merged drain")
    text, _ = merge.merge(merge.read(CASES / "known.spice"))
    line = next(line for line in text.splitlines() if line.startswith("X1 "))
    values = dict(word.split("=") for word in line.split()[6:])
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == ("0.72p", "0.72p", "4.48u", "4.48u")
    line = next(line for line in text.splitlines() if line.startswith("X0 "))
    values = dict(word.split("=") for word in line.split()[6:])
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == ("0.38p", "0.68p", "2.38u", "4.68u")


def test_capacitors_kept_exactly():
    print("every capacitor, resistor and other element passes unchanged")
    source = (CASES / "known.spice").read_text().splitlines()
    text, counts = merge.merge(merge.read(CASES / "known.spice"))
    kept = [line for line in source if line[:1] in "CR" or " rppd " in line]
    assert kept and all(line in text.splitlines() for line in kept)
    assert counts["farads"] == pytest.approx(1.2345e-15 + 2e-17 + 3.25e-16, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("garbled_nets.spice", "needs four nets"),
    ("garbled_width.spice", "'2x' is no number"),
    ("garbled_capacitor.spice", "needs two nets and a value"),
    ("unexpected_element.spice", "unexpected element M1"),
    ("unexpected_parameter.spice", "unexpected parameter ng"),
    ("missing_junction.spice", "lacks as, ps"),
    ("no_ends.spice", "no complete .subckt"),
    ("uneven.spice", "3 fingers of sg13_hv_nmos on a g b VSS show 4 diffusion ends"),
    ("absent.spice", "can't read"),
])
def test_bad_input_refused(tmp_path, name, message):
    print(f"{name} must fail with '{message}'")
    target = tmp_path / "out.spice"
    result = run(CASES / name, target)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()

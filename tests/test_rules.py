# Latch-up and wide-metal spacing checks

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]


def draw(shapes, keep_required=True):
    """Return a one-cell layout of (layer name, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    if keep_required:
        # Place a tie and a Metal1 square far away, so every layout holds the layers the check needs.
        shapes = list(shapes) + [("Activ", -500, -500, -499, -499), ("pSD", -500.2, -500.2, -498.8, -498.8),
                                 ("Metal1", -500, -500, -499, -499)]
    for name, *box in shapes:
        index = layout.layer(*rules.LAYERS[name])
        top.shapes(index).insert(db.DBox(*box))
    return layout


def only(name, count):
    """Return the counts expected when one rule alone finds violations."""
    expected = {rule: 0 for rule in rules.RULE_NAMES}
    expected[name] = count
    return expected


def n_plus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


# LU.b

@pytest.mark.parametrize("farthest, count", [(19.0, 0), (21.0, 1)])
def test_tie_distance(farthest, count):
    print(f"N+ area whose farthest part is {farthest} um from a tie")
    layout = draw(n_plus(0, 0, 1, 1) + tie(farthest, 0, farthest + 1, 1))
    assert rules.measure(layout) == only("lub", count)


# A tie offset by 14.2 um in x and in y lies 20.2 um from the far corner of the N+ square,
# although a square reach of 20 um would cover it.
@pytest.mark.parametrize("offset, count", [(13.9, 0), (14.2, 1)])
def test_tie_distance_is_euclidean(offset, count):
    print(f"tie diagonal to a small N+ area at {offset} um in x and in y")
    layout = draw(n_plus(0, 0, 0.1, 0.1) + tie(0.1 + offset, 0.1 + offset, 1.1 + offset, 1.1 + offset))
    assert rules.measure(layout) == only("lub", count)


def test_every_part_of_the_area_counts():
    print("tie 19.5 um from the near edge of a 1 um N+ area, 20.5 um from its far edge")
    layout = draw(n_plus(0, 0, 1, 1) + tie(20.5, 0, 21.5, 1))
    assert rules.measure(layout) == only("lub", 1)


def test_n_plus_in_nwell_needs_no_tie():
    print("N+ area inside an NWell with no tie at all")
    layout = draw(n_plus(0, 0, 1, 1) + [("NWell", -1, -1, 2, 2), ("Metal1", 5, 5, 6, 6)], keep_required=False)
    assert rules.measure(layout) == only("lub", 0)


def test_n_plus_without_tie_fails():
    print("N+ area with no tie at all")
    layout = draw(n_plus(0, 0, 1, 1) + [("Metal1", 5, 5, 6, 6)], keep_required=False)
    assert rules.measure(layout) == only("lub", 1)


def test_tie_inside_nwell_does_not_count():
    print("P+ area inside an NWell beside an N+ area in the substrate")
    layout = draw(n_plus(0, 0, 1, 1) + tie(3, 0, 4, 1) + [("NWell", 2, -1, 5, 2), ("Metal1", 5, 5, 6, 6)],
                  keep_required=False)
    assert rules.measure(layout) == only("lub", 1)


def test_tie_in_a_subcell_counts():
    print("tie drawn in a placed subcell")
    layout = draw(n_plus(0, 0, 1, 1))
    child = layout.create_cell("TIE")
    for name, *box in tie(0, 0, 1, 1):
        child.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(*box))
    top = layout.cell("TOP")
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(10, 0)))
    assert rules.measure(layout) == only("lub", 0)


# spacing beside wide Metal1

@pytest.mark.parametrize("space, count", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_wide_line(space, count):
    print(f"Metal1 0.2 um line {space} um beside a 0.31 um line over 1.1 um")
    layout = draw([("Metal1", 0, 0, 0.31, 1.1), ("Metal1", 0.31 + space, 0, 0.51 + space, 1.1)])
    assert rules.measure(layout) == only("metal1_wide_space", count)


def test_metal1_narrow_pair_passes():
    print("two 0.2 um Metal1 lines 0.21 um apart")
    layout = draw([("Metal1", 0, 0, 0.2, 1.1), ("Metal1", 0.41, 0, 0.61, 1.1)])
    assert rules.measure(layout) == only("metal1_wide_space", 0)


def test_metal1_line_of_exactly_the_width_passes():
    print("Metal1 0.2 um line 0.21 um beside a 0.30 um line")
    layout = draw([("Metal1", 0, 0, 0.3, 1.1), ("Metal1", 0.51, 0, 0.71, 1.1)])
    assert rules.measure(layout) == only("metal1_wide_space", 0)


@pytest.mark.parametrize("wide_length, neighbour_length", [(0.9, 0.9), (0.9, 5.0), (5.0, 0.9)])
def test_metal1_short_run_passes(wide_length, neighbour_length):
    print(f"Metal1 lines 0.21 um apart, {wide_length} um of wide line beside {neighbour_length} um")
    layout = draw([("Metal1", 0, 0, 0.31, wide_length), ("Metal1", 0.52, 0, 0.72, neighbour_length)])
    assert rules.measure(layout) == only("metal1_wide_space", 0)


def test_metal1_run_beside_the_wide_part_alone():
    print("Metal1 line 0.21 um beside a line that is 0.31 um wide for 0.5 um of its 5 um")
    layout = draw([("Metal1", 0.11, 0, 0.31, 5), ("Metal1", 0, 2, 0.31, 2.5), ("Metal1", 0.52, 0, 0.72, 5)])
    assert rules.measure(layout) == only("metal1_wide_space", 0)


def test_metal1_two_wide_lines_fail_once():
    print("two 0.31 um Metal1 lines 0.21 um apart over 1.1 um")
    layout = draw([("Metal1", 0, 0, 0.31, 1.1), ("Metal1", 0.52, 0, 0.83, 1.1)])
    assert rules.measure(layout) == only("metal1_wide_space", 1)


def test_metal1_notch_fails():
    print("narrow arm of one Metal1 shape folded back 0.21 um beside its own wide part")
    layout = draw([("Metal1", 0, 0, 0.31, 3), ("Metal1", 0.31, 2.8, 0.72, 3), ("Metal1", 0.52, 0.5, 0.72, 3)])
    assert rules.measure(layout) == only("metal1_wide_space", 1)


# spacing beside wide Metal2 to Metal5

@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("space, count", [(0.23, 1), (0.25, 0)])
def test_upper_metal_beside_wide_line(layer, space, count):
    print(f"{layer} 0.2 um line {space} um beside a 0.4 um line over 1.1 um")
    layout = draw([(layer, 0, 0, 0.4, 1.1), (layer, 0.4 + space, 0, 0.6 + space, 1.1)])
    assert rules.measure(layout) == only(f"{layer.lower()}_wide_space", count)


@pytest.mark.parametrize("layer", METALS)
def test_upper_metal_line_of_exactly_the_width_passes(layer):
    print(f"{layer} 0.2 um line 0.23 um beside a 0.39 um line")
    layout = draw([(layer, 0, 0, 0.39, 1.1), (layer, 0.62, 0, 0.82, 1.1)])
    assert rules.measure(layout) == only(f"{layer.lower()}_wide_space", 0)


# spacing beside 10 um plates

@pytest.mark.parametrize("layer", ["Metal1"] + METALS)
@pytest.mark.parametrize("space, count", [(0.59, 1), (0.61, 0)])
def test_beside_ten_micron_plate(layer, space, count):
    print(f"{layer} 0.5 um line {space} um beside a 10.1 um plate over 10.1 um")
    layout = draw([(layer, 0, 0, 10.1, 10.1), (layer, 10.1 + space, 0, 10.6 + space, 10.1)])
    assert rules.measure(layout) == only(f"{layer.lower()}_10um_space", count)


@pytest.mark.parametrize("layer", ["Metal1"] + METALS)
def test_ten_micron_plate_short_run_passes(layer):
    print(f"{layer} 0.5 um line 0.59 um beside a 10.1 um plate over 9.9 um")
    layout = draw([(layer, 0, 0, 10.1, 20), (layer, 10.69, 0, 11.19, 9.9)])
    assert rules.measure(layout) == only(f"{layer.lower()}_10um_space", 0)


# spacing beside wide TopMetal2

@pytest.mark.parametrize("space, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2_beside_wide_line(space, count):
    print(f"TopMetal2 2 um line {space} um beside a 5.1 um line over 51 um")
    layout = draw([("TopMetal2", 0, 0, 5.1, 51), ("TopMetal2", 5.1 + space, 0, 7.1 + space, 51)])
    assert rules.measure(layout) == only("topmetal2_wide_space", count)


@pytest.mark.parametrize("width, length", [(5.0, 51), (5.1, 49)])
def test_topmetal2_narrow_or_short_passes(width, length):
    print(f"TopMetal2 2 um line 4.9 um beside a {width} um line over {length} um")
    layout = draw([("TopMetal2", 0, 0, width, length), ("TopMetal2", width + 4.9, 0, width + 6.9, length)])
    assert rules.measure(layout) == only("topmetal2_wide_space", 0)


# the command

def run_command(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True,
                          cwd=ROOT, timeout=120)


def test_command_prints_every_figure(tmp_path):
    print("command on a GDS with one LU.b and one Metal1 violation")
    layout = draw(n_plus(0, 0, 1, 1) + tie(25, 0, 26, 1) +
                  [("Metal1", 0, 0, 0.31, 1.1), ("Metal1", 0.52, 0, 0.72, 1.1)])
    path = tmp_path / "buffer.gds"
    layout.write(str(path))
    result = run_command(path)
    assert result.returncode == 0, result.stderr
    expected = [f"buffer_{name}_violations = {1 if name in ('lub', 'metal1_wide_space') else 0}"
                for name in rules.RULE_NAMES]
    assert result.stdout.splitlines() == expected


@pytest.mark.parametrize("violations, code", [(False, 0), (True, 1)])
def test_strict_command_fails_on_a_violation(tmp_path, violations, code):
    print(f"strict command on a GDS {'with' if violations else 'without'} a Metal1 violation")
    space = 0.21 if violations else 0.23
    layout = draw([("Metal1", 0, 0, 0.31, 1.1), ("Metal1", 0.31 + space, 0, 0.51 + space, 1.1)])
    path = tmp_path / "bias.gds"
    layout.write(str(path))
    result = subprocess.run([sys.executable, str(SCRIPT), "--strict", str(path)], capture_output=True,
                            text=True, cwd=ROOT, timeout=120)
    assert result.returncode == code, result.stderr
    assert f"bias_metal1_wide_space_violations = {int(violations)}" in result.stdout.splitlines()


def test_missing_gds_fails(tmp_path):
    print("command on a GDS that does not exist")
    result = run_command(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such GDS file" in result.stderr


def test_unreadable_gds_fails(tmp_path):
    print("command on a file that is no layout")
    path = tmp_path / "buffer.gds"
    path.write_bytes(b"not a layout\n")
    result = run_command(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot be read" in result.stderr


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_gds_without_a_needed_layer_fails(tmp_path, layer):
    print(f"command on a GDS without {layer}")
    shapes = [("Activ", 0, 0, 1, 1), ("Metal1", 0, 0, 1, 1), ("Metal2", 0, 0, 1, 1)]
    layout = draw([shape for shape in shapes if shape[0] != layer], keep_required=False)
    path = tmp_path / "bias.gds"
    layout.write(str(path))
    result = run_command(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"no shapes on {layer}" in result.stderr
    with pytest.raises(rules.RulesError):
        rules.measure(str(path))


def test_one_bad_gds_among_good_ones_fails(tmp_path):
    print("command on a good GDS and a missing one")
    good = tmp_path / "bias.gds"
    draw([]).write(str(good))
    result = run_command(good, tmp_path / "buffer.gds")
    assert result.returncode != 0
    assert all(line.startswith("bias_") for line in result.stdout.splitlines())
    assert "buffer.gds: no such GDS file" in result.stderr


def test_two_top_cells_fail():
    print("layout with two top cells")
    layout = draw([])
    layout.create_cell("OTHER")
    with pytest.raises(rules.RulesError, match="exactly one top cell"):
        rules.measure(layout)

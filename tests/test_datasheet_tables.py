# Datasheet characteristics table

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases/datasheet"

spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc/datasheet_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def test_rows_by_corner():
    print("reading a values table")
    rows = tables.read_rows(CASES / "values.csv")
    assert rows["thd"] == {"tt": [-85.922], "ss_cold": [-84.539], "ff_hot": [-83.817]}
    assert rows["offset"]["ss_cold"] == [-6.1, 5.8]


@pytest.mark.parametrize("values", [[-6.1, 5.8], [5.8, -6.1]])
def test_pick_worst_in_either_order(values):
    assert tables.pick(values, "absmax") == 6.1
    assert tables.pick(values, "max") == 5.8
    assert tables.pick(values, "min") == -6.1


def test_pick_refuses_an_unknown_rule():
    with pytest.raises(tables.TableError, match="unknown pick"):
        tables.pick([1.0], "mean")


@pytest.mark.parametrize("name, reason", [
    ("missing.csv", "no such file"),
    ("values_garbled.csv", "no numeric value"),
    ("values_corner.csv", "names no signed-off corner"),
])
def test_rows_refuse(name, reason):
    with pytest.raises(tables.TableError, match=reason):
        tables.read_rows(CASES / name)


def test_bench_figure_from_each_corner(tmp_path):
    for corner, value in (("tt", 115.2), ("ss_cold", 90.1), ("ff_hot", 143.0)):
        folder = tmp_path / "spec/pd" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"noise\nentry_disturb_mv = {value}\nentry_charge = 1 from= 2\n")
    assert tables.read_bench(tmp_path, "pd", "entry_disturb_mv") == {"tt": [115.2], "ss_cold": [90.1], "ff_hot": [143.0]}
    assert tables.read_bench(tmp_path, "pd", "entry_charge") == {}

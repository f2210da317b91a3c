# Sequencer testbench figures

from pathlib import Path

import pytest

from motmux import logic

CASES = Path(__file__).parent / "cases" / "logic"
NAMES = ["failures", "compared", "restarts", "wake_max_ns"]


def read(name):
    return logic.read_figures((CASES / name).read_text(), NAMES, name)


def test_known_figures_read():
    figures = read("bench.log")
    assert figures["failures"] == 3
    assert figures["compared"] == 1932914
    assert figures["wake_max_ns"] == 1026.5


@pytest.mark.parametrize("name", ["bench_cut.log", "bench_garbled.log", "bench_twice.log"])
def test_bad_output_refused(name):
    with pytest.raises(logic.LogicError):
        read(name)


def test_failed_run_refused(tmp_path):
    with pytest.raises(logic.LogicError, match="exit code"):
        logic.run(["python3", "-c", "import sys; print('logic.failures = 0'); sys.exit(1)"], tmp_path / "run.log")


def test_failures_add_up_over_views(tmp_path, monkeypatch, capsys):
    outputs = {
        "rtl_bench": "logic.failures = 2\nlogic.compared = 10\nlogic.restarts = 4\nlogic.wake_max_ns = 900.5\n",
        "netlist_bench": "logic.failures = 5\nlogic.compared = 12\nlogic.restarts = 4\nlogic.wake_max_ns = 1000\n",
    }

    def simulate(folder, name, binary, arguments, names):
        if name in outputs:
            return logic.read_figures(outputs[name], names, name)
        unknowns = 1 if name == "netlist_reset_pd" else 0
        return logic.read_figures(f"logic.reset_unknowns = {unknowns}\nlogic.reset_samples = 100\n", names, name)

    monkeypatch.setattr(logic, "views", lambda: {"rtl": [], "netlist": []})
    monkeypatch.setattr(logic, "compile_bench", lambda folder, name, bench, sources: folder / name)
    monkeypatch.setattr(logic, "simulate", simulate)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 7" in lines
    assert "reset_unknowns = 1" in lines
    assert "netlist_reset_unknowns = 1" in lines
    assert "reset_samples = 600" in lines
    assert "wake_max_ns = 1000" in lines


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "NETLIST", tmp_path / "absent.v")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    assert "no synthesised netlist" in capsys.readouterr().err

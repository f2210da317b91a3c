"""Sequencer testbench and reset test in Icarus."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/motmux_seq.sv"
NETLIST = ROOT / "build/logic/motmux_seq.v"
BENCH = ROOT / "tb/motmux_seq_tb.sv"
RESET_BENCH = ROOT / "tb/motmux_seq_reset_tb.sv"
DEFAULT_RUN = ROOT / "build/logic_bench"
SEED = 1
RESET_SOURCES = ("rst_n", "por_n", "pd")
TIMEOUT_MINUTES = 10

FIGURE = re.compile(r"^logic\.(\w+) = (\S+)$")


class LogicError(RuntimeError):
    """A run that gives no figure."""


def cell_models():
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise LogicError(f"{model}: no such cell model, is PDK_ROOT set?")
    return models


def views():
    """The sequencer as its RTL and as the synthesised netlist that ngspice simulates."""
    if not NETLIST.is_file():
        raise LogicError(f"{NETLIST}: no synthesised netlist, run 'make logic' first")
    return {"rtl": [RTL], "netlist": [NETLIST] + cell_models()}


def read_figures(text, names, source):
    """Read each named 'logic.NAME = integer-or-number' line exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{source}: logic.{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise LogicError(f"{source}: logic.{name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{source}: no line for {', '.join('logic.' + name for name in missing)}")
    return found


def run(command, log):
    """Run one tool, keep its output in a log, and refuse a failed or stopped run."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {TIMEOUT_MINUTES} minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print("\n".join((result.stdout + result.stderr).splitlines()[-20:]), file=sys.stderr)
        raise LogicError(f"{' '.join(command[:2])} failed with exit code {result.returncode}, see {log}")
    return result.stdout


def compile_bench(folder, name, bench, sources):
    binary = folder / f"{name}.vvp"
    # Icarus says sorry for each conditional edge path of the cell models that it skips, so
    # its messages go to the log only.
    command = ["iverilog", "-g2012", "-I", str(bench.parent), "-o", str(binary), str(bench)]
    run(command + [str(source) for source in sources], folder / f"{name}.compile.log")
    return binary


def simulate(folder, name, binary, arguments, names):
    output = run(["vvp", "-n", str(binary)] + arguments, folder / f"{name}.log")
    figures = read_figures(output, names, folder / f"{name}.log")
    failures = [line for line in output.splitlines() if "FAIL" in line]
    for line in failures[:5]:
        print(f"logic: {name}: {line}", file=sys.stderr)
    return figures


def run_view(folder, view, sources):
    """The testbench and the reset test on one view of the sequencer."""
    print(f"logic: testbench on the {view}", file=sys.stderr, flush=True)
    binary = compile_bench(folder, f"{view}_bench", BENCH, sources)
    bench = simulate(folder, f"{view}_bench", binary, [f"+seed={SEED}"], ["failures", "compared", "restarts", "wake_max_ns"])

    print(f"logic: reset test on the {view}", file=sys.stderr, flush=True)
    binary = compile_bench(folder, f"{view}_reset", RESET_BENCH, sources)
    resets = [simulate(folder, f"{view}_reset_{source}", binary, [f"+seed={SEED}", f"+reset={source}"],
                       ["reset_unknowns", "reset_samples"])
              for source in RESET_SOURCES]
    return bench, resets


def run_all(folder):
    figures = {"failures": 0, "reset_unknowns": 0, "reset_samples": 0, "compared": 0}
    wake = []

    # run the two views side by side, since each is one Icarus process at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {view: pool.submit(run_view, folder, view, sources) for view, sources in views().items()}
        results = {view: job.result() for view, job in jobs.items()}

    for view, (bench, resets) in results.items():
        figures[f"{view}_failures"] = bench["failures"]
        figures[f"{view}_restarts"] = bench["restarts"]
        figures["failures"] += bench["failures"]
        figures["compared"] += bench["compared"]
        wake.append(bench["wake_max_ns"])
        figures[f"{view}_reset_unknowns"] = 0
        for reset in resets:
            figures[f"{view}_reset_unknowns"] += reset["reset_unknowns"]
            figures["reset_unknowns"] += reset["reset_unknowns"]
            figures["reset_samples"] += reset["reset_samples"]
    figures["wake_max_ns"] = max(wake)
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else DEFAULT_RUN
    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures = run_all(folder.resolve())
    except (LogicError, OSError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1

    # Print bare names, because signoff puts the bench's name (logic) in front of each.
    for name, value in figures.items():
        print(f"{name} = {int(value)}" if float(value).is_integer() else f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

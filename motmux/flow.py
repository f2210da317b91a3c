"""Sequencer place and route."""

import json
import math
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/logic/motmux_seq.v"
CONFIG = ROOT / "flow/config.mk"
DEFAULT_RUN = ROOT / "build/flow"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")
DESIGN = Path("ihp-sg13g2/motmux_seq/base")
CORES = 2
TIMEOUT_MINUTES = 30

# A slack this large means that no path was timed at that corner.
NO_PATH_NS = 1e6


class FlowError(RuntimeError):
    """A flow run or report that gives no figure."""


def read_corner_slack(path, corners=CORNERS):
    """Read the worst setup and hold slack of each corner, in ns, from corner_slack.tcl's report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    checks = {"max": "setup", "min": "hold"}
    slack = {}
    corner = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2 and fields[0] == "Corner:":
            corner = fields[1]
            if corner in slack:
                raise FlowError(f"{path}: line {number} repeats corner {corner}")
            slack[corner] = {}
            continue
        if len(fields) != 4 or fields[:2] != ["worst", "slack"] or fields[2] not in checks or corner is None:
            raise FlowError(f"{path}: line {number} is not 'Corner: NAME' or 'worst slack max|min NUMBER'")
        check = checks[fields[2]]
        try:
            value = float(fields[3])
        except ValueError:
            raise FlowError(f"{path}: line {number} has no number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{path}: line {number} times no path at {corner}")
        if check in slack[corner]:
            raise FlowError(f"{path}: line {number} repeats the {check} slack of {corner}")
        slack[corner][check] = value

    for corner in corners:
        for check in checks.values():
            if check not in slack.get(corner, {}):
                raise FlowError(f"{path}: no {check} slack for corner {corner}")
    return {corner: slack[corner] for corner in corners}


def worst(slack, check):
    return min(figures[check] for figures in slack.values())


def read_metric(path, key):
    """Read one number from a stage's metrics JSON."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such metrics file")
    try:
        pairs = json.loads(path.read_text(), object_pairs_hook=lambda pairs: pairs)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None

    if not isinstance(pairs, list) or not all(isinstance(pair, tuple) for pair in pairs):
        raise FlowError(f"{path}: not a JSON object")

    # Refuse a key written twice, because the finish stage writes some counts twice (with fill, then without).
    values = [value for name, value in pairs if name == key]
    if not values:
        raise FlowError(f"{path}: no metric {key}")
    if len(values) > 1:
        raise FlowError(f"{path}: metric {key} is written {len(values)} times")
    value = values[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: metric {key} is not a number")
    return value


def read_figures(run):
    """Collect the figures of a finished run from the flow's own reports."""
    run = Path(run)
    reports = run / "reports" / DESIGN
    logs = run / "logs" / DESIGN
    results = run / "results" / DESIGN

    # read slack from the finish stage, timed on its extracted parasitics (corner_slack.tcl)
    slack = read_corner_slack(reports / "6_corner_slack.rpt")

    # read violations from detailed routing's count after its last iteration
    violations = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")

    # read cells and core area from the finish stage's metrics, fill cells not counted
    cells = read_metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
    core = read_metric(logs / "6_report.json", "finish__design__core__area")

    if not (results / "6_final.gds").is_file():
        raise FlowError(f"{results / '6_final.gds'}: the flow wrote no GDS")

    figures = {
        "setup_slack_ns": worst(slack, "setup"),
        "hold_slack_ns": worst(slack, "hold"),
        "route_violations": violations,
    }
    for corner, values in slack.items():
        figures[f"setup_slack_{corner}_ns"] = values["setup"]
        figures[f"hold_slack_{corner}_ns"] = values["hold"]
    figures["cells"] = cells
    figures["core_area_um2"] = core
    return figures


def fresh_run_folder():
    run = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else DEFAULT_RUN
    run = run.resolve()
    run.mkdir(parents=True, exist_ok=True)
    for name in STAGE_FOLDERS:
        shutil.rmtree(run / name, ignore_errors=True)
    return run


def run_flow(run):
    """Run the stock flow to its finish stage; return wall and CPU minutes."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to OpenROAD-flow-scripts")
    if not NETLIST.is_file():
        raise FlowError(f"{NETLIST}: no synthesised netlist, run 'make logic' first")

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run}",
               f"NUM_CORES={CORES}", "finish"]
    # Set TMPDIR and TERM, because Yosys's abc hangs with a long TMPDIR or a dumb terminal.
    environment = dict(os.environ, TMPDIR="/tmp")
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    log = run / "flow.log"
    print(f"flow: running {' '.join(command)}, log in {log}", file=sys.stderr, flush=True)

    start = time.monotonic()
    before = os.times()
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=environment,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT_MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"the flow ran past {TIMEOUT_MINUTES} minutes, see {log}") from None
    after = os.times()
    wall = (time.monotonic() - start) / 60
    cpu = (after.children_user - before.children_user + after.children_system - before.children_system) / 60

    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow failed with exit code {code}, see {log}")
    print(f"flow: finished in {wall:.1f} minutes", file=sys.stderr, flush=True)
    return wall, cpu


def main():
    try:
        run = fresh_run_folder()
        wall, cpu = run_flow(run)
        figures = read_figures(run)
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    # Print bare names, because signoff puts the bench's name (flow) in front of each.
    figures["wall_minutes"] = round(wall, 2)
    figures["cpu_minutes"] = round(cpu, 2)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

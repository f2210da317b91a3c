"""Sizing flow entry point."""

import argparse
import sys
import time
from pathlib import Path

from .corners import ROOT, load_buffer_targets, load_corners
from .report import render
from .size import load_models, size_all
from .sweep import SWEEP_DIR, SweepFileError, run_all


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m motmux.sizing",
                                     description="Fit device models and size the tgate and buffer.")
    parser.add_argument("command", nargs="?", default="size", choices=("size", "sweep"),
                        help="size: fit and size from the sweep files; sweep: rerun ngspice")
    parser.add_argument("--sweeps", type=Path, default=SWEEP_DIR, help="folder of sweep files")
    parser.add_argument("--report", type=Path, default=ROOT / "sizing" / "report.md")
    args = parser.parse_args(argv)
    start = time.monotonic()

    if args.command == "sweep":
        run_all(folder=args.sweeps)
        print(f"sweeps done in {time.monotonic() - start:.0f} s")
        return 0

    try:
        print(f"fit models from {args.sweeps}", flush=True)
        models = load_models(args.sweeps, log=lambda text: print(text, flush=True))
    except SweepFileError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    corners = load_corners()
    targets = load_buffer_targets()

    print("size tgate and buffer", flush=True)
    sizings = size_all(models, corners, targets)

    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(render(models, sizings, targets, corners))
    print(f"wrote {args.report} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

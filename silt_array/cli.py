"""`silt-array STAGE CONFIG`: every stage writes build/<config>/<stage>.json and a report beside it."""
from __future__ import annotations

import argparse
import importlib
import sys

from .config import ConfigError, load

# stage -> module with run(cfg, args) -> bool (True when every check and spec line passed)
STAGES = {
    "analyze": "silt_array.analysis.stage",
    "cells": "silt_array.cells.stage",
    "sar": "silt_array.sar.stage",
    "tile": "silt_array.tiler.stage",
    "verify": "silt_array.verify.stage",
    "extract": "silt_array.extract.stage",
    "sim": "silt_array.sim.stage",
    "datasheet": "silt_array.datasheet.stage",
    "plants": "silt_array.verify.plants",
    "check": "silt_array.datasheet.check",
    "signoff": "silt_array.datasheet.signoff",   # every stage in order, then check (= `all`)
}
# what `signoff` runs, in order, before check; a profile run's sim runs its carry-code part (sim --only carries)
SIGNOFF_ORDER = ("analyze", "cells", "sar", "tile", "verify", "extract", "sim", "plants", "datasheet")


def _available(stage: str) -> bool:
    return importlib.util.find_spec(STAGES[stage]) is not None


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="silt-array", description=__doc__)
    ap.add_argument("stage", choices=[*STAGES, "all"])
    ap.add_argument("config")
    ap.add_argument("--mc-runs", type=int, default=None, help="Monte Carlo runs (default: config mc.runs_ci)")
    ap.add_argument("--gds", default=None, help="check this (externally edited) GDS instead of the generated one")
    ap.add_argument("--plant", action="append", default=[], help="plant a fault, e.g. cu-cs-scale=1.03")
    ap.add_argument("--jobs", type=int, default=None, help="parallel simulator processes")
    ap.add_argument("--profile", default=None, help="merge the config's profiles.<NAME> (e.g. short: CI's sign-off)")
    ap.add_argument("--only", action="append", default=[], metavar="CELL", help="cells stage: run only this cell (repeatable)")
    args = ap.parse_args(argv)
    try:
        cfg = load(args.config, args.profile)
    except ConfigError as e:
        print(f"silt-array: configuration error: {e}", file=sys.stderr)
        return 2
    stage = "signoff" if args.stage == "all" else args.stage
    if not _available(stage):
        print(f"silt-array: stage '{stage}' is not implemented yet", file=sys.stderr)
        return 3
    print(f"== silt-array {stage} {cfg.name}", flush=True)
    passed = importlib.import_module(STAGES[stage]).run(cfg, args)
    print(f"== {stage}: {'PASS' if passed else 'FAIL'}", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

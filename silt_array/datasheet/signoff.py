"""`silt-array signoff CONFIG [--profile short]`: every stage in order from the build folder, then the gate.

Each stage runs to its end whatever the one before found: a failing figure is a failing line, read by the
gate from the stage's results, and a stage that crashes is itself a failing line (stages.json). The run then
ends in `check`, which holds every line against its limit and against the unmet list. `silt-array all` is
the same run on the full configuration (six corners, every code).
"""
from __future__ import annotations

import argparse
import importlib
import json
import time
import traceback

from ..cli import SIGNOFF_ORDER, STAGES
from ..report import atomic_write
from . import check


def stage_args(stage: str, args, profile: str | None) -> argparse.Namespace:
    only = ["carries"] if stage == "sim" and profile else []
    return argparse.Namespace(jobs=getattr(args, "jobs", None), mc_runs=getattr(args, "mc_runs", None), gds=None,
                              plant=[], only=only, profile=profile)


def run_stage(cfg, stage: str, args, profile: str | None) -> dict:
    t0 = time.monotonic()
    print(f"== silt-array {stage} {cfg.name}", flush=True)
    try:
        passed = bool(importlib.import_module(STAGES[stage]).run(cfg, stage_args(stage, args, profile)))
        rec = {"finished": True, "passed": passed}
    except (Exception, SystemExit):  # a crashed stage is a failing line; the stages after it still run
        rec = {"finished": False, "passed": False, "error": traceback.format_exc(limit=4)[-1500:]}
    rec["seconds"] = round(time.monotonic() - t0, 1)
    print(f"== {stage}: {'PASS' if rec['passed'] else 'FAIL' if rec['finished'] else 'CRASHED'} "
          f"({rec['seconds']:.0f} s)", flush=True)
    return rec


def run(cfg, args) -> bool:
    profile = getattr(args, "profile", None)
    path = cfg.build_dir / "stages.json"
    record = {"order": list(SIGNOFF_ORDER), "stages": {}}
    for s in SIGNOFF_ORDER:
        record["stages"][s] = run_stage(cfg, s, args, profile)
        atomic_write(path, json.dumps(record, indent=1))
    return check.run(cfg, args)

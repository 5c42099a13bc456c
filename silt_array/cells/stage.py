"""`silt-array cells CONFIG [--only CELL ...]`: build and sign off every leaf cell.

Each cell module exposes characterise(tech, cfg, outdir) -> {"cell", "drc_magic", "drc_klayout", "lvs",
"spec", "pass", ...}. Per-cell results go to build/<cfg>/cells/<module>.json, the summary to cells.json/.md.
A module that does not exist yet is reported as not implemented and fails the stage.
"""
from __future__ import annotations

import importlib
import importlib.util
import inspect
import json
import traceback
from pathlib import Path

import yaml

from ..config import SpecLine, reasoned_lines
from ..report import _jsonable, atomic_write, spec_table_md, write_stage
from ..tech import load as load_tech

CELLS = ("mim_unit", "dummy_unit", "bp_switch", "cs_switch", "sampling_switch", "comparator")


def cell_config(cfg, cell: str) -> dict:
    """The `cells: <cell>:` mapping of the configuration file (empty when absent)."""
    raw = yaml.safe_load(Path(cfg.path).read_text()) if cfg.path else {}
    return ((raw or {}).get("cells") or {}).get(cell) or {}


def cell_spec(cfg, cell: str) -> dict[str, SpecLine]:
    """Spec lines under `cells: <cell>: spec:` ({limit, kind, unit, reason}); a missing field is a ConfigError."""
    return reasoned_lines(cell_config(cfg, cell).get("spec"), f"{cfg.path}: cells.{cell}.spec", "cell")


def _one(tech, cfg, cell: str, outdir: Path, mc_runs: int | None = None) -> dict:
    if importlib.util.find_spec(f"silt_array.cells.{cell}") is None:
        return {"cell": cell, "status": "not implemented", "pass": False}
    try:
        mod = importlib.import_module(f"silt_array.cells.{cell}")
    except Exception:  # a module that does not import is a failed cell; the others still run
        return {"cell": cell, "status": "error", "error": traceback.format_exc(), "pass": False}
    if not hasattr(mod, "characterise"):
        return {"cell": cell, "status": "not implemented (no characterise())", "pass": False}
    # a cell with a mismatch Monte Carlo (the comparator's offset) takes --mc-runs; the others have none
    kw = {"mc_runs": mc_runs} if mc_runs and "mc_runs" in inspect.signature(mod.characterise).parameters else {}
    try:
        res = mod.characterise(tech, cfg, outdir, **kw)
    except Exception:  # a crashing cell is a failed cell; the others still run
        return {"cell": cell, "status": "error", "error": traceback.format_exc(), "pass": False}
    return {"status": "ran", **res}


def _md(results: list[dict]) -> str:
    out = ["# cells", "", "| cell | status | Magic DRC | KLayout DRC | LVS | spec | pass |", "|---|---|---|---|---|---|---|"]
    for r in results:
        n_m = sum(e["count"] for e in r.get("drc_magic", []))
        n_k = sum(e["count"] for e in r.get("drc_klayout", []))
        lv = r.get("lvs", {}).get("pass")
        sp = r.get("spec", [])
        out.append(f"| {r['cell']} | {r['status']} | {n_m if 'drc_magic' in r else '-'} | "
                   f"{n_k if 'drc_klayout' in r else '-'} | {'-' if lv is None else 'clean' if lv else '**FAIL**'} | "
                   f"{sum(s['pass'] for s in sp)}/{len(sp)} | {'PASS' if r['pass'] else '**FAIL**'} |")
    for r in results:
        if r.get("spec"):
            out += ["", f"## {r['cell']}", "", spec_table_md(r["spec"])]
    return "\n".join(out) + "\n"


def run(cfg, args) -> bool:
    tech = load_tech(cfg.tech)
    only = getattr(args, "only", None) or []
    unknown = [c for c in only if c not in CELLS]
    if unknown:
        print(f"silt-array cells: unknown cell(s) {unknown} (known: {', '.join(CELLS)})")
        return False
    outdir = cfg.build_dir / "cells"
    results = []
    for cell in only or CELLS:
        print(f"-- {cell}", flush=True)
        r = _one(tech, cfg, cell, outdir, getattr(args, "mc_runs", None))
        atomic_write(outdir / f"{cell}.json", json.dumps(_jsonable(r), indent=1))
        print(f"-- {cell}: {r['status']}, {'PASS' if r['pass'] else 'FAIL'}", flush=True)
        results.append(r)
    summary = {"cells": [{k: r.get(k) for k in ("cell", "status", "pass")} for r in results],
               "only": only, "pass": all(r["pass"] for r in results)}
    write_stage(cfg.build_dir, "cells", summary, _md(results))
    return summary["pass"]

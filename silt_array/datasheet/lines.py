"""Every line a sign-off run produced, in one shape, and the lines that should be there but are not.

A line is a figure held against a limit: {table, name, scope, value, limit, kind, unit, pass, margin, source}.
Tables: `spec` (the fixed system table, from the stages in sources.SIGNOFF), `cells.<cell>` (each leaf
cell's own table plus its DRC counts and LVS verdict), `tile` (DRC/LVS of the arrays, sub-DACs and DAC),
`layout` (the compiler's layout check), `sar`, `extract`, `sim`, `plants` (planted faults caught) and
`stages` (each stage ran to its end). A line that is expected and absent comes back with value None and
pass False: a missing value fails.
"""
from __future__ import annotations

from pathlib import Path

from ..cells.stage import CELLS, cell_spec
from .sources import SIGNOFF, load_json

# stage results whose non-system lines are their own table: (table, files (the first that exists: a full sim
# writes sim.json, a profile run its carry codes to sim_carries.json), key holding the lines)
STAGE_LINES = (("sar", ("sar.json",), "checks"), ("extract", ("extract.json",), "spec"),
               ("sim", ("sim.json", "sim_carries.json"), "spec"), ("plants", ("plants.json",), "spec"))


def key(line: dict) -> str:
    return f"{line['table']}.{line['name']}@{line['scope']}"


def _line(table: str, raw: dict, scope: str, source: str) -> dict:
    out = {k: raw.get(k) for k in ("name", "value", "limit", "kind", "unit", "pass", "margin")}
    return {**out, "table": table, "scope": scope, "source": raw.get("source", source),
            "at": raw.get("corner"), "pass": bool(raw.get("pass"))}


def count_line(table: str, name: str, count: int | None, scope: str, source: str, unit: str = "errors") -> dict:
    """A count that must be zero (DRC errors, LVS mismatches, failed layout checks)."""
    ok = count is not None and count == 0
    return {"table": table, "name": name, "scope": scope, "value": count, "limit": 0.0, "kind": "max",
            "unit": unit, "pass": ok, "margin": None if count is None else -float(count), "source": source, "at": None}


def missing(table: str, name: str, scope: str, why: str) -> dict:
    return {"table": table, "name": name, "scope": scope, "value": None, "limit": None, "kind": None, "unit": "",
            "pass": False, "margin": None, "source": f"missing: {why}", "at": None}


def _lvs_errors(lvs: dict | None) -> int | None:
    if not lvs:
        return None
    return 0 if lvs.get("pass") else max(1, int(lvs.get("property_errors") or 0) + int(bool(lvs.get("pin_errors"))))


def _layout_lines(table: str, r: dict, scope: str, src: str) -> list[dict]:
    """Magic DRC, KLayout DRC (kit deck, feol + beol) and LVS of one layout."""
    drc = lambda k: sum(e["count"] for e in r[k]) if isinstance(r.get(k), list) else None  # noqa: E731
    return [count_line(table, f"{scope}.drc_magic", drc("drc_magic"), "layout", src),
            count_line(table, f"{scope}.drc_klayout", drc("drc_klayout"), "layout", src),
            count_line(table, f"{scope}.lvs", _lvs_errors(r.get("lvs")), "layout", src)]


def system_lines(bd: Path, cfg) -> list[dict]:
    out = []
    for name in cfg.spec:
        for rel in SIGNOFF.get(name, []):
            for l in (load_json(bd / rel) or {}).get("spec", []):
                if l.get("name") == name:
                    out.append(_line("spec", l, l.get("corner") or "-", rel))
    return out


def expected_system(cfg, got: list[dict]) -> list[dict]:
    """Each system line evaluated at least once; when its evaluations are per corner, at every corner, and
    in the Monte Carlo too when its scope says mismatch. (A line evaluated once, as the worst over the
    corners and samples of its own bench, such as the comparator's offset sigma, has no per-corner rows.)"""
    out = []
    for name, spec in cfg.spec.items():
        scopes = {l["scope"] for l in got if l["name"] == name}
        if not scopes:
            out.append(missing("spec", name, "-", f"no stage result evaluates {name} ({', '.join(SIGNOFF.get(name, []))})"))
            continue
        want = set()
        if "corners" in spec.scope and scopes & {c.name for c in cfg.corners}:
            want |= {c.name for c in cfg.corners}
            if "mismatch" in spec.scope:
                want.add("mc")
        out += [missing("spec", name, s, f"{name} not evaluated at {s}") for s in sorted(want - scopes)]
    return out


def cell_lines(bd: Path, cfg) -> list[dict]:
    out = []
    for cell in CELLS:
        rel = f"cells/{cell}.json"
        r = load_json(bd / rel)
        table = f"cells.{cell}"
        if not r or r.get("status") != "ran":
            out.append(missing(table, "ran", "-", f"{rel}: {(r or {}).get('status', 'no result')}"))
            continue
        out += _layout_lines(table, r, cell, rel)
        got = {l["name"]: l for l in r.get("spec", [])}
        for name in cell_spec(cfg, cell):
            out.append(_line(table, got[name], "corners", rel) if name in got
                       else missing(table, name, "corners", f"{rel} has no evaluation (skipped: {r.get('skipped')})"))
    return out


def tile_lines(bd: Path) -> list[dict]:
    t = load_json(bd / "tile.json")
    if not t:
        return [missing("tile", "ran", "-", "tile.json")]
    return [l for s in t.get("signoff", []) for l in _layout_lines("tile", s, s["cell"], "tile.json")]


def layout_check_lines(bd: Path) -> list[dict]:
    v = load_json(bd / "verify.json")
    if not v:
        return [missing("layout", "ran", "-", "verify.json")]
    return [count_line("layout", c["name"], 0 if c["pass"] else 1, "layout", "verify.json", "failed")
            for c in v.get("checks", [])]


def stage_table_lines(bd: Path, cfg) -> list[dict]:
    out = []
    for table, rels, field in STAGE_LINES:
        rel = next((r for r in rels if (bd / r).exists()), rels[-1])
        data = load_json(bd / rel)
        if not data:
            out.append(missing(table, "ran", "-", " or ".join(rels)))
            continue
        out += [_line(table, l, l.get("corner") or "-", rel) for l in data.get(field, []) if l.get("name") not in cfg.spec]
        if table == "extract":
            out.append(count_line(table, "converged", 0 if data.get("converged") else 1, "-", rel, "not converged"))
    return out


def stage_run_lines(bd: Path, stages: list[str]) -> list[dict]:
    """Each stage the sign-off ran: it must have finished (a crash or a missing tool is a failing line)."""
    runs = (load_json(bd / "stages.json") or {}).get("stages", {})
    out = []
    for s in stages:
        r = runs.get(s)
        if r is None:
            out.append(missing("stages", s, "-", "stage did not run"))
        else:
            out.append(count_line("stages", s, 0 if r["finished"] else 1, "-", f"stages.json: {r.get('error') or 'finished'}",
                                  "crashed"))
    return out


def collect_all(bd: Path, cfg, stages: list[str]) -> list[dict]:
    bd = Path(bd)
    sys_lines = system_lines(bd, cfg)
    return (stage_run_lines(bd, stages) + sys_lines + expected_system(cfg, sys_lines) + cell_lines(bd, cfg)
            + tile_lines(bd) + layout_check_lines(bd) + stage_table_lines(bd, cfg))

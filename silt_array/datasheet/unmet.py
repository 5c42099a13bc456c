"""The one list of unmet figures, and the gate that holds a sign-off run against it.

`configs/<name>.unmet.yaml` lists, per sign-off run (e.g. sar10_short, `make signoff-short`), every line that
fails today: its key (table.name@scope), the value recorded, the limit and the issue working on it; and
`crosscheck`, the datasheet figures that no independent bench or method checks yet. The gate fails a run
when a line outside the list fails (or is missing), when a listed line passes (it must leave the list), when
a listed line is not evaluated, and when a listed value is worse than recorded by more than the tolerance.
`python -m silt_array.datasheet.unmet print|release CONFIG [--profile P]` prints the list (with this run's
verdicts when build/<run>/check.json exists) or refuses a release while either list holds a row.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from .lines import key
from .sources import load_json

OK, UNMET = "ok", "unmet"
FAILS = ("FAIL: not on the list", "FAIL: passes, take it off the list", "FAIL: worse than recorded",
         "FAIL: listed but not evaluated")


@dataclass(frozen=True)
class Row:
    key: str
    value: float | None     # recorded when listed; None: the value was missing
    limit: float | None
    unit: str
    issue: str
    tol_rel: float

    def worse(self, line: dict) -> bool:
        """The line's value past the recorded one, in the failing direction, by more than tol_rel of it."""
        v, r = line["value"], self.value
        if v is None:
            return r is not None
        if r is None:
            return False
        slack = self.tol_rel * abs(r)
        if line["kind"] == "min":
            return v < r - slack
        if line["kind"] == "absmax":
            return abs(v) > abs(r) + slack
        return v > r + slack


@dataclass(frozen=True)
class UnmetList:
    path: Path
    run: str
    rows: dict[str, Row]
    crosscheck: tuple[dict, ...]


def load_list(path: Path, run: str) -> UnmetList:
    raw = yaml.safe_load(Path(path).read_text()) if Path(path).exists() else {}
    tol = float((raw or {}).get("tolerance_rel", 0.0))
    rows = {}
    for r in ((raw or {}).get("runs") or {}).get(run) or []:
        rows[r["line"]] = Row(r["line"], r.get("value"), r.get("limit"), str(r.get("unit", "")), str(r["issue"]),
                              float(r.get("tol_rel", tol)))
    return UnmetList(Path(path), run, rows, tuple((raw or {}).get("crosscheck") or ()))


def verdict(line: dict, row: Row | None) -> str:
    if row is None:
        return OK if line["pass"] else FAILS[0]
    if line["pass"]:
        return FAILS[1]
    return FAILS[2] if row.worse(line) else UNMET


def gate(lines: list[dict], ul: UnmetList) -> list[dict]:
    """Each line with its verdict, then each listed row that no line of the run evaluated."""
    out = [{**l, "key": key(l), "verdict": verdict(l, ul.rows.get(key(l))), "row": ul.rows.get(key(l))}
           for l in lines]
    seen = {o["key"] for o in out}
    out += [{"key": k, "verdict": FAILS[3], "row": r, "value": None, "limit": r.limit, "unit": r.unit, "pass": False,
             "kind": None, "source": "-"} for k, r in ul.rows.items() if k not in seen]
    return out


def passed(verdicts: list[dict]) -> bool:
    return all(v["verdict"] in (OK, UNMET) for v in verdicts)


def _fmt(v) -> str:
    return "-" if v is None else f"{v:.4g}" if isinstance(v, (int, float)) else str(v)


def limit_text(kind: str | None, limit) -> str:
    return {"max": "≤ ", "min": "≥ ", "absmax": "abs ≤ "}.get(kind or "", "") + _fmt(limit)


def table(verdicts: list[dict], required: dict[str, str], title: str) -> str:
    """The unmet list as CI prints it: every listed or failing line, the requirements' figure beside its limit."""
    shown = [v for v in verdicts if v["verdict"] != OK]
    out = [f"## {title}", "", "| line | value | limit | required | recorded | issue / reason | verdict |",
           "|---|---|---|---|---|---|---|"]
    for v in sorted(shown, key=lambda v: (v["verdict"].startswith(UNMET), v["key"])):
        r = v["row"]
        name = v["key"].split("@")[0]
        out.append(f"| {v['key']} | {_fmt(v['value'])} {v.get('unit') or ''} | {limit_text(v.get('kind'), v.get('limit'))} | "
                   f"{required.get(name, '—')} | {_fmt(r.value) if r else '-'} | {r.issue if r else '-'} | {v['verdict']} |")
    n = sum(v["verdict"].startswith(UNMET) for v in verdicts)
    bad = len(shown) - n
    out += ["", f"{n} unmet" + (f", {bad} failing the gate" if bad else "")]
    return "\n".join(out) + "\n"


def _worst(evaluated: list[dict]) -> dict | None:
    """The evaluation furthest past (or least inside) its limit; None when no value was measured."""
    got = [v for v in evaluated if v.get("value") is not None and v.get("margin") is not None]
    return min(got, key=lambda v: v["margin"]) if got else None


def requirements_table(verdicts: list[dict], required: dict[str, str], limits: dict[str, object], title: str) -> str:
    """Every row of the requirements' table, met or not: the requirements' figure, the configuration's limit
    (`limits`: spec.<name> -> SpecLine) and the worst value over the run's evaluations of that row."""
    out = [f"## {title}", "", "| row | required | limit | worst value | at | evaluations | verdict |",
           "|---|---|---|---|---|---|---|"]
    for name, text in required.items():
        mine = [v for v in verdicts if v["key"].split("@")[0] == name]
        w, line = _worst(mine), limits.get(name)
        lim = limit_text(line.kind, line.limit) + f" {line.unit}" if line is not None else "missing from the table"
        fails = sum(not v.get("pass") for v in mine)
        verdict = ("not evaluated" if w is None else f"unmet ({fails} of {len(mine)} fail)" if fails else "met")
        out.append(f"| {name} | {text} | {lim} | {_fmt(w['value']) + ' ' + (w.get('unit') or '') if w else '-'} | "
                   f"{w['key'].split('@')[1] if w else '-'} | {len(mine)} | {verdict} |")
    return "\n".join(out) + "\n"


def crosscheck_table(ul: UnmetList) -> str:
    out = ["## Figures without an independent cross-check", "", "| figure | what would cross-check it | issue |",
           "|---|---|---|"]
    out += [f"| {c['figure']} | {c['needs']} | {c['issue']} |" for c in ul.crosscheck]
    return "\n".join(out + ["", f"{len(ul.crosscheck)} without a cross-check"]) + "\n"


def listed_only(ul: UnmetList) -> list[dict]:
    """The committed list when this run has no check result: every row, not evaluated here."""
    return [{"key": k, "verdict": UNMET + " (not evaluated in this run)", "row": r, "value": None, "limit": r.limit,
             "unit": r.unit, "kind": None} for k, r in ul.rows.items()]


def main(argv: list[str] | None = None) -> int:
    from ..config import ConfigError, companion, load
    from ..requirements import figures
    ap = argparse.ArgumentParser(prog="python -m silt_array.datasheet.unmet")
    ap.add_argument("action", choices=["print", "release"])
    ap.add_argument("config")
    ap.add_argument("--profile", default=None)
    a = ap.parse_args(argv)
    try:
        cfg = load(a.config, a.profile)
    except ConfigError as e:
        print(f"unmet: configuration error: {e}", file=sys.stderr)
        return 2
    ul = load_list(companion(cfg, "unmet"), cfg.name)
    chk = load_json(cfg.build_dir / "check.json")
    verdicts = chk["verdicts"] if chk and "verdicts" in chk else listed_only(ul)
    verdicts = [{**v, "row": ul.rows.get(v["key"])} for v in verdicts]
    req = figures(cfg)
    print(requirements_table(verdicts, req, {f"spec.{n}": l for n, l in cfg.spec.items()},
                             f"The requirements' table, {cfg.name}")
          + "\n" + table(verdicts, req, f"Unmet figures of {cfg.name} ({ul.path})") + "\n" + crosscheck_table(ul))
    if a.action == "release" and (ul.rows or ul.crosscheck):
        print(f"release refused: {len(ul.rows)} unmet figures, {len(ul.crosscheck)} without a cross-check", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

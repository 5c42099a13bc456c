"""`silt-array check CONFIG [--plant cu-cs-scale=1.03]`: every line of the run, held against its limit and
against the unmet list (datasheet/unmet.py).

Every line (datasheet/lines.py: the fixed system table at each corner and in the Monte Carlo, each cell's
table, DRC/LVS counts, the layout check, controller, loop, conversions, planted faults, stages that ran)
must pass or be on the list; a missing result is a failure, not a pass. Printed at the end: every row of the
requirements' table (the requirements' figure, the configuration's limit, the worst value of the run), then
the table of unmet figures with the requirements' figure beside each limit. `--plant` re-evaluates the
linearity lines from the extracted DAC with a fault applied, so anyone can repeat the planted-fault check.
"""
from __future__ import annotations

from dataclasses import replace

from ..analysis.linearity import sine_test, transition_dnl_inl
from ..cli import SIGNOFF_ORDER
from ..config import companion
from ..report import write_stage
from . import unmet
from ..requirements import figures
from .lines import collect_all
from .sources import collect, dac_from_json, load_json

PLANTS = {"cu-cs-scale"}


def parse_plants(items: list[str]) -> dict[str, float]:
    out = {}
    for it in items:
        key, _, val = it.partition("=")
        if key not in PLANTS or not val:
            raise SystemExit(f"silt-array: unknown or malformed --plant {it!r} (known: {', '.join(sorted(PLANTS))}=VALUE)")
        out[key] = float(val)
    return out


def planted_lines(cfg, plants: dict[str, float]) -> list[dict]:
    """DNL/INL/ENOB of the final extracted DAC with the planted fault, as sign-off lines."""
    ext = load_json(cfg.build_dir / "extract.json")
    if not ext or "final_dac" not in ext:
        raise SystemExit("silt-array check --plant needs build/<cfg>/extract.json (run `silt-array extract` first)")
    d = dac_from_json(ext["final_dac"])
    if "cu-cs-scale" in plants:
        d = replace(d, c_cs=d.c_cs * plants["cu-cs-scale"])
    r, s = transition_dnl_inl(d), sine_test(d)
    src = f"extract.json final_dac with --plant {plants}"
    return [{**cfg.spec["dnl"].evaluate(r["dnl_max"]), "source": src},
            {**cfg.spec["inl"].evaluate(r["inl_max"]), "source": src},
            {**cfg.spec["enob"].evaluate(s["enob"]), "source": src}]


def summarise(cfg, lines: dict[str, list[dict]]) -> list[dict]:
    rows = []
    for name, spec in cfg.spec.items():
        got = lines.get(name, [])
        if not got:
            rows.append({"name": name, "status": "MISSING", "pass": False, "n": 0})
            continue
        worst = min(got, key=lambda l: l["margin"])
        rows.append({"name": name, "status": "PASS" if all(l["pass"] for l in got) else "FAIL",
                     "pass": all(l["pass"] for l in got), "n": len(got), "worst": worst})
    return rows


def run_planted(cfg, plants: dict[str, float]) -> bool:
    rows = summarise(cfg, {**collect(cfg.build_dir, cfg), **{l["name"]: [l] for l in planted_lines(cfg, plants)}})
    md = [f"# check {cfg.name} (planted: {plants})", "",
          "| line | status | evaluations | worst value | limit | margin | worst at |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        w = r.get("worst")
        md.append(f"| {r['name']} | {r['status']} | {r['n']} | "
                  + (f"{w['value']:.4g} {w['unit']} | {w['limit']:g} | {w['margin']:+.4g} | "
                     f"{w.get('corner', '-')} ({w['source']}) |" if w else "- | - | - | - |"))
    text = "\n".join(md) + "\n"
    write_stage(cfg.build_dir, "check_planted", {"lines": rows, "plants": plants}, text)
    print(text)
    return all(r["pass"] for r in rows)


def run(cfg, args) -> bool:
    plants = parse_plants(getattr(args, "plant", []) or [])
    if plants:
        return run_planted(cfg, plants)
    ul = unmet.load_list(companion(cfg, "unmet"), cfg.name)
    verdicts = unmet.gate(collect_all(cfg.build_dir, cfg, list(SIGNOFF_ORDER)), ul)
    req = figures(cfg)
    text = (unmet.requirements_table(verdicts, req, {f"spec.{n}": l for n, l in cfg.spec.items()},
                                     f"The requirements' table, {cfg.name}")
            + "\n" + unmet.table(verdicts, req, f"Unmet figures of {cfg.name} ({ul.path})"))
    write_stage(cfg.build_dir, "check", {"list": str(ul.path), "pass": unmet.passed(verdicts),
                                          "verdicts": [{k: v for k, v in d.items() if k != "row"} for d in verdicts]},
                f"# check {cfg.name}\n\n" + text + "\n" + unmet.crosscheck_table(ul))
    print(text + "\n" + unmet.crosscheck_table(ul))
    return unmet.passed(verdicts)

"""`python -m silt_array.cells.cs_slice CONFIG --out docs/design/cs_slice.md` (`make cs-slice`).

The design note of the charge-sharing slice, regenerated from its sources: the float windows of today's
controller, the kit's OFF-device tables (kit_leak), the budgets the cell's lines give (cs_budget) and every
candidate of cs_candidates benched at the configuration's corners against the same lines as the cell.
"""
from __future__ import annotations

import argparse
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..config import load as load_config
from ..tech import load as load_tech
from . import cs_budget, kit_leak
from .bench_switches import evaluate
from .cs_candidates import CANDIDATES, bench
from .cs_switch import KEYMAP, bench_load
from .stage import cell_config, cell_spec

def leak_corner(cfg) -> str:
    """The corner the leak line is held at (its `corner:` in the configuration)."""
    return cell_config(cfg, "cs_switch")["spec"]["leak_droop"]["corner"]


def measure(cfg, workdir: Path, jobs: int) -> dict:
    """Kit tables and every candidate's metrics per corner (candidates in parallel, 3 processes each)."""
    tech = load_tech(cfg.tech)
    off = kit_leak.off_current(tech, cfg.corners, workdir / "kit", reverse=(0.0, 0.1, 0.2, 0.3, 0.4))
    caps = kit_leak.drain_caps(tech, cfg.corners, workdir / "kit")
    overlap = kit_leak.drain_caps(tech, cfg.corners, workdir / "kit", junction=False)
    with ThreadPoolExecutor(max(1, jobs // 3)) as ex:
        runs = dict(zip((c.name for c in CANDIDATES),
                        ex.map(lambda c: bench(tech, cfg, c, workdir / "candidates"), CANDIDATES)))
    return {"off": off, "caps": caps, "overlap": overlap, "candidates": runs}


def scored(cfg, runs: dict) -> dict[str, list[dict]]:
    """Each candidate's worst corner per cell line, evaluated like the cell (bench_switches.evaluate)."""
    raw = cell_config(cfg, "cs_switch")["spec"]
    return {name: evaluate(cell_spec(cfg, "cs_switch"), raw, m, KEYMAP)[0] for name, m in runs.items()}


def _table(head: list[str], rows: list[list]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
        ["| " + " | ".join(str(x) for x in r) + " |" for r in rows]


def _g(v: float, digits: int = 3) -> str:
    return f"{v:.{digits}g}"


def windows_md(w: cs_budget.Windows) -> list[str]:
    rows = [["comparator inputs P, N", "end of sampling", "last strobe", _g(w.pn_float_s * 1e9)]]
    rows += [[f"plates A, B of the {k}-unit group", "end of sampling", "its decision's latch", _g(t * 1e9)]
             for k, t in sorted(w.plate_float_s.items(), reverse=True)]
    return _table(["node", "floats from", "until", "ns"], rows)


def off_md(off: list[dict], corner: str, vds: float) -> list[str]:
    revs = sorted({r["reverse_v"] for r in off})
    rows = []
    for dev in ("nfet", "pfet"):
        for l in sorted({r["l_um"] for r in off}):
            vals = {r["reverse_v"]: r["i_pa_per_um"] for r in off if r["device"] == dev and r["l_um"] == l
                    and r["corner"] == corner and abs(r["vds_v"] - vds) < 1e-9}
            rows.append([f"{dev}_01v8_lvt", _g(l)] + [_g(vals[rv]) for rv in revs])
    return _table(["device", "L (um)"] + [f"off-level {rv:g} V beyond the rail" for rv in revs], rows)


def corners_md(off: list[dict], corners: list[str]) -> list[str]:
    rows = []
    for dev in ("nfet", "pfet"):
        for l in (0.35, 1.0, 4.0):
            vals = {r["corner"]: r["i_pa_per_um"] for r in off if r["device"] == dev and r["l_um"] == l
                    and r["reverse_v"] == 0 and abs(r["vds_v"] - 1.2) < 1e-9}
            rows.append([f"{dev}_01v8_lvt", _g(l)] + [_g(vals[c]) for c in corners])
    return _table(["device", "L (um)"] + corners, rows)


def vds_md(off: list[dict], corners: list[str]) -> list[str]:
    vds = sorted({r["vds_v"] for r in off})
    rows = []
    for dev in ("nfet", "pfet"):
        for l in (0.35, 4.0):
            for c in corners:
                vals = {r["vds_v"]: r["i_pa_per_um"] for r in off if r["device"] == dev and r["l_um"] == l
                        and r["reverse_v"] == 0 and r["corner"] == c}
                rows.append([f"{dev}_01v8_lvt", _g(l), c] + [_g(vals[v]) for v in vds])
    return _table(["device", "L (um)", "corner"] + [f"V_DS {v:g} V" for v in vds], rows)


def caps_md(caps: list[dict], overlap: list[dict], corners: list[str]) -> list[str]:
    def at(rows, dev, c):
        return next(r["c_ff_per_um"] for r in rows if r["device"] == dev and r["corner"] == c)
    rows = [[f"{dev}_01v8_lvt", part] + [_g(at(caps, dev, c) - at(overlap, dev, c) if part == "junction"
                                            else at(overlap, dev, c)) for c in corners]
            for dev in ("nfet", "pfet") for part in ("junction", "overlap and intrinsic")]
    return _table(["device (L 0.35 um, drain at 0.6 V)", "part"] + corners, rows)


def budget_md(cfg, tech, res: dict) -> list[str]:
    lines, hot = cell_spec(cfg, "cs_switch"), leak_corner(cfg)
    load = bench_load(tech, cfg, cell_config(cfg, "cs_switch")["load"])
    w = cs_budget.windows(cfg)
    lsb = res["candidates"]["today"][hot]["lsb_comp_mv"] * 1e-3
    i_node = cs_budget.node_current(lines["leak_droop"].limit, lsb, load.c_th_f, w.bench_window_s)
    c_unit = load.c_cs_f / load.slices + load.c_plate_f / load.slices
    pre = {k: cs_budget.plate_current(lines["precharge_err"].limit, load.vref_msb, c_unit, t)
           for k, t in w.plate_float_s.items()}
    held = cs_budget.plate_current(lines["precharge_err"].limit, load.vref_msb, c_unit, 10e-9)
    widths = cs_budget.width_budget(res["off"], i_node, hot, 1.2)
    cw = cs_budget.cap_width(res["caps"], lines["c_pn_off"].limit * 1e-15)
    out = [f"- **leak_droop** ({_g(lines['leak_droop'].limit)} LSB at {hot}, LSB at the comparator "
           f"{_g(lsb * 1e3)} mV measured on today's slice, {_g(load.c_th_f * 1e15)} fF per input, "
           f"{_g(w.bench_window_s * 1e9)} ns): at most **{_g(i_node * 1e12)} pA** into each input from every "
           f"OFF path of the {load.slices}-slice group together. Total OFF width at V_DS 1.2 V that leaks that "
           f"much, in um:", ""]
    revs = sorted({r["reverse_v"] for r in widths})
    rows = []
    for dev in ("nfet", "pfet"):
        for l in sorted({r["l_um"] for r in widths}):
            ws = {r["reverse_v"]: r["w_max_um"] for r in widths if r["device"] == dev and r["l_um"] == l}
            rows.append([f"{dev}_01v8_lvt", _g(l)] + [_g(ws[rv]) for rv in revs])
    out += _table(["device", "L (um)"] + [f"off-level {rv:g} V beyond" for rv in revs], rows) + [""]
    q_inj = cs_budget.injection_charge(lines["injection"].limit, lsb, load.c_th_f)
    out += [f"- **injection** ({_g(lines['injection'].limit)} LSB): the charges one connection of the group "
            f"injects into P and into N may differ by at most {_g(q_inj * 1e15)} fC; what they share moves "
            f"P and N together.",
            f"- **c_pn_off** ({_g(lines['c_pn_off'].limit)} fF per input for the group): at most "
            + ", ".join(f"{_g(v)} um of {d}_01v8_lvt drain" for d, v in sorted(cw.items()))
            + f" on P (worst corner, junction and overlap only): {2 * load.slices} TGs of the group share it, "
              f"{_g(min(cw.values()) / (2 * load.slices))} um of nfet drain per TG (an nfet and a pfet) before "
              f"any wiring.",
            f"- **precharge_err** ({_g(lines['precharge_err'].limit)} % of V_REF,MSB): a unit's plates "
            f"({_g(c_unit * 1e15)} fF with their parasitic) may lose at most "
            + ", ".join(f"{_g(i * 1e12)} pA over the {k}-unit group's {_g(w.plate_float_s[k] * 1e9)} ns"
                        for k, i in sorted(pre.items(), reverse=True))
            + f" with today's controller; held until 10 ns before its connection: {_g(held * 1e12)} pA.", ""]
    return out


def candidates_md(cfg, res: dict) -> list[str]:
    sc = scored(cfg, res["candidates"])
    names = [s["name"] for s in next(iter(sc.values()))]
    rows = []
    for c in CANDIDATES:
        cells = {s["name"]: f"{'**' if not s['pass'] else ''}{_g(s['value'])} @ {s['corner']}"
                             f"{'**' if not s['pass'] else ''}" for s in sc[c.name]}
        n_fail = sum(not s["pass"] for s in sc[c.name])
        rows.append([f"`{c.name}`", c.idea] + [cells[n] for n in names] + [n_fail])
    lines = cell_spec(cfg, "cs_switch")
    head = ["candidate", "what changes"] + [f"{n} ({lines[n].kind} {_g(lines[n].limit)} {lines[n].unit})"
                                           for n in names] + ["lines failed"]
    return _table(head, rows)


def _width_um(tech, n, p, pins, name: str) -> float | None:
    from .mos import compose
    try:
        cell = compose(tech, name, n, p, pins)      # held: its layout owns the cell bbox() reads
        return cell.top.bbox().width() * 1e-3
    except ValueError:           # a device set the two-row channel cannot route
        return None


def choice_md(cfg, tech, res: dict) -> list[str]:
    from .cs_candidates import CHOSEN, by_name
    from .cs_switch import CsParams, PINS, devices
    sc = scored(cfg, res["candidates"])
    mine = sc[CHOSEN]
    out = [f"**`{CHOSEN}`**: {by_name(CHOSEN).idea}.", ""]
    for s in mine:
        best = min(((c.name, t) for c in CANDIDATES for t in sc[c.name] if t["name"] == s["name"]),
                   key=lambda ct: -ct[1]["margin"])
        out.append(f"- {s['name']}: {_g(s['value'])} {s['unit']} at {s['corner']} against {s['kind']} "
                   f"{_g(s['limit'])} ({'meets it' if s['pass'] else 'misses it'} by {_g(abs(s['margin']))}); "
                   f"best of all candidates {_g(best[1]['value'])} (`{best[0]}`)")
    n_fail = sum(not s["pass"] for s in mine)
    out += ["", f"At schematic level it {'meets every line' if not n_fail else f'misses {n_fail} line(s)'} "
                f"at all {len(cfg.corners)} corners."]
    n, p = by_name(CHOSEN).devices()
    slices = bench_load(tech, cfg, cell_config(cfg, "cs_switch")["load"]).slices
    ratio = {c: res["candidates"][CHOSEN][c]["c_p_off_ff"] / (slices * cs_budget.node_capacitance(n + p, res["caps"], c))
             for c in res["candidates"][CHOSEN]}
    out += [f"Cross-check: the off-capacitance on P benched for it is {_g(min(ratio.values()))} to "
            f"{_g(max(ratio.values()))} times what section 3's table predicts from its drain widths on P "
            f"({slices} slices) at the same corner."]
    runs = res["candidates"]
    if "today_drawn" in runs:
        wire = max(runs["today_drawn"][c]["c_pn_off_ff"] - runs["today"][c]["c_pn_off_ff"] for c in runs["today"])
        margin = next(s["margin"] for s in mine if s["name"] == "c_pn_off")
        out += [f"Today's drawn slice adds up to {_g(wire)} fF of wiring on P or N to its devices' junctions "
                f"(`today_drawn` against `today`); the chosen devices leave {_g(margin)} fF of the line for the "
                f"drawn slice's wiring."]
    w_new = _width_um(tech, n, p, by_name(CHOSEN).pins, "cs_chosen")
    w_old = _width_um(tech, *devices(CsParams(**cell_config(cfg, "cs_switch").get("params", {}))), PINS, "cs_today")
    if w_new and w_old:
        out += [f"Composed in today's two-row style without its driver it is {_g(w_new)} um wide against the "
                f"{_g(w_old)} um of today's slice, which the tiler fits under its unit."]
    return out


def note(cfg, res: dict, template: Path) -> str:
    tech = load_tech(cfg.tech)
    corners = [c.name for c in cfg.corners]
    budget = budget_md(cfg, tech, res)
    parts = {
        "WINDOWS": windows_md(cs_budget.windows(cfg)),
        "OFF_TABLE": off_md(res["off"], leak_corner(cfg), 1.2),
        "OFF_CORNERS": corners_md(res["off"], corners),
        "CAPS": caps_md(res["caps"], res["overlap"], corners),
        "OFF_VDS": vds_md(res["off"], corners),
        "BUDGET": budget,
        "CANDIDATES": candidates_md(cfg, res),
        "CHOICE": choice_md(cfg, tech, res),
    }
    text = template.read_text()
    for k, v in parts.items():
        text = text.replace(f"@{k}@", "\n".join(v))
    return text


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m silt_array.cells.cs_slice")
    ap.add_argument("config")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--render", action="store_true", help="rewrite the note from the last run's results")
    a = ap.parse_args(argv)
    cfg = load_config(a.config)
    work = Path("build") / Path(a.config).stem / "cs_slice"
    if a.render:
        res = json.loads((work / "cs_slice.json").read_text())
    else:
        res = measure(cfg, work, a.jobs)
        (work / "cs_slice.json").write_text(json.dumps(res, indent=1, default=str))
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(note(cfg, res, Path(__file__).with_name("cs_slice.md.in")))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

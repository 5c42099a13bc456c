"""`silt-array plants CONFIG`: the sign-off's planted faults, each caught for its own reason.

A check that never fails proves nothing, and one that fails for something else proves no more. So each fault
is planted into a copy of this build's output (build/<cfg>/plants/<fault>/), the copy goes through the check
that must catch it, and the fault counts as caught (value 1 on line plant_<fault>) only when
  - the check fails for the fault's own reason: a short shows as fewer layout nets, an open as more, a cut
    MiM as capm.2a in both Magic and KLayout, a removed dummy as a ring hole, a cut shield as missing met4,
    a mis-sized coarse unit as DNL over its limit at a coarse/fine carry, and
  - the unplanted original passes the same check (for the DNL: it sits at least MIN_REGRESSION_LSB lower,
    since the extracted model may fail the DNL limit already and only the regression is the fault's).
The stage reuses tile, extract and cells outputs; a plant whose input is missing, or whose site cannot be
found, is not caught (value 0, the reason says why) and the other plants still run.
"""
from __future__ import annotations

import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as kdb

from ..analysis.linearity import transition_dnl_inl
from ..config import SpecLine
from ..datasheet.sources import dac_from_json, load_json
from ..extract.magic import extract_for_lvs
from ..report import write_stage
from ..tech import Technology
from ..tech import load as load_tech
from .drc import ToolError, klayout_drc, magic_drc
from .layout_check import check
from .lvs import lvs

CU_CS_SCALE = 1.03          # the key device mis-sized: every coarse unit 3 % large
MIN_REGRESSION_LSB = 0.25   # how much worse than the unplanted model the planted DNL must be
SHORT_CELL = "bp_switch"    # the leaf cell (cells stage) whose met3 tracks the short joins
RINGED = "arrays ringed by dummies"
SHIELDED = "unit shields present and continuous"
_NETS = re.compile(r"^Number of nets:\s*(\d+).*?\|Number of nets:\s*(\d+)", re.M)
_SHORTED = re.compile(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted')


class NotRun(Exception):
    """The plant could not be run (an input missing, the fault's site not found): counted as not caught."""


@dataclass(frozen=True)
class Verdict:
    caught: bool      # the planted copy fails the check for the fault's own reason
    control: bool     # the unplanted original passes the same check
    reason: str       # the evidence, planted and control
    source: str       # what was planted, where


def line(fault: str, v: Verdict) -> dict:
    """The plant_<fault> spec line: 1 only when caught for its own reason and the control passes."""
    value = 1 if v.caught and v.control else 0
    return {**SpecLine(f"plant_{fault}", 1, "min", "caught", "plants").evaluate(value),
            "source": v.source, "reason": v.reason}


def need(*paths: Path) -> None:
    for p in paths:
        if not Path(p).exists():
            raise NotRun(f"missing: {p}")


# --- plant_cu_cs_scale: C_u,cs x1.03 in extract.json's final DAC -------------------------------------------

def at_carry(code: int, y: int) -> bool:
    """Code `code` has a coarse/fine carry (a multiple of 2^(y-1)) as its lower or upper transition."""
    step = 2 ** (y - 1)
    return code % step == 0 or (code + 1) % step == 0


def judge_dnl(planted: dict, control: dict, spec: SpecLine, y: int) -> tuple[bool, bool, str]:
    """A coarse unit's error shows at the carries: DNL over the limit there, and a regression on the
    unplanted model (which may already fail the limit for other reasons)."""
    code, regress = planted["worst_dnl_code"], planted["dnl_max"] - control["dnl_max"]
    caught = not spec.evaluate(planted["dnl_max"])["pass"] and at_carry(code, y)
    reason = (f"DNL {planted['dnl_max']:.3f} LSB (limit {spec.limit:g}) worst at code {code} "
              f"({'a' if at_carry(code, y) else 'not a'} carry, multiples of {2 ** (y - 1)}); "
              f"unplanted {control['dnl_max']:.3f} LSB, regression {regress:+.3f} LSB "
              f"(needs >= {MIN_REGRESSION_LSB:g})")
    return caught, regress >= MIN_REGRESSION_LSB, reason


def cu_cs_scale(cfg, tech: Technology, work: Path) -> Verdict:
    path = cfg.build_dir / "extract.json"
    ext = load_json(path)
    if not ext or "final_dac" not in ext:
        raise NotRun(f"missing: {path} (final_dac)")
    d = dac_from_json(ext["final_dac"])
    planted = transition_dnl_inl(replace(d, c_cs=d.c_cs * CU_CS_SCALE))
    return Verdict(*judge_dnl(planted, transition_dnl_inl(d), cfg.spec["dnl"], cfg.y),
                   f"{path} final_dac with C_u,cs x{CU_CS_SCALE:g}")


# --- LVS plants: a short in a leaf cell, an open MSB bottom plate in the fine sub-DAC ----------------------

def net_counts(report: str) -> tuple[int, int] | None:
    """(layout, reference) net counts of the last, i.e. top-level, comparison of a Netgen report."""
    found = _NETS.findall(report)
    return (int(found[-1][0]), int(found[-1][1])) if found else None


def lvs_of(tech: Technology, gds: Path, cell: str, ref: Path, work: Path) -> dict:
    """Magic extraction + Netgen LVS against the good netlist, with the net counts and the ports Magic
    reports shorted (its own merged-net message)."""
    res = lvs(tech, extract_for_lvs(tech, gds, cell, work), cell, ref, cell, work)
    log = Path(work).resolve() / "ext_lvs" / f"{cell}.extract.log"
    return {**res, "nets": net_counts(Path(res["log"]).read_text()),
            "shorted": sorted(set(_SHORTED.findall(log.read_text()))) if log.exists() else []}


def judge_lvs(planted: dict, control: dict, more_nets: bool) -> tuple[bool, bool, str]:
    """An open splits a net (more nets in the layout), a short merges two (fewer); LVS failing any other
    way is not this fault."""
    nets = planted["nets"]
    split = bool(nets) and (nets[0] > nets[1] if more_nets else nets[0] < nets[1])
    reason = (f"LVS: {planted['final']}; net count {nets[0]} vs {nets[1]} (layout vs reference)" if nets
              else f"LVS: {planted['final']}; no net counts in the report")
    reason += "".join(f"; Magic: ports {a} and {b} shorted" for a, b in planted.get("shorted", []))
    reason += f"; control: {control['final']}"
    return not planted["pass"] and split, bool(control["pass"]), reason


def bridge(tech: Technology, src: Path, cell: str, layer: str, out: Path) -> str:
    """Join the first two vertically adjacent labelled shapes of different nets on `layer` with a box
    (track-wide) that touches nothing else; returns what was drawn."""
    ly = kdb.Layout()
    ly.read(str(src))
    top, li = ly.cell(cell), ly.layer(*tech.layers[layer])
    region = kdb.Region(top.shapes(li)).merged()
    labels = [(s.text.string, kdb.Point(s.text.x, s.text.y))
              for s in top.shapes(ly.layer(*tech.layers[f"{layer}_label"])).each()]
    shapes = sorted(((n, p.bbox()) for p in region.each() for n, at in labels if p.inside(at)),
                    key=lambda s: s[1].center().y)
    for (na, a), (nb, b) in zip(shapes, shapes[1:]):
        w = min(a.height(), b.height())
        x = max(a.left, b.left)
        box = kdb.Box(x, a.center().y, x + w, b.center().y)
        if na != nb and x + w <= min(a.right, b.right) and region.interacting(kdb.Region(box)).count() == 2:
            top.shapes(li).insert(box)
            out.parent.mkdir(parents=True, exist_ok=True)
            ly.write(str(out))
            return f"{out}: {layer} bridge {box.width() / 1000:g} x {box.height() / 1000:g} um at " \
                   f"({x / 1000:g}, {a.center().y / 1000:g}) um joining {na} and {nb}"
    raise NotRun(f"no two adjacent labelled {layer} shapes of different nets in {src}")


def short(cfg, tech: Technology, work: Path) -> Verdict:
    src, ref = (cfg.build_dir / "cells" / f"{SHORT_CELL}.{e}" for e in ("gds", "spice"))
    need(src, ref)
    what = bridge(tech, src, SHORT_CELL, "met3", work / f"{SHORT_CELL}.gds")
    planted = lvs_of(tech, work / f"{SHORT_CELL}.gds", SHORT_CELL, ref, work / "planted")
    return Verdict(*judge_lvs(planted, lvs_of(tech, src, SHORT_CELL, ref, work / "control"), False), what)


def open_via(tech: Technology, cfg, src: Path, out: Path) -> str:
    """Remove the via3 where the MSB group's switch stub lands on its bottom-plate line (BOT0), located on
    the DAC rebuilt from the configuration (what tile wrote)."""
    from ..tiler.assemble import build
    dac = build(cfg, tech)      # held: its layout owns the block's cell
    blk = dac.blocks["mcs"]
    x = next(s["x"] for s in blk.segments if s["net"] == "BOT0")
    y, name = blk.array.lines["BOT0"], blk.cell.name
    ly = kdb.Layout()
    ly.read(str(src))
    v3 = ly.layer(*tech.layers["via3"])
    hit = [s for s in ly.cell(name).shapes(v3).each() if s.bbox().contains(kdb.Point(x, y))]
    if len(hit) != 1:
        raise NotRun(f"{len(hit)} via3 at the BOT0 stub ({x / 1000:g}, {y / 1000:g}) um of {name}, expected 1")
    ly.cell(name).shapes(v3).erase(hit[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return f"{out}: via3 of the BOT0 (MSB) switch stub removed at ({x / 1000:g}, {y / 1000:g}) um"


def open_msb(cfg, tech: Technology, work: Path) -> Verdict:
    name = f"{cfg.name}_mcs"
    src, ref = (cfg.build_dir / "tile" / f"{name}.{e}" for e in ("gds", "spice"))
    need(src, ref)
    what = open_via(tech, cfg, src, work / f"{name}.gds")
    planted = lvs_of(tech, work / f"{name}.gds", name, ref, work / "planted")
    return Verdict(*judge_lvs(planted, lvs_of(tech, src, name, ref, work / "control"), True), what)


# --- plant_capm_spacing: a slot narrower than capm.2a cut through one MiM of the CS array ------------------

def cut_capm(tech: Technology, src: Path, name: str, out: Path) -> str:
    """Flatten one MiM unit of `name` and cut its capm with a slot half of capm.2a wide."""
    ly = kdb.Layout()
    ly.read(str(src))
    top, li = ly.cell(name), ly.layer(*tech.layers["capm"])
    inst = next((i for i in top.each_inst() if i.cell.name.startswith("mim_unit")), None)
    if inst is None:
        raise NotRun(f"no mim_unit instance in {name} of {src}")
    inst.flatten()
    c = next(top.shapes(li).each()).bbox()
    slot = kdb.Box(c.center().x, c.bottom, c.center().x + int(1000 * tech.rule("capm.2a")) // 2, c.top)
    reg = kdb.Region(top.shapes(li)) - kdb.Region(slot)
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return f"{out}: capm slot {slot.width() / 1000:g} x {slot.height() / 1000:g} um at " \
           f"({slot.left / 1000:g}, {slot.bottom / 1000:g}) um in a flattened unit of {name}"


def drc_rules(tech: Technology, gds: Path, cell: str, work: Path) -> dict[str, dict[str, int]]:
    """Violation counts per rule from both decks."""
    return {"Magic": {e["rule"]: e["count"] for e in magic_drc(tech, gds, cell, work / "magic")},
            "KLayout": {e["rule"]: e["count"] for e in klayout_drc(tech, gds, work / "klayout")}}


def judge_drc(planted: dict, control: dict, rule: str) -> tuple[bool, bool, str]:
    """Caught when both decks name `rule` on the planted copy; the control must show no `rule` in either."""
    def seen(res):
        return ", ".join(f"{tool} {rule} x{r[rule]}" if rule in r else f"{tool} no {rule}" for tool, r in res.items())

    def other(res):
        return ", ".join(f"{tool} {k} x{v}" for tool, r in res.items() for k, v in r.items() if k != rule) or "none"
    reason = f"{seen(planted)} (other: {other(planted)}); control: {seen(control)} (other: {other(control)})"
    return all(rule in r for r in planted.values()), not any(rule in r for r in control.values()), reason


def capm_spacing(cfg, tech: Technology, work: Path) -> Verdict:
    name = f"{cfg.name}_cs_array"
    src = cfg.build_dir / "tile" / f"{name}.gds"
    need(src)
    what = cut_capm(tech, src, name, work / f"{name}.gds")
    planted = drc_rules(tech, work / f"{name}.gds", name, work / "planted")
    return Verdict(*judge_drc(planted, drc_rules(tech, src, name, work / "control"), "capm.2a"), what)


# --- the compiler's own layout check: a removed dummy, a cut shield on the DAC -----------------------------

def remove_dummy(src: Path, array: str, out: Path) -> str:
    """Delete the first dummy unit instance of `array`."""
    ly = kdb.Layout()
    ly.read(str(src))
    inst = next((i for i in ly.cell(array).each_inst() if i.cell.name.startswith("dummy_unit")), None)
    if inst is None:
        raise NotRun(f"no dummy_unit instance in {array} of {src}")
    at = inst.dtrans.disp
    inst.delete()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return f"{out}: dummy unit at ({at.x:g}, {at.y:g}) um of {array} removed"


def cut_shield(tech: Technology, src: Path, out: Path, unit: int = 20) -> str:
    """Flatten the DAC and cut a 0.5 um slot through the west met4 ring of its `unit`-th MiM (capm boxes
    ordered by left, then bottom edge)."""
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.top_cells()[0]
    top.flatten(True)
    capm = sorted((p.bbox() for p in kdb.Region(top.shapes(ly.layer(*tech.layers["capm"]))).each()),
                  key=lambda b: (b.left, b.bottom))[unit]
    m4 = ly.layer(*tech.layers["met4"])
    reg = kdb.Region(top.shapes(m4))
    ring_x = capm.left - int(1000 * (tech.rule("capm.2b_a") + tech.rule("capm.3"))) - 700
    cut = kdb.Box(ring_x - 800, capm.center().y - 250, ring_x + 800, capm.center().y + 250)
    top.shapes(m4).clear()
    top.shapes(m4).insert(reg - kdb.Region(cut))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return f"{out}: met4 slot {cut.width() / 1000:g} x {cut.height() / 1000:g} um at " \
           f"({cut.left / 1000:g}, {cut.bottom / 1000:g}) um, west ring of the unit at ({capm.left / 1000:g}, " \
           f"{capm.bottom / 1000:g}) um"


def judge_layout(planted: dict, control: dict, name: str, layers: set[str] | None = None) -> tuple[bool, bool, str]:
    """Caught when check `name` fails (and, for shields, exactly `layers` are missing); the control must pass
    every check."""
    failed = [c["name"] for c in planted["checks"] if not c["pass"]]
    missing = {m["layer"] for m in planted["shields"]["missing"]}
    holes = sum(len(a["ring"]["holes"]) for a in planted["arrays"])
    caught = name in failed and (layers is None or missing == layers)
    reason = (f"layout check fails: {', '.join(failed) or 'nothing'}; {holes} ring hole(s); shields missing on "
              f"{', '.join(sorted(missing)) or 'no layer'}; control: "
              + ("all checks pass" if control["pass"] else
                 "fails " + ", ".join(c["name"] for c in control["checks"] if not c["pass"])))
    return caught, bool(control["pass"]), reason


def dac_gds(cfg) -> Path:
    gds = cfg.build_dir / "tile" / f"{cfg.name}_dac.gds"
    need(gds)
    return gds


def dummy_removed(cfg, tech: Technology, work: Path) -> Verdict:
    src, out = dac_gds(cfg), work / f"{cfg.name}_dac.gds"
    what = remove_dummy(src, f"{cfg.name}_mcs_array", out)
    return Verdict(*judge_layout(check(tech, out), check(tech, src), RINGED), what)


def shield_cut(cfg, tech: Technology, work: Path) -> Verdict:
    src, out = dac_gds(cfg), work / f"{cfg.name}_dac.gds"
    what = cut_shield(tech, src, out)
    return Verdict(*judge_layout(check(tech, out), check(tech, src), SHIELDED, {"met4"}), what)


PLANTS = {"cu_cs_scale": cu_cs_scale, "short": short, "open_msb": open_msb, "capm_spacing": capm_spacing,
          "dummy_removed": dummy_removed, "shield_cut": shield_cut}


def attempt(fault: str, cfg, tech: Technology, root: Path) -> dict:
    """One plant as a spec line; a plant that cannot run, or whose tool fails, is not caught, and the
    stage goes on with the others."""
    try:
        v = PLANTS[fault](cfg, tech, root / fault)
    except NotRun as e:
        v = Verdict(False, False, str(e), "not planted")
    except (ToolError, subprocess.SubprocessError) as e:
        v = Verdict(False, False, f"error: {str(e).splitlines()[0]}", "planted, check not completed")
    return line(fault, v)


def _md(cfg, data: dict) -> str:
    out = [f"# plants {cfg.name}", "", f"{len(data['spec'])} planted faults, {data['seconds']:.0f} s", "",
           "| line | caught | source | reason |", "|---|---|---|---|"]
    out += [f"| {l['name']} | {'1 PASS' if l['pass'] else '0 **FAIL**'} | {l['source']} | {l['reason']} |"
            for l in data["spec"]]
    return "\n".join(out + ["", f"Result: {'PASS' if data['pass'] else '**FAIL**'}"]) + "\n"


def run(cfg, args) -> bool:
    tech = load_tech(cfg.tech)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=getattr(args, "jobs", None) or 2) as ex:
        lines = list(ex.map(lambda f: attempt(f, cfg, tech, cfg.build_dir / "plants"), PLANTS))
    data = {"spec": lines, "seconds": time.monotonic() - t0, "pass": all(l["pass"] for l in lines)}
    write_stage(cfg.build_dir, "plants", data, _md(cfg, data))
    for l in lines:
        print(f"  {l['name']}: {int(l['value'])} -- {l['reason']}")
    return data["pass"]

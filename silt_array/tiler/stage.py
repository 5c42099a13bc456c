"""`silt-array tile CONFIG`: place, route and sign off the hybrid DAC; views to build/<cfg>/tile/.

Writes one GDS and one SPICE netlist (the LVS reference) per cell: leaf cells, the two arrays, the two
sub-DACs (<name>_mcs, one side; <name>_cs) and the DAC (<name>_dac, ports in the contract order). Signs off
the arrays, sub-DACs and DAC with Magic DRC, KLayout DRC and Netgen LVS (the leaf cells are signed off by
the cells stage), and reports the placement (group centroids, first-order gradient error), the
comparator-input routing (layer and length of every segment) and the area against spec dac_area.
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import numpy as np
import yaml

from .. import views as views_mod
from ..analysis.design import nominal
from ..analysis.linearity import transition_dnl_inl
from ..extract.magic import extract_for_lvs
from ..report import spec_table_md, write_stage
from ..tech import load as load_tech
from ..verify.drc import klayout_drc, magic_drc
from ..verify.lvs import lvs
from ..views.lef import write_lef
from .assemble import Dac, build
from .placement import DUMMY_LSB, Gradient, centroid_report


def tile_config(cfg) -> dict:
    """The `tile:` mapping of the configuration file (empty when absent)."""
    raw = yaml.safe_load(Path(cfg.path).read_text()) if cfg.path else {}
    return (raw or {}).get("tile") or {}


def gradient(cfg) -> Gradient:
    g = tile_config(cfg).get("gradient_pct_per_100um", [1.0, 1.0])
    return Gradient(float(g[0]) * 1e-4, float(g[1]) * 1e-4)


def write_views(dac: Dac, outdir: Path) -> dict[str, dict[str, Path]]:
    """<cell>.gds holding only that cell and its subtree, and <cell>.spice, for every cell of the DAC."""
    outdir.mkdir(parents=True, exist_ok=True)
    views = {}
    for name, cell in dac.cells.items():
        gds, sp = outdir / f"{name}.gds", outdir / f"{name}.spice"
        opts = kdb.SaveLayoutOptions()
        opts.add_cell(cell.layout.cell(name).cell_index())
        cell.layout.write(str(gds), opts)
        sp.write_text(cell.netlist)
        views[name] = {"gds": gds, "spice": sp}
    return views


def signoff(tech, name: str, view: dict[str, Path], workdir: Path) -> dict:
    t0 = time.monotonic()
    work = workdir / name
    drc_m = magic_drc(tech, view["gds"], name, work)
    t1 = time.monotonic()
    drc_k = klayout_drc(tech, view["gds"], work)
    ext = extract_for_lvs(tech, view["gds"], name, work)
    res = lvs(tech, ext, name, view["spice"], name, work)
    return {"cell": name, "drc_magic": drc_m, "drc_klayout": drc_k,
            "lvs": {k: v for k, v in res.items() if k != "log"} | {"log": str(res["log"])},
            "clean": not drc_m and not drc_k and res["pass"],
            "seconds": {"magic_drc": t1 - t0, "total": time.monotonic() - t0}}


def _to_dac(dac: Dac, units: list[dict], trans: kdb.Trans) -> list[dict]:
    out = []
    for u in units:
        p = trans * kdb.DPoint(u["x_um"] * 1000, u["y_um"] * 1000)
        out.append({**u, "x_um": p.x / 1000, "y_um": p.y / 1000})
    return out


def placement_report(cfg, tech, dac: Dac, grad: Gradient) -> dict:
    """Per array: group centroid offsets from the placed units and their first-order gradient error; for
    the DAC: DNL/INL of the behavioural model with every unit scaled by the gradient at its position."""
    fa, ca = dac.arrays["mcs"], dac.arrays["cs"]
    where = {"mcs_p": _to_dac(dac, fa.units, dac.placement["mcs_p"]),
             "mcs_n": _to_dac(dac, fa.units, dac.placement["mcs_n"]),
             "cs": _to_dac(dac, ca.units, dac.placement["cs"])}
    lsb = {"mcs_p": 1.0, "mcs_n": 1.0, "cs": float(2 ** cfg.y)}
    arrays = {}
    for k, us in where.items():
        groups: dict[int, list] = {}
        for u in us:
            groups.setdefault(u["label"], []).append((u["x_um"], u["y_um"]))
        arrays[k] = centroid_report(groups, lsb[k], grad)
    bb = dac.top.dbbox()
    c0 = (bb.center().x, bb.center().y)
    return {"arrays": arrays, "lsb_per_unit": lsb,
            "note": "first-order error of group k = n_k g.(c_k - c_array) C_u, in LSB: one fine unit is 1 LSB, "
                    "one coarse unit 2^y LSB (bit weight / units per group)",
            "dac_model": _model_with_gradient(cfg, tech, dac, where, grad, c0)}


def _model_with_gradient(cfg, tech, dac: Dac, where: dict, grad: Gradient, c0) -> dict:
    d0 = nominal(cfg, tech)
    cu_f, cu_c = d0.c_mcs_p[-1], d0.c_cs[-1]
    scale = lambda u: 1 + grad.gx_per_um * (u["x_um"] - c0[0]) + grad.gy_per_um * (u["y_um"] - c0[1])  # noqa: E731

    def groups(us, n, cu):
        c = np.zeros(n)
        for u in us:
            c[u["label"] if u["label"] != DUMMY_LSB else n - 1] += cu * scale(u)
        return c
    d = replace(d0, c_mcs_p=groups(where["mcs_p"], len(d0.c_mcs_p), cu_f),
                c_mcs_n=groups(where["mcs_n"], len(d0.c_mcs_n), cu_f), c_cs=groups(where["cs"], len(d0.c_cs), cu_c))
    r0, r1 = transition_dnl_inl(d0), transition_dnl_inl(d)
    return {"gradient": grad.text, "centre_um": list(c0), "dnl_max_lsb": r1["dnl_max"], "inl_max_lsb": r1["inl_max"],
            "dnl_max_ideal_lsb": r0["dnl_max"], "inl_max_ideal_lsb": r0["inl_max"],
            "p_over_n_total": float(d.c_mcs_p.sum() / d.c_mcs_n.sum() - 1)}


def area_report(cfg, dac: Dac) -> dict:
    """Bounding box and its parts: active units and dummies at their pitch, switch cells at their boxes,
    the rest (lines, channels, spacers, straps, gaps) as routing."""
    fa, ca = dac.arrays["mcs"], dac.arrays["cs"]
    ly = dac.layout
    pitch = lambda a: a.pitch_area_um2  # noqa: E731
    sw = {k: ly.cell(v).dbbox().area() for k, v in dac.cells_sw.items()}
    G_f = cfg.y - 1
    parts = {"coarse": len(ca.units) * pitch(ca), "fine": 2 * len(fa.units) * pitch(fa),
             "dummies": 2 * fa.dummies * pitch(fa) + ca.dummies * pitch(ca),
             "switches": 2 * G_f * sw["mcs"] + len(ca.units) * sw["cs"]}
    bb = dac.top.dbbox()
    total = bb.area()
    parts["routing"] = total - sum(parts.values())
    spec = cfg.spec["dac_area"].evaluate(total * 1e-6) if "dac_area" in cfg.spec else None
    return {"bbox_um": [bb.width(), bb.height()], "total_um2": total, "total_mm2": total * 1e-6,
            "parts_um2": parts, "parts_fraction": {k: v / total for k, v in parts.items()}, "spec": spec}


def segments_report(dac: Dac) -> dict:
    per = {}
    for s in dac.top_segments:
        d = per.setdefault(s["net"], {})
        d[s["layer"]] = d.get(s["layer"], 0.0) + s["length_um"]
    return {"segments": dac.top_segments, "length_um_per_net_layer": per}


def _md(data: dict) -> str:
    out = [f"# tile {data['dac']}", "", "## Sign-off", "", "| cell | Magic DRC | KLayout DRC | LVS | Magic DRC s |",
           "|---|---|---|---|---|"]
    for s in data["signoff"]:
        out.append(f"| {s['cell']} | {sum(e['count'] for e in s['drc_magic'])} | "
                   f"{sum(e['count'] for e in s['drc_klayout'])} | {'clean' if s['lvs']['pass'] else '**FAIL**'} | "
                   f"{s['seconds']['magic_drc']:.1f} |")
    a = data["area"]
    out += ["", "## Area", "", f"bounding box {a['bbox_um'][0]:.2f} x {a['bbox_um'][1]:.2f} um = {a['total_mm2']:.5f} mm2", "",
            "| part | um2 | share |", "|---|---|---|"]
    out += [f"| {k} | {v:.0f} | {a['parts_fraction'][k]:.1%} |" for k, v in a["parts_um2"].items()]
    if a["spec"]:
        out += ["", spec_table_md([a["spec"]])]
    p = data["placement"]
    out += ["", f"## Placement ({p['dac_model']['gradient']})", ""]
    for k, arr in p["arrays"].items():
        out.append(f"- {k}: " + ", ".join(f"g{g}: {v['units']}u ({v['dx_um']:+.3f},{v['dy_um']:+.3f}) um "
                                          f"{v['gradient_error_lsb']:+.2e} LSB" for g, v in arr["groups"].items()))
    m = p["dac_model"]
    out += [f"- model with the gradient: DNL {m['dnl_max_lsb']:.2e} LSB, INL {m['inl_max_lsb']:.2e} LSB "
            f"(ideal {m['dnl_max_ideal_lsb']:.1e}/{m['inl_max_ideal_lsb']:.1e}); P/N fine totals differ by "
            f"{m['p_over_n_total']:.2e}", "", "## Comparator-input routing (um)", ""]
    for net, d in data["routing"]["length_um_per_net_layer"].items():
        out.append(f"- {net}: " + ", ".join(f"{l} {v:.1f}" for l, v in d.items()))
    out += ["", f"Result: {'PASS' if data['pass'] else '**FAIL**'}"]
    return "\n".join(out) + "\n"


def abstract_views(cfg, tech, dac: Dac, outdir: Path) -> dict[str, str]:
    """LEF of every cell and the Verilog-A of the DAC and its sub-DACs (from the nominal behavioural DAC)."""
    out = {}
    for name, cell in dac.cells.items():
        out[f"{name}.lef"] = str(write_lef(cell, outdir / f"{name}.lef", tech))
    va = views_mod.write_views(cfg, dac.cells[dac.name], nominal(cfg, tech), outdir)
    out.update({k: str(v) for k, v in va.items() if k != "lef"})
    return out


def generate(cfg, tech, outdir: Path, cs_w_um: float | None = None,
             cs_l_um: tuple[float, ...] | None = None) -> tuple[Dac, dict]:
    """Build the DAC and write every view (GDS, SPICE, LEF; Verilog-A for the DAC and sub-DACs)."""
    dac = build(cfg, tech, cs_w_um, cs_l_um)
    views = write_views(dac, outdir)
    return dac, {"cells": views, "abstract": abstract_views(cfg, tech, dac, outdir)}


def run(cfg, args) -> bool:
    tech = load_tech(cfg.tech)
    outdir = cfg.build_dir / "tile"
    dac, allviews = generate(cfg, tech, outdir)
    views = allviews["cells"]
    checked = [dac.arrays["mcs"].cell.name, dac.arrays["cs"].cell.name, dac.blocks["mcs"].cell.name,
               dac.blocks["cs"].cell.name, dac.name]
    with ThreadPoolExecutor(max_workers=getattr(args, "jobs", None) or 3) as ex:
        so = list(ex.map(lambda n: signoff(tech, n, views[n], outdir / "work"), checked))
    data = {"dac": dac.name, "ports": dac.ports, "views": views, "abstract_views": allviews["abstract"],
            "gds": str(views[dac.name]["gds"]), "cs_unit": dac.cs_unit,
            "plans": {k: {"rows": p.rows, "cols": p.cols, "counts": p.counts,
                          "grid": [[p.slots[(r, c)] for c in range(p.cols)] for r in range(p.rows - 1, -1, -1)]}
                      for k, p in dac.plans.items()},
            "signoff": so, "placement": placement_report(cfg, tech, dac, gradient(cfg)),
            "routing": segments_report(dac), "area": area_report(cfg, dac)}
    data["spec"] = [{**data["area"]["spec"], "scope": "layout", "source": "tile.json area (bounding box)"}] if data["area"]["spec"] else []
    spec_ok = data["area"]["spec"] is None or data["area"]["spec"]["pass"]
    data["pass"] = all(s["clean"] for s in so) and spec_ok
    write_stage(cfg.build_dir, "tile", data, _md(data))
    return data["pass"]

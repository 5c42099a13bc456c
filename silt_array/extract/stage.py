"""`silt-array extract CONFIG`: the loop other generators never close.

Pass k: tile the DAC (coarse unit lengths of pass k), extract it with Magic (parasitic C, coupling kept), read every
group's effective weight from the extracted netlist, measure C_p,in on each comparator input in ngspice with
the comparator's input devices and the sampling switches attached (all extracted), re-solve C_u,cs (4.2) and
V_REF,LSB (4.3), and re-size the coarse unit group by group. A group's plate-A parasitic is measured twice:
connected (it loads the node) and in the hold state (what is precharged with the plate and so carries
V_REF,MSB charge); the difference is the connecting switch's channel, which forms from the node's own
charge and does not add to the group's weight. Each group's unit length (W kept, one outline) is set so
that its effective weight C_k + C_pA,k/2 (precharged part) is units_k times the (4.2) target, which also
takes out the part of a group's weight that does not scale with it. Converged when the predicted error at the
coarse/fine carries is within CARRY_TOL_LSB and no group's length needs a further change.
Then linearity from the extracted weights (first, unre-solved pass beside the final one), per corner, and a
Monte Carlo on top of the extracted weights.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import yaml

from ..analysis import design
from ..analysis.linearity import sine_test, transition_dnl_inl
from ..analysis.model import Comparator, HybridDAC
from ..analysis.montecarlo import kt_c_noise, mim_sigma_rel, yield_against
from ..analysis.model import with_unit_mismatch
from ..config import ConfigError
from ..datasheet.sources import dac_to_json, load_json
from ..report import spec_table_md, write_stage
from ..sar.stage import clocking, sar_config
from ..sim import cpin as sim_cpin
from ..sim import netlist as nl
from ..sim.adc import Levels
from ..sim import views as simviews
from ..sim import weights as wts
from ..tech import Corner, load as load_tech
from ..tiler import stage as tile_stage
from . import cpin, loop, transitions
from .magic import extract

CARRY_TOL_LSB = 0.05          # a tenth of the DNL budget
SUBSTRATE = {"VSUBS": "VSS", "vsubs": "VSS"}
T_HOT_K = 273.15 + 85


def _measure(tech, cfg, corner: Corner, p: dict, workdir: Path) -> tuple[dict, dict]:
    """C_p,in and plate parasitics with a group connected (cpin) and the plates in the hold state."""
    return cpin.measure(tech, cfg, corner, workdir, **p["kw"]), plate_parasitics(tech, cfg, corner, p, workdir)


def _measure_corners(tech, cfg, corners, workdir: Path, p: dict) -> dict[str, tuple[dict, dict]]:
    with ThreadPoolExecutor(max_workers=min(len(corners), 6)) as ex:
        res = ex.map(lambda c: (c.name, _measure(tech, cfg, c, p, workdir)), corners)
    return dict(res)


def plate_parasitics(tech, cfg, corner: Corner, p: dict, workdir: Path) -> dict[str, float]:
    """C on each CS group's A / B plates in the hold state (every switch off, A at V_REF,MSB): the part of
    a plate's parasitic that is there while it is precharged, unlike the connected-state value of cpin."""
    kw = p["kw"]
    lev = Levels(cfg.vdd, cfg.vref_msb, kw["vref_lsb"], kw["vref_lsb"] / 2, cfg.vref_msb / 2)
    return sim_cpin.measure(tech, corner.process, corner.temp_c, p["flat"], kw["comp_text"], kw["comp_cell"],
                            kw["sw_text"], kw["sw_cell"], lev, list(p["weights"].plates_cs), workdir / f"plates_{corner.name}")


def _dac_model(cfg, w: wts.DacWeights, m: dict, vref_lsb: float, plates: dict | None = None) -> HybridDAC:
    """Behavioural DAC from the extracted weights, the measured C_p,in / plate parasitics (connected state,
    cpin) and, when given, the precharged part of plate A's parasitic (hold state, plate_parasitics)."""
    c_cs = np.asarray(w.c_cs)
    cpa = np.array([m[f"c_p_par{k}"] - m["c_p_base"] for k in range(cfg.x - 1)]) - c_cs
    cpb = np.array([m[f"c_p_anti{k}"] - m["c_p_base"] for k in range(cfg.x - 1)]) - c_cs
    cp_p = m["c_p_base"] - m["c_pn_base"] - sum(w.c_mcs["P"])
    cp_n = m["c_n_base"] - m["c_pn_base"] - sum(w.c_mcs["N"])
    pre = None if plates is None else np.maximum([plates[f"A{k}"] - c for k, c in enumerate(c_cs)], 0.0)
    return HybridDAC(cfg.architecture, cfg.n, np.asarray(w.c_mcs["P"]), np.asarray(w.c_mcs["N"]), c_cs,
                     np.maximum(cpa, 0.0), np.maximum(cpb, 0.0), cp_p, cp_n, cfg.vref_msb, vref_lsb, vref_lsb / 2,
                     m["c_pn_base"], pre)


def _resolve(cfg, d: HybridDAC) -> dict:
    """Target of (4.2) for the effective coarse unit; V_REF,LSB from the carry with the unit as extracted;
    the drawn capacitor's target leaves room for its plate parasitic (taken as independent of its size)."""
    cu_mcs = (d.c_mcs_p.sum() + d.c_mcs_n.sum()) / 2 / 2 ** (cfg.y - 1)
    cp_in = (d.cp_in_p + d.cp_in_n) / 2 + 2 * d.c_pn       # per side, for a differential swing
    s = loop.resolve(cfg.architecture, cfg.n, cfg.x, cfg.y, cu_mcs, cfg.vref_msb, cp_in)
    cu_cs_drawn = d.c_cs.sum() / (2 ** (cfg.x - 1) - 1)
    cu_cs_eff = loop.effective_coarse_unit(d)
    c_th = d.c_mcs_p.sum() + d.cp_in_p + 2 * d.c_pn
    return {"cu_mcs_eff": cu_mcs, "cp_in": cp_in, "cu_cs_target": s["cu_cs"], "vref_lsb_43": s["vref_lsb"],
            "vref_lsb": loop.carry_vref_lsb(cu_cs_eff, cu_mcs, d.vref_cs, cfg.y), "cu_cs_eff": cu_cs_eff, "cu_cs_drawn": cu_cs_drawn,
            "gain_error": c_th / (2 ** cfg.x * cu_cs_eff) - 1}


def one_pass(tech, cfg, idx: int, cs_l: list[float] | None, work: Path) -> dict:
    outdir = work / f"pass{idx}"
    dac, views = tile_stage.generate(cfg, tech, outdir, None, cs_l)
    pex = extract(tech, views["cells"][dac.name]["gds"], dac.name, outdir / "pex", parasitics=True)
    flat = nl.sanitize(nl.flatten(nl.parse(pex.read_text()), dac.name, SUBSTRATE))
    w = wts.read(tech, flat, cfg.y, cfg.x)
    comp, comp_src = simviews.comparator_view(cfg, tech, work / "views")
    sw = simviews.switch_view(cfg, tech, work / "views")
    kw = dict(dac_text=nl.text(flat), dac_name=flat.name, dac_pins=tuple(flat.pins), comp_text=comp.text,
              comp_cell=comp.cell, sw_text=sw.text, sw_cell=sw.cell,
              vref_lsb=design.sizing(cfg, tech)["vref_lsb_v"])
    return {"dac": dac, "weights": w, "kw": kw, "pex": pex, "flat": flat, "sources": {"comparator": comp_src, "switch": sw.source},
            "cs_w_um": dac.cs_unit["w_um"], "cs_l_um": dac.cs_unit["l_um"]}


def _comparator_numbers(cfg) -> dict:
    """Offset sigma and noise from the comparator's sign-off (cells stage), else the limits, labelled. The offset is
    the trimmed residual (offset_mc.sigma_v per corner, worst corner: the comparator's foreground calibration; the
    decks tie the trim pins to comparator.SYSTEM_TRIM_CODE), the offset the calibrated converter sees; the spec
    line comp_offset_sigma holds the raw sigma and is not read here."""
    j = load_json(cfg.build_dir / "cells" / "comparator.json") or {}
    lines = {s["name"]: s for s in j.get("spec", [])}
    mcs = [c.get("offset_mc", {}) for c in (j.get("corners") or {}).values()]
    mcs = [m for m in mcs if m.get("sigma_v")]
    lsb = 2 * cfg.vref_msb / 2 ** cfg.n
    if mcs and "comp_noise_rms" in lines:
        off = max(m["sigma_v"] for m in mcs) * 1e3
        nz = max(s["value"] for s in j["spec"] if s["name"] == "comp_noise_rms")
        trimmed = all("raw_sigma_v" in m for m in mcs)
        src = (f"cells/comparator.json (worst corner; offset: {'trimmed residual' if trimmed else 'raw, untrimmed'})")
    else:
        from ..cells.comparator import noise_budget_lsb, offset_residual_limit_v
        lim_v, lim_src = offset_residual_limit_v(cfg)
        nz, nz_src = noise_budget_lsb(cfg)
        off = lim_v * 1e3
        src = f"limits (comparator not characterised yet): offset {lim_src}, noise {nz_src}"
    return {"offset_sigma_v": off * 1e-3, "noise_v": nz * lsb, "source": src}


def monte_carlo(cfg, tech, d: HybridDAC, runs: int, comp: dict) -> dict:
    """Per-unit MiM mismatch (combined library) on the extracted weights, comparator offset drawn per run,
    comparator noise plus kT/C in the sine test; fixed seed."""
    rng = np.random.default_rng(cfg.mc_seed)
    cu_f = d.c_mcs_p[-1]
    cu_c = d.c_cs[-1]
    s_f = mim_sigma_rel(cfg.cu_mcs.w_um, cfg.cu_mcs.l_um, tech.mim["dw_um"], "combined")
    noise = float(np.hypot(comp["noise_v"], kt_c_noise(T_HOT_K, d.c_mcs_p.sum() + d.cp_in_p)))
    dnl, inl, enob = [], [], []
    for _ in range(runs):
        dm = with_unit_mismatch(d, cu_f, cu_c, s_f, s_f, rng)
        off = comp["offset_sigma_v"] * rng.standard_normal()
        r = transition_dnl_inl(dm, Comparator(offset=off))
        dnl.append(r["dnl_max"]), inl.append(r["inl_max"])
        enob.append(sine_test(dm, Comparator(off, noise), rng=rng)["enob"])
    dist = {"runs": runs, "seed": cfg.mc_seed, "dnl_max": dnl, "inl_max": inl, "enob": enob,
            "sigma_unit_rel": s_f, **comp}
    dist["yield"] = yield_against({k: np.asarray(v) for k, v in dist.items() if k in ("dnl_max", "inl_max", "enob")},
                                  cfg.spec["dnl"].limit, cfg.spec["inl"].limit, cfg.spec["enob"].limit)
    return dist


def _linearity(d: HybridDAC) -> dict:
    r, s = transition_dnl_inl(d), sine_test(d)
    return {"dnl_max": r["dnl_max"], "inl_max": r["inl_max"], "missing_codes": r["missing_codes"],
            "worst_dnl_code": r["worst_dnl_code"], "sndr_db": s["sndr_db"], "sfdr_db": s["sfdr_db"], "enob": s["enob"]}


def run(cfg, args) -> bool:
    tech = load_tech(cfg.tech)
    work = cfg.build_dir / "extract"
    tt = Corner("tt", 27.0)
    vref_lsb_0 = design.sizing(cfg, tech)["vref_lsb_v"]
    passes, models, cs_l = [], [], None
    for idx in (1, 2):
        p = one_pass(tech, cfg, idx, cs_l, work)
        m, pl = _measure(tech, cfg, tt, p, work / f"pass{idx}")
        d = _dac_model(cfg, p["weights"], m, vref_lsb_0, pl)
        sol = _resolve(cfg, d)
        d = replace(d, vref_lsb=sol["vref_lsb"], vcm=sol["vref_lsb"] / 2)
        model = float(np.mean([design.unit_cap(tech, p["cs_w_um"], v) for v in p["cs_l_um"]]))
        ratio = sol["cu_cs_drawn"] / model
        l_next = loop.coarse_unit_lengths(tech, d, sol["cu_cs_target"], p["cs_w_um"], p["cs_l_um"])
        rec = {"index": idx, "cp_in_p": d.cp_in_p, "cp_in_n": d.cp_in_n, "cu_cs_target": sol["cu_cs_target"],
               "cu_cs_effective": sol["cu_cs_eff"], "cu_mcs_effective": sol["cu_mcs_eff"], "coarse_w_um": p["cs_w_um"],
               "coarse_l_um": p["cs_l_um"], "coarse_l_next_um": l_next, "extracted_over_model": ratio, "vref_lsb": sol["vref_lsb"],
               "vref_lsb_eq43": sol["vref_lsb_43"], "cu_cs_drawn": sol["cu_cs_drawn"], "gain_error": sol["gain_error"],
               "carry_error_lsb": loop.carry_error_lsb(d, cfg.y),
               "coarse_binary_fit": loop.coarse_binary_fit(d),
               "cpa_f": d.cpa_cs.tolist(), "cpa_precharged_f": d.cpa_precharged.tolist(), "cpb_f": d.cpb_cs.tolist(),
               "bench": m, "plates": pl, "sources": p["sources"]}
        passes.append(rec)
        models.append((p, d))
        print(f"pass {idx}: C_p,in {d.cp_in_p*1e15:.2f}/{d.cp_in_n*1e15:.2f} fF, C_u,cs target "
              f"{sol['cu_cs_target']*1e15:.3f} fF vs extracted {sol['cu_cs_eff']*1e15:.3f} fF, V_REF,LSB "
              f"{sol['vref_lsb']*1e3:.3f} mV, carry error {rec['carry_error_lsb']:.4f} LSB, W {p['cs_w_um']}, L {p['cs_l_um']} -> {l_next}",
              flush=True)
        cs_l = l_next
    first_p, first_d = models[0]
    unresolved = replace(first_d, vref_lsb=vref_lsb_0, vcm=vref_lsb_0 / 2)
    final_p, final = models[-1]
    last = passes[-1]
    converged = last["carry_error_lsb"] <= CARRY_TOL_LSB and max(
        abs(a - b) for a, b in zip(last["coarse_l_next_um"], last["coarse_l_um"])) <= 2 * tech.grid_um
    tr = transistor_carries(tech, cfg, final_p["kw"], final.vref_lsb, work / "carries")
    final = replace(final, vref_lsb=tr["vref_lsb"], vcm=tr["vref_lsb"] / 2)
    corner_meas = _measure_corners(tech, cfg, list(cfg.corners), work / "corners", final_p)
    src = (f"extract.json: transistor-level carry transitions ({tr['corner']}, extracted last pass, "
           f"V_REF,LSB {tr['vref_lsb']*1e3:.3f} mV after its re-solve), codes either side of all {len(tr['measured'])} carries")
    spec = [{**cfg.spec["dnl"].evaluate(tr["worst_measured"]), "corner": f"{tr['corner']} carries", "source": src}]
    per_corner = {}
    for name, (m, pl) in corner_meas.items():
        dc = replace(_dac_model(cfg, final_p["weights"], m, final.vref_lsb, pl), vref_lsb=final.vref_lsb, vcm=final.vcm)
        lin = _linearity(dc)
        per_corner[name] = {**lin, "cp_in_p": dc.cp_in_p, "cp_in_n": dc.cp_in_n}
        src = "extract.json: behavioural model with extracted weights and measured C_p,in (no mismatch)"
        spec += [{**cfg.spec["dnl"].evaluate(lin["dnl_max"]), "corner": name, "source": src},
                 {**cfg.spec["inl"].evaluate(lin["inl_max"]), "corner": name, "source": src},
                 {**cfg.spec["enob"].evaluate(lin["enob"]), "corner": name, "source": src}]
    comp = _comparator_numbers(cfg)
    mc = monte_carlo(cfg, tech, final, getattr(args, "mc_runs", None) or cfg.mc_runs_ci, comp)
    src = f"extract.json Monte Carlo ({mc['runs']} runs, seed {mc['seed']}; comparator: {comp['source']}); worst run"
    spec += [{**cfg.spec["dnl"].evaluate(max(mc["dnl_max"])), "corner": "mc", "source": src},
             {**cfg.spec["inl"].evaluate(max(mc["inl_max"])), "corner": "mc", "source": src},
             {**cfg.spec["enob"].evaluate(min(mc["enob"])), "corner": "mc", "source": src}]
    r_final, s_final = transition_dnl_inl(final), sine_test(final)
    data = {"passes": passes, "converged": converged, "carry_tolerance_lsb": CARRY_TOL_LSB,
            "unresolved": _linearity(unresolved), "final": _linearity(final), "per_corner": per_corner,
            "transistor_carries": tr,
            "final_dac": dac_to_json(final), "first_dac_unresolved": dac_to_json(unresolved),
            "final_linearity": {"dnl": r_final["dnl"], "inl": r_final["inl"]},
            "final_sine": {k: v for k, v in s_final.items()} | {"codes": _sine_codes(final)},
            "references": {"VREFH (V_REF,MSB)": final.vref_msb, "VREFL (V_REF,LSB)": final.vref_lsb, "VCM": final.vcm},
            # what the transistor-level sim must use: the last pass's layout and the references solved for it
            "final_views": {"dir": str((work / f"pass{passes[-1]['index']}").relative_to(cfg.build_dir)),
                            "vref_lsb_v": final.vref_lsb, "vcm_v": final.vcm},
            "mc": mc, "spec": spec}
    write_stage(cfg.build_dir, "extract", data, _md(data))
    print(_md(data))
    return converged and all(s["pass"] for s in spec)


def carry_set(cfg) -> list[int]:
    """The carries the transistor-level step measures: `extract: carries: all` (every coarse/fine carry,
    default) or `major` (the coarse groups' major carries, the coarse/fine boundary first: the short sign-off)."""
    raw = (yaml.safe_load(Path(cfg.path).read_text()) or {}).get("extract") if cfg.path else None
    which = (raw or {}).get("carries", "all")
    every = transitions.carry_codes(cfg.n, cfg.y)
    if which == "all":
        return every
    if which == "major":
        return [k for k in every if k & (k - 1) == 0]
    raise ConfigError(f"{cfg.path}: extract.carries must be 'all' or 'major', got {which!r}")


def transistor_carries(tech, cfg, kw: dict, vref_lsb: float, work: Path) -> dict:
    """The loop's last step, at transistor level (tt, 27 C): the DNL at every coarse/fine carry from the
    extracted DAC's switching (extract.transitions) at the model's V_REF,LSB and 1 % above it, V_REF,LSB
    re-solved from the two, and the carries measured again at the re-solved value."""
    corner = Corner("tt", 27.0)
    sc = sar_config(cfg)
    tm = transitions.Timing(clocking(cfg, sc), sc.t_logic_max_s)
    s = transitions.Setup(cfg.x, cfg.y, cfg.n, cfg.vdd, cfg.vref_msb, cfg.vref_msb / 2, tm)
    carries = carry_set(cfg)
    d0 = transitions.measure(tech, s, corner, kw, vref_lsb, carries, work / "model_vref")
    d1 = transitions.measure(tech, s, corner, kw, vref_lsb * (1 + transitions.STEP), carries, work / "step")
    scale = transitions.best_scale(d0, d1, carries, cfg.n)
    d2 = transitions.measure(tech, s, corner, kw, vref_lsb * scale, carries, work / "resolved")
    before = transitions.dnl_vs_scale(d0, d1, carries, cfg.n, 1.0)
    predicted = transitions.dnl_vs_scale(d0, d1, carries, cfg.n, scale)
    measured = transitions.carry_dnl(d2, carries, cfg.n)
    print(f"transistor carries ({corner.name}): worst DNL {transitions.worst(before):.3f} LSB at V_REF,LSB "
          f"{vref_lsb*1e3:.3f} mV -> {transitions.worst(measured):.3f} LSB at {vref_lsb*scale*1e3:.3f} mV", flush=True)
    return {"corner": corner.name, "dac_window_s": sc.t_clk_high_s - sc.t_logic_max_s, "vref_lsb_model": vref_lsb, "scale": scale,
            "vref_lsb": vref_lsb * scale, "before": before, "predicted": predicted, "measured": measured,
            "worst_before": transitions.worst(before), "worst_predicted": transitions.worst(predicted),
            "worst_measured": transitions.worst(measured)}


def _sine_codes(d: HybridDAC) -> list[int]:
    from ..analysis.linearity import coherent_cycles
    from ..analysis.model import convert
    n_pts = 1024
    cyc = coherent_cycles(n_pts, 479)
    amp = d.vref_msb * 10 ** (-0.5 / 20)
    vd = amp * np.sin(2 * np.pi * cyc * np.arange(n_pts) / n_pts + 0.1)
    return convert(d, d.vref_msb / 2 + vd / 2, d.vref_msb / 2 - vd / 2).tolist()


def _tr_md(tr: dict | None) -> list[str]:
    if not tr:
        return []
    out = [f"Transistor-level carries ({tr['corner']}, controller timing, DAC window {tr['dac_window_s']*1e9:.0f} ns): V_REF,LSB "
           f"{tr['vref_lsb_model']*1e3:.3f} mV (model) -> {tr['vref_lsb']*1e3:.3f} mV (re-solved from the carries); "
           f"worst carry DNL {tr['worst_before']:.3f} -> {tr['worst_measured']:.3f} LSB measured "
           f"({tr['worst_predicted']:.3f} predicted)", "",
           "| carry code k | DNL(k-1) model V_REF,LSB | DNL(k) model V_REF,LSB | DNL(k-1) re-solved | DNL(k) re-solved |",
           "|---|---|---|---|---|"]
    for k, m in tr["measured"].items():
        b = tr["before"][k]
        out.append(f"| {k} | {b['dnl_below']:+.3f} | {b['dnl_at']:+.3f} | {m['dnl_below']:+.3f} | {m['dnl_at']:+.3f} |")
    return out + [""]


def _md(o: dict) -> str:
    out = ["# extract", "", "| pass | C_p,in P/N (fF) | C_u,cs target/extracted (fF) | W (um) | L per group, MSB first (um) -> next | V_REF,LSB (mV) | gain error | carry error (LSB) |",
           "|---|---|---|---|---|---|---|---|"]
    for p in o["passes"]:
        out.append(f"| {p['index']} | {p['cp_in_p']*1e15:.2f}/{p['cp_in_n']*1e15:.2f} | {p['cu_cs_target']*1e15:.3f}/"
                   f"{p['cu_cs_effective']*1e15:.3f} | {p['coarse_w_um']} | {p['coarse_l_um']} -> {p['coarse_l_next_um']} | {p['vref_lsb']*1e3:.3f} | "
                   f"{p['gain_error']:+.2%} | {p['carry_error_lsb']:.4f} |")
    out += ["", f"converged (carry error <= {o['carry_tolerance_lsb']} LSB, unit lengths unchanged): {o['converged']}", "",
            f"unresolved first pass (V_REF,LSB from the analysis estimate): {o['unresolved']}",
            f"final: {o['final']}", "",
            "coarse groups' effective weight C_k + C_pA,k/2 = a units + b (b does not scale with the group and no "
            "C_u,cs or V_REF,LSB removes it): " + ", ".join(
                f"pass {p['index']}: b = {p['coarse_binary_fit']['offset_f']*1e15:.1f} fF = "
                f"{p['coarse_binary_fit']['offset_lsb']:.1f} LSB per group" for p in o["passes"]), "",
            *_tr_md(o.get("transistor_carries")),
            f"Monte Carlo: {o['mc']['runs']} runs, yield {o['mc']['yield']:.0%} "
            f"(comparator: {o['mc']['source']})", "", spec_table_md(o["spec"])]
    return "\n".join(out) + "\n"

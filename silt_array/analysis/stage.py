"""`silt-array analyze CONFIG`: hand analysis, behavioural model checks and Monte Carlo -> analyze.json."""
from __future__ import annotations

import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace

import numpy as np

from ..config import UnitCap

from .. import tech as techmod
from ..report import spec_table_md, write_stage
from . import design, montecarlo as mc, relations
from .linearity import ramp_dnl_inl, sine_test

UNIT_SIZES_UM = (2.0, 3.0, 4.0, 6.0, 8.0)
RATIO_SIGMAS = (0.0, 0.01, 0.02, 0.03, 0.04, 0.05)
NOISE_LSB = (0.0, 0.1, 0.15, 0.2, 0.25, 0.3)
OFFSETS_MV = (0.1, 0.25, 0.5, 1.0, 2.0)
OFFSET_SIGMAS_MV = (0.0, 0.1, 0.2, 0.3, 0.5, 1.0, 2.0)
T_HOT_K = 273.15 + 85


def _mc_job(a) -> dict:
    """One Monte Carlo table row (runs in a worker process; seeds are fixed per row)."""
    cfg, (kind, p, model), runs, kt, noise_v, s_sign = a
    tech = techmod.load(cfg.tech)
    if kind == "unit":
        cu_w = design.unit_cap(tech, p, p)
        dw = design.ideal(cfg.architecture, cfg.n, cfg.x, cfg.y, cu_w, cfg.vref_msb, cfg.cp_in_estimate_f)
        s = mc.mim_sigma_rel(p, p, tech.mim["dw_um"], model)
        r = mc.unit_mismatch(dw, cu_w, float(dw.c_cs[-1]), s, runs, cfg.mc_seed, noise_v=kt)
        area = design.area_estimate(replace(cfg, cu_mcs=UnitCap(p, p)), tech)
        return {"unit_w_um": p, "cu_ff": cu_w * 1e15, "mim_model": model, "sigma_unit_pct": 100 * s,
                "dnl_p99": r["dnl_p99"], "inl_p99": r["inl_p99"], "enob_p01": r["enob_p01"],
                "enob_mean": r["enob_mean"], "dac_area_mm2_est": area["total_mm2"]}
    d = design.nominal(cfg, tech)
    cu, cu_cs = float(d.c_mcs_p[-1]), float(d.c_cs[-1])
    if kind == "joint":
        r = mc.unit_mismatch(d, cu, cu_cs, s_sign, runs, cfg.mc_seed + 1, noise_v=noise_v, offset_sigma_v=p * 1e-3)
        return {"offset_sigma_mv": p, "dnl_p99": r["dnl_p99"], "inl_p99": r["inl_p99"],
                "enob_p01": r["enob_p01"], "runs_with_missing_codes": r["runs_with_missing_codes"],
                "yield": mc.yield_against(r, cfg.spec["dnl"].limit, cfg.spec["inl"].limit, cfg.spec["enob"].limit)}
    from ..cells.comparator import offset_residual_limit_v      # the trimmed residual's limit, not the raw line
    return mc.unit_mismatch(d, cu, cu_cs, s_sign, runs, cfg.mc_seed + 2, noise_v=noise_v,
                            offset_sigma_v=offset_residual_limit_v(cfg)[0])


def analyze(cfg, runs: int) -> dict:
    tech = techmod.load(cfg.tech)
    d = design.nominal(cfg, tech)
    other = "mcs_coarse_cs_fine" if cfg.architecture == "cs_coarse_mcs_fine" else "cs_coarse_mcs_fine"
    d_other = design.nominal(cfg, tech, arch=other)
    sz = design.sizing(cfg, tech)
    kt = mc.kt_c_noise(T_HOT_K, sz["c_total_mcs_f"] + cfg.cp_in_estimate_f)
    out = {"config": cfg.name, "sizing": sz, "relations": relations.checks(),
           "thesis_crosscheck": design.thesis_crosscheck(cfg, tech),
           "attenuation": design.attenuation(d), "kt_c_noise_v_rms": kt,
           "ideal": {cfg.architecture: {**ramp_dnl_inl(d), **sine_test(d)}, other: {**ramp_dnl_inl(d_other), **sine_test(d_other)}},
           "noise_table": design.noise_table(d, NOISE_LSB, 20, cfg.mc_seed, kt),
           "offset_table": design.offset_table({cfg.architecture: d, other: d_other}, OFFSETS_MV),
           "vref_tolerance": design.vref_tolerance(d, (0.001, 0.003, 0.01)),
           "ratio_mismatch": mc.ratio_mismatch(d, RATIO_SIGMAS, 200, cfg.mc_seed)}
    for k in ("dnl", "inl"):                                    # keep the JSON small
        for a in out["ideal"].values():
            a.pop(k)
    s_sign = mc.mim_sigma_rel(cfg.cu_mcs.w_um, cfg.cu_mcs.l_um, tech.mim["dw_um"], "combined")
    from ..cells.comparator import noise_budget_lsb      # the design's budget, tighter than the table's row
    noise_v = float(np.hypot(noise_budget_lsb(cfg)[0] * d.lsb, kt))   # comparator at its budget + kT/C
    jobs = [("unit", w, model) for w in UNIT_SIZES_UM for model in ("combined", "ngspice")]
    jobs += [("joint", so, None) for so in OFFSET_SIGMAS_MV] + [("spec", None, None)]
    with ProcessPoolExecutor(max_workers=max(1, (os.cpu_count() or 2) // 2)) as pool:
        res = list(pool.map(_mc_job, [(cfg, j, runs, kt, noise_v, s_sign) for j in jobs]))
    out["unit_mismatch"] = [r for (kind, *_), r in zip(jobs, res) if kind == "unit"]
    out["joint_mismatch_offset"] = [r for (kind, *_), r in zip(jobs, res) if kind == "joint"]
    at_spec = res[-1]
    out["area"] = design.area_estimate(cfg, tech)
    out["timing"] = design.timing_budget(cfg, sz["c_total_mcs_f"] + cfg.cp_in_estimate_f)
    out["power"] = design.power_budget(cfg, d, e_comp_j=150e-15, e_logic_j=5e-12, e_switch_j=1e-12)
    out["spec"] = [cfg.spec["dnl"].evaluate(at_spec["dnl_p99"]), cfg.spec["inl"].evaluate(at_spec["inl_p99"]),
                   cfg.spec["enob"].evaluate(at_spec["enob_p01"]),
                   cfg.spec["dac_area"].evaluate(out["area"]["total_mm2"]),
                   cfg.spec["power_total"].evaluate(out["power"]["total_uw"])]
    out["spec_basis"] = (f"behavioural estimate, {runs} runs: unit mismatch (combined MiM model), comparator offset "
                         f"sigma at the trimmed residual's limit (cells.comparator.spec.offset_residual_sigma), "
                         f"comparator noise at its budget ({noise_budget_lsb(cfg)[1]}) plus kT/C at 85 C; p99/p01 quantiles")
    return out


def _md(o: dict) -> str:
    s = o["sizing"]
    lines = [f"# analyze {o['config']}", "",
             f"n={s['n']} x={s['x']} y={s['y']}; C_u,mcs={s['cu_mcs_f']*1e15:.2f} fF, C_u,cs={s['cu_cs_f']*1e15:.2f} fF, "
             f"V_REF,LSB={s['vref_lsb_v']*1e3:.3f} mV, V_CM={s['vcm_v']*1e3:.3f} mV (C_p,in={s['cp_in_f']*1e15:.0f} fF)", "",
             f"relations: {o['relations']}", f"thesis cross-check: {o['thesis_crosscheck']}", "",
             "spec lines (" + o["spec_basis"] + "):", "", spec_table_md(o["spec"]), ""]
    return "\n".join(lines)


def run(cfg, args) -> bool:
    runs = args.mc_runs or 100
    o = analyze(cfg, runs)
    write_stage(cfg.build_dir, "analyze", o, _md(o))
    print(_md(o))
    return all(o["relations"].values()) and all(x["pass"] for x in o["spec"])

"""`silt-array sim CONFIG`: transistor-level conversions of the whole ADC over the corners, checked against
the behavioural model; power from the supply and reference currents; Monte Carlo on capacitor ratio and
comparator offset. Writes build/<cfg>/sim.json and sim.md (per-corner work and caches under build/<cfg>/sim/).

Options: --jobs N (parallel ngspice processes, default cpu_count // 2); --only codes|noise|ideal|mc|carries
(repeatable; default the first four; a partial run writes sim_<parts>.json; `carries` is the reduced set: the
codes either side of the first coarse/fine carry and of mid-scale, noiseless, at every corner, ~1/16 of the
full set's time, with its own power line); --mc-runs N; --plant sim-cs-w=F (every
MiM of the MSB coarse group drawn with W x F) or --plant sim-swap-cs=K (coarse group K's PAR and ANTI lines
swapped in the deck), written to sim[_<parts>]_planted.json.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import yaml

from ..analysis.design import sizing
from ..analysis.montecarlo import mim_sigma_rel
from ..config import Config, ConfigError, SpecLine
from ..report import atomic_write, spec_table_md, write_stage, _jsonable
from ..sar.elaborate import elaborate
from ..sar.stage import clocking, sar_config
from ..tech import Corner, load as load_tech
from . import codes as C
from . import run as R
from . import weights as W
from .adc import SUPPLIES, Levels
from .netlist import Element, Subckt
from .views import final_views, load as load_views

PARTS = ("codes", "noise", "ideal", "mc")
REDUCED = ("carries",)
PLANTS = ("sim-cs-w", "sim-swap-cs")


@dataclass(frozen=True)
class SimConfig:
    extracted: bool = True
    vin_cm: float = 0.6
    chunk: int = 8
    t_step_s: float = 5e-9
    noise_codes: tuple[int, ...] = (512,)
    ideal_codes: tuple[int, ...] = (31, 32, 33, 511, 512, 513)
    mc_codes: tuple[int, ...] = (511, 512)
    mc_process: str = "tt"
    mc_temp_c: float = 27.0
    test_codes: tuple[int, ...] = (31, 32, 512)
    carry_codes: tuple[int, ...] = (31, 32, 33, 511, 512, 513)


def sim_config(cfg: Config) -> SimConfig:
    raw = (yaml.safe_load(Path(cfg.path).read_text()) or {}).get("sim") if cfg.path else None
    raw = raw or {}
    unknown = set(raw) - set(SimConfig.__dataclass_fields__)
    if unknown:
        raise ConfigError(f"{cfg.path}: sim: unknown keys {sorted(unknown)}")
    return SimConfig(**{k: tuple(v) if isinstance(v, list) else v for k, v in raw.items()})


def references(cfg: Config, tech) -> dict:
    """V_REF,LSB and V_CM solved by the extraction loop for its last pass (extract.json "final_views") when
    present, else sizing."""
    ext = final_views(cfg) or {}
    if "vref_lsb_v" in ext and "vcm_v" in ext:
        return {"vref_lsb_v": float(ext["vref_lsb_v"]), "vcm_v": float(ext["vcm_v"]),
                "source": f"extract.json (last pass, {ext['dir']})"}
    sz = sizing(cfg, tech)
    return {"vref_lsb_v": sz["vref_lsb_v"], "vcm_v": sz["vcm_v"], "source": "analysis sizing (no extract.json references)"}


def _plants(items: list[str]) -> dict[str, float]:
    out = {}
    for it in items or []:
        k, _, v = it.partition("=")
        if k in PLANTS and v:
            out[k] = float(v)
    return out


def plant(dac: Subckt, tech, w: W.DacWeights, plants: dict[str, float]) -> Subckt:
    """The DAC with planted faults (the model keeps the unplanted weights)."""
    if "sim-cs-w" in plants:
        dac = W.scale_group_mim(dac, tech, w.plates_cs[0], plants["sim-cs-w"])
    if "sim-swap-cs" in plants:
        k = int(plants["sim-swap-cs"])
        swap = {f"PAR{k}": f"ANTI{k}", f"ANTI{k}": f"PAR{k}"}
        dac = Subckt(dac.name, dac.pins, tuple(Element(e.name, tuple(swap.get(n, n) for n in e.nodes), e.ref, e.params)
                                              for e in dac.elements))
    return dac


def _comp_cell_data(cfg: Config) -> dict:
    try:
        return json.loads((cfg.build_dir / "cells" / "comparator.json").read_text()).get("corners") or {}
    except (FileNotFoundError, json.JSONDecodeError):
        return {}


def comparator_noise_v(cfg: Config, corner: str) -> tuple[float, str]:
    """Input-referred comparator noise for the model's acceptance: the comparator bench's measurement at this
    corner (cells/comparator.json) or, without it, the comparator's noise budget."""
    got = _comp_cell_data(cfg).get(corner, {}).get("noise", {}).get("sigma_v")
    if got:
        return float(got), "cells/comparator.json"
    lsb = 2 * cfg.vref_msb / 2 ** cfg.n
    from ..cells.comparator import noise_budget_lsb
    nz, src = noise_budget_lsb(cfg)
    return nz * lsb, f"{src}, no comparator bench result"


def offset_sigma_v(cfg: Config, process: str) -> tuple[float, str]:
    """The offset the calibrated converter sees: the comparator's trimmed residual sigma (offset_mc.sigma_v, the
    number the cell line cells.comparator.spec.offset_residual_sigma is signed off on; the spec line
    comp_offset_sigma holds the raw sigma, which the calibrated converter does not see; the deck ties the trim
    pins to the code nominal devices calibrate to, comparator.SYSTEM_TRIM_CODE), worst temperature of `process`;
    a comparator.json from before the trim (no raw_sigma_v beside it) is labelled as the raw sigma it is.
    Without a bench result: the residual's limit (comparator.offset_residual_limit_v)."""
    mcs = [c.get("offset_mc", {}) for n, c in _comp_cell_data(cfg).items() if n.startswith(process)]
    mcs = [m for m in mcs if m.get("sigma_v")]
    if mcs:
        kind = "trimmed residual" if all("raw_sigma_v" in m for m in mcs) else "raw, untrimmed (pre-trim result)"
        return (float(max(m["sigma_v"] for m in mcs)),
                f"cells/comparator.json offset Monte Carlo, {kind} ({process}, worst temperature)")
    from ..cells.comparator import offset_residual_limit_v
    lim, src = offset_residual_limit_v(cfg)
    return lim, f"{src}, no comparator bench result"


@dataclass
class Plan:
    """What to run: (bench, chunk) pairs, with the model's expectations per chunk key."""
    tasks: list[tuple[R.Bench, R.Chunk]]
    expected: dict[tuple[str, str, int], list[C.Expected]]


def _chunks(corner: Corner, tag: str, codes: list[int], size: int, vins, noisy: bool, ideal: bool) -> list[R.Chunk]:
    out = []
    for i in range(0, len(codes), size):
        out.append(R.Chunk(corner, tag, i // size, tuple(codes[i:i + size]), tuple(vins[i:i + size]), noisy,
                           ideal=ideal))
    return out


def model_for(cfg: Config, w: W.DacWeights, prep: dict, ideal: bool, refs: dict):
    cp = prep["c_node_ideal_f" if ideal else "c_node_f"]
    w2 = replace(w, cpa=[cp[f"A{k}"] - c for k, c in enumerate(w.c_cs)],
                 cpb=[cp[f"B{k}"] - c for k, c in enumerate(w.c_cs)])
    return C.model_dac(cfg.architecture, cfg.n, w2, cp, cfg.vref_msb, refs["vref_lsb_v"], refs["vcm_v"])


def evaluate_chunk(cfg: Config, r: dict, exp: list[C.Expected]) -> list[dict]:
    lsb = 2 * cfg.vref_msb / 2 ** cfg.n
    out = []
    for c, e in zip(r["conversions"], exp):
        diff = np.array(c["residues_v"]) - np.array(e.residues_v)
        out.append({**c, "model_code": e.code, "accepted": list(e.accepted), "match": c["code"] in e.accepted,
                    "model_residues_v": list(e.residues_v),
                    "residue_diff_lsb_max": float(np.abs(diff).max() / lsb),
                    "first_residue_diff_bit": int(np.argmax(np.abs(diff) > lsb / 2)) if np.any(np.abs(diff) > lsb / 2) else None})
    return out


@dataclass
class Setup:
    cfg: Config
    sc: SimConfig
    tech: object
    bench: R.Bench
    weights: W.DacWeights
    refs: dict
    root: Path


def setup(cfg: Config, extracted: bool | None = None, root: Path | None = None) -> Setup:
    """Views, weights, references, controller and clocking: what every run shares (work under `root`,
    default build/<cfg>/sim)."""
    tech, sc = load_tech(cfg.tech), sim_config(cfg)
    root = Path(root or cfg.build_dir / "sim").resolve()
    views = load_views(cfg, tech, root / "views", sc.extracted if extracted is None else extracted)
    w = W.read(tech, views.dac, cfg.y, cfg.x)
    refs = references(cfg, tech)
    lev = Levels(cfg.vdd, cfg.vref_msb, refs["vref_lsb_v"], refs["vcm_v"], sc.vin_cm)
    ck = clocking(cfg, sar_config(cfg))
    ctrl = elaborate(cfg.n, cfg.x, cfg.y, root / "sar")
    b = R.Bench(cfg.tech, views, views.dac, ctrl, ck, lev, sc.t_step_s, str(cfg.path), tuple(w.plates_cs))
    return Setup(cfg, sc, tech, b, w, refs, root)


def code_chunks(s: Setup, corners: list[Corner], parts: set[str], plants: dict[str, float],
                codes: list[int] | None = None) -> list[R.Chunk]:
    """The nominal runs: the full code set noiseless (or `codes`), the noisy subset, the ideal-comparator subset."""
    cfg, sc = s.cfg, s.sc
    dac = plant(s.bench.dac, s.tech, s.weights, plants) if plants else None
    sfx = "".join(f"-{k}{v:g}" for k, v in plants.items())
    full = codes if codes is not None else C.full_set(cfg.n, cfg.y)
    sets = {"codes": (full, False, False, sc.chunk), "noise": (list(sc.noise_codes), True, False, 1),
            "ideal": (list(sc.ideal_codes), False, True, sc.chunk), "carries": (list(sc.carry_codes), False, False, sc.chunk)}
    out = []
    for part, (cs, noisy, ideal, size) in sets.items():
        if part in parts:
            vins = C.inputs(cs, cfg.n, cfg.vref_msb, sc.vin_cm)
            per = [[replace(ch, dac=dac) for ch in _chunks(c, part + sfx, cs, size, vins, noisy, ideal)] for c in corners]
            out += [ch for i in range(max(map(len, per))) for p in per if i < len(p) for ch in [p[i]]]
    return out


def mc_chunks(s: Setup, runs: int) -> tuple[list[R.Chunk], list[dict]]:
    """Fixed-seed samples: every MiM unit scaled by the kit's per-unit sigma, comparator offset drawn from
    the comparator bench's Monte Carlo sigma; noiseless."""
    cfg, sc = s.cfg, s.sc
    corner = Corner(sc.mc_process, sc.mc_temp_c)
    sig_os, os_src = offset_sigma_v(cfg, sc.mc_process)
    sig_c = mim_sigma_rel(cfg.cu_mcs.w_um, cfg.cu_mcs.l_um, s.tech.mim["dw_um"], "combined")
    vins = C.inputs(list(sc.mc_codes), cfg.n, cfg.vref_msb, sc.vin_cm)
    chunks, samples = [], []
    for r in range(runs):
        rng = np.random.default_rng([cfg.mc_seed, r])
        dac = W.perturb_mims(s.bench.dac, s.tech, sig_c, rng)
        off = float(sig_os * rng.standard_normal())
        chunks.append(R.Chunk(corner, "mc", r, tuple(sc.mc_codes), tuple(vins), False, off, dac=dac))
        samples.append({"run": r, "offset_v": off, "weights": W.read(s.tech, dac, cfg.y, cfg.x)})
    meta = {"corner": corner.name, "sigma_unit_rel": sig_c, "offset_sigma_v": sig_os, "offset_source": os_src,
            "seed": cfg.mc_seed, "runs": runs, "codes": list(sc.mc_codes)}
    return chunks, [meta] + samples


def expectations(s: Setup, ch: R.Chunk, prep: dict, w: W.DacWeights | None = None) -> tuple[list[C.Expected], dict]:
    cfg = s.cfg
    md = model_for(cfg, w or s.weights, prep, ch.ideal, s.refs)
    noise_v, src = comparator_noise_v(cfg, ch.corner.name) if ch.noisy else (0.0, "")
    offset = (0.0 if ch.ideal else prep["noise"]["offset_noiseless_v"]) + ch.offset_v
    exp = C.expect(md, list(ch.vins), offset, noise_v, seed=cfg.mc_seed + ch.index)
    return exp, {"cp_in_p_f": md.cp_in_p, "cp_in_n_f": md.cp_in_n, "model_noise_v": noise_v,
                 "model_noise_source": src, "model_offset_v": offset}


def logic_power(cfg: Config) -> tuple[float, str]:
    """The controller's logic power: an estimate (liberty switched capacitance x activity), from sar.json."""
    try:
        pw = json.loads((cfg.build_dir / "sar.json").read_text())["power"]
        src = "sar.json"
    except (FileNotFoundError, json.JSONDecodeError, KeyError):
        from ..sar.stage import estimate_power
        pw, src = estimate_power(cfg), "silt_array.sar.stage.estimate_power"
    return float(pw["p_total_w"]), f"{src} (estimate: dynamic {pw['p_dynamic_w'] * 1e6:.2f} uW + leakage bound)"


def power(cfg: Config, rs: list[dict]) -> dict:
    """Supply and reference power from whole conversions (first conversion of each run left out)."""
    t = sum(r["window_s"][1] - r["window_s"][0] for r in rs)
    n_conv = t * 1.0 / (1.0 / cfg.fs_hz)
    by = {k: sum(r["energy_j"][k] for r in rs) / t for k in SUPPLIES}
    return {"by_source_w": by, "measured_w": sum(by.values()), "window_s": t, "conversions": round(n_conv, 3)}


def summarise(s: Setup, results: list[tuple[R.Chunk, dict]], preps: dict, mc: list[dict] | None,
              plants: dict) -> dict:
    cfg = s.cfg
    mc_w = {m["run"]: m["weights"] for m in (mc or [])[1:]}
    groups: dict[tuple[str, str], list] = {}
    for ch, r in sorted(results, key=lambda x: (x[0].corner.name, x[0].tag, x[0].index)):
        exp, meta = expectations(s, ch, preps[ch.corner.name], mc_w.get(ch.index) if ch.tag == "mc" else None)
        conv = [dict(c, **meta, run=ch.index) for c in evaluate_chunk(cfg, r, exp)]
        g = groups.setdefault((ch.corner.name, ch.tag), [])
        g.append({"result": r, "conversions": conv})
    p_logic, logic_src = logic_power(cfg)
    corners, spec = {}, []
    for (corner, tag), g in groups.items():
        conv = [c for x in g for c in x["conversions"]]
        mism = [c for c in conv if not c["match"]]
        same = [c["residue_diff_lsb_max"] for c in conv if c["code"] == c["model_code"]]
        entry = {"conversions": conv, "mismatches": len(mism), "seconds": sum(x["result"]["seconds"] for x in g),
                 "residue_diff_lsb_max": max(same, default=None)}
        if tag.startswith(("codes", "carries")):
            entry["power"] = power(cfg, [x["result"] for x in g])
            total = entry["power"]["measured_w"] + p_logic
            entry["power"].update(logic_estimate_w=p_logic, logic_source=logic_src, total_w=total)
            spec.append({**cfg.spec["power_total"].evaluate(total * 1e6), "corner": corner,
                         "source": f"sim stage, {tag} runs ({len(conv)} conversions): supplies and references "
                                   f"(transistor level) + logic estimate ({logic_src})"})
        corners.setdefault(corner, {})[tag] = entry
        atomic_write(s.root / corner / f"{tag}.done.json",
                     json.dumps(_jsonable({"corner": corner, "tag": tag, "mismatches": len(mism), "conversions": len(conv)})))
    for corner, tags in corners.items():
        checked = [c for t, e in tags.items() if t.startswith(("codes", "noise", "carries")) for c in e["conversions"]]
        if checked:
            spec.append({**SpecLine("codes_match", 0, "max", "conversions", "corners").evaluate(
                sum(not c["match"] for c in checked)), "corner": corner,
                "source": f"sim stage, {', '.join(t for t in tags if t.startswith(('codes', 'noise', 'carries')))} runs: "
                          f"mismatching conversions of {len(checked)}"})
        mcc = tags.get("mc")
        if mcc:
            spec.append({**SpecLine("codes_match", 0, "max", "conversions", "mismatch").evaluate(mcc["mismatches"]),
                         "corner": f"{corner} Monte Carlo", "source": f"sim.json mc: of {len(mcc['conversions'])}"})
    return {"config": cfg.name, "plants": plants, "views": {"dac": s.bench.views.dac_source,
            "comparator": s.bench.views.comparator_source, "sampling_switch": s.bench.views.switch.source},
            "references": s.refs, "weights": s.weights.as_dict(), "prep": {k: {x: v for x, v in p.items()
            if x not in ("noisy_comparator",)} for k, p in preps.items()},
            "corners": corners, "mc": (mc or [None])[0], "spec": spec}


def run(cfg: Config, args) -> bool:
    parts = set(getattr(args, "only", None) or []) & set(PARTS + REDUCED) or set(PARTS)
    plants = _plants(getattr(args, "plant", None))
    jobs = getattr(args, "jobs", None) or R.jobs_default()
    s = setup(cfg)
    print(f"[sim] DAC: {s.bench.views.dac_source}; comparator: {s.bench.views.comparator_source}; "
          f"{jobs} parallel ngspice processes", flush=True)
    chunks = code_chunks(s, list(cfg.corners), parts - {"mc"}, plants)
    mc = None
    if "mc" in parts:
        mcc, mc = mc_chunks(s, getattr(args, "mc_runs", None) or cfg.mc_runs_ci)
        chunks += mcc
    corners = list({ch.corner.name: ch.corner for ch in chunks}.values())
    preps = R.run_preps(s.bench, corners, s.root, jobs)
    results = R.run_chunks(s.bench, chunks, preps, s.root, jobs)
    data = summarise(s, results, preps, mc, plants)
    # a partial or planted run never replaces the sign-off result sim.json
    name = "sim" + ("" if parts == set(PARTS) else "_" + "_".join(sorted(parts))) + ("_planted" if plants else "")
    write_stage(cfg.build_dir, name, data, markdown(data))
    return all(l["pass"] for l in data["spec"])


def _conv_rows(conv: list[dict], limit: int = 40) -> list[str]:
    rows = ["| input at code | transistor | model | accepted | match | first bit off by > 1/2 LSB | max residue diff (LSB) |",
            "|---|---|---|---|---|---|---|"]
    for c in conv[:limit]:
        rows.append(f"| {c['code_in']} | {c['code']} | {c['model_code']} | {','.join(map(str, c['accepted']))} | "
                    f"{'yes' if c['match'] else '**NO**'} | {c['first_residue_diff_bit'] if c['first_residue_diff_bit'] is not None else '-'} | "
                    f"{c['residue_diff_lsb_max']:.2f} |")
    if len(conv) > limit:
        rows.append(f"| ... {len(conv) - limit} more in sim.json | | | | | | |")
    return rows


def markdown(d: dict) -> str:
    v = d["views"]
    L = [f"# Full-ADC transistor-level simulation — {d['config']}", ""]
    if d["plants"]:
        L += [f"**Planted fault: {d['plants']}** (the model keeps the unplanted weights).", ""]
    L += [f"- DAC: {v['dac']}", f"- comparator: {v['comparator']}", f"- sampling switches: {v['sampling_switch']}",
          f"- references: V_REF,LSB {d['references']['vref_lsb_v'] * 1e3:.3f} mV, V_CM {d['references']['vcm_v'] * 1e3:.3f} mV "
          f"({d['references']['source']})", "", spec_table_md(d["spec"]), "",
          "Spec lines carry their corner and source in sim.json. codes_match counts conversions whose transistor-level "
          "code is not one the behavioural model gives (noiseless model, or with comparator noise: any code with "
          f"probability >= {C.P_MIN:g}).", ""]
    for corner, tags in sorted(d["corners"].items()):
        L += [f"## {corner}", ""]
        for tag, e in tags.items():
            rd = e.get("residue_diff_lsb_max")
            L += [f"### {tag}: {len(e['conversions'])} conversions, {e['mismatches']} mismatching "
                  f"({e['seconds']:.0f} s of ngspice)", "",
                  "Largest |V_P - V_N| difference transistor vs model at any strobe, over conversions with equal "
                  f"codes: {'-' if rd is None else f'{rd:.2f} LSB'} (beyond 1/2 LSB, codes agree only because no "
                  "decision of these inputs lay that close to its threshold).", ""]
            if "power" in e:
                p = e["power"]
                L += ["Power over " + f"{p['conversions']:g} whole conversions: " + ", ".join(
                    f"{k} {w * 1e6:.3f} uW" for k, w in p["by_source_w"].items())
                      + f"; measured {p['measured_w'] * 1e6:.2f} uW + logic {p['logic_estimate_w'] * 1e6:.2f} uW "
                        f"(estimate, {p['logic_source']}) = **{p['total_w'] * 1e6:.2f} uW**.", ""]
            L += _conv_rows(sorted(e["conversions"], key=lambda c: (c["match"], c["code_in"]))) + [""]
    if d.get("mc"):
        m = d["mc"]
        L += ["## Monte Carlo", "", f"{m['runs']} runs at {m['corner']}, seed {m['seed']}: each MiM unit x (1 + "
              f"{m['sigma_unit_rel'] * 100:.3f} % N(0,1)), comparator offset sigma {m['offset_sigma_v'] * 1e3:.3f} mV "
              f"({m['offset_source']}); codes {m['codes']}; the model uses each sample's weights and offset.", ""]
    L += ["## Method", "", *NOTES]
    return "\n".join(L) + "\n"


NOTES = [
    "- Deck (silt_array/sim/adc.py): two bootstrapped sampling switches onto P/N, the DAC with its switch cells, "
    "the StrongARM (outp into the controller via adc_bridge), the SAR controller as XSPICE gates with liberty "
    "delays driving the DAC ports through transistor-level buffers; every supply and reference is its own source.",
    "- Comparator clock: high from the strobe (t_bit - t_high before each latch edge) until midway between the "
    "controller's shift-register clock cl[k] and its delayed copy cld[k] (liberty clock-to-Q + half the delay "
    "element, per corner): the flip-flop has taken the decision, and the DAC moves with the comparator resetting. "
    "The controller issue played back an ideal comparator, so no block defined this edge.",
    "- Model (silt_array/analysis/model.py convert) with the simulated netlist's weights: MCS groups and CS groups "
    "plate-to-plate (MiM model + extracted coupling); C_p,in = C(P) measured by AC on the assembled circuit "
    "(DAC + switches in hold + comparator in reset) minus the MCS weights; each CS plate's parasitic = its AC "
    "capacitance at the precharge level minus the group weight. The comparator's noiseless offset (its bench's "
    "bisection) is the model's offset.",
    "- Comparator noise: trnoise sources sized by the comparator bench's own functions (bench_comparator: nominal "
    "snapshots, gate_noise_density, with_gate_noise, trnoise_amplitude; NT from cells.comparator.bench). "
    "trnoise forces a time step <= NT for the whole ADC (~15x the noiseless run time), so only the noise_codes "
    "subset runs with noise; the full code set runs noiseless.",
    "- Ideal-comparator runs (diagnostic, no spec line) replace the StrongARM by a test-bench threshold read at "
    "the latch edge: a mismatch there lies in the DAC, switches or controller, not the comparator.",
]

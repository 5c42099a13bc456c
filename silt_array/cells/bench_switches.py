"""ngspice benches of the DAC switches on their Magic-extracted netlists (bench_bp.cir, bench_cs.cir beside).

One ngspice process per model section (tt, ss, ff), the temperatures looped inside, processes in parallel.
Errors are referred to the comparator input through the DAC capacitance by the group's weight in LSB:
an error e on a step that should weigh W LSB is W * e / step. For the fine group the step is V_CM on its
bottom plate (a k-unit group weighs k LSB); for the coarse group the nominal charge-sharing step itself,
measured in the same run, is 8 * 2^(y-1) LSB.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..sim import ngspice
from ..tech import Corner, Technology

_HERE = Path(__file__).parent


@dataclass(frozen=True)
class BpLoad:
    c_load_f: float      # largest fine group plus its bottom-plate parasitic
    k_units: int         # its weight in LSB
    vref_lsb: float
    vcm: float


@dataclass(frozen=True)
class CsLoad:
    c_cs_f: float        # largest coarse group, plate to plate
    c_plate_f: float     # parasitic of each plate to ground
    c_th_f: float        # total capacitance on each comparator input (fine DAC + C_p,in)
    c_fine_f: float      # the part of C_th that is the largest fine group (driven by its bottom plate)
    weight_lsb: int      # the coarse group's weight
    vref_msb: float
    vcm: float
    slices: int = 1      # switch cells in parallel (one per unit of the group)


def fill(template: str, **kv) -> str:
    text = (_HERE / template).read_text()
    for k, v in kv.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ValueError(f"{template}: unfilled placeholders {sorted(set(left))}")
    return text


def instances(ext: Path, cell: str, inst: str, nets: dict[str, str], k: int) -> str:
    """k copies of one instance on the same nets (parallel slices)."""
    return "\n".join(instance(ext, cell, f"{inst}{i}" if k > 1 else inst, nets) for i in range(k))


def instance(ext: Path, cell: str, inst: str, nets: dict[str, str]) -> str:
    """An X line for `cell` of the extracted netlist, pins mapped by name (pins absent from `nets` keep theirs)."""
    # the port list may run on over `+` continuation lines (Magic wraps long ones)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", Path(ext).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} in {ext}")
    ports = m.group(1).replace("\n+", " ").split()
    return f"X{inst} " + " ".join(nets.get(p, p) for p in ports) + f" {cell}"


def by_process(corners: tuple[Corner, ...]) -> dict[str, list[float]]:
    out: dict[str, list[float]] = {}
    for c in corners:
        out.setdefault(c.process, []).append(c.temp_c)
    return out


def run_corners(tech: Technology, corners, deck, workdir: Path, name: str) -> dict[str, dict[str, float]]:
    """deck(process, temps) -> netlist; returns {corner name: {measure: value}} from the `@@ temp t` blocks."""
    procs = by_process(corners)

    def one(proc: str) -> str:
        return ngspice.run(deck(proc, procs[proc]), workdir, f"{name}_{proc}")

    with ThreadPoolExecutor(len(procs)) as ex:
        outs = dict(zip(procs, ex.map(one, procs)))
    res = {}
    for proc, out in outs.items():
        for block in out.split("@@ temp ")[1:]:
            t = float(block.split()[0])
            res[Corner(proc, t).name] = ngspice.values(block)
    return res


# ---------------------------------------------------------------- bottom-plate switch

BP_NETS = ("EN_REF", "EN_CM", "EN_GND", "BP", "VREF", "VCM", "VGND")


def bp_deck(tech: Technology, ext: Path, cell: str, load: BpLoad, process: str, temps) -> str:
    dc, static, prints, meas = [], [], [], []
    for k, src in enumerate(("VREF", "VCM", "VGND")):          # path k: its reference follows X
        nets = {n: f"{n}_D{k}" for n in BP_NETS}
        nets.update({"VDD": "VDD", "VSS": "VSS", "BP": f"BP_D{k}", src: "X"})
        en = ("EN_REF", "EN_CM", "EN_GND")[k]
        for e in ("EN_REF", "EN_CM", "EN_GND"):
            dc.append(f"V{e}_D{k} {e}_D{k} 0 {tech.vdd if e == en else 0}")
        for other in {"VREF", "VCM", "VGND"} - {src}:
            dc.append(f"V{other}_D{k} {other}_D{k} 0 0")
        dc += [f"Vbp{k} BP_D{k} X 1m", instance(ext, cell, f"D{k}", nets)]
        meas.append(f"let r{k} = 1m/abs(i(Vbp{k}))\n  meas dc rmax{k} max r{k}")
    for c in range(8):                                         # enables (REF, CM, GND) = bits of c
        nets = {n: f"{n}_S{c}" for n in BP_NETS}
        nets.update({"VDD": "VDD", "VSS": "VSS", "VGND": "0"})
        for bit, e in enumerate(("EN_REF", "EN_CM", "EN_GND")):
            static.append(f"V{e}_S{c} {e}_S{c} 0 {tech.vdd if c >> bit & 1 else 0}")
        static += [f"VREF_S{c} VREF_S{c} 0 {load.vref_lsb:.6g}", f"VCM_S{c} VCM_S{c} 0 {load.vcm:.6g}",
                   instance(ext, cell, f"S{c}", nets)]
        prints.append(f"let ish{c} = abs(i(VREF_S{c})) + abs(i(VCM_S{c}))\n  print ish{c}")
    tran = instance(ext, cell, "T", {n: n for n in BP_NETS + ("VDD", "VSS")})
    return fill("bench_bp.cir", LIB=tech.lib_line(process), DUT=Path(ext).resolve(), VREF=f"{load.vref_lsb:.6g}",
                VCM=f"{load.vcm:.6g}", VDD=tech.vdd, X_TRAN=tran, CLOAD=f"{load.c_load_f:.6g}",
                DC_COPIES="\n".join(dc), STATIC_COPIES="\n".join(static), TEMPS=" ".join(f"{t:g}" for t in temps),
                PRINT_STATIC="\n  ".join(prints), VSTEP=f"{load.vref_lsb / 20:.4g}", MEAS_DC="\n  ".join(meas))


def bp_metrics(v: dict[str, float], load: BpLoad) -> dict[str, float]:
    """Per corner: settling error and gap glitch in LSB, worst R_on, worst reference-to-reference current."""
    lsb_per_v = load.k_units / load.vcm          # a V_CM step on the k-unit group weighs k LSB
    return {
        "settle_err_lsb": max(abs(v["r40"] - v["rfin"]), abs(v["g40"] - v["gfin"])) * lsb_per_v,
        "gap_glitch_lsb": max(abs(v["gap_r"] - v["cm0"]), abs(v["gap_g"] - v["cm1"])) * lsb_per_v,
        "ron_max_kohm": max(v[f"rmax{k}"] for k in range(3)) / 1e3,
        "ref_short_na": max(v[f"ish{c}"] for c in range(8)) * 1e9,
        "v_ref_settled": v["rfin"], "v_gnd_settled": v["gfin"], "v_cm_settled": v["cm1"],
    }


def bp_bench(tech: Technology, corners, ext: Path, cell: str, load: BpLoad, workdir: Path) -> dict[str, dict]:
    raw = run_corners(tech, corners, lambda p, t: bp_deck(tech, ext, cell, load, p, t), workdir, f"{cell}_bench")
    return {c: bp_metrics(v, load) for c, v in raw.items()}


# ---------------------------------------------------------------- charge-sharing switch

CS_NETS = ("SAMP", "PAR", "ANTI", "A", "B", "P", "N", "VREF", "VGND")


@dataclass(frozen=True)
class CsCase:
    name: str
    p0: float
    n0: float
    par: int
    anti: int
    role: str                    # "nominal", "settle", "inject", "leak"
    vrefb: float | None = None   # precharge references (None: V_REF,MSB and 0)
    vgndb: float | None = None


CS_CASES = (
    CsCase("nom", 0.6, 0.6, 1, 0, "nominal"),
    # ends near P = N = mid-supply, where both TG devices are weakest
    CsCase("dz1", 0.3, 0.9, 1, 0, "settle"), CsCase("dz2", 0.35, 0.85, 1, 0, "settle"),
    CsCase("dz3", 0.4, 0.8, 1, 0, "settle"),
    CsCase("anti", 0.9, 0.3, 0, 1, "settle"),
    # at the decision threshold (P = N) with the plates held at the same level: no charge to share, what
    # moves P - N is injection and feedthrough of the connecting TGs (a P/N asymmetry shifts the threshold)
    CsCase("inj_par_mid", 0.6, 0.6, 1, 0, "inject", 0.6, 0.6),
    CsCase("inj_par_hi", 0.9, 0.9, 1, 0, "inject", 0.9, 0.9), CsCase("inj_anti_mid", 0.6, 0.6, 0, 1, "inject", 0.6, 0.6),
    # never connected: P/N float for the whole conversion next to the off switch
    CsCase("leak", 1.1, 0.1, 0, 0, "leak"),
)


@dataclass(frozen=True)
class CsDrive:
    """How the bench drives the slice. external=False: SAMP/PAR/ANTI only, the slice makes the complements
    with its own inverters. external=True: the bench drives all six gate nets (SAMP_B, PAR_B, ANTI_B too)
    between -rail_lo and V_DD + rail_hi, i.e. from a driver on an auxiliary rail pair: nfet gates on at
    V_DD + rail_hi and off at -rail_lo, pfet gates on at -rail_lo and off at V_DD + rail_hi. What the switch
    devices do under a driver the slice does not hold yet. t_float_s: precharge off (200 ns) to connection,
    the time the plates float before they share. The bench's own steps are 0.1 ns (the slice's inverters
    shape them); an external drive has a driver's 0.5 ns edges (0.1 ns edges of 1.6 V on the pfet gates
    stall the solver at reltol 1e-5)."""
    external: bool = False
    rail_hi: float = 0.0
    rail_lo: float = 0.0
    t_float_s: float = 10e-9

    @property
    def t_edge(self) -> float:
        return 0.5e-9 if self.external else 0.1e-9

    def levels(self, vdd: float) -> dict[str, float]:
        """Gate levels: nfet on/off, pfet on/off."""
        return {"on_n": vdd + self.rail_hi, "off_n": -self.rail_lo, "on_p": -self.rail_lo, "off_p": vdd + self.rail_hi}

    @property
    def t_connect(self) -> float:
        return T_PRE_OFF + self.t_float_s

    @property
    def shift(self) -> float:
        """Every later event and sample moves with the connection (10 ns after precharge off by default)."""
        return self.t_float_s - 10e-9


T_PRE_OFF = 200e-9


def _ns(t: float) -> str:
    return f"{t * 1e9:.6g}n"


def _pwl(node: str, net: str, t: float, before: str, after: str, edge: float = 0.1e-9) -> str:
    return f"V{node} {net} 0 pwl(0 {before} {_ns(t)} {before} {_ns(t + edge)} {after})"


def cs_drive(drive: CsDrive, vdd: float) -> str:
    tp, tc = T_PRE_OFF, drive.t_connect
    if not drive.external:
        return "\n".join([_pwl("samp", "SAMP", tp, "{vdd}", "0"), _pwl("par", "PAR", tc, "0", "{par * vdd}"),
                          _pwl("anti", "ANTI", tc, "0", "{anti * vdd}")])
    lv, e = {k: f"{v:g}" for k, v in drive.levels(vdd).items()}, drive.t_edge
    out = [_pwl("samp", "SAMP", tp, lv["on_n"], lv["off_n"], e), _pwl("sampb", "SAMP_B", tp, lv["on_p"], lv["off_p"], e)]
    for k in ("par", "anti"):
        out += [_pwl(k, k.upper(), tc, lv["off_n"], f"{{{k} * ({lv['on_n']}) + (1 - {k}) * ({lv['off_n']})}}", e),
                _pwl(f"{k}b", f"{k.upper()}_B", tc, lv["off_p"],
                     f"{{{k} * ({lv['on_p']}) + (1 - {k}) * ({lv['off_p']})}}", e)]
    return "\n".join(out)


CS_SAMPLES = (("vdpre", 209e-9), ("vd40", 250.1e-9), ("vd500", 500e-9), ("vdfin", 590e-9), ("vdf40", 640.1e-9),
              ("vdf1100", 1100e-9), ("vdffin", 1200e-9), ("vdend", 1209e-9))


def cs_control(cases, temps, load: CsLoad, drive: CsDrive = CsDrive()) -> str:
    out, sh = [], drive.shift
    for t in temps:
        out.append(f'echo "@@ temp {t:g}"')
        for c in cases:
            vr = load.vref_msb if c.vrefb is None else c.vrefb
            vg = 0.0 if c.vgndb is None else c.vgndb
            df = load.vcm if c.role in ("nominal", "settle") else 0.0
            for k, v in (("p0", c.p0), ("n0", c.n0), ("par", c.par), ("anti", c.anti), ("vrefb", vr),
                         ("vgndb", vg), ("dfine", df), ("hab", int(c.role == "inject"))):
                out.append(f"alterparam {k}={v:g}")
            out += ["reset", f"option temp={t:g}", f"tran 1n {_ns(1.21e-6 + sh)}", "let vd = v(P) - v(N)",
                    "let vab = v(A) - v(B)"]
            out += [f"meas tran {m}_{c.name} find vd at={_ns(at + sh)}" for m, at in CS_SAMPLES]
            out.append(f"meas tran vab_{c.name} find vab at={_ns(209e-9 + sh)}")
            out.append("destroy all")
        out += ["reset", f"option temp={t:g}", "dc Vx 0 1.2 0.01", "let r = 1m/abs(i(Vdcp))", "meas dc ronmax max r",
                "meas dc ron0 find r at=0", "meas dc ron12 find r at=1.19", "destroy all",
                "ac lin 1 1e6 1e6", "let cpoff = abs(imag(i(Vac3)))/(2*pi*1e6)",
                "let cnoff = abs(imag(i(Vac4)))/(2*pi*1e6)", "print cpoff cnoff", "destroy all"]
    return "\n".join(out)


def _gates(drive: CsDrive, vdd: float, samp: bool, par: bool, anti: bool) -> dict[str, str]:
    """Static gate nets of a DC/AC copy: the true controls and, for external drive, their complements, at
    the on level or the bench's off-levels (nets ON_N/OFF_N/ON_P/OFF_P of the deck)."""
    nets = {"SAMP": samp, "PAR": par, "ANTI": anti}
    out = {k: ("ON_N" if on else "OFF_N") for k, on in nets.items()}
    if drive.external:
        out.update({f"{k}_B": ("ON_P" if on else "OFF_P") for k, on in nets.items()})
    return out


def cs_deck(tech: Technology, ext: Path, cell: str, load: CsLoad, process: str, temps,
            drive: CsDrive = CsDrive(), cases=CS_CASES) -> str:
    base = {"VDD": "VDD", "VSS": "VSS"}
    nets = {n: n for n in CS_NETS + (("SAMP_B", "PAR_B", "ANTI_B") if drive.external else ())}
    tran = instances(ext, cell, "T", {**nets, **base}, load.slices)
    dc = instance(ext, cell, "D", {**base, **_gates(drive, tech.vdd, False, True, False), "A": "X", "P": "P2",
                                   "B": "MID", "N": "MID", "VREF": "VDD", "VGND": "0"})
    ac = [instances(ext, cell, f"C{k}", {**base, **_gates(drive, tech.vdd, True, False, False), "A": f"A{k}",
                                         "B": f"B{k}", "P": f"P{k}", "N": f"N{k}", "VREF": "VDD", "VGND": "0"},
                    load.slices) for k in (3, 4)]
    lv = drive.levels(tech.vdd) if drive.external else CsDrive().levels(tech.vdd)
    levels = "".join(f"V{k} {k.upper()} 0 {v:g}\n" for k, v in lv.items())
    dc = levels + "Vmid MID 0 {vdd/2}\n" + dc
    tc, tf = drive.t_connect, 600e-9 + drive.shift
    return fill("bench_cs.cir", LIB=tech.lib_line(process), DUT=Path(ext).resolve(), VDD=tech.vdd,
                VREF=load.vref_msb, DFINE=f"{load.vcm:.6g}", X_TRAN=tran, CCS=f"{load.c_cs_f:.6g}",
                CPLATE=f"{load.c_plate_f:.6g}", CTH_REST=f"{load.c_th_f - load.c_fine_f:.6g}",
                CFINE=f"{load.c_fine_f:.6g}", X_DC=dc, X_AC="\n".join(ac), DRIVE=cs_drive(drive, tech.vdd),
                TC=_ns(tc), TF=_ns(tf), TF1=_ns(tf + 0.1e-9), THAB=_ns(tc - 2e-9), THAB1=_ns(tc - 1.9e-9),
                CONTROL=cs_control(cases, temps, load, drive))


def _settled_at(v: dict[str, float], t: float, t1: float, t2: float, k1: str, k2: str) -> float:
    """Settled value at t: the late samples (t1, t2) extrapolated back along their slope, so that slow
    leakage drift after the decision is not counted as a settling error (it has its own line)."""
    return v[k2] - (v[k2] - v[k1]) / (t2 - t1) * (t2 - t)


def _settle_errs(v: dict[str, float], c: str) -> tuple[float, float]:
    first = v[f"vd40_{c}"] - _settled_at(v, 250.1e-9, 500e-9, 590e-9, f"vd500_{c}", f"vdfin_{c}")
    fine = v[f"vdf40_{c}"] - _settled_at(v, 640.1e-9, 1100e-9, 1200e-9, f"vdf1100_{c}", f"vdffin_{c}")
    return abs(first), abs(fine)


def cs_metrics(v: dict[str, float], load: CsLoad, cases=CS_CASES) -> dict[str, float]:
    """Per corner, from the cases that ran ("nom" always: it sets the LSB at the comparator input)."""
    step = v["vdfin_nom"] - v["vdpre_nom"]
    lsb = step / load.weight_lsb
    settle = [_settle_errs(v, c.name) for c in cases if c.role in ("nominal", "settle")]
    inject = [c.name for c in cases if c.role == "inject"]
    # hold_drift: the settled nominal group over its last 90 ns; only leakage may move it (bench health)
    out = {"lsb_comp_mv": lsb * 1e3, "hold_drift_lsb": abs(v["vdfin_nom"] - v["vd500_nom"]) / lsb,
           "settle_err_lsb": max(e[0] for e in settle) / lsb,
           "fine_step_err_lsb": max(e[1] for e in settle) / lsb,
           "precharge_err_pct": (v["vab_nom"] - load.vref_msb) / load.vref_msb * 100,
           "ron_max_kohm": v["ronmax"] / 1e3, "ron_0v_kohm": v["ron0"] / 1e3, "ron_vdd_kohm": v["ron12"] / 1e3,
           "c_p_off_ff": v["cpoff"] * 1e15, "c_n_off_ff": v["cnoff"] * 1e15}
    if inject:
        out["injection_lsb"] = max(abs(v[f"vd40_{c}"] - v[f"vdpre_{c}"]) for c in inject) / lsb
    if any(c.role == "leak" for c in cases):
        out["leak_droop_lsb"] = abs(v["vdend_leak"] - v["vdpre_leak"]) / lsb
    return out


def cs_bench(tech: Technology, corners, ext: Path, cell: str, load: CsLoad, workdir: Path,
             drive: CsDrive = CsDrive(), cases=CS_CASES) -> dict[str, dict]:
    """cases: a subset of CS_CASES (with "nom") for a short run of some lines."""
    if "nom" not in {c.name for c in cases}:
        raise ValueError("the case set needs 'nom': it sets the LSB at the comparator input")
    raw = run_corners(tech, corners, lambda p, t: cs_deck(tech, ext, cell, load, p, t, drive, cases), workdir,
                      f"{cell}_bench")
    return {c: cs_metrics(v, load, cases) for c, v in raw.items()}


def worst(metrics: dict[str, dict], key: str, kind: str, corner: str | None = None) -> tuple[float, str]:
    """The worst value of one metric over the corners (or at one corner) for a max/min/absmax limit."""
    items = [(c, m[key]) for c, m in metrics.items() if corner is None or c == corner]
    if not items:
        raise ValueError(f"no corner {corner!r} among {sorted(metrics)}")
    score = {"max": lambda v: v, "min": lambda v: -v, "absmax": abs}[kind]
    c, v = max(items, key=lambda cv: score(cv[1]))
    return v, c


def evaluate(spec: dict, cfg_spec: dict, metrics: dict[str, dict], keymap: dict[str, str]) -> tuple[list[dict], list[str]]:
    """SpecLine.evaluate of the worst corner for every configured line, with that corner and the reason;
    lines tied to a corner that was not simulated (a reduced run) come back as skipped names."""
    out, skipped = [], []
    for name, line in spec.items():
        raw = cfg_spec[name]
        if raw.get("corner") and raw["corner"] not in metrics:
            skipped.append(name)
            continue
        v, c = worst(metrics, keymap[name], line.kind, raw.get("corner"))
        out.append({**line.evaluate(v), "corner": c, "reason": " ".join(str(raw["reason"]).split())})
    return out, skipped


def sign_off(tech: Technology, cell, outdir: Path, bench) -> dict:
    """DRC, LVS, parasitic extraction, then bench(ext_path, workdir) -> metrics per corner."""
    from ..extract.magic import extract
    from ..verify.cell import verify_cell
    ver = verify_cell(tech, cell, outdir)
    work = Path(outdir) / cell.name
    ext = extract(tech, ver["views"]["gds"], cell.name, work, parasitics=True)
    return {**ver, "extracted": ext, "corners": bench(ext, work / "bench")}

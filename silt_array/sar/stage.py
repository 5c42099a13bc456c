"""SAR controller stage: logic runs (Icarus), mixed-signal break-before-make over the corners
(ngspice + XSPICE), power estimate. Writes build/<config>/sar.json and sar.md."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ..config import Config, ConfigError, SpecLine, reasoned_lines
from ..report import spec_table_md, write_stage
from ..tech import load as load_tech
from . import cells, icarus, power, spice
from .clocking import Clocking
from .elaborate import elaborate

PLANT_NO_DELAY = "sar-no-delay"        # --plant: remove the delay element (the thesis's delayed clocks)
POWER_LIB = "ss_n40C_1v28"             # the only sky130_fd_sc_hd characterisation near 1.2 V
LEAK_LIBS = ("tt_025C_1v80", "ff_100C_1v65")   # both above 1.2 V: leakage upper bounds


LIBERTY_LINES = ("liberty_vdd_error", "liberty_temp_error")   # sar.spec lines of the Liberty pairing


@dataclass(frozen=True)
class SarConfig:
    t_bit_s: float
    t_clk_high_s: float
    t_comp_s: float
    t_logic_max_s: float
    t_samp_logic_max_s: float
    wire_cap_per_pin_f: float
    spec: dict = field(default_factory=dict)     # sar.spec: {name: SpecLine} (limit, kind, unit, reason)
    reasons: dict = field(default_factory=dict)  # {name: reason}


def sar_config(cfg: Config) -> SarConfig:
    raw = yaml.safe_load(Path(cfg.path).read_text()).get("sar") if cfg.path else None
    if not isinstance(raw, dict):
        raise ConfigError(f"{cfg.path}: missing 'sar' entry (controller timing)")
    floats = [k for k, f in SarConfig.__dataclass_fields__.items() if f.type in (float, "float")]
    try:
        vals = {k: float(raw[k]) for k in floats}
    except KeyError as e:
        raise ConfigError(f"{cfg.path}: sar: missing field {e}") from None
    except (TypeError, ValueError) as e:
        raise ConfigError(f"{cfg.path}: sar: a timing field is not a number ({e})") from None
    spec = reasoned_lines(raw.get("spec"), f"{cfg.path}: sar.spec", "corners")
    return SarConfig(**vals, spec=spec, reasons={n: str(raw["spec"][n]["reason"]) for n in spec})


def liberty_lines(corners, vdd: float, sc: SarConfig, lib_corner: dict[str, str] | None = None) -> list[dict]:
    """The Liberty pairing against the sign-off corners: per corner of `corners`, the Liberty file that stands in
    for its process (cells.LIB_CORNER, or `lib_corner`) read from its name, liberty_vdd_error = Liberty voltage -
    vdd and liberty_temp_error = Liberty temperature - corner temperature, against sar.spec's limits. A line
    without a limit in the configuration is reported failed (limit NaN), never passed."""
    lib_corner = lib_corner or cells.LIB_CORNER
    out = []
    for c in corners:
        if c.process not in lib_corner:
            raise ConfigError(f"no Liberty corner stands in for process {c.process!r} (known: {sorted(lib_corner)})")
        lib = lib_corner[c.process]
        pvt = cells.liberty_pvt(lib)
        # rounded to the names' resolution (10 mV, 1 C), so that a point exactly on the limit is on it
        for name, value, unit in (("liberty_vdd_error", round(pvt.vdd - vdd, 6), "V"),
                                  ("liberty_temp_error", round(pvt.temp_c - c.temp_c, 6), "C")):
            line = sc.spec.get(name) or SpecLine(name, float("nan"), "absmax", unit, "corners")
            out.append({**line.evaluate(value), "corner": c.name, "liberty": lib, "liberty_process": pvt.process,
                        "liberty_vdd_v": pvt.vdd, "liberty_temp_c": pvt.temp_c,
                        "reason": sc.reasons.get(name, "no limit in the configuration (sar.spec)")})
    return out


def clocking(cfg: Config, sc: SarConfig) -> Clocking:
    ck = Clocking(cfg.t_sample_s, sc.t_bit_s, sc.t_clk_high_s, t_comp=sc.t_comp_s)
    if ck.t_conv(cfg.n) > cfg.t_conv_s * (1 + 1e-9):
        raise ConfigError(f"{cfg.path}: t_sample + n t_bit = {ck.t_conv(cfg.n):.3g} s exceeds 1/fs")
    return ck


def supplies(cfg: Config, tech) -> spice.Supplies:
    vrefl = cfg.vref_msb / 2 ** (cfg.n - cfg.y)          # eq. 3.4
    cu = tech.mim["ca_f_per_um2"] * (cfg.cu_mcs.w_um + tech.mim["dw_um"]) * (cfg.cu_mcs.l_um + tech.mim["dw_um"])
    return spice.Supplies(cfg.vdd, cfg.vref_msb, vrefl, vrefl / 2, cu)


def estimate_power(cfg: Config) -> dict:
    """Logic power at cfg.vdd and cfg.fs_hz (method in silt_array/sar/power.py)."""
    tech, sc = load_tech(cfg.tech), sar_config(cfg)
    tg = power.simulate(cfg.n, cfg.x, cfg.y, cells.timing(tech, POWER_LIB), clocking(cfg, sc),
                        cfg.build_dir / "sar")
    return power.estimate(tech, tg, cfg.vdd, cfg.fs_hz, sc.wire_cap_per_pin_f, POWER_LIB, LEAK_LIBS).as_dict()


def _logic(cfg: Config, tech, ck: Clocking, broken: bool) -> list[icarus.LogicRun]:
    runs = []
    for lib in cells.LIB_CORNER.values():
        t = cells.timing(tech, lib)
        runs.append(icarus.run_all_codes(cfg.n, cfg.x, cfg.y, t.without_delay_element() if broken else t, ck,
                                         cfg.build_dir / "sar"))
    return runs


def _mixed(cfg: Config, tech, ck: Clocking, broken: bool, jobs: int) -> list[spice.CornerResult]:
    nl = elaborate(cfg.n, cfg.x, cfg.y, cfg.build_dir / "sar")
    sup = supplies(cfg, tech)
    procs = sorted({c.process for c in cfg.corners})

    def one(p: str):
        t = cells.timing(tech, cells.LIB_CORNER[p])
        t = t.without_delay_element() if broken else t
        temps = [c.temp_c for c in cfg.corners if c.process == p]
        return spice.run_process(tech, nl, t, sup, ck, p, temps, cfg.build_dir / "sar")

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return [r for rs in ex.map(one, procs) for r in rs]


def run(cfg: Config, args) -> bool:
    tech, sc = load_tech(cfg.tech), sar_config(cfg)
    ck = clocking(cfg, sc)
    broken = PLANT_NO_DELAY in (getattr(args, "plant", None) or [])
    jobs = getattr(args, "jobs", None) or 3
    logic = _logic(cfg, tech, ck, broken)
    mixed = _mixed(cfg, tech, ck, broken, jobs)
    pw = estimate_power(cfg)
    checks = [SpecLine("sar_codes_wrong", 0, "max", "codes", "logic").evaluate(
                  max(r.codes - r.codes_ok + r.errors for r in logic)),
              SpecLine("sar_logic_overlap", 0, "max", "s", "logic").evaluate(max(r.overlap_s for r in logic)),
              SpecLine("sar_logic_min_gap", 1e-12, "min", "s", "logic").evaluate(min(r.min_gap_s for r in logic)),
              SpecLine("sar_logic_delay", sc.t_logic_max_s, "max", "s", "logic").evaluate(max(r.t_logic_s for r in logic)),
              SpecLine("sar_samp_logic_delay", sc.t_samp_logic_max_s, "max", "s", "logic").evaluate(
                  max(r.t_samp_s for r in logic)),
              SpecLine("sar_switch_overlap", 0, "max", "s", "corners").evaluate(max(r.overlap_s for r in mixed)),
              SpecLine("sar_switch_min_gap", 1e-12, "min", "s", "corners").evaluate(min(r.min_gap_s for r in mixed)),
              SpecLine("sar_switch_state_errors", 0, "max", "", "corners").evaluate(
                  sum(len(r.state_errors) for r in mixed)),
              # the Liberty files the delays come from, against V_DD and each sign-off corner's temperature
              *liberty_lines(cfg.corners, cfg.vdd, sc)]
    data = {"config": cfg.name, "n": cfg.n, "x": cfg.x, "y": cfg.y, "planted": broken,
            "clocking": vars(ck) | {"f_bit_hz": 1 / ck.t_bit, "t_conv_s": ck.t_conv(cfg.n)},
            "logic": [{"timing": r.timing, "codes_ok": r.codes_ok, "codes": r.codes, "errors": r.errors,
                       "min_gap_s": r.min_gap_s, "overlap_s": r.overlap_s, "t_logic_s": r.t_logic_s,
                       "t_samp_s": r.t_samp_s}
                      for r in logic],
            "mixed": [{"corner": r.corner, "overlap_s": r.overlap_s, "min_gap_s": r.min_gap_s,
                       "raw_overlap_s": r.raw_overlap_s, "state_errors": r.state_errors[:20],
                       "plates": {p.plate: {f"{k}_{m}": getattr(getattr(p, k), m) for k in ("conduction", "gate", "raw")
                                            for m in ("min_gap_s", "overlap_s")} for p in r.plates}}
                      for r in mixed],
            "power": pw, "checks": checks}
    write_stage(cfg.build_dir, "sar", data, _markdown(data))
    return all(c["pass"] for c in checks)


def _markdown(d: dict) -> str:
    pw = d["power"]
    e = pw["energy_per_conversion_j"]
    lines = [f"# SAR controller — {d['config']} (n={d['n']}, x={d['x']}, y={d['y']})", "",
             ("**Planted fault: delay element removed.**\n" if d["planted"] else "")
             + f"Synchronous bit clock {d['clocking']['f_bit_hz'] / 1e6:g} MHz, conversion "
             f"{d['clocking']['t_conv_s'] * 1e9:.0f} ns.", "",
             spec_table_md([c for c in d["checks"] if c["name"] not in LIBERTY_LINES]), "",
             "## Liberty corners against the sign-off corners", "",
             "Each process corner's delays come from one sky130_fd_sc_hd Liberty file whatever the temperature; "
             "voltage and temperature read from its name, against V_DD and the corner (limits: sar.spec).", "",
             "| corner | liberty | line | value | limit | margin | pass |", "|---|---|---|---|---|---|---|",
             *[f"| {c['corner']} | {c['liberty']} | {c['name']} | {c['value']:+.4g} {c['unit']} | abs ≤ {c['limit']:g} | "
               f"{c['margin']:+.4g} | {'PASS' if c['pass'] else '**FAIL**'} |"
               for c in d["checks"] if c["name"] in LIBERTY_LINES], "",
             "## Logic (Icarus, every code, leaf delays per liberty corner)", "",
             "| timing | codes ok | min gap (ns) | overlap (ns) | clk -> switches (ns) | samp -> switches (ns) |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {r['timing']} | {r['codes_ok']}/{r['codes']} | {r['min_gap_s'] * 1e9:.3f} | "
              f"{r['overlap_s'] * 1e9:.3g} | {r['t_logic_s'] * 1e9:.2f} | {r['t_samp_s'] * 1e9:.2f} |" for r in d["logic"]]
    lines += ["", "## Mixed-signal (ngspice, XSPICE controller, transistor switches; per bottom plate)", "",
              "| corner | min gap (ns) | overlap (s) | raw-conduction overlap (s) | state errors |", "|---|---|---|---|---|"]
    lines += [f"| {r['corner']} | {r['min_gap_s'] * 1e9:.3f} | {r['overlap_s']:.3g} | {r['raw_overlap_s']:.3g} | "
              f"{len(r['state_errors'])} |" for r in d["mixed"]]
    lines += ["", "Overlap/gap: a device is on when V_GS > V_th with its source inside the rails, or its gate is past "
              "V_DD/2 (both must show no overlap). Raw conduction also counts a gated-off device that conducts because "
              "charge sharing pushed its plate beyond a rail; that is a switch-cell matter, not gating, and is not "
              "a controller criterion."]
    lines += ["", "## Power", "", f"{pw['cell_count']} cells ({pw['cell_area_um2']:.0f} um2), liberty {pw['liberty']}; "
              f"energy/conversion {e['total'] * 1e12:.2f} pJ (pins {e['pin_cap'] * 1e12:.2f}, wire {e['wire'] * 1e12:.2f}, "
              f"internal {e['internal'] * 1e12:.2f}); dynamic {pw['p_dynamic_w'] * 1e6:.2f} uW at "
              f"{pw['vdd_v']:g} V, {pw['fs_hz'] / 1e6:g} MS/s; leakage bound "
              + ", ".join(f"{k}: {v * 1e9:.1f} nW" for k, v in pw["p_leakage_w"].items()) + ".", "",
              pw["method"], "", "## Notes", "", *NOTES]
    return "\n".join(lines) + "\n"


NOTES = [
    "- Clocking: synchronous, 12.5 MHz bit clock (clk high 50 ns). Per 80 ns slot: latch on clk rising, logic "
    "(measured above, budget 10 ns), DAC settling until the comparator strobe on clk falling (40 ns), comparator "
    "20 ns, 10 ns margin. The thesis's asynchronous loop would save the margins but needs a comparator ready "
    "signal and a loop-delay check at every corner; the 1 MS/s budget does not need it.",
    "- Leaf delays are the sky130_fd_sc_hd liberty's (inv_1, nor2_1, nand2_1, dlygate4sd3_1, dfrtp_1). Only ss has "
    "a characterisation near 1.2 V (ss_n40C_1v28); tt/ff use 1.80/1.56 V tables, which make the logic faster "
    "relative to the 1.2 V transistor-level switch cells: pessimistic for the break-before-make gaps. The lines "
    "liberty_vdd_error / liberty_temp_error hold each pairing against V_DD and the corner's temperature: the kit "
    "has no Liberty at 1.2 V or at 85 C (ss_100C exists only at >= 1.40 V), so they fail until the controller's "
    "gates are characterised at the sign-off corners.",
    "- The hd cells use sky130_fd_pr__nfet_01v8/pfet_01v8 at L = 0.15 um, outside the project's device set "
    "(lvt, L >= 0.35 um). They serve here as the timing and power reference; an implementation within the "
    "device rule needs its own lvt L = 0.35 um gates (slower, larger pin capacitance).",
]

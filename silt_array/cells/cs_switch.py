"""Charge-sharing switch of one CS coarse unit capacitor (plates A, B) between the comparator inputs P and N.

One switch per unit (a slice): a k-unit group is k slices whose controls are joined, so every group has
the same time constant and the switches' junctions and wiring scale with the group like its capacitance
(one switch per group would add the same parasitic to every group and break the binary weights).

Circuit (all lvt, L = 0.35 um; the controller supplies true-polarity SAMP, PAR, ANTI; the cell makes the
complements with three inverters):
  MPA  p  A-VREF  gate SAMP_B     sampling: A precharged to V_REF,MSB = 1.2 V (V_SG = 1.2 V at every V_A)
  MNB  n  B-VGND  gate SAMP       sampling: B to the reference ground (V_GS = 1.2 V)
  MDB  n  B-B     gate SAMP_B     optional dummy (drain = source = B), w_dum_um > 0 (off by default, below)
  TG A-P (PAR, PAR_B), TG B-N (PAR, PAR_B)      parallel:      A->P, B->N
  TG A-N (ANTI, ANTI_B), TG B-P (ANTI, ANTI_B)  anti-parallel: A->N, B->P
Each TG has its drain on P/N; with nf = 1 that is a full outer strip (an even finger count would put the
smaller shared inner strip there, but four TGs per row at nf = 2 do not fit the tiler's width budget).

Precharge injection: SAMP falls first, so MNB opens while A is still held and its channel charge lands on
B; then SAMP_B rises and MPA dumps its own on A while both plates float. Both move V(A) - V(B) the same
way (~ +1.5 % with no compensation). MDB turns on with SAMP_B, after MNB has opened, and draws channel
charge from B: while both plates float, charges q_A on A and q_B on B move V(A) - V(B) by
(q_A - q_B)/(2 C_cs + C_p), so one nfet dummy on B compensates both MNB's and MPA's injection (a pfet
dummy on A would need a gate that falls after SAMP_B rises, i.e. another inverter, which does not fit).
The sizes (w_pre_um 0.46, w_dum_um 0.6) were set on the extracted cell: the wiring couplings of
SAMP/SAMP_B to the plates matter as much as the channel charges. The dummy is off by default: its gate
channel couples plate B's jump at connection into SAMP_B (driven only by the in-cell inverter) and MPA
re-conducts for ~60 ps at ff/85 C, an overlap of the precharge and the TG in the controller's mixed-signal
check (silt_array.sar.spice). A dummy needs its own, stiffer gate drive, which the slice's width does not
hold; precharge_err (+1.3..1.5 % at five corners, -1.7 % at ff/85 C) is reported failing instead.

Injection at the threshold: the TG devices are P/N-symmetric; what shifts P - N are wiring couplings of
the connecting edges (PAR up with PAR_B down, or ANTI/ANTI_B) that differ between P and N, and
differential kicks of the plates A/B (A goes to P in parallel, to N in anti-parallel). The part that is
the same for a parallel and an anti-parallel connection is an offset of every code; the part that differs
scales with the group like its weight, which the loop's V_REF,LSB re-solve absorbs. The channel's track
order is compose()'s (a hand-picked order that cut the threshold kick from 0.68 to 0.49 LSB fitted only
the L = 0.35 um MPA).

MPA stays off (V_SG = 0) for the whole conversion with plate A, i.e. the comparator node A joins, on its
drain: at L = 0.35 um it fed ~0.6 nA per slice into P or N at tt/27 C, a drift proportional to the
number of units on each side, which the extraction loop's transistor-level carries showed as DNL up to
4 LSB growing with the distance from mid-scale (and the leak dominated settling at ff/85 C). L = 0.7 um
cuts that 34x (tt/27 C) and 18x (ff/85 C); the price is twice its channel charge (precharge_err).

Leakage at 85 C: an lvt pfet whose gate sits at V_DD leaks more than the leak line allows at ff/85 C in any
length the slice could hold, and the off TGs sit between the precharged plates and the floating comparator
inputs. The budget, the candidates measured against it and the topology chosen for the next drawn slice
(gates from an auxiliary rail pair, minimum-width TGs, the precharge held until the group's own decision,
plate dummies) are in docs/design/cs_slice.md (`make cs-slice`); this slice predates it, and its leak,
off-capacitance, injection and precharge lines fail and are listed.

Why transmission gates: A, B, P and N swing over 0..1.2 V. An NMOS alone stops conducting above
V_DD - V_TN (~0.6-0.7 V at ss/-40 C), a PMOS alone below |V_TP|; together they conduct everywhere except
in a dead zone around mid-supply at ss/-40 C, where V_TN + |V_TP| > V_DD = 1.2 V and both are
sub-threshold (R_on of a 1/2 um TG reaches ~0.3 MOhm there). A bootstrapped NMOS keeps V_GS = V_DD at
every level but needs a boost capacitor and five more devices per path (4 paths per cell, 15 cells'
worth of coarse switches), a gate that stays boosted for up to 800 ns, and it injects its boost charge on
the comparator node when it opens; the TG is sized up instead (bench: settling at ss/-40 C), and the
price -- junction capacitance on P/N -- is reported.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..analysis.design import sizing
from ..tech import Technology
from .bench_switches import CsLoad, cs_bench, evaluate, sign_off
from .common import Cell
from .mos import Dev, compose
from .stage import cell_config, cell_spec

PINS = ["SAMP", "PAR", "ANTI", "A", "B", "P", "N", "VREF", "VGND", "VDD", "VSS"]


@dataclass(frozen=True)
class CsParams:
    w_tg_n_um: float = 2.0      # TG nfet of one slice: eight in parallel settle the 8 C_u,cs group at ss/-40 C
    nf_tg_n: int = 1
    w_tg_p_um: float = 4.0      # TG pfet: stronger than the nfet per um in the mid-supply dead zone
    nf_tg_p: int = 1
    w_pre_um: float = 0.42      # precharge MPA, MNB: small for little injection; tau ~ 20 ns, 10 tau in 200 ns
    l_pre_um: float = 0.35      # MNB (and the dummy's) L: an off lvt nfet leaks ~1 pA/um at 27 C
    l_mpa_um: float = 0.7       # MPA's L. Off (V_SG = 0, V_SD ~0.6 V) through the whole conversion, it feeds
                                # plate A, i.e. the comparator node A joins: 1.4 nA/um at tt/27 C for L 0.35,
                                # 41 pA/um for 0.7, 17 pA/um for 1.0 (ff/85 C: 171, 9.6, 3.9 nA/um)
    w_dum_um: float = 0.0       # nfet dummy MDB on B (drain = source = B, gate SAMP_B); 0: none (docstring)
    w_inv_n_um: float = 0.84
    w_inv_p_um: float = 1.68
    l_um: float = 0.35
    open_tg: bool = False       # planted fault for the tests: TG A-P's nfet drain off P (LVS must fail)

    @property
    def name(self) -> str:
        return "cs_switch_open" if self.open_tg else "cs_switch"


def devices(p: CsParams) -> tuple[list[Dev], list[Dev]]:
    L, wn, wp = p.l_um, p.w_tg_n_um, p.w_tg_p_um
    n = [
        Dev("MN1", "nfet", p.w_inv_n_um, "SAMP_B", "SAMP", "VSS", l_um=L),
        Dev("MN2", "nfet", p.w_inv_n_um, "PAR_B", "PAR", "VSS", l_um=L),
        Dev("MN3", "nfet", p.w_inv_n_um, "ANTI_B", "ANTI", "VSS", l_um=L),
        # precharge devices drawn with the reference on the drain column: its quiet stub runs between the
        # plate's and the gate's, instead of the gate stub coupling ~1 fF straight onto the plate
        Dev("MNB", "nfet", p.w_pre_um, "VGND", "SAMP", "B", l_um=p.l_pre_um),
        # TG order A-P, A-N, B-P, B-N: of the orders tried, the smallest P/N imbalance of the wiring coupling
        # to PAR/PAR_B/ANTI/ANTI_B (0.8 / 0.2 fF; A-P, B-P, A-N, B-N gave 0.15 / 1.4 fF)
        Dev("MNAP", "nfet", wn, "PX" if p.open_tg else "P", "PAR", "A", p.nf_tg_n, L),
        Dev("MNAN", "nfet", wn, "N", "ANTI", "A", p.nf_tg_n, L),
        Dev("MNBP", "nfet", wn, "P", "ANTI", "B", p.nf_tg_n, L),
        Dev("MNBN", "nfet", wn, "N", "PAR", "B", p.nf_tg_n, L),
        *([Dev("MDB", "nfet", p.w_dum_um, "B", "SAMP_B", "B", l_um=p.l_pre_um)] if p.w_dum_um else []),
    ]
    pp = [
        Dev("MP1", "pfet", p.w_inv_p_um, "SAMP_B", "SAMP", "VDD", l_um=L),
        Dev("MP2", "pfet", p.w_inv_p_um, "PAR_B", "PAR", "VDD", l_um=L),
        Dev("MP3", "pfet", p.w_inv_p_um, "ANTI_B", "ANTI", "VDD", l_um=L),
        Dev("MPA", "pfet", p.w_pre_um, "VREF", "SAMP_B", "A", l_um=p.l_mpa_um),
        Dev("MPAP", "pfet", wp, "P", "PAR_B", "A", p.nf_tg_p, L),
        Dev("MPAN", "pfet", wp, "N", "ANTI_B", "A", p.nf_tg_p, L),
        Dev("MPBP", "pfet", wp, "P", "ANTI_B", "B", p.nf_tg_p, L),
        Dev("MPBN", "pfet", wp, "N", "PAR_B", "B", p.nf_tg_p, L),
    ]
    return n, pp


def generate(tech: Technology, p: CsParams = CsParams()) -> Cell:
    n, pp = devices(p)
    cell = compose(tech, p.name, n, pp, PINS)
    cell.params = p.__dict__.copy()
    return cell


KEYMAP = {"settle_err": "settle_err_lsb", "fine_step_err": "fine_step_err_lsb", "injection": "injection_lsb",
          "precharge_err": "precharge_err_pct", "leak_droop": "leak_droop_lsb", "c_pn_off": "c_pn_off_ff"}


def bench_load(tech: Technology, cfg, raw: dict) -> CsLoad:
    s = sizing(cfg, tech)
    k = int(raw["group_units"])
    c_cs = k * s["cu_cs_f"]
    return CsLoad(c_cs, c_cs * float(raw["plate_parasitic_rel"]), s["c_total_mcs_f"] + s["cp_in_f"],
                  2 ** (cfg.y - 2) * s["cu_mcs_f"], k * 2 ** (cfg.y - 1), cfg.vref_msb, s["vcm_v"], k)


def characterise(tech: Technology, cfg, outdir: Path, corners=None, params: CsParams | None = None) -> dict:
    """Generate, sign off (DRC, LVS) and bench the switch on its extracted netlist over the corners
    (default: the configuration's; `params` overrides the configured sizes, e.g. for a planted fault)."""
    raw = cell_config(cfg, "cs_switch")
    p = params or CsParams(**raw.get("params", {}))
    load = bench_load(tech, cfg, raw["load"])
    res = sign_off(tech, generate(tech, p), Path(outdir),
                   lambda ext, work: cs_bench(tech, corners or cfg.corners, ext, p.name, load, work))
    for m in res["corners"].values():
        m["c_pn_off_ff"] = max(m["c_p_off_ff"], m["c_n_off_ff"])
    spec, skipped = evaluate(cell_spec(cfg, "cs_switch"), raw["spec"], res["corners"], KEYMAP)
    return {"cell": "cs_switch", "params": p.__dict__, "load": load.__dict__, **res, "spec": spec, "skipped": skipped,
            "pass": res["clean"] and not skipped and all(s["pass"] for s in spec)}

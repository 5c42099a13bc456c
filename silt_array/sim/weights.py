"""The DAC's structure and capacitor weights, read from its flat netlist (schematic or extracted).

Groups are found from the devices, not from net names: an MCS group is the set of MiM units between a
comparator node (P/N) and one bottom-plate net; the control port that connects that net to VREFL names its
index. A CS group is the set of slices whose plate A the port PAR<k> connects to P; each slice is a MiM unit
between its own plates (A, B), and ANTI<k> must connect the same B to P. A group's weight is the
capacitance between its A plates and its B plates (MiM model value + extracted coupling); its plate
parasitics are everything else on those plates except the group's own plates (to AC ground).
"""
from __future__ import annotations

from collections import Counter, defaultdict
from dataclasses import dataclass

import numpy as np

from ..extract.readback import between, capacitances, net_total
from ..tech import Technology
from .netlist import Element, Subckt, text


@dataclass(frozen=True)
class DacWeights:
    c_mcs: dict[str, list[float]]     # side -> group weights MSB first, the dummy-LSB unit last (F)
    units_mcs: dict[str, list[int]]
    bottoms: dict[str, list[str]]     # side -> bottom-plate net per group (MSB first), dummy last
    c_cs: list[float]                 # MSB first
    units_cs: list[int]
    plates_cs: list[tuple[tuple[str, str], ...]]  # (A, B) of every slice per CS group, MSB first
    cpa: list[float]
    cpb: list[float]
    cp_dac: dict[str, float]          # P / N: DAC capacitance on the node that is not a MCS weight (F)

    def as_dict(self) -> dict:
        return dict(self.__dict__)


def _mos(sub: Subckt, tech: Technology) -> list[Element]:
    models = (tech.devices["nfet"], tech.devices["pfet"])
    return [e for e in sub.elements if e.name[0].upper() == "X" and e.ref in models]


def _mims(sub: Subckt, tech: Technology) -> list[Element]:
    return [e for e in sub.elements if e.name[0].upper() == "X" and e.ref == tech.devices["mim"]]


def _switched_all(mos: list[Element], gate: str, to: str) -> list[str]:
    """The nets devices gated by `gate` connect to `to` (drain/source), sorted."""
    out = {(s if d == to else d) for d, g, s in (e.nodes[:3] for e in mos) if g == gate and to in (d, s)}
    if not out:
        raise ValueError(f"no device gated by {gate} touching {to}")
    return sorted(out)


def _switched(mos: list[Element], gate: str, to: str) -> str:
    """The one net a device gated by `gate` connects to `to`."""
    nets = _switched_all(mos, gate, to)
    if len(nets) != 1:
        raise ValueError(f"{gate} connects {len(nets)} nets to {to}: {nets}")
    return nets[0]


def read(tech: Technology, sub: Subckt, y: int, x: int) -> DacWeights:
    caps = capacitances(tech, text(sub), sub.name)
    mims, mos = _mims(sub, tech), _mos(sub, tech)
    c_mcs, u_mcs, bots = {}, {}, {}
    for side in "PN":
        units = Counter(e.nodes[1] if e.nodes[0] == side else e.nodes[0] for e in mims if side in e.nodes[:2])
        order = [_switched(mos, f"{side}REF{k}", "VREFL") for k in range(y - 1)]
        dummy = [n for n in units if n not in order]
        if dummy != ["VCM"]:
            raise ValueError(f"{side}: expected the dummy-LSB unit on VCM, found extra bottoms {dummy}")
        order.append("VCM")
        counts = [units[n] for n in order]
        want = [2 ** (y - 2 - k) for k in range(y - 1)] + [1]
        if counts != want:
            raise ValueError(f"{side}: MCS unit counts {counts} (MSB first, dummy last), expected {want}")
        c_mcs[side] = [between(caps, side, n) for n in order]
        u_mcs[side], bots[side] = counts, order
    pairs = Counter(frozenset(e.nodes[:2]) for e in mims if not set(e.nodes[:2]) & {"P", "N", "VSS"})
    plates, c_cs, u_cs, cpa, cpb = [], [], [], [], []
    for k in range(x - 1):
        slices = []
        for a in _switched_all(mos, f"PAR{k}", "P"):
            b = next(iter(next(p for p in pairs if a in p) - {a}))
            slices.append((a, b))
        bs = sorted(b for _, b in slices)
        if _switched_all(mos, f"ANTI{k}", "P") != bs:
            raise ValueError(f"CS group {k}: ANTI{k} does not connect its B plates {bs} to P")
        A, B = {a for a, _ in slices}, set(bs)
        plates.append(tuple(slices))
        u_cs.append(sum(pairs[frozenset(ab)] for ab in slices))
        c_cs.append(sum(between(caps, a, b) for a in A for b in B))
        cpa.append(sum(net_total(caps, a, exclude=A | B) for a in A))
        cpb.append(sum(net_total(caps, b, exclude=A | B) for b in B))
    want = [2 ** (x - 2 - k) for k in range(x - 1)]
    if u_cs != want:
        raise ValueError(f"CS unit counts {u_cs} (MSB first), expected {want}")
    cp = {s: net_total(caps, s) - sum(c_mcs[s]) for s in "PN"}
    return DacWeights(c_mcs, u_mcs, bots, c_cs, u_cs, plates, cpa, cpb, cp)


def scale_group_mim(sub: Subckt, tech: Technology, slices: tuple[tuple[str, str], ...], w_scale: float) -> Subckt:
    """Planted fault: every MiM unit of a group (between the plates of one of its slices) drawn with W x w_scale."""
    pairs = {frozenset(ab) for ab in slices}
    out = []
    for e in sub.elements:
        if e.name[0].upper() == "X" and e.ref == tech.devices["mim"] and frozenset(e.nodes[:2]) in pairs:
            w = e.param("w")
            e = Element(e.name, e.nodes, e.ref, tuple(f"w={w * w_scale:.6g}" if t.lower().startswith("w=") else t
                                                       for t in e.params))
        out.append(e)
    return Subckt(sub.name, sub.pins, tuple(out))


def perturb_mims(sub: Subckt, tech: Technology, sigma_rel: float, rng: np.random.Generator) -> Subckt:
    """Monte Carlo: each MiM unit's capacitance scaled by (1 + sigma_rel N(0,1)), drawn as a W change
    (C = ca (W + dw)(L + dw)); dummies (both plates on one net) are left alone."""
    dw = tech.mim["dw_um"]
    out = []
    for e in sub.elements:
        if e.name[0].upper() == "X" and e.ref == tech.devices["mim"] and e.nodes[0] != e.nodes[1]:
            w = e.param("w")
            w2 = (w + dw) * (1 + sigma_rel * rng.standard_normal()) - dw
            e = Element(e.name, e.nodes, e.ref, tuple(f"w={w2:.6g}" if t.lower().startswith("w=") else t
                                                       for t in e.params))
        out.append(e)
    return Subckt(sub.name, sub.pins, tuple(out))

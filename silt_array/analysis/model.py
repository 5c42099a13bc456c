"""Behavioural model of the hybrid SAR conversion by charge conservation on the two comparator inputs.

Every physical capacitor is an input (so mismatch and extracted weights can be injected): the fine MCS
groups on each side (MSB first, the dummy-LSB unit last), the coarse CS groups (MSB first) with the
parasitic of each plate to ground, C_p,in on each comparator input and the direct P-N coupling. At every
cycle the two floating nodes P and N obey Q = C·V - C_b·V_b; charge is conserved through each switching
event (a precharged CS island carries its own charge onto the node it joins). Vectorised over many input
samples.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np


@dataclass(frozen=True)
class HybridDAC:
    arch: str                 # "cs_coarse_mcs_fine" or "mcs_coarse_cs_fine"
    n: int
    c_mcs_p: np.ndarray       # MCS groups on the P side, MSB first; last entry = dummy-LSB unit (never switched)
    c_mcs_n: np.ndarray
    c_cs: np.ndarray          # CS groups, MSB first
    cpa_cs: np.ndarray        # parasitic to ground of plate A (precharged to the CS reference)
    cpb_cs: np.ndarray        # parasitic to ground of plate B (precharged to 0)
    cp_in_p: float
    cp_in_n: float
    vref_msb: float
    vref_lsb: float
    vcm: float                # bottom-plate common mode of the MCS arrays during sampling
    c_pn: float = 0.0         # direct P-N coupling (adjacent comparator lines and tracks): a differential
                              # swing sees it twice, so it is not part of C_p,in to ground
    cpa_pre_cs: np.ndarray | None = None   # the part of cpa_cs present while plate A is precharged (wiring,
                              # junctions of the off switches); the rest is the connecting switch's channel,
                              # which forms at connection from the node's own charge. None: all of cpa_cs

    @property
    def cpa_precharged(self) -> np.ndarray:
        return self.cpa_cs if self.cpa_pre_cs is None else self.cpa_pre_cs

    @property
    def vref_cs(self) -> float:
        return self.vref_msb if self.arch == "cs_coarse_mcs_fine" else self.vref_lsb

    @property
    def vref_mcs(self) -> float:
        return self.vref_lsb if self.arch == "cs_coarse_mcs_fine" else self.vref_msb

    @property
    def lsb(self) -> float:
        """Input LSB: differential full scale +-V_REF,MSB over 2^n codes."""
        return 2 * self.vref_msb / 2 ** self.n


@dataclass(frozen=True)
class Comparator:
    offset: float = 0.0       # V, decision is (V_P - V_N) > offset + noise
    noise_rms: float = 0.0    # V rms, input referred, independent per decision


def _solve(cgp, cgn, cc, qp, qn):
    """Solve [[cgp+cc, -cc], [-cc, cgn+cc]] @ [vp, vn] = [qp, qn] elementwise."""
    a, b, d = cgp + cc, -cc, cgn + cc
    det = a * d - b * b
    return (d * qp - b * qn) / det, (a * qn - b * qp) / det


def convert(dac: HybridDAC, vinp, vinn, comp: Comparator = Comparator(), rng=None, trace=False, forced=None):
    """Convert arrays of input voltages; returns codes (and per-cycle V_P, V_N if trace).
    `forced` (n decisions, MSB first) replaces the comparator, to apply a given bit pattern to the DAC."""
    vinp, vinn = np.broadcast_arrays(np.asarray(vinp, float), np.asarray(vinn, float))
    m = vinp.shape
    cs_first = dac.arch == "cs_coarse_mcs_fine"
    n_cs, n_mcs = len(dac.c_cs), len(dac.c_mcs_p) - 1
    # sampling: MCS top plates track the inputs with bottoms at V_CM; CS caps precharged, disconnected
    vb_p = np.full(m + (n_mcs,), dac.vcm)
    vb_n = np.full(m + (n_mcs,), dac.vcm)
    ctp, ctn = dac.c_mcs_p.sum(), dac.c_mcs_n.sum()
    qp = (ctp + dac.cp_in_p) * vinp - ctp * dac.vcm + dac.c_pn * (vinp - vinn)
    qn = (ctn + dac.cp_in_n) * vinn - ctn * dac.vcm + dac.c_pn * (vinn - vinp)
    cgp = np.full(m, ctp + dac.cp_in_p)
    cgn = np.full(m, ctn + dac.cp_in_n)
    cc = np.full(m, dac.c_pn)
    vp, vn = vinp.copy(), vinn.copy()
    bits = np.zeros(m + (dac.n,), dtype=np.int64)
    vtr = [] if trace else None
    steps = (["cs"] * n_cs + ["mcs"] * n_mcs) if cs_first else (["mcs"] * n_mcs + ["cs"] * n_cs)
    k_cs = k_mcs = 0
    for i in range(dac.n):
        if trace:
            vtr.append((vp.copy(), vn.copy()))
        thr = comp.offset + (comp.noise_rms * rng.standard_normal(m) if comp.noise_rms else 0.0)
        b = (vp - vn > thr).astype(np.int64) if forced is None else np.full(m, int(forced[i]), dtype=np.int64)
        bits[..., dac.n - 1 - i] = b
        if i == dac.n - 1:
            break
        if steps[i] == "cs":
            k = k_cs
            c, ca, cb, vr = dac.c_cs[k], dac.cpa_cs[k], dac.cpb_cs[k], dac.vref_cs
            # island charges: plate A and its precharged parasitic at vr, plate B at 0; the channel part of
            # ca joins the node uncharged (its common-mode charge is the same on both sides and cancels)
            qa, qb = (c + dac.cpa_precharged[k]) * vr, -c * vr
            par = b == 0                              # parallel (A->P) when V_P < V_N
            qp = qp + np.where(par, qa, qb)
            qn = qn + np.where(par, qb, qa)
            cgp = cgp + np.where(par, ca, cb)
            cgn = cgn + np.where(par, cb, ca)
            cc = cc + c
            k_cs += 1
        else:
            k = k_mcs
            # b=1 (V_P > V_N): P-side group to ground, N-side group to V_REF of the MCS array;
            # the node charge is unchanged, only the driven bottom-plate voltages move
            new_p = np.where(b == 1, 0.0, dac.vref_mcs)
            new_n = np.where(b == 1, dac.vref_mcs, 0.0)
            vb_p[..., k], vb_n[..., k] = new_p, new_n
            k_mcs += 1
        # node charge Q = Cg·V + Cc·(V - V_other) - sum C_k·V_bk  ->  solve for V
        # (the dummy-LSB unit's bottom plate stays at V_CM)
        qpe = qp + (dac.c_mcs_p[:n_mcs] * vb_p).sum(-1) + dac.c_mcs_p[-1] * dac.vcm
        qne = qn + (dac.c_mcs_n[:n_mcs] * vb_n).sum(-1) + dac.c_mcs_n[-1] * dac.vcm
        vp, vn = _solve(cgp, cgn, cc, qpe, qne)
    codes = (bits * (1 << np.arange(dac.n))).sum(-1)
    return (codes, vtr) if trace else codes


def ideal(arch: str, n: int, x: int, y: int, cu_mcs: float, vref_msb: float, cp_in: float = 0.0,
          cu_cs: float | None = None, vref_lsb: float | None = None) -> HybridDAC:
    """The nominal DAC sized by eq. (4.2)/(4.3) (CS coarse) or their mirror (MCS coarse) for a given C_p,in."""
    from .relations import solve_sizing
    if arch == "cs_coarse_mcs_fine":
        n_mcs_groups, n_cs_groups = y - 1, x - 1
    else:
        n_mcs_groups, n_cs_groups = x - 1, y - 1
    s = solve_sizing(arch, n, x, y, cu_mcs, vref_msb, cp_in)
    cu_cs = s["cu_cs"] if cu_cs is None else cu_cs
    vref_lsb = s["vref_lsb"] if vref_lsb is None else vref_lsb
    mcs = cu_mcs * np.array([2.0 ** (n_mcs_groups - 1 - k) for k in range(n_mcs_groups)] + [1.0])
    cs = cu_cs * np.array([2.0 ** (n_cs_groups - 1 - k) for k in range(n_cs_groups)])
    vcm = (vref_lsb if arch == "cs_coarse_mcs_fine" else vref_msb) / 2
    return HybridDAC(arch, n, mcs, mcs.copy(), cs, np.zeros_like(cs), np.zeros_like(cs),
                     cp_in, cp_in, vref_msb, vref_lsb, vcm)


def with_unit_mismatch(dac: HybridDAC, cu_mcs: float, cu_cs: float, sigma_mcs: float, sigma_cs: float,
                       rng: np.random.Generator) -> HybridDAC:
    """Each group is a sum of independent units with relative sigma per unit."""
    def perturb(groups, cu, sig):
        units = np.rint(groups / cu).astype(int)
        return np.array([cu * (k + sig * np.sqrt(k) * rng.standard_normal()) for k in units])
    return replace(dac, c_mcs_p=perturb(dac.c_mcs_p, cu_mcs, sigma_mcs),
                   c_mcs_n=perturb(dac.c_mcs_n, cu_mcs, sigma_mcs),
                   c_cs=perturb(dac.c_cs, cu_cs, sigma_cs))

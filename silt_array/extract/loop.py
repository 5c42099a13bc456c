"""The extraction loop's arithmetic: re-solve C_u,cs (4.2) and V_REF,LSB (4.3) from the extracted C_p,in,
re-size the coarse unit, and judge convergence by the predicted error at the coarse/fine carries."""
from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np

from ..analysis.linearity import transition_dnl_inl
from ..analysis.model import HybridDAC
from ..analysis.relations import solve_sizing
from ..tech import Technology


@dataclass(frozen=True)
class PassResult:
    index: int
    cp_in_p: float
    cp_in_n: float
    cu_cs_target: float
    cu_cs_effective: float       # extracted weight of one coarse unit (group sum / units)
    coarse_w_um: float
    vref_lsb: float
    carry_error_lsb: float


def carry_codes(n: int, y: int) -> np.ndarray:
    """Codes whose lower transition is a coarse/fine carry (every 2^(y-1) codes)."""
    step = 2 ** (y - 1)
    return np.arange(step, 2 ** n - 1, step)


def carry_error_lsb(dac: HybridDAC, y: int) -> float:
    """Largest |DNL| (LSB) at the codes either side of every coarse/fine carry."""
    r = transition_dnl_inl(dac)
    codes = carry_codes(dac.n, y)
    idx = np.concatenate([codes - 1, codes]) - 1          # dnl[0] is code 1
    idx = idx[(idx >= 0) & (idx < len(r["dnl"]))]
    return float(np.abs(r["dnl"][idx]).max())


def resolve(arch: str, n: int, x: int, y: int, cu_mcs: float, vref_msb: float, cp_in: float) -> dict:
    """Eq. (4.2) and (4.3) with the extracted C_p,in (mean of P and N)."""
    return solve_sizing(arch, n, x, y, cu_mcs, vref_msb, cp_in)


def _effective_groups(dac: HybridDAC) -> tuple[np.ndarray, np.ndarray]:
    """Units per coarse group (MSB first) and each group's effective weight C_k + C_pA,k/2 (the part of
    C_pA that is precharged with the plate)."""
    return 2.0 ** np.arange(len(dac.c_cs))[::-1], dac.c_cs + dac.cpa_precharged / 2


def effective_coarse_unit(dac: HybridDAC) -> float:
    """One coarse unit's weight as the carry sees it: C_u,cs plus half its precharged plate's parasitic.

    Plate A's parasitic to ground is precharged to V_REF,MSB with the unit and brings that charge onto the
    node it joins; differentially a group weighs (2 C + C_pA) V_REF,MSB, i.e. C + C_pA/2 per side (exact
    when C_pA = C_pB, which keeps the P/N loading balanced). Mean over the groups' units."""
    units, eff = _effective_groups(dac)
    return float(eff.sum() / units.sum())


def coarse_binary_fit(dac: HybridDAC) -> dict:
    """Fit each group's effective weight C_k + C_pA,k/2 to a*units + b: b is the part that does not scale
    with the group (wiring, a switch shared by the group), which no choice of C_u,cs or V_REF,LSB removes.
    The residue is given in LSB: one coarse unit is 2^(y-1) LSB."""
    units, eff = _effective_groups(dac)
    a, b = np.polyfit(units, eff, 1)
    lsb_per_unit = 2 ** (len(dac.c_mcs_p) - 1)          # the fine groups plus the dummy-LSB unit: y entries
    return {"slope_f": float(a), "offset_f": float(b), "offset_lsb": float(b / a * lsb_per_unit),
            "per_unit_f": (eff / units).tolist()}


def carry_vref_lsb(cu_cs_eff: float, cu_mcs: float, vref_cs: float, y: int) -> float:
    """V_REF,LSB from the carry condition, 2^(y-2) C_u,mcs V_REF,LSB = C_u,cs,eff V_REF,MSB: eq. (4.3)
    with the C_p,in that the extracted effective unit implies (identical to (4.3) once (4.2) holds)."""
    return cu_cs_eff * vref_cs / (2 ** (y - 2) * cu_mcs)


def coarse_unit_lengths(tech: Technology, dac: HybridDAC, cu_eff_target: float, w_um: float,
                        l_um: list[float]) -> list[float]:
    """Per-group unit length (W kept) that brings every coarse group's effective weight C_k + C_pA,k/2 to
    units_k x cu_eff_target. The part of a group's weight that does not scale with the group (its slices'
    couplings to each other, different neighbours) is taken out group by group, which one C_u,cs cannot
    do. Each group's unit changes by its per-unit shortfall over dC/dL = ca (W + dw) plus the perimeter
    term fitted on the group's extracted value (the excess over the model taken as perimeter-like)."""
    ca, dw = tech.mim["ca_f_per_um2"], tech.mim["dw_um"]
    units, eff = _effective_groups(dac)
    out = []
    for n, e, c, l in zip(units, eff, dac.c_cs, l_um):
        k = (c / n - ca * (w_um + dw) * (l + dw)) / (2 * (w_um + l + 2 * dw))
        out.append(tech.snap(l + (cu_eff_target - e / n) / (ca * (w_um + dw) + 2 * k)))
    return out


def with_extracted(dac: HybridDAC, c_mcs_p, c_mcs_n, c_cs, cpa, cpb, cp_in_p, cp_in_n, vref_lsb) -> HybridDAC:
    return replace(dac, c_mcs_p=np.asarray(c_mcs_p, float), c_mcs_n=np.asarray(c_mcs_n, float),
                   c_cs=np.asarray(c_cs, float), cpa_cs=np.asarray(cpa, float), cpb_cs=np.asarray(cpb, float),
                   cp_in_p=cp_in_p, cp_in_n=cp_in_n, vref_lsb=vref_lsb, vcm=vref_lsb / 2)

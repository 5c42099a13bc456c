"""Which conversions the full-ADC bench runs, and what the behavioural model expects of them.

Inputs sit at the centres of codes k-1, k, k+1 for every coarse transition k (multiples of 2^(y-1): the
coarse/fine carries, mid-scale included) and near both ends, on the ideal transfer curve (differential full
scale +-V_REF,MSB, 2^n codes). The model (silt_array.analysis.model) converts the same inputs with the DAC's
weights read from the simulated netlist, C_p,in measured on the assembled circuit, the same references and
the comparator's noiseless offset; with comparator noise the accepted codes are those the model produces
with probability >= P_MIN under that noise.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..analysis.model import Comparator, HybridDAC, convert
from .weights import DacWeights

P_MIN = 1e-3          # a code the noisy model gives less often than this is a mismatch
NOISE_DRAWS = 4000


def carry_codes(n: int, y: int) -> list[int]:
    step = 2 ** (y - 1)
    return list(range(step, 2 ** n, step))


def full_set(n: int, y: int) -> list[int]:
    """Codes k-1, k, k+1 around every coarse transition, plus both ends (sorted, unique)."""
    codes = {c for k in carry_codes(n, y) for c in (k - 1, k, k + 1)}
    codes |= {0, 1, 2 ** n - 2, 2 ** n - 1}
    return sorted(c for c in codes if 0 <= c < 2 ** n)


def centre_vd(code: int, n: int, vref: float) -> float:
    """Differential input at the centre of `code` on the ideal transfer curve."""
    return -vref + (code + 0.5) * 2 * vref / 2 ** n


def inputs(codes: list[int], n: int, vref: float, vcm: float) -> list[tuple[float, float]]:
    return [(vcm + centre_vd(c, n, vref) / 2, vcm - centre_vd(c, n, vref) / 2) for c in codes]


def model_dac(arch: str, n: int, w: DacWeights, cp: dict[str, float], vref_msb: float, vref_lsb: float,
              vcm: float) -> HybridDAC:
    """The model with the simulated netlist's weights; C_p,in = measured node capacitance - MCS weights - the
    direct P-N coupling, which the model holds as such."""
    return HybridDAC(arch, n, np.array(w.c_mcs["P"]), np.array(w.c_mcs["N"]), np.array(w.c_cs),
                     np.array(w.cpa), np.array(w.cpb), cp["P"] - cp["PN"] - sum(w.c_mcs["P"]),
                     cp["N"] - cp["PN"] - sum(w.c_mcs["N"]), vref_msb, vref_lsb, vcm, cp["PN"])


@dataclass(frozen=True)
class Expected:
    code: int                      # noiseless model
    accepted: tuple[int, ...]      # codes the noisy model gives with probability >= P_MIN (or just `code`)
    residues_v: tuple[float, ...]  # model V_P - V_N at each decision


def expect(dac: HybridDAC, vins: list[tuple[float, float]], offset_v: float, noise_v: float,
           seed: int) -> list[Expected]:
    vp = np.array([v[0] for v in vins])
    vn = np.array([v[1] for v in vins])
    codes, tr = convert(dac, vp, vn, Comparator(offset=offset_v), trace=True)
    res = np.array([a - b for a, b in tr]).T
    out = []
    rng = np.random.default_rng(seed)
    for i in range(len(vins)):
        acc = (int(codes[i]),)
        if noise_v > 0:
            draws = convert(dac, np.full(NOISE_DRAWS, vp[i]), np.full(NOISE_DRAWS, vn[i]),
                            Comparator(offset_v, noise_v), rng=rng)
            vals, cnt = np.unique(draws, return_counts=True)
            acc = tuple(sorted(set(acc) | {int(v) for v, c in zip(vals, cnt) if c >= P_MIN * NOISE_DRAWS}))
        out.append(Expected(int(codes[i]), acc, tuple(float(r) for r in res[i])))
    return out

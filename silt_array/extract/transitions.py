"""Code transitions at the coarse/fine carries, at transistor level, and the V_REF,LSB they ask for.

The capacitance model of the loop (C + C_pA/2 per precharged island) misses what only the switching event
shows: channel charge of the transmission gates, plates that float next to moving ones, level-dependent
junctions. This bench measures the carries instead. The extracted DAC, both sampling switches and the
comparator are simulated with ideal test-bench control sources that apply a
code's decisions (`forced` paths, as the behavioural model's convert(forced=)): sample, then one switching
event per decision at the controller's times (Timing), P - N read at each comparator strobe; the
comparator is clocked as in the ADC, so its kickback is in. Left out: the controller and its drivers;
test_sim replays full conversions to show that the stage voltages agree within 1 LSB.

A transition t(c) (input where the code goes from c - 1 to c) is where the decision at the highest bit in
which c and c - 1 differ sees P - N = 0; P - N at that stage depends only on the bits above, so the path of
c gives it. Two paths per carry 32j (the codes 32j - 1 and 32j, for y = 6) give t(32j - 2) .. t(32j + 2),
i.e. the widths of the two codes either side of the carry and of one purely fine code each side, whose mean
is the local LSB. P - N is linear in the input at fixed switch states, so two inputs per path locate every
transition by interpolation.

The fine array's contribution at the node is proportional to V_REF,LSB (its bottom plates move from
V_CM = V_REF,LSB/2 to V_REF,LSB or 0); the coarse one does not depend on it. A run at V_REF,LSB and one
at (1 + STEP) V_REF,LSB separate the two exactly, which turns the carry DNLs into linear functions of the
scale s of V_REF,LSB: the loop chooses the s with the smallest worst carry DNL and measures again at it.
"""
from __future__ import annotations

import math

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import minimize_scalar

from ..cells.comparator import trim_tie
from ..sar.clocking import Clocking
from ..sim import ngspice
from ..tech import Corner, Technology

T_EDGE = 0.1e-9
T_GAP = 1e-9                # rising controls follow falling ones (the controller's non-overlap)
STEP = 0.01                 # relative V_REF,LSB step of the separating run
V_SPAN_LSB = 3.0            # inputs at the ideal carry transition +- this many LSB


@dataclass(frozen=True)
class Timing:
    """The controller's conversion timing (sar.clocking): P - N is read at each comparator strobe (1 ps
    before it, as the full-ADC bench), and decision i's switching event comes t_logic after the latch edge
    that takes it (the slot's logic budget, so the DAC gets its specified window before the next strobe)."""
    ck: Clocking
    t_logic: float

    def t_conv(self, n: int) -> float:
        return self.ck.t_conv(n)

    def t_read(self, q: int, n: int, i: int) -> float:
        """P - N that decision i sees."""
        return self.ck.latch(n, q, i) - (self.ck.t_bit - self.ck.t_high) - 1e-12

    def t_switch(self, q: int, n: int, i: int) -> float:
        return self.ck.latch(n, q, i) + self.t_logic

    def comparator_clock(self, q: int, n: int) -> list[tuple[float, float]]:
        """Evaluation windows of conversion q: strobe to halfway into the logic budget after the latch
        edge (the decision is taken, the comparator resets before the DAC moves)."""
        return [(self.t_read(q, n, i), self.ck.latch(n, q, i) + self.t_logic / 2) for i in range(n)]


def bits_msb_first(code: int, n: int) -> list[int]:
    return [(code >> (n - 1 - i)) & 1 for i in range(n)]


def control_levels(x: int, y: int, bits: list[int]) -> list[dict[str, int]]:
    """Control port states (1 = high) during sampling and after each switching event 0 .. n-2, as the
    behavioural model switches: CS group k parallel (PAR) when decision k is 0; MCS group k (decision
    x - 1 + k): 1 puts the P side to ground and the N side to V_REF,LSB, 0 the reverse."""
    gc, gf = x - 1, y - 1
    st = {"SAMP": 1, **{f"PAR{k}": 0 for k in range(gc)}, **{f"ANTI{k}": 0 for k in range(gc)}}
    for k in range(gf):
        st.update({f"PCM{k}": 1, f"NCM{k}": 1, f"PREF{k}": 0, f"PGND{k}": 0, f"NREF{k}": 0, f"NGND{k}": 0})
    out = [dict(st)]
    st["SAMP"] = 0
    for i, b in enumerate(bits[:gc + gf]):
        if i < gc:
            st[f"{'ANTI' if b else 'PAR'}{i}"] = 1
        else:
            k = i - gc
            st[f"PCM{k}"] = st[f"NCM{k}"] = 0
            st[f"PGND{k}" if b else f"PREF{k}"] = 1
            st[f"NREF{k}" if b else f"NGND{k}"] = 1
        out.append(dict(st))
    return out


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.7e} {v:.7g}" for t, v in points) + ")"


def deck(tech: Technology, corner: Corner, kw: dict, x: int, y: int, n: int, vdd: float, vref_msb: float,
         vref_lsb: float, vin_cm: float, tm: Timing, convs: list[tuple[int, float]]) -> str:
    """Conversions (code path, differential input) back to back; prints D_<q>_<i> = V_P - V_N. A warm-up
    conversion (a copy of the first) goes before them: the sampling switches' bootstrap capacitors
    charge in their first hold, so the first sample is not a steady-state one."""
    convs = convs[:1] + convs
    pins = kw["dac_pins"]
    states = [control_levels(x, y, bits_msb_first(c, n)) for c, _ in convs]
    ctl = [p for p in pins if p in states[0][0]]
    wave: dict[str, list[tuple[float, float]]] = {p: [(0.0, vdd * states[0][0][p])] for p in ctl}
    samp, cclk = [(0.0, vdd)], [(0.0, 0.0)]
    vinp, vinn = [(0.0, vin_cm + convs[0][1] / 2)], [(0.0, vin_cm - convs[0][1] / 2)]
    for q, st in enumerate(states):
        t0 = q * tm.t_conv(n)
        if q:
            # back to sampling: every control to its sampling level, the new input while tracking
            for p in ctl:
                if wave[p][-1][1] != vdd * st[0][p]:
                    t = t0 + (T_GAP if st[0][p] else 0.0)     # break before make
                    wave[p] += [(t, wave[p][-1][1]), (t + T_EDGE, vdd * st[0][p])]
            samp += [(t0, 0.0), (t0 + T_EDGE, vdd)]
            for src, sgn in ((vinp, 1), (vinn, -1)):
                src += [(t0 + 2e-9, src[-1][1]), (t0 + 3e-9, vin_cm + sgn * convs[q][1] / 2)]
        ts = t0 + tm.ck.t_sample
        for a, b in tm.comparator_clock(q, n):
            cclk += [(a, 0.0), (a + T_EDGE, vdd), (b, vdd), (b + T_EDGE, 0.0)]
        samp += [(ts, vdd), (ts + T_EDGE, 0.0)]
        for i in range(1, len(st)):
            te = tm.t_switch(q, n, i - 1)
            for p in ctl:
                if st[i][p] != st[i - 1][p]:
                    t = te + (T_GAP if st[i][p] else 0.0)     # break before make
                    wave[p] += [(t, vdd * st[i - 1][p]), (t + T_EDGE, vdd * st[i][p])]
    t_stop = len(convs) * tm.t_conv(n)
    vcm = vref_lsb / 2
    nets = {"P": "P", "N": "N", "VREFH": "vrefh", "VREFL": "vrefl", "VCM": "vcm", "VDD": "vdd", "VSS": "0"}
    d = [f"* carry transitions, {corner.name}", tech.lib_line(corner.process), f".temp {corner.temp_c:g}",
         ".option method=gear", kw["dac_text"], kw["comp_text"], kw["sw_text"],
         f"Vdd vdd 0 {vdd:g}", f"Vvrefh vrefh 0 {vref_msb:g}", f"Vvrefl vrefl 0 {vref_lsb:.7g}",
         f"Vvcm vcm 0 {vcm:.7g}", f"Vcclk cclk 0 {_pwl(cclk)}",
         f"Vinp inp 0 {_pwl(vinp)}", f"Vinn inn 0 {_pwl(vinn)}", f"Vsamp samp 0 {_pwl(samp)}",
         f"XSWP inp P samp vdd 0 {kw['sw_cell']}", f"XSWN inn N samp vdd 0 {kw['sw_cell']}",
         f"XCMP P N cclk outp outn vdd 0 {trim_tie('0', 'vdd')} {kw['comp_cell']}"]
    d += [f"Vc_{p} c_{p} 0 {_pwl(wave[p])}" for p in ctl]
    nets.update({p: f"c_{p}" for p in ctl})
    missing = [p for p in pins if p not in nets]
    if missing:
        raise ValueError(f"DAC ports without a connection: {missing}")
    d.append(f"XDAC {' '.join(nets[p] for p in pins)} {kw['dac_name']}")
    d += [".control", "set noaskquit", f"tran 5e-9 {t_stop:.7e}", "let pn = v(P) - v(N)"]
    for q in range(1, len(convs)):
        d += [f"meas tran d_{q - 1}_{i} find pn at={tm.t_read(q, n, i):.7e}" for i in range(n)]
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def carry_codes(n: int, y: int) -> list[int]:
    step = 2 ** (y - 1)
    return list(range(step, 2 ** n, step))


def _stage(c: int, n: int) -> int:
    """The decision (stage) whose P - N decides transition t(c): the highest differing bit of c and c - 1."""
    return n - (c ^ (c - 1)).bit_length()


def transitions(d: dict[tuple[int, int, float], list[float]], k: int, n: int) -> dict[int, float]:
    """t(k - 2) .. t(k + 2) around carry k from P - N at two inputs along the paths k - 1 and k
    (d[(k, path, v)] = D_0 .. D_{n-1}); each transition from the path sharing its bits above the deciding
    bit, at the inputs measured for this carry (P - N is linear in the input only locally)."""
    out = {}
    for c in range(k - 2, k + 3):
        stage = _stage(c, n)
        mask = ~((1 << (n - stage)) - 1)
        path = next(p for p in (k - 1, k) if (p & mask) == (c & mask))
        (va, da), (vb, db) = sorted((v, vals[stage]) for (kk, p, v), vals in d.items() if kk == k and p == path)
        out[c] = va - da * (vb - va) / (db - da)
    return out


def carry_dnl(d: dict[tuple[int, int, float], list[float]], carries: list[int], n: int) -> dict[int, dict[str, float]]:
    """DNL of codes k - 1 and k at each carry k against the local LSB (mean width of codes k - 2, k + 1)."""
    out = {}
    for k in carries:
        t = transitions(d, k, n)
        lsb = (t[k - 1] - t[k - 2] + t[k + 2] - t[k + 1]) / 2
        out[k] = {"dnl_below": (t[k] - t[k - 1]) / lsb - 1, "dnl_at": (t[k + 1] - t[k]) / lsb - 1, "lsb_v": lsb}
    return out


@dataclass(frozen=True)
class Setup:
    x: int
    y: int
    n: int
    vdd: float
    vref_msb: float
    vin_cm: float
    timing: Timing


def conversions(carries: list[int], n: int, vref_msb: float) -> list[tuple[int, int, float]]:
    """(carry, path, differential input): both paths at the ideal carry transition +- V_SPAN_LSB."""
    lsb = 2 * vref_msb / 2 ** n
    return [(k, p, (k - 2 ** (n - 1) + sgn * V_SPAN_LSB) * lsb) for k in carries for p in (k - 1, k) for sgn in (-1, 1)]


WORKERS = 2     # ngspice runs at a time


def split(items: list, chunk: int, workers: int) -> list[list]:
    """Contiguous parts of at most `chunk` items, as many as a multiple of `workers` and of equal size (to
    one item): the runs finish together instead of a short remainder idling a worker."""
    n = workers * math.ceil(len(items) / (workers * chunk))
    size = math.ceil(len(items) / n)
    return [items[i:i + size] for i in range(0, len(items), size)]


def measure(tech: Technology, s: Setup, corner: Corner, kw: dict, vref_lsb: float, carries: list[int],
            workdir: Path, chunk: int = 16) -> dict[tuple[int, int, float], list[float]]:
    """P - N per stage for every (carry, path, input) the carries need, at this V_REF,LSB (chunks of
    conversions per ngspice run, two runs at a time)."""
    convs = conversions(carries, s.n, s.vref_msb)
    parts = split(convs, chunk, WORKERS)
    tm = s.timing

    def one(j):
        dk = deck(tech, corner, kw, s.x, s.y, s.n, s.vdd, s.vref_msb, vref_lsb, s.vin_cm, tm,
                  [(p, v) for _, p, v in parts[j]])
        vals = ngspice.values(ngspice.run(dk, workdir, f"carries_{j}", timeout=7200))
        return {key: [vals[f"d_{q}_{i}"] for i in range(s.n)] for q, key in enumerate(parts[j])}

    out: dict = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        for r in ex.map(one, range(len(parts))):
            out.update(r)
    return out


def dnl_vs_scale(d0: dict, d1: dict, carries: list[int], n: int, scale: float) -> dict[int, dict[str, float]]:
    """Carry DNLs at V_REF,LSB x scale, from runs at x1 (d0) and x(1 + STEP) (d1): P - N is affine in
    V_REF,LSB at fixed switch states."""
    ds = {k: [a + (b - a) * (scale - 1) / STEP for a, b in zip(d0[k], d1[k])] for k in d0}
    return carry_dnl(ds, carries, n)


def worst(dnl: dict[int, dict[str, float]]) -> float:
    return max(max(abs(v["dnl_below"]), abs(v["dnl_at"])) for v in dnl.values())


def best_scale(d0: dict, d1: dict, carries: list[int], n: int) -> float:
    """V_REF,LSB scale minimising the worst carry DNL (the DNL line is a bound on the worst code): each
    DNL is smooth in the scale, so the worst is unimodal; a bounded 1-D search over +-20 %."""
    return float(minimize_scalar(lambda s: worst(dnl_vs_scale(d0, d1, carries, n, s)), bounds=(0.8, 1.2),
                                 method="bounded", options={"xatol": 1e-6}).x)

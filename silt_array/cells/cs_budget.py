"""What the charge-sharing slice may leak and load, from its own lines, the conversion's timing and the kit.

The lines of cs_switch (configs: cells.cs_switch.spec) are limits on what the bench measures; this module
turns them into budgets a designer sizes against before drawing: the time each node floats in a conversion
(the controller's clocking), the current an OFF path may feed into a floating node, the drain width that
current or the off-capacitance line allows per device kind, length and gate off-level (kit_leak's tables).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..sar.stage import clocking, sar_config


@dataclass(frozen=True)
class Windows:
    pn_float_s: float                 # comparator inputs: end of sampling to the last strobe
    plate_float_s: dict[int, float]   # CS group (units) -> plates floating from precharge off to connection
    bench_window_s: float = 1e-6      # what the bench's leak case integrates over (1 us, the line's reason)


def windows(cfg) -> Windows:
    """Float times of today's controller. Coarse group j (2^j units) connects on the latch of decision
    X-2-j (sar_ctrl.v: cs_par/cs_anti are the top X-1 bits), its plates float from the end of sampling."""
    ck = clocking(cfg, sar_config(cfg))
    last_strobe = ck.t_sample + ck.t_strobe0 + (cfg.n - 1) * ck.t_bit
    plates = {2 ** j: ck.latch(cfg.n, 0, cfg.x - 2 - j) - ck.t_sample for j in range(cfg.x - 1)}
    return Windows(last_strobe - ck.t_sample, plates)


def node_current(limit_lsb: float, lsb_v: float, c_node_f: float, window_s: float) -> float:
    """Largest OFF current into one comparator input: the line bounds the P - N drift, and with P and N
    leaking in opposite directions (the leak case: P high, N low) each node may move half of it."""
    return limit_lsb * lsb_v / 2 * c_node_f / window_s


def plate_current(limit_pct: float, vref_msb: float, c_plate_f: float, window_s: float) -> float:
    """Largest current discharging one precharged plate pair over its float, for the precharge line."""
    return limit_pct / 100 * vref_msb * c_plate_f / window_s


def width_budget(off_rows: list[dict], i_max_a: float, corner: str, vds_v: float) -> list[dict]:
    """For each device kind, L and gate off-level: the total OFF width (um) that feeds i_max_a into a node
    at V_DS = vds_v, at `corner` (the leak line's corner)."""
    out = []
    for r in off_rows:
        if r["corner"] == corner and abs(r["vds_v"] - vds_v) < 1e-9:
            w = i_max_a / (r["i_pa_per_um"] * 1e-12) if r["i_pa_per_um"] > 0 else float("inf")
            out.append({**r, "w_max_um": w})
    return out


def cap_width(cap_rows: list[dict], c_max_f: float) -> dict[str, float]:
    """Largest total drain width per device kind on one comparator input within c_max_f, worst corner
    (largest fF/um), drain junctions and overlap only: the slice's wiring takes from the same figure."""
    worst: dict[str, float] = {}
    for r in cap_rows:
        worst[r["device"]] = max(worst.get(r["device"], 0.0), r["c_ff_per_um"])
    return {d: c_max_f * 1e15 / c for d, c in worst.items()}


def node_capacitance(devs, cap_rows: list[dict], corner: str, node: str = "P") -> float:
    """Predicted OFF capacitance (fF) on `node`: every device terminal on it, its width times the table's
    fF/um at `corner` (the junction mos() draws and the overlap; no wiring): the independent estimate the
    bench's AC measurement of c_p_off is held against."""
    per_um = {r["device"]: r["c_ff_per_um"] for r in cap_rows if r["corner"] == corner}
    return sum(d.w_um * per_um[d.kind] * ((d.d == node) + (d.s == node)) for d in devs)


def injection_charge(limit_lsb: float, lsb_v: float, c_node_f: float) -> float:
    """Largest difference between the charges a connection injects into P and into N: it moves P - N by
    that difference over the node's capacitance, and the line bounds the move."""
    return limit_lsb * lsb_v * c_node_f

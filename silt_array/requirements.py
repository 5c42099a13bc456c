"""The requirements' figures (configs/<name>.requirements.yaml) against a configuration: every comparison returns
a list of problems (empty = consistent), so that a test can run it on edited copies and see it fail.

Rules held here (a limit never changes):
- every `text` of the requirements file is a literal phrase of the requirements (../shared/requirements.md);
- every row of the requirements' table is a line of the configuration's fixed table (`spec:`) with the same kind,
  unit and limit, and a scope covering the requirements' (corners, mismatch, layout);
- a derived budget (a cell line with `derives_from: <row>`) has the row's kind and unit and is never looser;
- supply, resolution, rate, split (as decisions), corners, Monte Carlo count, devices and the CI profile's
  corners match; a provisional table of another resolution keeps the requirements' absolute figures;
- conversion timing adds up to 1/fs and the benches' windows are the controller's slots.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import yaml

KINDS = ("max", "min", "absmax")
_REL = 1e-9
# Rows whose figure is relative to the resolution: a provisional table of n bits keeps the requirements' distance
# below it (ENOB 9.0 of 10 bits -> n - 1); every other row's figure is absolute (uW, LSB, mV, mm2) and is kept.
_PER_BIT = {"enob"}


def load(path: str | Path) -> dict:
    return yaml.safe_load(Path(path).read_text())


def _close(a, b) -> bool:
    """Equal within rounding; a value that is no number is never equal."""
    try:
        return math.isclose(float(a), float(b), rel_tol=_REL, abs_tol=1e-15)
    except (TypeError, ValueError):
        return False


def texts(req: dict, where: str = "") -> list[tuple[str, str]]:
    """Every (where, text) of the requirements file, depth first."""
    out = []
    if isinstance(req, dict):
        for k, v in req.items():
            w = f"{where}.{k}" if where else str(k)
            if k == "text":
                out.append((where, v))
            else:
                out += texts(v, w)
    elif isinstance(req, list):
        for i, v in enumerate(req):
            out += texts(v, f"{where}[{i}]")
    return out


def text_problems(req: dict, required: str) -> list[str]:
    """Each `text` is found verbatim in the requirements' text (and is a non-empty string)."""
    out = []
    for where, t in texts(req):
        if not isinstance(t, str) or not t.strip():
            out.append(f"{where}: text must be a non-empty string, got {t!r}")
        elif t not in required:
            out.append(f"{where}: text {t!r} is not a phrase of the requirements")
    return out


def _scope_parts(s) -> set[str]:
    return {p.strip() for p in str(s or "").split("+") if p.strip()}


def _number(v) -> float | None:
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def spec_problems(req: dict, cfg_raw: dict) -> list[str]:
    """Every row of the requirements' table against the configuration's `spec:` table: same kind, unit and limit,
    a scope that covers the row's."""
    out = []
    cspec = cfg_raw.get("spec") or {}
    for name, b in (req.get("spec") or {}).items():
        w = f"spec.{name}"
        if b.get("kind") not in KINDS:
            out.append(f"requirements {w}: kind {b.get('kind')!r} is not one of {KINDS}")
            continue
        c = cspec.get(name)
        if not isinstance(c, dict):
            out.append(f"{w}: the requirements' row is missing from the configuration's spec table")
            continue
        for k in ("kind", "unit"):
            if str(c.get(k)) != str(b.get(k)):
                out.append(f"{w}: {k} {c.get(k)!r} in the configuration, {b.get(k)!r} required")
        missing = _scope_parts(b.get("scope")) - _scope_parts(c.get("scope"))
        if missing:
            out.append(f"{w}: scope {c.get('scope')!r} does not cover {sorted(missing)} (required: {b.get('scope')!r})")
        limit = _number(c.get("limit"))
        if limit is None:
            out.append(f"{w}: configuration limit {c.get('limit')!r} is not a number")
        elif not _close(limit, b["limit"]):
            out.append(f"{w}: configuration limit {limit:g} is not the requirements' figure {float(b['limit']):g}")
    return out


def looser(kind: str, limit: float, row_limit: float) -> bool:
    """A budget `limit` admits a value that the row's `row_limit` does not."""
    if _close(limit, row_limit):
        return False
    if kind == "min":
        return limit < row_limit
    if kind == "absmax":
        return abs(limit) > abs(row_limit)
    return limit > row_limit


def derived_lines(cfg_raw: dict) -> list[tuple[str, dict]]:
    """(where, line) of every cell line that names the table row it derives from."""
    return [(f"cells.{cell}.spec.{name}", line)
            for cell, conf in (cfg_raw.get("cells") or {}).items()
            for name, line in ((conf or {}).get("spec") or {}).items()
            if isinstance(line, dict) and "derives_from" in line]


def derived_problems(cfg_raw: dict) -> list[str]:
    """Each derived budget against the table row it derives from (the configuration's own `spec:` line, which
    spec_problems holds at the requirements' figure): the row exists, kind and unit agree, and the budget is at
    least as tight."""
    out = []
    table = cfg_raw.get("spec") or {}
    for where, line in derived_lines(cfg_raw):
        row = table.get(str(line["derives_from"]))
        if not isinstance(row, dict):
            out.append(f"{where}: derives from {line['derives_from']!r}, which is no row of the table")
            continue
        bad = [k for k in ("kind", "unit") if str(line.get(k)) != str(row.get(k))]
        if bad:
            out.append(f"{where}: {', '.join(bad)} differ from the row {line['derives_from']} it derives from")
            continue
        lim, rlim = _number(line.get("limit")), _number(row.get("limit"))
        if lim is None or rlim is None:
            out.append(f"{where}: limit {line.get('limit')!r} or the row's {row.get('limit')!r} is not a number")
        elif looser(row["kind"], lim, rlim):
            out.append(f"{where}: budget {lim:g} {row['unit']} is looser than the row {line['derives_from']} "
                       f"({row['kind']} {rlim:g})")
    return out


def provisional_problems(req: dict, cfg_raw: dict) -> list[str]:
    """A provisional table of another resolution (sar8, sar12): every row of the requirements' table is there
    with its kind and unit; an absolute figure is the requirements' own, a per-bit one (ENOB) keeps the
    requirements' distance below the resolution; its derived budgets are no looser than its rows."""
    n_req = int(((req.get("conditions") or {}).get("resolution") or {}).get("n", 0))
    n = cfg_raw.get("n")
    if not isinstance(n, int):
        return [f"n: {n!r} is not a resolution"]
    shifted = {name: dict(b, limit=float(b["limit"]) + (n - n_req if name in _PER_BIT else 0))
               for name, b in (req.get("spec") or {}).items()}
    return spec_problems({"spec": shifted}, cfg_raw) + derived_problems(cfg_raw)


def _pairs(cor) -> list[tuple[str, float]]:
    """(process, temperature) pairs of a `corners:` mapping: explicit `pairs` or processes x temps_c."""
    if isinstance(cor, dict) and cor.get("pairs"):
        return [(str(p), float(t)) for p, t in cor["pairs"]]
    if isinstance(cor, dict):
        return [(str(p), float(t)) for p in cor.get("processes") or [] for t in cor.get("temps_c") or []]
    return []


def split_problems(req: dict, cfg_raw: dict) -> list[str]:
    """The split as decisions in the thesis's notation (eq. 3.1, y = n - (x - 1)): x coarse decisions, y - 1 fine
    ones; the configuration's n, x, y must satisfy eq. 3.1."""
    s = (req.get("conditions") or {}).get("split")
    if not s:
        return []
    x, y, n = cfg_raw.get("x"), cfg_raw.get("y"), cfg_raw.get("n")
    if not all(isinstance(v, int) for v in (x, y, n)):
        return [f"split: x, y, n = {x!r}, {y!r}, {n!r} are not all integers"]
    out = []
    if x != s["coarse_decisions"]:
        out.append(f"split: {x} coarse decisions (x), {s['coarse_decisions']} required")
    if y - 1 != s["fine_decisions"]:
        out.append(f"split: {y - 1} fine decisions (y - 1), {s['fine_decisions']} required")
    if y != n - (x - 1):
        out.append(f"split: y = {y} is not n - (x - 1) = {n - (x - 1)} (thesis eq. 3.1)")
    return out


def condition_problems(req: dict, cfg_raw: dict) -> list[str]:
    """Supply, resolution and rate, split, sign-off corners, Monte Carlo count."""
    out = []
    cond = req.get("conditions") or {}
    v = cond.get("vdd")
    if v and not _close(cfg_raw.get("vdd", float("nan")), v["value"]):
        out.append(f"vdd: configuration {cfg_raw.get('vdd')!r} V, required {v['value']:g} V")
    r = cond.get("resolution")
    if r:
        if cfg_raw.get("n") != r["n"]:
            out.append(f"n: configuration {cfg_raw.get('n')!r} bit, required {r['n']} bit")
        if not _close(cfg_raw.get("fs_hz", float("nan")), r["fs_hz"]):
            out.append(f"fs_hz: configuration {cfg_raw.get('fs_hz')!r}, required {float(r['fs_hz']):g}")
    out += split_problems(req, cfg_raw)
    c = cond.get("corners")
    if c:
        want = {(p, float(t)) for p in c["processes"] for t in c["temps_c"]}
        got = set(_pairs(cfg_raw.get("corners")))
        if got != want:
            out.append(f"corners: configuration {sorted(got)} differs from the required {sorted(want)} "
                       f"(missing {sorted(want - got)}, extra {sorted(got - want)})")
    m = cond.get("monte_carlo")
    if m:
        runs = (cfg_raw.get("mc") or {}).get("runs_ci")
        if not isinstance(runs, int) or runs < m["runs_min"]:
            out.append(f"mc.runs_ci: {runs!r} runs, the requirements ask for {m['runs_min']}")
    return out


def profile_problems(req: dict, cfg_raw: dict) -> list[str]:
    """The CI profile's corners: the typical process, every named extreme, and only the required processes."""
    ci = (req.get("conditions") or {}).get("ci_corners")
    if not ci:
        return []
    procs = set(((req.get("conditions") or {}).get("corners") or {}).get("processes") or [])
    prof = ((cfg_raw.get("profiles") or {}).get(ci["profile"]))
    if not isinstance(prof, dict):
        return [f"profiles.{ci['profile']}: missing"]
    pairs = _pairs(prof.get("corners") or cfg_raw.get("corners"))
    out = []
    if not any(p == ci["typical"] for p, _ in pairs):
        out.append(f"profiles.{ci['profile']}.corners: no {ci['typical']} (typical) corner in {pairs}")
    for p, t in ci["extremes"]:
        if (p, float(t)) not in pairs:
            out.append(f"profiles.{ci['profile']}.corners: extreme corner {p}/{t:g} C missing from {pairs}")
    extra = sorted({p for p, _ in pairs} - procs)
    if extra:
        out.append(f"profiles.{ci['profile']}.corners: processes {extra} are not the required {sorted(procs)}")
    return out


_L_KEY = re.compile(r"^l(_|$)")


def device_problems(req: dict, cfg_raw: dict, devices: dict[str, str], l_min_signoff_um: float) -> list[str]:
    """The technology's MOS devices are the required ones, its sign-off L minimum is the required one at least,
    and every length parameter (l, l_*) of the configuration's cells is at least that."""
    d = (req.get("conditions") or {}).get("devices")
    if not d:
        return []
    out = []
    names = list(d["names"])
    for role, want in zip(("nfet", "pfet"), names):
        if not str(devices.get(role, "")).endswith(want):
            out.append(f"devices.{role}: {devices.get(role)!r}, the required device is {want}")
    lmin = float(d["l_min_um"])
    if l_min_signoff_um < lmin * (1 - _REL):
        out.append(f"technology l_min_signoff_um {l_min_signoff_um:g} um is below the required {lmin:g} um")
    for cell, conf in (cfg_raw.get("cells") or {}).items():
        for k, v in ((conf or {}).get("params") or {}).items():
            if _L_KEY.match(k) and float(v) < lmin * (1 - _REL):
                out.append(f"cells.{cell}.params.{k}: {v:g} um is below the required L >= {lmin:g} um")
    return out


def problems(req: dict, cfg_raw: dict, required: str, devices: dict[str, str] | None = None,
             l_min_signoff_um: float | None = None) -> list[str]:
    """Every comparison above."""
    out = text_problems(req, required) + spec_problems(req, cfg_raw) + derived_problems(cfg_raw)
    out += condition_problems(req, cfg_raw) + profile_problems(req, cfg_raw)
    if devices is not None:
        out += device_problems(req, cfg_raw, devices, l_min_signoff_um if l_min_signoff_um is not None else 0.0)
    return out


# ------------------------------------------------------------------------------------------------ timing
def timing_problems(cfg_raw: dict, settle_windows_s: dict[str, float] | None = None,
                    bench_t_budget_s: float | None = None) -> list[str]:
    """Conversion timing of the configuration against the rate and against its own benches:
    - t_sample + n t_bit = 1/fs (the required rate: no idle time, no overrun);
    - the comparator bench's slot is the controller's bit slot and its evaluation window the slot's clock-low
      part (sar: the comparator is strobed on clk falling, clk high = logic + DAC settling);
    - each switch bench's settling window (`settle_windows_s`, read from the decks) is clk high minus the logic
      share: the time the DAC really gets;
    - the comparator's decision limit fits its evaluation window, and the controller's mixed-signal bench plays
      back at least that decision time; `bench_t_budget_s` (the comparator bench's own budget, used for cm_low)
      is that limit."""
    out = []
    sar = cfg_raw.get("sar") or {}
    timing = cfg_raw.get("timing") or {}
    comp = (cfg_raw.get("cells") or {}).get("comparator") or {}
    bench = comp.get("bench") or {}
    try:
        n, fs = int(cfg_raw["n"]), float(cfg_raw["fs_hz"])
        t_s, t_bit, t_hi = float(timing["t_sample_s"]), float(sar["t_bit_s"]), float(sar["t_clk_high_s"])
        t_logic, t_comp = float(sar["t_logic_max_s"]), float(sar["t_comp_s"])
        t_slot, t_eval = float(bench["t_slot_s"]), float(bench["t_eval_s"])
        t_dec_ns = float(comp["spec"]["t_decision_ns"]["limit"])
    except (KeyError, TypeError, ValueError) as e:
        return [f"timing: missing or non-numeric field {e}"]
    if not _close(t_s + n * t_bit, 1 / fs):
        out.append(f"timing: t_sample + n t_bit = {(t_s + n * t_bit) * 1e9:.6g} ns, 1/fs = {1e9 / fs:.6g} ns")
    if not _close(t_slot, t_bit):
        out.append(f"cells.comparator.bench.t_slot_s {t_slot * 1e9:.6g} ns is not sar.t_bit_s {t_bit * 1e9:.6g} ns")
    if not _close(t_eval, t_bit - t_hi):
        out.append(f"cells.comparator.bench.t_eval_s {t_eval * 1e9:.6g} ns is not t_bit - t_clk_high = "
                   f"{(t_bit - t_hi) * 1e9:.6g} ns")
    window = t_hi - t_logic
    for name, w in (settle_windows_s or {}).items():
        if not _close(w, window):
            out.append(f"{name}: settling window {w * 1e9:.6g} ns is not t_clk_high - t_logic_max = "
                       f"{window * 1e9:.6g} ns")
    if t_dec_ns * 1e-9 > t_eval * (1 + _REL):
        out.append(f"cells.comparator.spec.t_decision_ns {t_dec_ns:g} ns exceeds the evaluation window "
                   f"{t_eval * 1e9:.6g} ns")
    if t_comp < t_dec_ns * 1e-9 * (1 - _REL):
        out.append(f"sar.t_comp_s {t_comp * 1e9:.6g} ns plays back less than the decision limit {t_dec_ns:g} ns")
    if bench_t_budget_s is not None and not _close(bench_t_budget_s, t_dec_ns * 1e-9):
        out.append(f"comparator bench t_budget_s {bench_t_budget_s * 1e9:.6g} ns is not the decision limit "
                   f"{t_dec_ns:g} ns")
    return out


def figures(cfg) -> dict[str, str]:
    """spec.<line> -> the requirements' figure in the requirements' words, for printing beside the limit (empty
    when the configuration has no requirements file: sar8 and sar12 carry provisional tables)."""
    from .config import companion
    p = companion(cfg, "requirements")
    raw = load(p) if p.exists() else {}
    return {f"spec.{name}": str(e.get("text", "")) for name, e in ((raw or {}).get("spec") or {}).items()}

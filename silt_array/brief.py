"""The brief's figures (configs/<name>.brief.yaml) against a configuration: every comparison returns a list of
problems (empty = consistent), so that a test can run it on edited copies and see it fail.

Rules held here (the brief, quoted in the brief file's `rule:` entries, and the project's factor-2 rule):
- every `text` of the brief file is a literal phrase of the brief;
- every row of the brief's table is a line of the configuration's fixed table (`spec:`) with the brief's kind and
  unit and a scope covering the brief's (corners, mismatch, layout);
- its limit is the brief's figure, or the one revision the brief file records with a written reason that points
  at the specification review (docs/spec/...), within a factor `max_factor` of the figure, and tightening (a
  loosening revision must say why in `loosens`);
- supply, resolution, rate, split, corners, Monte Carlo count, devices and the CI profile's corners match;
- conversion timing adds up to 1/fs and the benches' windows are the controller's slots.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import yaml

KINDS = ("max", "min", "absmax")
_DOC = re.compile(r"docs/spec/[\w.-]+\.md")
_REL = 1e-9


def load(path: str | Path) -> dict:
    return yaml.safe_load(Path(path).read_text())


def _close(a, b) -> bool:
    """Equal within rounding; a value that is no number is never equal."""
    try:
        return math.isclose(float(a), float(b), rel_tol=_REL, abs_tol=1e-15)
    except (TypeError, ValueError):
        return False


def texts(brief: dict, where: str = "") -> list[tuple[str, str]]:
    """Every (where, text) of the brief file, depth first."""
    out = []
    if isinstance(brief, dict):
        for k, v in brief.items():
            w = f"{where}.{k}" if where else str(k)
            if k == "text":
                out.append((where, v))
            else:
                out += texts(v, w)
    elif isinstance(brief, list):
        for i, v in enumerate(brief):
            out += texts(v, f"{where}[{i}]")
    return out


def text_problems(brief: dict, mission: str) -> list[str]:
    """Each `text` is found verbatim in the brief (and is a non-empty string)."""
    out = []
    for where, t in texts(brief):
        if not isinstance(t, str) or not t.strip():
            out.append(f"{where}: text must be a non-empty string, got {t!r}")
        elif t not in mission:
            out.append(f"{where}: text {t!r} is not a phrase of the brief")
    return out


def reason_problems(where: str, reason, root: Path | None = None) -> list[str]:
    """A written reason that names the specification review (docs/spec/<x>.md, existing under `root`)."""
    if not isinstance(reason, str) or not reason.strip():
        return [f"{where}: revision without a written reason"]
    docs = _DOC.findall(reason)
    if not docs:
        return [f"{where}: the reason does not point at the specification review (docs/spec/<config>.md)"]
    if root is not None and not any((Path(root) / d).is_file() for d in docs):
        return [f"{where}: the reason points at {docs}, which do not exist under {root}"]
    return []


def factor_problems(where: str, figure: float, revised: float, max_factor: float) -> list[str]:
    """|revised / figure| within [1/max_factor, max_factor], same sign."""
    if _close(figure, revised):
        return []
    if figure == 0 or revised == 0 or (figure > 0) != (revised > 0):
        return [f"{where}: revision {figure:g} -> {revised:g} is no factor of the brief's figure"]
    r = revised / figure
    f = max(r, 1 / r)
    if f > max_factor * (1 + _REL):
        return [f"{where}: revision {figure:g} -> {revised:g} is a factor {f:.4g}, more than {max_factor:g}"]
    return []


def tightens(kind: str, figure: float, revised: float) -> bool:
    return revised > figure if kind == "min" else revised < figure


def _scope_parts(s) -> set[str]:
    return {p.strip() for p in str(s or "").split("+") if p.strip()}


def spec_problems(brief: dict, cfg_raw: dict, root: Path | None = None) -> list[str]:
    """Every brief row against the configuration's `spec:` table."""
    out = []
    max_factor = float(((brief.get("rule") or {}).get("max_factor")) or 2.0)
    cspec = cfg_raw.get("spec") or {}
    for name, b in (brief.get("spec") or {}).items():
        w = f"spec.{name}"
        if b.get("kind") not in KINDS:
            out.append(f"brief {w}: kind {b.get('kind')!r} is not one of {KINDS}")
            continue
        c = cspec.get(name)
        if not isinstance(c, dict):
            out.append(f"{w}: the brief's row is missing from the configuration's spec table")
            continue
        for k in ("kind", "unit"):
            if str(c.get(k)) != str(b.get(k)):
                out.append(f"{w}: {k} {c.get(k)!r} in the configuration, {b.get(k)!r} in the brief")
        missing = _scope_parts(b.get("scope")) - _scope_parts(c.get("scope"))
        if missing:
            out.append(f"{w}: scope {c.get('scope')!r} does not cover {sorted(missing)} (brief: {b.get('scope')!r})")
        figure, rev = float(b["limit"]), b.get("revised")
        try:
            limit = float(c.get("limit"))
        except (TypeError, ValueError):
            out.append(f"{w}: configuration limit {c.get('limit')!r} is not a number")
            continue
        if rev is None:
            if not _close(limit, figure):
                out.append(f"{w}: configuration limit {limit:g} differs from the brief's {figure:g} and no "
                           f"revision is recorded")
            continue
        if not isinstance(rev, dict) or "limit" not in rev:
            out.append(f"{w}: revision must be a mapping {{limit, reason}}")
            continue
        r = float(rev["limit"])
        if _close(r, figure):
            out.append(f"{w}: revision to the brief's own figure {figure:g} (record none)")
        if not _close(limit, r):
            out.append(f"{w}: configuration limit {limit:g} is not the recorded revision {r:g}")
        out += reason_problems(w, rev.get("reason"), root)
        out += factor_problems(w, figure, r, max_factor)
        if not tightens(b["kind"], figure, r) and not _close(r, figure) and not str(rev.get("loosens") or "").strip():
            out.append(f"{w}: revision {figure:g} -> {r:g} loosens a {b['kind']} line and does not say why (loosens)")
    return out


def _pairs(cor) -> list[tuple[str, float]]:
    """(process, temperature) pairs of a `corners:` mapping: explicit `pairs` or processes x temps_c."""
    if isinstance(cor, dict) and cor.get("pairs"):
        return [(str(p), float(t)) for p, t in cor["pairs"]]
    if isinstance(cor, dict):
        return [(str(p), float(t)) for p in cor.get("processes") or [] for t in cor.get("temps_c") or []]
    return []


def condition_problems(brief: dict, cfg_raw: dict, root: Path | None = None) -> list[str]:
    """Supply, resolution and rate, split, sign-off corners, Monte Carlo count."""
    out = []
    cond = brief.get("conditions") or {}
    max_factor = float(((brief.get("rule") or {}).get("max_factor")) or 2.0)
    v = cond.get("vdd")
    if v and not _close(cfg_raw.get("vdd", float("nan")), v["value"]):
        out.append(f"vdd: configuration {cfg_raw.get('vdd')!r} V, brief {v['value']:g} V")
    r = cond.get("resolution")
    if r:
        if cfg_raw.get("n") != r["n"]:
            out.append(f"n: configuration {cfg_raw.get('n')!r} bit, brief {r['n']} bit")
        if not _close(cfg_raw.get("fs_hz", float("nan")), r["fs_hz"]):
            out.append(f"fs_hz: configuration {cfg_raw.get('fs_hz')!r}, brief {float(r['fs_hz']):g}")
    s = cond.get("split")
    if s:
        rev = s.get("revised")
        want = (rev or s)
        got = (cfg_raw.get("x"), cfg_raw.get("y"))
        if got != (want["x"], want["y"]):
            out.append(f"split: configuration x, y = {got}, " + ("revision" if rev else "brief")
                       + f" {want['x']}, {want['y']}" + ("" if rev else " (no revision recorded)"))
        if rev:
            out += reason_problems("split", rev.get("reason"), root)
            for k in ("x", "y"):
                out += factor_problems(f"split.{k}", float(s[k]), float(rev[k]), max_factor)
            if (rev["x"], rev["y"]) == (s["x"], s["y"]):
                out.append("split: revision to the brief's own split (record none)")
    c = cond.get("corners")
    if c:
        want = {(p, float(t)) for p in c["processes"] for t in c["temps_c"]}
        got = set(_pairs(cfg_raw.get("corners")))
        if got != want:
            out.append(f"corners: configuration {sorted(got)} differs from the brief's {sorted(want)} "
                       f"(missing {sorted(want - got)}, extra {sorted(got - want)})")
    m = cond.get("monte_carlo")
    if m:
        runs = (cfg_raw.get("mc") or {}).get("runs_ci")
        if not isinstance(runs, int) or runs < m["runs_min"]:
            out.append(f"mc.runs_ci: {runs!r} runs, the brief asks for {m['runs_min']}")
    return out


def profile_problems(brief: dict, cfg_raw: dict) -> list[str]:
    """The CI profile's corners: the typical process, every named extreme, and only the brief's processes."""
    ci = (brief.get("conditions") or {}).get("ci_corners")
    if not ci:
        return []
    procs = set(((brief.get("conditions") or {}).get("corners") or {}).get("processes") or [])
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
        out.append(f"profiles.{ci['profile']}.corners: processes {extra} are not the brief's {sorted(procs)}")
    return out


_L_KEY = re.compile(r"^l(_|$)")


def device_problems(brief: dict, cfg_raw: dict, devices: dict[str, str], l_min_signoff_um: float) -> list[str]:
    """The technology's MOS devices are the brief's, its sign-off L minimum is the brief's at least, and every
    length parameter (l, l_*) of the configuration's cells is at least that."""
    d = (brief.get("conditions") or {}).get("devices")
    if not d:
        return []
    out = []
    names = list(d["names"])
    for role, want in zip(("nfet", "pfet"), names):
        if not str(devices.get(role, "")).endswith(want):
            out.append(f"devices.{role}: {devices.get(role)!r}, the brief's device is {want}")
    lmin = float(d["l_min_um"])
    if l_min_signoff_um < lmin * (1 - _REL):
        out.append(f"technology l_min_signoff_um {l_min_signoff_um:g} um is below the brief's {lmin:g} um")
    for cell, conf in (cfg_raw.get("cells") or {}).items():
        for k, v in ((conf or {}).get("params") or {}).items():
            if _L_KEY.match(k) and float(v) < lmin * (1 - _REL):
                out.append(f"cells.{cell}.params.{k}: {v:g} um is below the brief's L >= {lmin:g} um")
    return out


def problems(brief: dict, cfg_raw: dict, mission: str, root: Path | None = None,
             devices: dict[str, str] | None = None, l_min_signoff_um: float | None = None) -> list[str]:
    """Every comparison above."""
    out = text_problems(brief, mission) + spec_problems(brief, cfg_raw, root)
    out += condition_problems(brief, cfg_raw, root) + profile_problems(brief, cfg_raw)
    if devices is not None:
        out += device_problems(brief, cfg_raw, devices, l_min_signoff_um if l_min_signoff_um is not None else 0.0)
    return out


# ------------------------------------------------------------------------------------------------ timing
def timing_problems(cfg_raw: dict, settle_windows_s: dict[str, float] | None = None,
                    bench_t_budget_s: float | None = None) -> list[str]:
    """Conversion timing of the configuration against the rate and against its own benches:
    - t_sample + n t_bit = 1/fs (the brief's rate: no idle time, no overrun);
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
    """spec.<line> -> the brief's figure as the brief words it, for printing beside the limit that derives from
    it (empty when the configuration has no brief file: sar8 and sar12 carry provisional tables)."""
    from .config import companion
    p = companion(cfg, "brief")
    raw = load(p) if p.exists() else {}
    return {f"spec.{name}": str(e.get("text", "")) for name, e in ((raw or {}).get("spec") or {}).items()}

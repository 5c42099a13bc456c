"""Configuration loading and validation: a clear ConfigError for every bad field, never a stack trace."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .tech import CORNERS, Corner

ARCHITECTURES = ("cs_coarse_mcs_fine", "mcs_coarse_cs_fine")
SPEC_KINDS = ("max", "min", "absmax")


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class SpecLine:
    name: str
    limit: float
    kind: str
    unit: str
    scope: str

    def evaluate(self, value: float) -> dict:
        """Value, limit, pass/fail and margin (positive = inside the limit)."""
        if self.kind == "max":
            margin = self.limit - value
        elif self.kind == "min":
            margin = value - self.limit
        else:
            margin = self.limit - abs(value)
        return {"name": self.name, "value": float(value), "limit": self.limit, "kind": self.kind,
                "unit": self.unit, "pass": bool(margin >= 0), "margin": float(margin)}


def reasoned_lines(table: dict | None, where: str, scope: str) -> dict[str, SpecLine]:
    """A block's own spec lines ({name: {limit, kind, unit, reason}}, as under `cells.<cell>.spec` and
    `sar.spec`); a missing field or an unknown kind is a ConfigError naming the line."""
    out = {}
    for name, line in (table or {}).items():
        w = f"{where}.{name}"
        if not isinstance(line, dict) or any(k not in line for k in ("limit", "kind", "unit", "reason")):
            raise ConfigError(f"{w}: needs limit, kind, unit and reason")
        if line["kind"] not in SPEC_KINDS:
            raise ConfigError(f"{w}: kind must be one of {SPEC_KINDS}")
        out[name] = SpecLine(name, float(line["limit"]), line["kind"], str(line["unit"]), scope)
    return out


@dataclass(frozen=True)
class UnitCap:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Config:
    name: str
    tech: str
    architecture: str
    n: int
    x: int
    y: int
    fs_hz: float
    vdd: float
    vref_msb: float
    cp_in_estimate_f: float
    cu_mcs: UnitCap
    cp_cs_plate_f: float
    t_sample_s: float
    n_clk_per_conv: int
    corners: tuple[Corner, ...]
    mc_seed: int
    mc_runs_ci: int
    spec: dict[str, SpecLine] = field(default_factory=dict)
    path: Path | None = None

    @property
    def build_dir(self) -> Path:
        return Path("build") / self.name

    @property
    def t_conv_s(self) -> float:
        return 1.0 / self.fs_hz

    @property
    def t_clk_s(self) -> float:
        return self.t_conv_s / self.n_clk_per_conv


def _get(d: dict, key: str, typ, where: str):
    if not isinstance(d, dict) or key not in d:
        raise ConfigError(f"{where}: missing field '{key}'")
    v = d[key]
    try:
        if typ is int and (isinstance(v, bool) or float(v) != int(v)):
            raise ValueError
        return typ(v)
    except (TypeError, ValueError):
        raise ConfigError(f"{where}: field '{key}' must be {typ.__name__}, got {v!r}") from None


def _positive(where: str, **vals):
    for k, v in vals.items():
        if not v > 0:
            raise ConfigError(f"{where}: '{k}' must be positive, got {v}")


def _corners(cor, where: str) -> tuple[Corner, ...]:
    """processes x temps_c, or explicit (process, temperature) `pairs` (a profile's typical + extremes)."""
    if isinstance(cor, dict) and cor.get("pairs"):
        try:
            pairs = [(str(p), float(t)) for p, t in cor["pairs"]]
        except (TypeError, ValueError):
            raise ConfigError(f"{where}: corners.pairs must be [process, temperature] pairs") from None
    else:
        procs = cor.get("processes") if isinstance(cor, dict) else None
        temps = cor.get("temps_c") if isinstance(cor, dict) else None
        if not procs or not temps:
            raise ConfigError(f"{where}: corners needs non-empty 'processes' and 'temps_c' (or 'pairs')")
        pairs = [(p, float(t)) for p in procs for t in temps]
    bad = sorted({p for p, _ in pairs if p not in CORNERS})
    if bad:
        raise ConfigError(f"{where}: unknown corner(s) {bad} (known: {', '.join(CORNERS)})")
    return tuple(Corner(p, t) for p, t in pairs)


def parse(raw: dict, path: Path | None = None) -> Config:
    where = str(path or "config")
    if not isinstance(raw, dict):
        raise ConfigError(f"{where}: top level must be a mapping")
    n, x, y = (_get(raw, k, int, where) for k in ("n", "x", "y"))
    if y != n - (x - 1):
        raise ConfigError(f"{where}: split x={x}, y={y} does not satisfy eq. 3.1 y = n - (x - 1) "
                          f"for n={n} (needs y={n - x + 1})")
    if x < 2 or y < 2:
        raise ConfigError(f"{where}: x and y must be at least 2 (got x={x}, y={y})")
    arch = _get(raw, "architecture", str, where)
    if arch not in ARCHITECTURES:
        raise ConfigError(f"{where}: unknown architecture {arch!r} (known: {', '.join(ARCHITECTURES)})")
    cu = raw.get("cu_mcs")
    unit = UnitCap(_get(cu, "w_um", float, f"{where}: cu_mcs"), _get(cu, "l_um", float, f"{where}: cu_mcs"))
    timing = raw.get("timing")
    fs = _get(raw, "fs_hz", float, where)
    vdd = _get(raw, "vdd", float, where)
    vref = _get(raw, "vref_msb", float, where)
    cpin = _get(raw, "cp_in_estimate_f", float, where)
    cpcs = _get(raw, "cp_cs_plate_f", float, where)
    tsamp = _get(timing, "t_sample_s", float, f"{where}: timing")
    nclk = _get(timing, "n_clk_per_conv", int, f"{where}: timing")
    _positive(where, fs_hz=fs, vdd=vdd, vref_msb=vref, w_um=unit.w_um, l_um=unit.l_um, t_sample_s=tsamp)
    if cpin < 0 or cpcs < 0:
        raise ConfigError(f"{where}: capacitances must not be negative "
                          f"(cp_in_estimate_f={cpin}, cp_cs_plate_f={cpcs})")
    if nclk < n + 1:
        raise ConfigError(f"{where}: timing.n_clk_per_conv={nclk} leaves no room for {n} decisions + sampling")
    if tsamp >= 1.0 / fs:
        raise ConfigError(f"{where}: timing.t_sample_s={tsamp} is not shorter than the conversion period")
    if vref > vdd + 1e-12:
        raise ConfigError(f"{where}: vref_msb={vref} exceeds vdd={vdd}")
    corners = _corners(raw.get("corners"), where)
    mc = raw.get("mc")
    spec = {}
    rawspec = raw.get("spec")
    if not isinstance(rawspec, dict) or not rawspec:
        raise ConfigError(f"{where}: missing 'spec' table")
    for name, line in rawspec.items():
        w = f"{where}: spec.{name}"
        kind = _get(line, "kind", str, w)
        if kind not in SPEC_KINDS:
            raise ConfigError(f"{w}: kind must be one of {SPEC_KINDS}, got {kind!r}")
        spec[name] = SpecLine(name, _get(line, "limit", float, w), kind, _get(line, "unit", str, w),
                              _get(line, "scope", str, w))
    return Config(name=_get(raw, "name", str, where), tech=_get(raw, "tech", str, where),
                  architecture=arch, n=n, x=x, y=y, fs_hz=fs, vdd=vdd, vref_msb=vref,
                  cp_in_estimate_f=cpin, cu_mcs=unit, cp_cs_plate_f=cpcs, t_sample_s=tsamp,
                  n_clk_per_conv=nclk, corners=corners, mc_seed=_get(mc, "seed", int, f"{where}: mc"),
                  mc_runs_ci=_get(mc, "runs_ci", int, f"{where}: mc"), spec=spec, path=path)


def _merge(base: dict, over: dict) -> dict:
    """`over` on top of `base`: mappings merge key by key, anything else replaces."""
    out = dict(base)
    for k, v in over.items():
        out[k] = _merge(base[k], v) if isinstance(v, dict) and isinstance(base.get(k), dict) else v
    return out


def apply_profile(raw: dict, path: Path, profile: str) -> tuple[dict, Path]:
    """The configuration under `profiles: <profile>:` merged onto the rest, named <name>_<profile> (so its
    results go to their own build folder), written to build/<name>_<profile>/config.yaml: every stage and
    worker process re-reads that one file."""
    profiles = raw.get("profiles") or {}
    if profile not in profiles:
        raise ConfigError(f"{path}: no profile {profile!r} (known: {', '.join(profiles) or 'none'})")
    merged = _merge({k: v for k, v in raw.items() if k != "profiles"}, profiles[profile] or {})
    merged["name"] = f"{raw.get('name')}_{profile}"
    merged["profile_of"] = str(path)
    out = Path("build") / merged["name"] / "config.yaml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(yaml.safe_dump(merged, sort_keys=False))
    return merged, out


def load(path: str | Path, profile: str | None = None) -> Config:
    path = Path(path)
    if not path.exists():
        raise ConfigError(f"{path}: no such configuration file")
    try:
        raw = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise ConfigError(f"{path}: not valid YAML ({e})") from None
    if profile:
        raw, path = apply_profile(raw if isinstance(raw, dict) else {}, path, profile)
    return parse(raw, path)


def source_path(cfg: Config) -> Path:
    """The configuration file a run comes from: a profile's base file, else cfg.path."""
    raw = yaml.safe_load(Path(cfg.path).read_text()) if cfg.path else {}
    return Path((raw or {}).get("profile_of") or cfg.path)


def companion(cfg: Config, kind: str) -> Path:
    """configs/<base>.<kind>.yaml beside the base configuration (kind: requirements, unmet)."""
    base = source_path(cfg)
    return base.with_name(f"{base.stem}.{kind}.yaml")

"""Candidate topologies of the charge-sharing slice, benched with the cell's own bench.

Each candidate is today's slice (cs_switch.devices) changed in one or two named ways: device sizes and
lengths, the precharge held until the group's own connection (the plates float only the break-before-make
gap instead of until their decision) or not, and the gate drive -- the slice's own inverters between the
rails, or every gate net driven from the bench with its off-level beyond the rails (what a driver on a
boosted and a negative rail would give; the driver is then the change to build, not part of the slice).
A candidate is benched at schematic level -- kit devices, each drain and source with the junction mos()
draws (kit_leak.device_line), no wiring -- or composed into a two-row layout (mos.compose) and extracted
with Magic, junctions and wiring of a drawn device; then at the configuration's corners. The numbers and
the choice are in docs/design/cs_slice.md (`make cs-slice`).
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

from ..extract.magic import extract
from ..tech import Technology
from .bench_switches import CS_CASES, CsDrive, cs_bench
from .kit_leak import device_line
from .cs_switch import PINS, CsParams, bench_load, devices
from .mos import Dev, compose
from .stage import cell_config

DRIVERS = ("MN1", "MN2", "MN3", "MP1", "MP2", "MP3")   # the slice's own inverters
TG = ("MNAP", "MNAN", "MNBP", "MNBN", "MPAP", "MPAN", "MPBP", "MPBN")


@dataclass(frozen=True)
class Candidate:
    name: str
    idea: str
    params: CsParams = CsParams()
    drive: CsDrive = CsDrive()
    sizes: dict = field(default_factory=dict)      # device name -> (W um, L um) replacing today's
    extra: tuple[Dev, ...] = ()                     # devices today's slice does not have
    drawn: bool = False                             # benched composed and extracted instead of as a schematic

    def devices(self) -> tuple[list[Dev], list[Dev]]:
        n, p = devices(self.params)
        n += [d for d in self.extra if d.kind == "nfet"]
        p += [d for d in self.extra if d.kind == "pfet"]
        keep = (lambda d: d.name not in DRIVERS) if self.drive.external else (lambda d: True)
        resize = lambda d: replace(d, w_um=self.sizes[d.name][0], l_um=self.sizes[d.name][1]) \
            if d.name in self.sizes else d   # noqa: E731
        return [resize(d) for d in n if keep(d)], [resize(d) for d in p if keep(d)]

    @property
    def pins(self) -> list[str]:
        return PINS + (["SAMP_B", "PAR_B", "ANTI_B"] if self.drive.external else [])

    def cell_name(self) -> str:
        return f"cs_cand_{self.name}"


def tg_sizes(w_n: float, l_n: float, w_p: float, l_p: float) -> dict:
    return {d: ((w_n, l_n) if d.startswith("MN") else (w_p, l_p)) for d in TG}


def schematic(tech: Technology, cand: Candidate) -> str:
    """The candidate's subckt: kit devices with their drawn junctions, bodies on the rails, no wiring."""
    n, p = cand.devices()
    lines = [f".subckt {cand.cell_name()} {' '.join(cand.pins)}"]
    lines += [device_line(tech, d.kind, d.name, d.d, d.g, d.s, "VSS" if d.kind == "nfet" else "VDD", d.w_um, d.l_um)
              for d in n + p if d.nf == 1]
    if any(d.nf != 1 for d in n + p):
        raise ValueError(f"{cand.name}: schematic junctions are drawn for nf = 1 only")
    return "\n".join(lines + [".ends", ""])


def build(tech: Technology, cand: Candidate, workdir: Path, drawn: bool = False) -> Path:
    """The netlist to bench: schematic, or composed, written and Magic-extracted (parasitic caps)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not drawn:
        out = workdir / f"{cand.cell_name()}.spice"
        out.write_text(schematic(tech, cand))
        return out
    n, p = cand.devices()
    cell = compose(tech, cand.cell_name(), n, p, cand.pins)
    views = cell.write(workdir)
    return extract(tech, views["gds"], cell.name, workdir / cell.name, parasitics=True)


def bench(tech: Technology, cfg, cand: Candidate, workdir: Path, corners=None, cases=CS_CASES) -> dict[str, dict]:
    """{corner: metrics} of one candidate on the configuration's bench load (cs_switch's `load:`)."""
    load = bench_load(tech, cfg, cell_config(cfg, "cs_switch")["load"])
    work = Path(workdir) / cand.name
    ext = build(tech, cand, work, cand.drawn)
    res = cs_bench(tech, corners or cfg.corners, ext, cand.cell_name(), load, work / "bench", cand.drive, cases)
    for m in res.values():
        m["c_pn_off_ff"] = max(m["c_p_off_ff"], m["c_n_off_ff"])
    return res


def _rails(hi: float, lo: float) -> CsDrive:
    return CsDrive(external=True, rail_hi=hi, rail_lo=lo)


def _dummied(w_dum: float) -> tuple[CsParams, tuple[Dev, ...]]:
    """Precharge devices at twice the minimum width with a dummy on each plate that turns on as they turn
    off (nfet MDB on B, gate SAMP_B; pfet MDA on A, gate SAMP), each absorbing the channel charge and the
    overlap kick its plate gets; the split of that charge is not one half, hence the dummies' own width."""
    p = CsParams(w_pre_um=0.84, l_pre_um=0.35, l_mpa_um=0.7, w_dum_um=w_dum)
    return p, (Dev("MDA", "pfet", w_dum, "A", "SAMP", "A", l_um=0.7),)


MIN_TG = tg_sizes(0.42, 0.35, 0.42, 0.7)
_P, _MDA = _dummied(0.48)

CANDIDATES = (
    Candidate("today", "today's slice (own inverters between the rails)"),
    Candidate("today_drawn", "today's slice as drawn: composed and Magic-extracted, its wiring included",
              drawn=True),
    Candidate("today_float280", "today's slice, plates floating 280 ns before connecting (the 1-unit group "
              "under today's controller; the other rows are benched with the precharge held until 10 ns "
              "before the group's own connection)", drive=CsDrive(t_float_s=280e-9)),
    Candidate("long_l", "TG pfets L 1 um at today's W/L (W 11.4 um), own inverters",
              sizes=tg_sizes(2.0, 0.35, 11.4, 1.0)),
    Candidate("hi04_today", "today's sizes, bench drive: gates between 0 and 1.6 V (pfets off 0.4 V "
              "above V_DD, nfets on 0.4 V above)", drive=_rails(0.4, 0.0)),
    Candidate("hi04", "TG n 0.84/0.35, p 2/0.7 um; gates between 0 and 1.6 V", drive=_rails(0.4, 0.0),
              sizes=tg_sizes(0.84, 0.35, 2.0, 0.7)),
    Candidate("hi04_lo02", "TG n 0.84/0.35, p 2/0.7 um; gates between -0.2 and 1.6 V", drive=_rails(0.4, 0.2),
              sizes=tg_sizes(0.84, 0.35, 2.0, 0.7)),
    Candidate("min_lo02", "TG n 0.42/0.35, p 0.42/0.7 um (minimum width); gates between -0.2 and 1.6 V",
              drive=_rails(0.4, 0.2), sizes=MIN_TG),
    Candidate("min_lo02_dum", "as min_lo02, precharge devices 0.84 um with 0.48 um dummies on A and B",
              params=_P, extra=_MDA, drive=_rails(0.4, 0.2), sizes=MIN_TG),
    Candidate("min_lo02_dum_rails", "as min_lo02_dum, gates between the rails (0 and 1.2 V)",
              params=_P, extra=_MDA, drive=_rails(0.0, 0.0), sizes=MIN_TG),
)
CHOSEN = "min_lo02_dum"


def by_name(name: str) -> Candidate:
    for c in CANDIDATES:
        if c.name == name:
            return c
    raise KeyError(f"no candidate {name!r} (known: {[c.name for c in CANDIDATES]})")

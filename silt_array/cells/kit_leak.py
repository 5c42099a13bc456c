"""OFF-state leakage and drain capacitance of the lvt switch devices, measured from the kit's own models.

The charge-sharing switch holds the comparator inputs P/N floating for a whole conversion while its TGs are
off: how far they droop depends on what an OFF lvt device leaks (subthreshold, junction, GIDL; strongly
L-, temperature- and gate-bias dependent) and on the capacitance that device adds to the node. Both come from
the model library directly (no extracted cell), so a design note can size L and the gate drive before layout.

One ngspice process per model section, the temperatures looped inside (bench_switches.run_corners); every
bias point is a separate device copy in one netlist, read through its own zero-volt sense source.
"""
from __future__ import annotations

from itertools import product
from pathlib import Path
from typing import Iterable

from ..tech import Technology
from .bench_switches import run_corners
from .mos import DBU, MosParams, mos

# ngspice adds gmin (default 1e-12 S) across every junction of a BSIM4 device: 1.2 pA at 1.2 V, a sixth of a
# long nfet's OFF current at ff/85 C and far more than it when cold. Lowered so the numbers are the model's,
# not the solver's; abstol follows, or Newton could stop with a current error larger than the leakage.
GMIN_S = 1e-18
ABSTOL_A = 1e-18
F_AC_HZ = 1e6


def sd_geometry(tech: Technology, w_um: float, l_um: float) -> dict[str, float]:
    """Drain/source junction of the nf = 1 device mos() draws: area (um^2) and perimeter (um, gate edge
    included, as the models' permod = 1 expects). Read from the drawn diffusion and gate, so a rule change
    in mos() moves the junction with it; without these terms the models have no drain junction at all."""
    _, g = mos(tech, "nfet", w_um, l_um, nf=1, tap=False)
    diff = g.shapes["diff"][0]
    # the gate finger is the poly box that crosses the diffusion
    gate = next(b for b in g.shapes["poly"] if b.bottom < diff.bottom and b.top > diff.top)
    w = diff.height() * DBU
    ls, ld = (gate.left - diff.left) * DBU, (diff.right - gate.right) * DBU
    return {"as": round(w * ls, 6), "ps": round(2 * (w + ls), 6),
            "ad": round(w * ld, 6), "pd": round(2 * (w + ld), 6)}


def device_line(tech: Technology, kind: str, name: str, d: str, g: str, s: str, b: str, w_um: float, l_um: float,
            junction: bool = True) -> str:
    line = MosParams(kind, w_um, l_um).spice(tech, name, d, g, s, b)
    if junction:
        line += " " + " ".join(f"{k}={v:g}" for k, v in sd_geometry(tech, w_um, l_um).items())
    return line


def _header(tech: Technology, process: str) -> list[str]:
    return ["* silt-array kit leakage bench", tech.lib_line(process), f".option gmin={GMIN_S:g} abstol={ABSTOL_A:g}"]


def _prints(names: list[str], per_line: int = 16) -> list[str]:
    # short print lines: each prints `name = value`, which ngspice.values() reads back
    return [f"print {' '.join(names[k:k + per_line])}" for k in range(0, len(names), per_line)]


def _temp_loop(temps: Iterable[float], body: list[str]) -> str:
    out = []
    for t in temps:
        out += [f'echo "@@ temp {t:g}"', "reset", f"option temp={t:g}", *body, "destroy all"]
    return "\n".join(out)


def _off_points(lengths, vds, reverse) -> list[tuple[str, float, float, float]]:
    return [(dev, l, v, r) for dev in ("nfet", "pfet") for l, v, r in product(lengths, vds, reverse)]


def off_deck(tech: Technology, process: str, temps, points: list[tuple[str, float, float, float]]) -> str:
    """One netlist, one W = 1 um device per (device, L, V_DS, r) point; `leak<k>` = |I_D| of point k."""
    vdd = tech.vdd
    vds = sorted({p[2] for p in points})
    rev = sorted({p[3] for p in points})
    lines = _header(tech, process) + [f"Vdd vdd 0 {vdd:g}"]
    # shared bias rails (gates draw no current); the drain currents go through per-copy sense sources
    for j, v in enumerate(vds):
        lines += [f"Vdn{j} dn{j} 0 {v:g}", f"Vdp{j} dp{j} 0 {vdd - v:g}"]
    for j, r in enumerate(rev):
        lines += [f"Vgn{j} gn{j} 0 {0.0 - r:g}", f"Vgp{j} gp{j} 0 {vdd + r:g}"]
    body, names = ["op"], []
    for k, (dev, l, v, r) in enumerate(points):
        jd, jg = vds.index(v), rev.index(r)
        if dev == "nfet":
            lines += [f"Vs{k} dn{jd} d{k} 0", device_line(tech, dev, f"M{k}", f"d{k}", f"gn{jg}", "0", "0", 1.0, l)]
        else:
            lines += [f"Vs{k} dp{jd} d{k} 0", device_line(tech, dev, f"M{k}", f"d{k}", f"gp{jg}", "vdd", "vdd", 1.0, l)]
        # ngspice lowercases names: the sense source vs<k> is read as i(vs<k>), the result named leak<k>
        body.append(f"let leak{k} = abs(i(vs{k}))")
        names.append(f"leak{k}")
    body += _prints(names)
    return "\n".join(lines + [".control", _temp_loop(temps, body), ".endc", ".end", ""])


def off_current(tech: Technology, corners, workdir: Path, lengths=(0.35, 0.5, 1.0, 2.0, 4.0),
                vds=(0.3, 0.6, 0.9, 1.2), reverse=(0.0, 0.1, 0.2, 0.3)) -> list[dict]:
    """OFF drain current of a W = 1 um (nf = 1) lvt nfet/pfet per corner, L, V_DS and gate reverse bias r, in
    pA per um of width: nfet S = B = 0, G = -r, D = V_DS; pfet S = B = V_DD, G = V_DD + r, D = V_DD - V_DS
    (r > 0: a gate driven beyond its rail). The drain carries the junction mos() draws (sd_geometry).
    Below ~1e-5 pA/um (1e-17 A, cold and reverse-biased) a value is at the solver's floor: read it as nil."""
    points = _off_points(lengths, vds, reverse)
    raw = run_corners(tech, corners, lambda p, t: off_deck(tech, p, t, points), Path(workdir), "kit_leak_off")
    rows = []
    for c in corners:
        v = raw[c.name]
        for k, (dev, l, vd, r) in enumerate(points):
            rows.append({"device": dev, "corner": c.name, "l_um": l, "vds_v": vd, "reverse_v": r,
                         "i_pa_per_um": v[f"leak{k}"] * 1e12})
    return rows


def cap_deck(tech: Technology, process: str, temps, l_um: float, w_um: float, v_drain: float,
             junction: bool = True) -> str:
    """Both devices OFF, drain at v_drain with a 1 V AC source: `cnfet`/`cpfet` = |Im I| / (2 pi f) in F."""
    vdd = tech.vdd
    lines = _header(tech, process) + [
        f"Vdd vdd 0 {vdd:g}",
        f"Vacn dn 0 dc {v_drain:g} ac 1", device_line(tech, "nfet", "Mn", "dn", "0", "0", "0", w_um, l_um, junction),
        f"Vacp dp 0 dc {v_drain:g} ac 1", device_line(tech, "pfet", "Mp", "dp", "vdd", "vdd", "vdd", w_um, l_um, junction)]
    body = [f"ac lin 1 {F_AC_HZ:g} {F_AC_HZ:g}",
            f"let cnfet = abs(imag(i(vacn))) / (2 * pi * {F_AC_HZ:g})",
            f"let cpfet = abs(imag(i(vacp))) / (2 * pi * {F_AC_HZ:g})", "print cnfet cpfet"]
    return "\n".join(lines + [".control", _temp_loop(temps, body), ".endc", ".end", ""])


def drain_caps(tech: Technology, corners, workdir: Path, l_um: float = 0.35, w_um: float = 2.0,
               v_drain: float = 0.6, *, junction: bool = True) -> list[dict]:
    """Small-signal capacitance at the drain of an OFF device (nfet G = S = B = 0; pfet G = S = B = V_DD),
    drain at v_drain, per um of width, in fF/um: what one OFF switch adds to the node it isolates.
    junction=False drops the drawn junction (ad/pd/as/ps), leaving the overlap and intrinsic terms."""
    raw = run_corners(tech, corners, lambda p, t: cap_deck(tech, p, t, l_um, w_um, v_drain, junction),
                      Path(workdir), "kit_leak_cap" + ("" if junction else "_nojn"))
    return [{"device": dev, "corner": c.name, "l_um": l_um, "c_ff_per_um": raw[c.name][f"c{dev}"] * 1e15 / w_um}
            for c in corners for dev in ("nfet", "pfet")]


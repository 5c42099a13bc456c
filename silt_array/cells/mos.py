"""Drawn MOS transistor generator (lvt nfet/pfet, any W, L >= L_min, nf fingers) with its body tap.

Floorplan in the device frame (x along the channel, fingers side by side; y across):

    D bar (met1)            over the poly bar, joins the odd S/D columns (the drain side)
    poly bar + gate pad     all fingers join a poly bar above the diffusion; its licon/li/mcon/met1 pad
                            sits right of the last column
    diff with S/D columns   licon -> li -> mcon -> met1 column on every source/drain strip
    S bar (met1)            below the diffusion, joins the even columns (the source side)
    tap strip               ptap (nfet) / ntap (pfet) with licon, li, mcon, met1: the body terminal

Every dimension is a tech rule (tech.rule) or derived from them; the only free inputs are W, L, nf.
`ports` are met1 boxes of the four terminals; `access` the point on each where a 0.32 um via1 pad fits.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import math

import klayout.db as kdb

from ..tech import Technology

DBU = 0.001


def nm(tech: Technology, v_um: float) -> int:
    """um -> database units on the manufacturing grid."""
    return int(round(tech.snap(v_um) / DBU))


def via1_pad(tech: Technology) -> int:
    """Side of a met1/met2 landing pad around one via1 (enclosure of 2 adjacent edges on every side)."""
    return nm(tech, tech.rule("via.1a_a") + 2 * max(tech.rule("via.5a"), tech.rule("m2.5")))


def access_pitch(tech: Technology) -> int:
    """Closest two terminal access points may be so that a met2 stub passes a via2 pad of another net."""
    return nm(tech, tech.rule("via2.1a_a") + 2 * tech.rule("via2.5") + tech.rule("m2.2"))


@dataclass
class Geometry:
    """Shapes per layer name (dbu boxes), terminal ports and via access points; `add` merges another."""
    shapes: dict[str, list[kdb.Box]] = field(default_factory=dict)
    ports: dict[str, kdb.Box] = field(default_factory=dict)
    access: dict[str, kdb.Point] = field(default_factory=dict)

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        b = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes.setdefault(layer, []).append(b)
        return b

    def bbox(self, layers: tuple[str, ...] | None = None) -> kdb.Box:
        out = kdb.Box()
        for lay, boxes in self.shapes.items():
            if layers is None or lay in layers:
                for b in boxes:
                    out += b
        return out

    def transformed(self, t: kdb.Trans) -> "Geometry":
        return Geometry({k: [b.transformed(t) for b in v] for k, v in self.shapes.items()},
                        {k: b.transformed(t) for k, b in self.ports.items()},
                        {k: t * p for k, p in self.access.items()})

    def insert(self, layout: kdb.Layout, cell: kdb.Cell, tech: Technology) -> None:
        for lay, boxes in self.shapes.items():
            li = layout.layer(*tech.layers[lay])
            for b in boxes:
                cell.shapes(li).insert(b)


@dataclass(frozen=True)
class MosParams:
    kind: str          # "nfet" | "pfet"
    w_um: float        # total width (all fingers)
    l_um: float
    nf: int = 1

    def spice(self, tech: Technology, name: str, d: str, g: str, s: str, b: str) -> str:
        wf = tech.snap(self.w_um / self.nf)
        return (f"X{name} {d} {g} {s} {b} {tech.devices[self.kind]} W={wf * self.nf:g} L={self.l_um:g} "
                f"nf={self.nf}")


def _contact_rows(lo: int, hi: int, size: int, space: int) -> list[int]:
    """Bottom edges of as many `size` cuts at pitch size+space as fit in [lo, hi], centred, on the 5 nm grid."""
    n = max(1, (hi - lo + space) // (size + space))
    span = n * size + (n - 1) * space
    start = lo + (hi - lo - span) // 2
    start -= start % 5
    return [start + i * (size + space) for i in range(n)]


def mos(tech: Technology, kind: str = "nfet", w_um: float = 1.0, l_um: float = 0.35, nf: int = 1,
        tap: bool = True) -> tuple[MosParams, Geometry]:
    """Draw one lvt MOS (nfet: nsdm diff + ptap; pfet: psdm diff + ntap in nwell). Origin: diffusion lower left."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"kind must be nfet or pfet, got {kind!r}")
    if l_um < tech.l_min_signoff_um - 1e-9:
        raise ValueError(f"L={l_um} um below the sign-off minimum {tech.l_min_signoff_um} um")
    p = MosParams(kind, w_um, l_um, nf)
    r = lambda name: nm(tech, tech.rule(name))  # noqa: E731
    lc, lsp = r("licon.3"), r("licon.2")           # licon size, spacing
    gc, de = r("licon.11"), r("licon.5c")          # licon to gate; diff end enclosure
    ey = r("licon.5a")                             # diff enclosure of licon across the strip
    li_e = r("li.5")
    mc, msp, m1e, m1e2 = r("mcon.1"), r("mcon.2"), r("met1.4"), r("met1.5")
    m1s = r("m1.2")
    pad = via1_pad(tech)
    L, wf = nm(tech, l_um), nm(tech, w_um / nf)
    if wf < lc + 2 * ey:
        raise ValueError(f"finger width {w_um / nf} um too narrow for a contact")
    end = max(de + lc + gc, r("poly.7"))
    sd = 2 * gc + lc
    g = Geometry()
    gx = [end + k * (L + sd) for k in range(nf)]
    cx = [de + lc // 2] + [x + L + gc + lc // 2 for x in gx]
    dx1 = gx[-1] + L + end
    g.box("diff", 0, 0, dx1, wf)
    # S/D columns: licons, li, mcons, met1
    rows = _contact_rows(ey, wf - ey, lc, lsp)
    li_lo, li_hi = rows[0] - li_e, rows[-1] + lc + li_e
    mrows = _contact_rows(li_lo, li_hi, mc, msp)
    m1_lo, m1_hi = mrows[0] - m1e2, mrows[-1] + mc + m1e2
    h = lc // 2
    for x in cx:
        for y in rows:
            g.box("licon", x - h, y, x + h, y + lc)
        g.box("li", x - h, li_lo, x + h, li_hi)
        for y in mrows:
            g.box("mcon", x - mc // 2, y, x + mc // 2, y + mc)
    mw = mc // 2 + m1e
    # poly: fingers + bar above the diffusion, gate contact right of the last column
    bar_lo = wf + max(r("poly.8"), r("poly.4"))
    bar_hi = bar_lo + lc + 2 * r("licon.8a")
    # poly licon left edge: clear of the last column's li and met1, gate access one access pitch away
    px = cx[-1] + max(h + r("li.3") + li_e, pad + r("m1.2") - h, access_pitch(tech) - h)
    for x in gx:
        g.box("poly", x, -r("poly.8"), x + L, bar_hi)
    g.box("poly", gx[0], bar_lo, px + lc + r("licon.8a"), bar_hi)
    gy = bar_lo + r("licon.8a")
    g.box("licon", px, gy, px + lc, gy + lc)
    g.box("npc", px - r("npc.enc_licon"), gy - r("npc.enc_licon"), px + lc + r("npc.enc_licon"),
          gy + lc + r("npc.enc_licon"))
    g.box("li", px - li_e, gy - li_e, px + lc + li_e, gy + lc + li_e)
    gcx, gcy = px + h, gy + h
    g.box("mcon", gcx - mc // 2, gcy - mc // 2, gcx + mc // 2, gcy + mc // 2)
    g.ports["g"] = g.box("met1", gcx - pad // 2, gcy - pad // 2, gcx + pad // 2, gcy + pad // 2)
    g.access["g"] = kdb.Point(gcx, gcy)
    # source (even columns) down to the S bar, drain (odd columns) up to the D bar
    s_hi = m1_lo - m1s
    s_lo = s_hi - pad
    d_lo = max(m1_hi + m1s, g.ports["g"].bottom)
    d_hi = d_lo + pad
    for j, x in enumerate(cx):
        if j % 2 == 0:
            g.box("met1", x - mw, s_lo, x + mw, m1_hi)
        else:
            g.box("met1", x - mw, m1_lo, x + mw, d_hi)
    g.ports["s"] = g.box("met1", cx[0] - pad // 2, s_lo, cx[-1 if nf % 2 == 0 else -2] + pad // 2, s_hi)
    g.ports["d"] = g.box("met1", cx[1] - pad // 2, d_lo, cx[-1 if nf % 2 == 1 else -2] + pad // 2, d_hi)
    g.access["s"] = kdb.Point(cx[0], (s_lo + s_hi) // 2)
    g.access["d"] = kdb.Point(cx[1], (d_lo + d_hi) // 2)
    # implant, threshold adjust, well
    imp = r("implant.enc_diff")
    g.box("nsdm" if kind == "nfet" else "psdm", -imp, -imp, dx1 + imp, wf + imp)
    lv = r("lvtn.enc_gate")
    g.box("lvtn", -lv, -lv, dx1 + lv, wf + lv)
    x_hi = g.ports["g"].right
    if tap:
        _tap(tech, g, kind, x_hi, s_lo - m1s)
    if kind == "pfet":
        nw = r("diff/tap.8")
        core = g.bbox(("diff", "tap"))
        g.box("nwell", core.left - nw, core.bottom - nw, core.right + nw, core.top + nw)
    return p, g


def _tap(tech: Technology, g: Geometry, kind: str, x_hi: int, m1_top: int) -> None:
    """Body tap strip from x=0 to x_hi with its met1 top at m1_top (and at least difftap.3 from the diffusion)."""
    r = lambda name: nm(tech, tech.rule(name))  # noqa: E731
    lc, lsp, mc, msp = r("licon.3"), r("licon.2"), r("mcon.1"), r("mcon.2")
    ex, ey = r("licon.7"), r("licon.5c")
    m1w = mc + 2 * r("met1.4")
    cy0 = min(m1_top - (lc + m1w) // 2, -r("difftap.3") - ey - lc)   # licon bottom
    cy0 -= cy0 % 5
    t_lo, t_hi = cy0 - ey, cy0 + lc + ey
    g.box("tap", 0, t_lo, x_hi, t_hi)
    cols = _contact_rows(ex, x_hi - ex, lc, lsp)
    for x in cols:
        g.box("licon", x, cy0, x + lc, cy0 + lc)
    li_e = r("li.5")
    g.box("li", cols[0] - li_e, cy0, cols[-1] + lc + li_e, cy0 + lc)
    mcols = _contact_rows(cols[0] - li_e, cols[-1] + lc + li_e, mc, msp)
    my = cy0 + (lc - mc) // 2
    for x in mcols:
        g.box("mcon", x, my, x + mc, my + mc)
    m1e2 = r("met1.5")
    mid = cy0 + lc // 2
    g.ports["b"] = g.box("met1", mcols[0] - m1e2, mid - m1w // 2, mcols[-1] + mc + m1e2, mid + m1w // 2)
    g.access["b"] = kdb.Point((g.ports["b"].left + g.ports["b"].right) // 2, mid)
    imp = r("implant.enc_diff")
    g.box("psdm" if kind == "nfet" else "nsdm", -imp, t_lo - imp, x_hi + imp, t_hi + imp)



# ---------------------------------------------------------------------------------------------------------
# Two-row cells: an nfet row (taps on the VSS rail at the bottom), a routing channel, a mirrored pfet row
# (taps on the VDD rail at the top). Every non-rail net gets one met3 track in the channel; each terminal
# reaches it through via1 at its access point, a vertical met2 stub and via2.

@dataclass(frozen=True)
class Dev:
    """One transistor of a cell: terminals are net names; the body is the row's rail."""
    name: str
    kind: str
    w_um: float
    d: str
    g: str
    s: str
    nf: int = 1
    l_um: float = 0.35


@dataclass
class Placed:
    dev: Dev
    geo: Geometry


def _row(tech: Technology, devs: list[Dev], mirror: bool, gap: int) -> list[Placed]:
    """Devices left to right, tap centres on y=0 (mirrored rows grow downwards from the rail)."""
    out, x = [], 0
    for d in devs:
        _, g = mos(tech, d.kind, d.w_um, d.l_um, d.nf)
        yb = g.access["b"].y
        t = kdb.Trans.M0 if mirror else kdb.Trans.R0
        g = g.transformed(t)
        bb = g.bbox()
        g = g.transformed(kdb.Trans(x - bb.left, yb if mirror else -yb))
        out.append(Placed(d, g))
        x += bb.width() + gap
    return out


def _merge_row_layers(row: list[Placed], layers: tuple[str, ...]) -> Geometry:
    """Take the given layers out of every device and redraw each as one rectangle over the whole row."""
    merged = Geometry()
    for lay in layers:
        bb = kdb.Box()
        for p in row:
            for b in p.geo.shapes.pop(lay, []):
                bb += b
        if not bb.empty():
            merged.box(lay, bb.left, bb.bottom, bb.right, bb.top)
    return merged


def _via_stack(tech: Technology, g: Geometry, x: int, y: int, lower: str) -> None:
    """via1 (lower='met1') or via2 (lower='met2') centred on (x, y) with its landing pads."""
    r = lambda name: nm(tech, tech.rule(name))  # noqa: E731
    cut, top = ("via.1a_a", "met2") if lower == "met1" else ("via2.1a_a", "met3")
    c = r(cut)
    p12 = via1_pad(tech) if lower == "met1" else c + 2 * r("via2.5")   # via2.5 is the met2 enclosure
    ptop = p12
    g.box("via" if lower == "met1" else "via2", x - c // 2, y - c // 2, x + c // 2, y + c // 2)
    g.box(lower, x - p12 // 2, y - p12 // 2, x + p12 // 2, y + p12 // 2)
    g.box(top, x - ptop // 2, y - ptop // 2, x + ptop // 2, y + ptop // 2)


def _track_order(stubs_n: list[tuple[str, int]], stubs_p: list[tuple[str, int]], nets: list[str],
                 clear: int) -> list[str]:
    """Nets bottom-to-top. An nfet-row stub (rising to its track) must not meet a pfet-row stub (falling to
    its track) of another net at a close x: such a pair needs track(n) below track(p). Among the nets free
    to go next, the one with most of its terminals in the nfet row goes lowest: short stubs, little coupling."""
    above: dict[str, set[str]] = {n: set() for n in nets}
    for na, xa in stubs_n:
        for nb, xb in stubs_p:
            if na != nb and abs(xa - xb) < clear:
                above[na].add(nb)
    below = {n: sum(n in above[m] for m in nets) for n in nets}
    n_count = {n: sum(k == n for k, _ in stubs_n) for n in nets}
    p_count = {n: sum(k == n for k, _ in stubs_p) for n in nets}
    order, free = [], [n for n in nets if below[n] == 0]
    while free:
        free.sort(key=lambda n: (p_count[n] - n_count[n]) / (p_count[n] + n_count[n]))
        n = free.pop(0)
        order.append(n)
        for m in sorted(above[n]):
            below[m] -= 1
            if below[m] == 0:
                free.append(m)
    if len(order) < len(nets):
        raise ValueError("channel routing: cyclic vertical constraint; reorder devices")
    return order


def _check_order(stubs_n, stubs_p, order: list[str], nets: list[str], clear: int) -> None:
    """Raise ValueError unless `order` (bottom to top) lists every net once and puts each nfet-row stub's
    track below the track of any other net's pfet-row stub at a close x."""
    if sorted(order) != sorted(nets):
        raise ValueError(f"track order {order} does not list the nets {nets}")
    pos = {n: i for i, n in enumerate(order)}
    for na, xa in stubs_n:
        for nb, xb in stubs_p:
            if na != nb and abs(xa - xb) < clear and pos[na] > pos[nb]:
                raise ValueError(f"track order: {na} must lie below {nb}")


def _terminals(row: list[Placed], rail: str, vdd: str, vss: str, cell: str) -> list[tuple[str, str, Placed]]:
    """(net, terminal, device) of every gate/source/drain that needs a channel track."""
    out = []
    for p in row:
        for t in "gsd":
            net = getattr(p.dev, t)
            if t == "s" and net == rail:
                continue
            if net in (vdd, vss):
                raise ValueError(f"{cell}/{p.dev.name}: only a source may sit on its row's rail")
            out.append((net, t, p))
    return out


def _offset_pfet_row(tn, tp, nets, clear: int, step: int = 100, tries: int = 40,
                     order: list[str] | None = None) -> tuple[int, list[str]]:
    """Smallest x shift of the pfet row (in `step` dbu) whose stubs give an acyclic track order (or, with
    `order`, whose stubs admit that order)."""
    xn = [(n, p.geo.access[t].x) for n, t, p in tn]
    for k in range(tries):
        xp = [(n, p.geo.access[t].x + k * step) for n, t, p in tp]
        try:
            if order is not None:
                _check_order(xn, xp, order, nets, clear)
                return k * step, list(order)
            return k * step, _track_order(xn, xp, nets, clear)
        except ValueError:
            continue
    raise ValueError("channel routing: no pfet-row offset gives an acyclic track order; reorder devices")


def compose(tech: Technology, name: str, ndevs: list[Dev], pdevs: list[Dev], pins: list[str],
            vdd: str = "VDD", vss: str = "VSS", tracks: list[str] | None = None):
    """Layout + reference netlist of a two-row cell (a silt_array.cells.common.Cell).

    Pins: signal nets are labelled on their met3 track, the rails on the met1 tap strips. `tracks` fixes the
    channel's track order (bottom to top) instead of the automatic one, e.g. to balance couplings; it must
    respect the stubs' vertical constraints (ValueError otherwise)."""
    from .common import Cell
    r = lambda n: nm(tech, tech.rule(n))  # noqa: E731
    pad = via1_pad(tech)
    w3 = r("via2.1a_a") + 2 * r("via2.5")            # met3 track width: via2 with its enclosure
    pitch3 = w3 + r("m3.2")
    nrow = _row(tech, ndevs, mirror=False, gap=2 * r("m1.2"))
    prow = _row(tech, pdevs, mirror=True, gap=2 * r("m1.2"))
    tn, tp = _terminals(nrow, vss, vdd, vss, name), _terminals(prow, vdd, vdd, vss, name)
    nets = sorted({n for n, _, _ in tn + tp})
    dx, order = _offset_pfet_row(tn, tp, nets, access_pitch(tech), order=tracks)
    for p in prow:
        p.geo = p.geo.transformed(kdb.Trans(dx, 0))
    y0 = max(p.geo.bbox().top for p in nrow) + pitch3
    track_y = {n: y0 + i * pitch3 for i, n in enumerate(order)}
    shift = kdb.Trans(0, y0 + len(order) * pitch3 - min(p.geo.bbox().bottom for p in prow))
    for p in prow:
        p.geo = p.geo.transformed(shift)
    geo = Geometry()
    for row in (nrow, prow):
        merged = _merge_row_layers(row, ("tap", "nsdm", "psdm", "lvtn", "nwell"))
        rail = kdb.Box()
        for p in row:
            rail += p.geo.ports["b"]
        merged.box("met1", rail.left, rail.bottom, rail.right, rail.top)
        for p in row + [Placed(None, merged)]:
            for lay, boxes in p.geo.shapes.items():
                geo.shapes.setdefault(lay, []).extend(boxes)
        for p in row:
            if p.dev.s in (vdd, vss):      # source on the rail: a met1 strap down/up to the tap strip
                s, b = p.geo.ports["s"], p.geo.ports["b"]
                geo.box("met1", s.left, min(s.bottom, b.bottom), s.right, max(s.top, b.top))
    m3_len = int(math.ceil(tech.rule("m3.6") / (w3 * DBU) / DBU / 5)) * 5
    for net in nets:
        ty, xs = track_y[net], []
        for n, t, p in tn + tp:
            if n == net:
                a = p.geo.access[t]
                geo.box("met2", a.x - pad // 2, min(a.y, ty) - pad // 2, a.x + pad // 2, max(a.y, ty) + pad // 2)
                _via_stack(tech, geo, a.x, a.y, "met1")
                xs.append(a.x)
        xs.sort()
        last = None
        for x in xs:        # stubs closer than a via2 pitch share one via2, joined by met2 on the track
            if last is not None and x - last < w3 + r("m2.2"):
                geo.box("met2", last, ty - w3 // 2, x + pad // 2, ty + w3 // 2)
                continue
            _via_stack(tech, geo, x, ty, "met2")
            last = x
        x0 = xs[0] - w3 // 2
        geo.box("met3", x0, ty - w3 // 2, max(xs[-1] + w3 // 2, x0 + m3_len), ty + w3 // 2)
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    geo.insert(layout, cell, tech)
    for net in pins:
        if net in track_y:
            x = min(p.geo.access[t].x for n, t, p in tn + tp if n == net)
            lay, at = "met3", kdb.Box(x - w3 // 2, track_y[net] - w3 // 2, x + w3 // 2, track_y[net] + w3 // 2)
        elif net in (vdd, vss):
            lay, at = "met1", (nrow if net == vss else prow)[0].geo.ports["b"]
        else:
            raise ValueError(f"{name}: pin {net} is not connected to any device")
        cell.shapes(layout.layer(*tech.layers[f"{lay}_pin"])).insert(at)
        cell.shapes(layout.layer(*tech.layers[f"{lay}_label"])).insert(kdb.Text(net, kdb.Trans(at.center().x, at.center().y)))
    lines = [f".subckt {name} {' '.join(pins)}"]
    for p in nrow + prow:
        d = p.dev
        lines.append(MosParams(d.kind, d.w_um, d.l_um, d.nf).spice(tech, d.name, d.d, d.g, d.s,
                                                                   vss if d.kind == "nfet" else vdd))
    return Cell(name, layout, "\n".join(lines + [".ends"]) + "\n", list(pins))

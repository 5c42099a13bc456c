"""The compiler's own layout check, on a GDS alone (also a hand-edited one).

Extraction and LVS cannot see these faults, so they are checked from the geometry:
  rings      every array is a full grid ringed by dummy units (no hole, no active unit on the ring)
  shields    every unit's shield (met2 frame, met3 and met4 rings, met5 cover) is all there
  centroid   each capacitor group's centroid sits on its array's centre (one-unit groups: their union),
             and the two comparator-side arrays are mirror images
  layers     the comparator-input nets leave the unit and switch cells only on met4 / via4 / met5
  shielding  outside the cells, nothing but VSS, VDD or the other comparator net lies within 1 um of them
             on their metal or the metals above and below (no bottom-plate or control route)

Recognition uses shapes and connectivity only: a unit is a capm rectangle; it is a dummy when its top
plate (met4 over capm) and bottom plate (met3 under capm) are one net; its group is its bottom-plate net, or
for a coarse slice (own plates per unit) the group its plate label B<k>_<i> names;
an array is a cluster of units at unit pitch; a comparator-side array is one whose active units all share
one top-plate net. The expected shield of a W x L unit is taken from the unit generator itself (the boxes
of silt_array.cells.mim_unit that are neither plate, trunk nor BOT pad), so it follows the cell's design.
"""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..cells.dummy_unit import dummy_unit
from ..cells.mim_unit import frame, mim_unit
from ..tech import Technology

METALS = ("met1", "met2", "met3", "met4", "met5")
SHIELD_LAYERS = ("met2", "met3", "met4", "met5")
TOP_LAYERS = ("met4", "via4", "met5")     # where a comparator-input net may run outside the cells
CLUSTER = 1.25                             # neighbours: centres within this many unit sizes
TOL_NM = 10                                # centroid tolerance (2 grid steps)
SWITCH_CLOSE = 5000                        # nm
SLICE = re.compile(r"B(\d+)_\d+")          # plate label of a coarse slice: group, index in the group


@dataclass
class Unit:
    capm: kdb.Box
    outer: kdb.Box
    top: int            # net ids (L2N cluster ids)
    bot: int
    group: int | str = -1   # capacitor group: the bottom-plate net, or the group a slice label names
    ref_key: tuple[int, int, int] = (0, 0, 0)   # (W, L, frame L) of its reference unit

    @property
    def active(self) -> bool:
        return self.top != self.bot

    @property
    def centre(self) -> tuple[float, float]:
        c = self.capm.center()
        return c.x, c.y


@dataclass(frozen=True)
class Reference:
    """Shield boxes and outline of a W x L unit, relative to its capm lower-left corner."""
    shield: dict[str, list[kdb.Box]]
    dummy_shield: dict[str, list[kdb.Box]]
    outer: kdb.Box


def _shield_boxes(cell, tech: Technology) -> tuple[dict[str, list[kdb.Box]], kdb.Box]:
    """Boxes of the generated unit on each shield layer, minus the plates (met3/met4 over capm), the
    trunk and the BOT pad (the met4/met2 pins) and whatever touches them."""
    ly, top = cell.layout, cell.top
    capm = next(top.shapes(ly.layer(*tech.layers["capm"])).each()).bbox()
    out = {}
    for lay in SHIELD_LAYERS:
        boxes = [s.bbox() for s in top.shapes(ly.layer(*tech.layers[lay])).each()]
        if lay != "met5":
            pins = [s.bbox() for s in top.shapes(ly.layer(*tech.layers[f"{lay}_pin"])).each()]
            plate = [b for b in boxes if b.overlaps(capm)] if lay in ("met3", "met4") else []
            boxes = [b for b in boxes if b not in plate and not any(b.touches(p) for p in plate + pins)]
        out[lay] = [b.moved(-capm.left, -capm.bottom) for b in boxes]
    return out, top.bbox().moved(-capm.left, -capm.bottom)


def reference(tech: Technology, w_um: float, l_um: float, frame_l_um: float | None = None) -> Reference:
    """A W x L unit, drawn in the outline of a frame_l_um long one when given (mim_unit's frame); a dummy
    is always drawn at its own length."""
    act, outer = _shield_boxes(mim_unit(tech, w_um, l_um, frame_l_um=frame_l_um), tech)
    dum, _ = _shield_boxes(dummy_unit(tech, w_um, l_um), tech)
    return Reference(act, dum, outer)


def _frame_l_nm(tech: Technology, capm: kdb.Box, outlines: kdb.Region) -> int:
    """Length of the capm the unit's outline (its prBoundary) was drawn for: the smallest outline holding
    the capm, less the ring and gap; the capm's own length when no outline holds it (an edited GDS)."""
    held = [p.bbox() for p in outlines.each() if p.bbox().contains(capm.center()) and p.bbox().width() > capm.width()]
    if not held:
        return capm.height()
    f = frame(tech, capm.width() / 1000, capm.height() / 1000)
    return min(b.height() for b in held) - (f.outer.height() - f.l)


def _flat(gds: Path) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    top = max(tops, key=lambda c: c.bbox().area())
    top.flatten(True)
    return ly, top


def _l2n(ly: kdb.Layout, top: kdb.Cell, tech: Technology):
    """Metal connectivity; via3 over capm joins capm (not met3) to met4."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_layer(ly.layer(*tech.layers[n]), n) for n in (*METALS, "via", "via2", "via3", "via4", "capm")}
    for m in METALS:        # labels name the nets (VDD is recognised by name only)
        txt = l2n.make_text_layer(ly.layer(*tech.layers[f"{m}_label"]), f"{m}_label")
        l2n.connect(lay[m], txt)
    v3cap = lay["via3"] & lay["capm"]
    v3m3 = lay["via3"] - lay["capm"]
    l2n.register(v3cap, "via3_capm")
    l2n.register(v3m3, "via3_met3")
    for n in (*METALS, "capm", "via", "via2", "via4"):
        l2n.connect(lay[n])
    l2n.connect(v3cap)
    l2n.connect(v3m3)
    for a, v, b in (("met1", "via", "met2"), ("met2", "via2", "met3"), ("met4", "via4", "met5")):
        l2n.connect(lay[a], lay[v])
        l2n.connect(lay[v], lay[b])
    l2n.connect(lay["met3"], v3m3)
    l2n.connect(v3m3, lay["met4"])
    l2n.connect(lay["capm"], v3cap)
    l2n.connect(v3cap, lay["met4"])
    l2n.extract_netlist()
    return l2n, lay


def _net_id(l2n, layer, p: kdb.Point, nets: dict) -> int:
    """Net at p (cluster id; -1 for none); the net object is kept in `nets`."""
    n = l2n.probe_net(layer, p)
    if n is None:
        return -1
    nets[n.cluster_id] = n
    return n.cluster_id


def find_units(tech: Technology, ly: kdb.Layout, top: kdb.Cell, l2n, lay, refs: dict, nets: dict) -> list[Unit]:
    capm = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.layers["capm"]))).merged()
    outlines = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.layers["prbndry"])))
    units = []
    for poly in capm.each():
        b = poly.bbox()
        fl = _frame_l_nm(tech, b, outlines)
        key = (b.width(), b.height(), fl)
        if key not in refs:
            refs[key] = reference(tech, b.width() / 1000, b.height() / 1000, None if fl == b.height() else fl / 1000)
        c = b.center()
        bot = _net_id(l2n, lay["met3"], c, nets)
        names = (nets[bot].name or "").split(",") if bot in nets else []
        m = next((m for m in map(SLICE.fullmatch, names) if m), None)
        units.append(Unit(b, refs[key].outer.moved(b.left, b.bottom), _net_id(l2n, lay["met4"], c, nets), bot,
                          f"B{m.group(1)}" if m else bot, key))
    return units


def clusters(units: list[Unit]) -> list[list[Unit]]:
    """Arrays: units joined by neighbours at most CLUSTER unit sizes apart (centre to centre)."""
    parent = list(range(len(units)))

    def find(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    order = sorted(range(len(units)), key=lambda i: units[i].capm.center().x)
    for a, i in enumerate(order):
        ui = units[i]
        for j in order[a + 1:]:
            uj = units[j]
            if uj.capm.center().x - ui.capm.center().x > CLUSTER * ui.outer.width():
                break
            if abs(uj.capm.center().y - ui.capm.center().y) <= CLUSTER * ui.outer.height():
                parent[find(i)] = find(j)
    groups = defaultdict(list)
    for i, u in enumerate(units):
        groups[find(i)].append(u)
    return sorted(groups.values(), key=lambda g: (min(u.capm.bottom for u in g), min(u.capm.left for u in g)))


def _levels(vals: list[int], tol: int) -> list[int]:
    out: list[int] = []
    for v in sorted(vals):
        if not out or v - out[-1] > tol:
            out.append(v)
    return out


def ring_check(arr: list[Unit]) -> dict:
    tol = arr[0].outer.width() // 4
    xs = _levels([u.capm.center().x for u in arr], tol)
    ys = _levels([u.capm.center().y for u in arr], tol)
    idx = lambda v, lv: min(range(len(lv)), key=lambda k: abs(lv[k] - v))  # noqa: E731
    grid = {(idx(u.capm.center().y, ys), idx(u.capm.center().x, xs)): u for u in arr}
    R, C = len(ys), len(xs)
    holes = [(r, c) for r in range(R) for c in range(C) if (r, c) not in grid]
    edge = lambda r, c: r in (0, R - 1) or c in (0, C - 1)  # noqa: E731
    active_on_ring = [(r, c) for (r, c), u in grid.items() if edge(r, c) and u.active]
    return {"rows": R, "cols": C, "holes": holes, "active_on_ring": active_on_ring,
            "pass": not holes and not active_on_ring and R >= 3 and C >= 3}


def _oriented(boxes: list[kdb.Box], capm: kdb.Box, t: kdb.Trans) -> kdb.Region:
    """Reference boxes (relative to the capm corner) placed on `capm` in orientation t (about its centre)."""
    c = kdb.Vector(capm.width() // 2, capm.height() // 2)
    place = kdb.Trans(capm.center() - kdb.Point(0, 0)) * t * kdb.Trans(-c)
    return kdb.Region([b.transformed(place) for b in boxes])


ORIENTATIONS = (kdb.Trans.R0, kdb.Trans.M90, kdb.Trans.M0, kdb.Trans.R180)


def shield_check(tech: Technology, ly: kdb.Layout, top: kdb.Cell, units: list[Unit], refs: dict) -> dict:
    """Every shield box of the reference unit must be covered, in the unit's orientation (the one that
    leaves the least uncovered: mirrored arrays hold mirrored units)."""
    bad = []
    for u in units:
        ref = refs[u.ref_key]
        boxes = ref.shield if u.active else ref.dummy_shield
        have = {lay: kdb.Region(top.begin_shapes_rec_touching(ly.layer(*tech.layers[lay]), u.outer))
                for lay in SHIELD_LAYERS}
        best = None
        for o in ORIENTATIONS:
            miss = {lay: _oriented(boxes[lay], u.capm, kdb.Trans(o)) - have[lay] for lay in SHIELD_LAYERS}
            area = sum(m.area() for m in miss.values())
            if best is None or area < best[0]:
                best = (area, miss)
        for lay, miss in best[1].items():
            if not miss.is_empty():
                bad.append({"unit_um": [u.capm.center().x / 1000, u.capm.center().y / 1000], "layer": lay,
                            "missing_um2": miss.area() * 1e-6,
                            "at_um": [miss.bbox().left / 1000, miss.bbox().bottom / 1000]})
    return {"units": len(units), "missing": bad, "pass": not bad}


def centroid_check(arr: list[Unit], grad_per_um: tuple[float, float] = (1e-4, 1e-4)) -> dict:
    act = [u for u in arr if u.active]
    cx = sum(u.centre[0] for u in act) / len(act)
    cy = sum(u.centre[1] for u in act) / len(act)
    groups = defaultdict(list)
    for u in act:
        groups[u.group].append(u.centre)
    rows, odd = [], []
    for pts in sorted(groups.values(), key=len, reverse=True):
        n = len(pts)
        dx = sum(p[0] for p in pts) / n - cx
        dy = sum(p[1] for p in pts) / n - cy
        rows.append({"units": n, "dx_um": dx / 1000, "dy_um": dy / 1000,
                     "gradient_error_units": n * (grad_per_um[0] * dx + grad_per_um[1] * dy) / 1000})
        if n % 2:
            odd += pts
    off_even = max((abs(r["dx_um"]) + abs(r["dy_um"]) for r in rows if r["units"] % 2 == 0), default=0.0)
    odd_dx = sum(p[0] for p in odd) / len(odd) - cx if odd else 0.0
    odd_dy = sum(p[1] for p in odd) / len(odd) - cy if odd else 0.0
    ok = off_even * 1000 <= TOL_NM and abs(odd_dx) + abs(odd_dy) <= TOL_NM
    return {"centre_um": [cx / 1000, cy / 1000], "groups": rows, "odd_union_offset_um": [odd_dx / 1000, odd_dy / 1000],
            "gradient_per_um": list(grad_per_um), "pass": ok}


def mirror_check(a: list[Unit], b: list[Unit]) -> dict:
    """b is a mirrored a about a vertical line: same group sizes at mirrored positions."""
    size = lambda arr: {u.group: sum(1 for v in arr if v.active and v.group == u.group) for u in arr if u.active}  # noqa: E731
    sa, sb = size(a), size(b)
    xa = [u.centre[0] for u in a]
    xb = [u.centre[0] for u in b]
    axis2 = min(xa) + max(xb) if min(xb) > max(xa) else min(xb) + max(xa)
    key = lambda u, s, mirror: (round((axis2 - u.centre[0]) if mirror else u.centre[0]), round(u.centre[1]),  # noqa: E731
                                s.get(u.group, 0) if u.active else 0)
    ka = sorted(key(u, sa, True) for u in a)
    kb = sorted(key(u, sb, False) for u in b)
    diff = [(p, q) for p, q in zip(ka, kb) if abs(p[0] - q[0]) > TOL_NM or p[1:] != q[1:]]
    return {"axis_um": axis2 / 2000, "mismatched_units": len(diff) + abs(len(ka) - len(kb)),
            "pass": not diff and len(ka) == len(kb)}


def _cell_areas(tech: Technology, ly: kdb.Layout, top: kdb.Cell, units: list[Unit]) -> kdb.Region:
    """Unit outlines and switch areas: front-end clusters closed over SWITCH_CLOSE (a switch cell's routing
    channel between its two device rows), as boxes grown by 1 um (its met3 tracks end near its devices)."""
    feol = kdb.Region()
    for n in ("nwell", "diff", "tap", "poly"):
        feol += kdb.Region(top.begin_shapes_rec(ly.layer(*tech.layers[n])))
    closed = feol.merged().sized(SWITCH_CLOSE).sized(-SWITCH_CLOSE)
    sw = kdb.Region([p.bbox().enlarged(1000, 1000) for p in closed.each()])
    return sw + kdb.Region([u.outer for u in units])


def layer_check(l2n, lay, nets: list, areas: kdb.Region) -> dict:
    out, ok = {}, True
    for net in nets:
        per = {}
        for n in (*METALS, "via", "via2", "via4"):
            reg = l2n.shapes_of_net(net, lay[n], True) - areas
            if not reg.is_empty():
                per[n] = reg.area() * 1e-6
        stray = {k: v for k, v in per.items() if k not in TOP_LAYERS}
        ok &= not stray
        out[net.expanded_name()] = {"outside_cells_um2": per, "stray": stray}
    return {"nets": out, "pass": ok and len(nets) == 2}


def _inside_point(poly: kdb.Polygon) -> kdb.Point:
    traps = kdb.Region(poly).decompose_trapezoids()     # keep the region alive while iterating it
    return next(iter(traps.each())).bbox().center()


def shield_neighbours(ly, top, tech: Technology, l2n, lay, nets: list, vss: int, areas: kdb.Region,
                      halo_nm: int = 1000) -> dict:
    """Nets within `halo_nm` of a comparator route outside the cells, on its layer or the metal above or
    below: only the shield (VSS), a supply (a net named VDD) or the other comparator net may be there."""
    ids = {n.cluster_id for n in nets}
    found, bad = {}, {}
    for net in nets:
        for name in ("met4", "met5"):
            own = l2n.shapes_of_net(net, lay[name], True) - areas
            if own.is_empty():
                continue
            halo = own.sized(halo_nm)
            for nb in ("met3", "met4", "met5"):
                flat = kdb.Region(top.begin_shapes_rec_overlapping(ly.layer(*tech.layers[nb]), halo.bbox()))
                cand = ((flat & halo) - areas).merged()
                for poly in cand.each():
                    other = l2n.probe_net(lay[nb], _inside_point(poly))
                    if other is None or other.cluster_id in ids:
                        continue
                    label = other.expanded_name()
                    found[label] = found.get(label, 0.0) + poly.area() * 1e-6
                    if other.cluster_id != vss and "VDD" not in label.split(","):
                        bad[label] = found[label]
    return {"halo_um": halo_nm / 1000, "neighbours_um2": found, "unshielded": bad, "pass": not bad}


def check(tech: Technology, gds: Path) -> dict:
    ly, top = _flat(Path(gds))
    l2n, lay = _l2n(ly, top, tech)
    refs, netobj = {}, {}
    units = find_units(tech, ly, top, l2n, lay, refs, netobj)
    arrays = clusters(units)
    res = {"gds": str(gds), "top": top.name, "units": len(units), "arrays": []}
    comparator = []
    for arr in arrays:
        act = [u for u in arr if u.active]
        tops = {u.top for u in act}
        kind = "comparator-side" if len(tops) == 1 and act else "coarse" if act else "dummies only"
        if kind == "comparator-side":
            comparator.append(arr)
        a = {"kind": kind, "active": len(act), "dummies": len(arr) - len(act),
             "unit_um": [arr[0].capm.width() / 1000, arr[0].capm.height() / 1000], "ring": ring_check(arr)}
        if act:
            a["centroid"] = centroid_check(arr)
        res["arrays"].append(a)
    res["shields"] = shield_check(tech, ly, top, units, refs)
    res["mirror"] = mirror_check(*comparator) if len(comparator) == 2 else {"pass": False,
                                                                             "detail": f"{len(comparator)} comparator-side arrays"}
    nets = [netobj[i] for i in sorted({next(iter({u.top for u in a if u.active})) for a in comparator})]
    areas = _cell_areas(tech, ly, top, units)
    res["comparator_layers"] = layer_check(l2n, lay, nets, areas)
    vss = next((u.top for u in units if not u.active), -1)
    res["comparator_shielding"] = shield_neighbours(ly, top, tech, l2n, lay, nets, vss, areas)
    res["checks"] = [
        {"name": "arrays ringed by dummies", "pass": bool(arrays) and all(a["ring"]["pass"] for a in res["arrays"])},
        {"name": "unit shields present and continuous", "pass": res["shields"]["pass"]},
        {"name": "common-centroid symmetry", "pass": all(a.get("centroid", {"pass": True})["pass"] for a in res["arrays"])},
        {"name": "comparator-side arrays mirror-symmetric", "pass": res["mirror"]["pass"]},
        {"name": "comparator inputs on met4/via4/met5 outside cells", "pass": res["comparator_layers"]["pass"]},
        {"name": "comparator inputs bordered only by shield, supply or each other",
         "pass": res["comparator_shielding"]["pass"]},
    ]
    res["pass"] = all(c["pass"] for c in res["checks"])
    return res

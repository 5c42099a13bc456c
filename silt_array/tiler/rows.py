"""A row of switch cells and the vertical met4 stubs that join their pins to horizontal met3/met5 lines.

The switch cells (silt_array.cells.mos.compose) keep every signal pin on a met3 track and use nothing above
met3, so a pin is reached from above by a via3 on its track and a met4 stub that runs straight up or down,
across other tracks and lines, to a via on its own line (or to the block edge for a control pin). Stubs of
one cell get distinct x positions so they never meet; the rails (met1 tap strips) are bridged cell to cell.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from ..tech import Technology
from .geom import Canvas, Rules, nm, pin_boxes, shapes_on

# layer -> spacing rule the gap between two cells in a row must respect (cells are signed off alone)
_ROW_SPACING = {"nwell": "nwell.2a", "npc": "npc.2", "poly": "poly.2", "li": "li.3", "met1": "m1.2",
                "met2": "m2.2", "met3": "m3.2"}
# implants: a closing across the row merges them instead (narrower gaps than their own spacing rule)
_IMPLANTS = {"nsdm": "nsdm.2", "psdm": "psdm.2", "lvtn": "lvtn.2"}
_DIFFTAP = "diff/tap.9"     # the largest diffusion/tap spacing, applied to the union of both


@dataclass(frozen=True)
class Route:
    """Where a pin goes: `line` = centre y of its line (None: to the block edge at `edge`), up or down."""
    net: str
    up: bool
    line: int | None = None
    metal: int = 3
    edge: int | None = None


def _extent(cell: kdb.Cell, layers: list[int]) -> kdb.Box:
    out = kdb.Box()
    for li in layers:
        out += cell.bbox_per_layer(li)
    return out


def row_gap(tech: Technology, ly: kdb.Layout, cell: kdb.Cell, mirrored: bool = False) -> int:
    """Smallest gap between the bounding boxes of two copies of `cell` side by side (or, mirrored, of the
    cell and its mirror image east edge to east edge) that keeps every same-layer spacing rule: the margin
    each copy leaves to its own box counts towards it. Implants count only for the mirrored pair (a row
    closes its implant gaps, see place_row)."""
    bb = cell.bbox()
    need = 0
    table = {**_ROW_SPACING, **(_IMPLANTS if mirrored else {})}
    groups = {k: ([ly.layer(*tech.layers[k])], tech.rule(r)) for k, r in table.items()}
    groups["difftap"] = ([ly.layer(*tech.layers["diff"]), ly.layer(*tech.layers["tap"])], tech.rule(_DIFFTAP))
    for layers, rule in groups.values():
        e = _extent(cell, layers)
        if e.empty():
            continue
        right = bb.right - e.right
        need = max(need, nm(rule) - right - (right if mirrored else e.left - bb.left))
    return (need + 9) // 10 * 10


def tracks(tech: Technology, ly: kdb.Layout, cell: kdb.Cell) -> dict[str, kdb.Box]:
    """Pin -> the whole met3 track (or met1 rail) that carries it."""
    out = {}
    for pin, (m, box) in pin_boxes(ly, cell, tech).items():
        shapes = shapes_on(cell, ly.layer(*tech.layers[f"met{m}"]))
        out[pin] = max((s for s in shapes if s.contains(box.center())), key=lambda s: s.width())
    return out


def stub_x(trk: dict[str, kdb.Box], routes: dict[str, Route], rules: Rules,
           keepout: tuple[int, int] | None = None, span: tuple[int, int] | None = None) -> dict[str, int]:
    """A distinct x on each routed pin's track: via3 fully inside the track, stubs a stub pitch apart
    (a met5 target needs room for the via4 pad) and clear of the met4 `keepout` x range.
    Narrow tracks choose first, nearest their centre. When a short track has no room left, the stub may sit
    beyond its end inside `span` (the cell's met3 x extent): draw_stub extends the track along its own y,
    which no other net's met3 uses inside the cell (one track per net)."""
    half = {p: (rules.pad[(4, 4)] if r.metal == 5 else rules.pad[(3, 4)]) // 2 for p, r in routes.items()}
    inset = rules.cut[3] // 2 + rules.pad[(3, 3)] // 2
    chosen: dict[str, int] = {}
    for p in sorted(routes, key=lambda p: trk[p].width()):
        t = trk[p]
        lo, hi = t.left + inset, t.right - inset
        if span is not None:
            lo, hi = min(lo, span[0] + inset), max(hi, span[1] - inset)
        out = lambda x: max(0, t.left + inset - x, x - t.right + inset)  # noqa: E731
        cands = sorted(range(lo, hi + 1, 5), key=lambda x: (out(x), abs(x - t.center().x)))
        ok = [x for x in cands if all(abs(x - xo) >= half[p] + half[q] + rules.space[4] for q, xo in chosen.items())
              and (keepout is None or x + half[p] + rules.space[4] <= keepout[0]
                   or x - half[p] - rules.space[4] >= keepout[1])]
        if not ok:
            raise ValueError(f"no stub position left on the track of pin {p}")
        chosen[p] = ok[0]
    return chosen


def draw_stub(cv: Canvas, x: int, track: kdb.Box, r: Route) -> dict:
    """via3 on the track (the track is the met3 landing), met4 to the line or edge, via there."""
    y0 = track.center().y
    inset = cv.rules.cut[3] // 2 + cv.rules.pad[(3, 3)] // 2
    if not track.left + inset <= x <= track.right - inset:      # stub beyond a short track: extend it
        cv.metal(3, kdb.Box(min(track.left, x - inset), track.bottom, max(track.right, x + inset), track.top))
    cv.box("via3", kdb.Box(x, y0, x, y0).enlarged(cv.rules.cut[3] // 2))
    h = cv.rules.pad[(3, 4)] // 2
    if r.line is None:          # ends exactly on the edge
        y1 = r.edge
        cv.metal(4, kdb.Box(x - h, min(y0 - h, y1), x + h, max(y0 + h, y1)))
    else:
        y1 = r.line
        cv.wire(4, x, y0, x, y1, 2 * h)
        cv.via(3 if r.metal == 3 else 4, 4 if r.metal == 3 else 5, x, y1)
    return {"net": r.net, "layer": "met4", "length_um": abs(y1 - y0) / 1000, "x": x, "to_edge": r.line is None}


@dataclass
class Row:
    """Placed switch cells: their transforms, tracks and rails in the parent's coordinates."""
    trans: list[kdb.Trans]
    tracks: list[dict[str, kdb.Box]]
    box: kdb.Box
    spans: list[tuple[int, int]]        # met3 x extent of each placed cell

    def rail(self, name: str) -> kdb.Box:
        """One met1 box joining the rail of every cell (the caller draws it)."""
        out = kdb.Box()
        for t in self.tracks:
            out += t[name]
        return out


def plan_row(tech: Technology, ly: kdb.Layout, child: kdb.Cell, n: int, x0: int, y_top: int,
             flip: bool = False, pitch: int | None = None) -> Row:
    """n copies of `child` from x0 to the right with their bounding-box tops at y_top (nothing drawn yet),
    abutted at the row gap or at `pitch` (box left to box left); flip mirrors them upside down (VDD rail at
    the bottom)."""
    bb = child.bbox()
    step = bb.width() + row_gap(tech, ly, child)
    if pitch is not None and pitch < step:
        raise ValueError(f"row pitch {pitch} nm below the cell width plus row gap {step} nm")
    step = pitch or step
    trk = tracks(tech, ly, child)
    m3 = child.bbox_per_layer(ly.layer(*tech.layers["met3"]))
    trans, placed, box, spans = [], [], kdb.Box(), []
    for i in range(n):
        x = x0 + i * step - bb.left
        t = kdb.Trans(kdb.Trans.M0, kdb.Vector(x, y_top + bb.bottom)) if flip else kdb.Trans(x, y_top - bb.top)
        trans.append(t)
        placed.append({p: b.transformed(t) for p, b in trk.items()})
        box += bb.transformed(t)
        e = m3.transformed(t)
        spans.append((e.left, e.right))
    return Row(trans, placed, box, spans)


def place_row(cv: Canvas, child: kdb.Cell, row: Row) -> None:
    """Insert the planned cells, bridge their rails and close the implant gaps between them (the cells sit
    closer than nsdm/psdm/lvtn spacing allows; merged, the implants are one shape)."""
    for t in row.trans:
        cv.place(child, t)
    for rail in ("VDD", "VSS"):
        cv.metal(1, row.rail(rail))
    for layer, rule in _IMPLANTS.items():
        d = nm(cv.tech.rule(rule)) // 2 - 5        # closes only gaps no legal cell can hold inside
        li = cv.layer(layer)
        reg = kdb.Region(cv.cell.begin_shapes_rec_touching(li, row.box)).merged()
        cv.region(layer, reg.sized(d).sized(-d) - reg)


def route_row(cv: Canvas, row: Row, routes: list[dict[str, Route]],
              keepout: tuple[int, int] | None = None) -> list[dict]:
    """Stubs for every cell's routed pins; returns the drawn segments."""
    segs = []
    for trk, rts, span in zip(row.tracks, routes, row.spans):
        xs = stub_x(trk, rts, cv.rules, keepout, span)
        for p, r in rts.items():
            segs.append({**draw_stub(cv, xs[p], trk[p], r), "pin": p})
    return segs

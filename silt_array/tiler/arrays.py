"""Capacitor arrays: shielded MiM units on a common-centroid grid inside a ring of dummy units.

Units sit a small gap apart (their ring via4s are closer to the cell edge than half of via4.2, and stacked
met2 frames must stay m2.2 apart); a closing of the shield metals bridges that gap again.

Fine (MCS) array, one side, bottom to top:
    bottom-plate lines   one met3 line per group (BOT0.. and BOTD for the dummy-LSB unit) below the ring
    S dummy row          met1 bottom-plate tracks pass underneath (the units use met2..met5 only)
    spacer               m4.5ab tall: the trunks of the lowest active row end here, clear of the dummies' closed
                         met4 ring; met3 and met5 bridge it, so the shield stays one plane
    active rows          TOP trunks (met4) join by abutment down each column; each unit's BOT pad (met2) is
                         carried east by a met2 stub inside its own shield to a via1 on the column's met1
                         track of that group
    channel              the TOP bus (met4) that joins the column trunks, between met3 and met5 shield fill,
                         leaving the array on its east edge
    N dummy row
Coarse (CS) array: one row of slices, a dummy between two active units (every unit's trunk is its own
plate A, and every unit gets its own switch, wider than a unit); plate A leaves through the trunk's south
end and a via stack in the channel under the row, plate B through the same BOT stub as above; each plate
drops on its own met1 track to a landing pin below the ring. No plate line is shared by two units.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from ..cells.common import Cell
from ..tech import Technology
from .geom import Canvas, Rules, even, import_cell, nm, pin_boxes
from .placement import DUMMY_LSB, Plan


@dataclass(frozen=True)
class UnitGeom:
    """What the tiler needs of a unit cell (nm, cell origin at its lower left)."""
    px: int
    py: int
    gx: int                      # gap between neighbouring units (via4 spacing across the cell edge)
    gy: int
    trunk: tuple[int, int]       # x range of the TOP trunk
    bot: kdb.Box                 # BOT pad (met2)
    stub_right: int              # how far east a met2 stub from the BOT pad may run inside the shield

    @classmethod
    def of(cls, tech: Technology, unit: Cell, rules: Rules) -> "UnitGeom":
        pins = pin_boxes(unit.layout, unit.top, tech)
        top, bot = pins["TOP"][1], pins["BOT"][1]
        yc = bot.center().y
        m2 = unit.layout.layer(*tech.layers["met2"])
        right = min(s.bbox().left for s in unit.top.shapes(m2).each()
                    if s.bbox().left > bot.right and s.bbox().bottom <= yc <= s.bbox().top)
        bb = unit.top.bbox()
        v4 = [s.bbox() for s in unit.top.shapes(unit.layout.layer(*tech.layers["via4"])).each()]
        s4 = nm(tech.rule("via4.2"))
        gx = max(0, s4 - min(b.left for b in v4) - (bb.right - max(b.right for b in v4)))
        gy = max(0, s4 - min(b.bottom for b in v4) - (bb.top - max(b.top for b in v4)))
        # rows also keep the met2 shield frames of stacked units apart: merged they would be wide metal,
        # and the BOT pad sits only m2.2 from them
        gy = max(gy, rules.space[2])
        return cls(bb.width(), bb.height(), even(gx), even(gy), (top.left, top.right), bot, right - rules.wide[2])

    def placed_alike(self, other: "UnitGeom") -> bool:
        """Same outline, trunk, BOT pad centre and stub reach: the array's wiring fits both (the BOT pads of
        framed units differ only in length about one centre)."""
        key = lambda g: (g.px, g.py, g.gx, g.gy, g.trunk, g.bot.center().x, g.bot.right, g.stub_right)  # noqa: E731
        # a capm an odd number of grid steps shorter than its frame sits half a step off centre
        return key(self) == key(other) and abs(self.bot.center().y - other.bot.center().y) <= 5

    @property
    def qx(self) -> int:
        """Column pitch."""
        return self.px + self.gx

    @property
    def qy(self) -> int:
        """Row pitch."""
        return self.py + self.gy

    @property
    def trunk_c(self) -> int:
        return (self.trunk[0] + self.trunk[1]) // 2

    def slots(self, rules: Rules) -> list[int]:
        """x of the met1 bottom-plate tracks a unit's BOT stub can reach (column-relative)."""
        w, pitch = rules.pad[(1, 1)], rules.pad[(1, 1)] + rules.space[1]
        first = self.bot.right + w // 2
        return list(range(first, self.stub_right - w // 2 + 1, pitch))


@dataclass
class Array:
    """A placed array: its cell in the shared layout, the reference netlist, and placement facts."""
    cell: kdb.Cell
    netlist: str
    pins: list[str]
    lines: dict[str, int]                 # bottom-plate line net -> y centre (met3)
    line_w: int
    width: int
    units: list[dict] = field(default_factory=list)    # {x_um, y_um, label, net} of every active unit
    dummies: int = 0
    top_segments: list[dict] = field(default_factory=list)   # comparator-side routing (fine arrays)
    plate_segments: list[dict] = field(default_factory=list)
    pitch: tuple[int, int] = (0, 0)                          # unit pitch (nm)
    drops: dict[str, int] = field(default_factory=dict)      # CS slice plate net -> x of its met1 drop

    @property
    def pitch_area_um2(self) -> float:
        return self.pitch[0] * self.pitch[1] * 1e-6


def line_geometry(rules: Rules) -> tuple[int, int]:
    """Width and pitch of a met3 routing line that takes a via2 or via3 pad."""
    w = max(rules.pad[(2, 3)], rules.pad[(3, 3)], rules.width[3])
    return w, w + rules.space[3]


def _ring(rows: int, cols: int) -> list[tuple[int, int]]:
    """Ring slots (row, col) around an active grid of rows x cols (active slots are 1..rows, 1..cols)."""
    return [(r, c) for r in range(rows + 2) for c in range(cols + 2) if r in (0, rows + 1) or c in (0, cols + 1)]


def _lines(cv: Canvas, names: list[str], width: int) -> tuple[dict[str, int], int, int]:
    """met3 lines below y=0 (the first clear of the wide met3 shield), each across the array width, pin at
    the W end."""
    lw, pitch = line_geometry(cv.rules)
    ys = {}
    for k, n in enumerate(names):
        y = -(cv.rules.wide[3] + lw // 2 + k * pitch)
        ys[n] = y
        cv.metal(3, kdb.Box(0, y - lw // 2, width, y + lw // 2))
        cv.pin(3, n, kdb.Box(0, y - lw // 2, lw, y + lw // 2))
    return ys, lw, pitch


def _bot_stub(cv: Canvas, ug: UnitGeom, x0: int, y0: int, slot_x: int) -> int:
    """met2 stub from the BOT pad of the unit at (x0, y0) to a via1 at column-relative slot_x; returns y."""
    yc = y0 + ug.bot.center().y
    w = cv.rules.pad[(1, 2)]
    cv.metal(2, kdb.Box(x0 + ug.bot.center().x, yc - w // 2, x0 + slot_x + w // 2, yc + w // 2))
    cv.via(1, 2, x0 + slot_x, yc)
    return yc


def _fills(cv: Canvas, width: int, y0: int, y1: int, holes3: list[kdb.Box] = ()) -> None:
    """Shield fill between unit rows: met5 across, met3 across except windows around met3 pads."""
    band = kdb.Box(0, y0, width, y1)
    cv.metal(5, band)
    reg = kdb.Region(band)
    s = cv.rules.wide[3]
    for h in holes3:
        reg -= kdb.Region(kdb.Box(h.left - s, y0, h.right + s, y1))
    cv.region("met3", reg)


def _close_gaps(cv: Canvas, ug: UnitGeom) -> None:
    """Fill the gaps between neighbouring units (left for via4 spacing) on the shield metals: a closing of
    the placed units' shapes that bridges only gaps up to the unit gap, never the spaces inside a unit
    (trunk to ring 0.4 um). met2 stays open: the row gap keeps the frames m2.2 apart."""
    for layer, gap in (("met3", max(ug.gx, ug.gy)), ("met4", max(ug.gx, ug.gy)), ("met5", max(ug.gx, ug.gy))):
        if gap == 0:
            continue
        d = gap // 2 + 5
        li = cv.layer(layer)
        reg = kdb.Region(cv.cell.begin_shapes_rec(li)).merged()
        cv.region(layer, reg.sized(d).sized(-d) - reg)


def _subckt(name: str, pins: list[str], body: list[str]) -> str:
    return "\n".join([f".subckt {name} {' '.join(pins)}", *body, f".ends {name}"]) + "\n"


def fine_array(tech: Technology, rules: Rules, ly: kdb.Layout, name: str, unit: Cell, dummy: Cell,
               plan: Plan) -> Array:
    """One side of the MCS fine array. Pins: TOP, BOT0..BOT{G-1}, BOTD (dummy-LSB bottom plate), VSS."""
    ug = UnitGeom.of(tech, unit, rules)
    u, d = import_cell(ly, unit.top), import_cell(ly, dummy.top)
    cell = ly.create_cell(name)
    cv = Canvas(tech, ly, cell, rules)
    R, C = plan.rows, plan.cols
    G = len(plan.counts)
    nets = [f"BOT{k}" for k in range(G)] + ["BOTD"]
    net_of = lambda g: "BOTD" if g == DUMMY_LSB else f"BOT{g}"  # noqa: E731
    slots = ug.slots(rules)
    if len(slots) < len(nets):
        raise ValueError(f"{name}: {len(nets)} bottom-plate nets but only {len(slots)} track slots per column")
    s4, bw = rules.wide[4], ug.trunk[1] - ug.trunk[0]
    y_act = lambda r: ug.py + s4 + r * ug.qy  # noqa: E731
    y_ch = y_act(R - 1) + ug.py
    ch = 2 * s4 + bw
    y_top = y_ch + ch
    W = (C + 2) * ug.qx - ug.gx
    body, units = [], []
    for (r, c) in _ring(R, C):
        y = 0 if r == 0 else y_top if r == R + 1 else y_act(r - 1)
        cv.place(d, kdb.Trans(c * ug.qx, y))
        body.append(f"XD{r}_{c} VSS {dummy.name}")
    for (r, c), g in sorted(plan.slots.items()):
        cv.place(u, kdb.Trans((c + 1) * ug.qx, y_act(r)))
    _close_gaps(cv, ug)
    lines, lw, _ = _lines(cv, nets, W)
    low: dict[tuple[int, str], int] = {}
    for (r, c), g in sorted(plan.slots.items()):
        x0, y0 = (c + 1) * ug.qx, y_act(r)
        net = net_of(g)
        body.append(f"XU{r}_{c} TOP {net} VSS {unit.name}")
        yc = _bot_stub(cv, ug, x0, y0, slots[nets.index(net)])
        low[(c, net)] = max(low.get((c, net), yc), yc)
        units.append({"x_um": (x0 + ug.px / 2) / 1000, "y_um": (y0 + ug.py / 2) / 1000, "label": g, "net": net})
    plate = []
    for (c, net), ytop in sorted(low.items()):
        x = (c + 1) * ug.qx + slots[nets.index(net)]
        cv.wire(1, x, lines[net], x, ytop, rules.pad[(1, 1)])
        cv.via(1, 3, x, lines[net])
        plate.append({"net": net, "layer": "met1", "length_um": (ytop - lines[net]) / 1000})
    _fills(cv, W, ug.py, ug.py + s4)
    _fills(cv, W, y_ch, y_top)
    # TOP: trunk extensions across the first s4 of the channel into the bus, which leaves at the east edge
    top_seg = []
    for c in range(C):
        x0 = (c + 1) * ug.qx
        cv.metal(4, kdb.Box(x0 + ug.trunk[0], y_ch, x0 + ug.trunk[1], y_ch + s4))
        top_seg += [{"net": "TOP", "layer": "met4", "length_um": (y_ch - y_act(0)) / 1000, "what": f"trunk column {c}"},
                    {"net": "TOP", "layer": "met4", "length_um": s4 / 1000, "what": f"trunk {c} to bus"}]
    bus = kdb.Box(ug.qx + ug.trunk[0], y_ch + s4, W, y_ch + s4 + bw)
    cv.metal(4, bus)
    cv.pin(4, "TOP", kdb.Box(W - bw, bus.bottom, W, bus.top))
    top_seg.append({"net": "TOP", "layer": "met4", "length_um": bus.width() / 1000, "what": "bus"})
    cv.pin(5, "VSS", kdb.Box(0, y_top, ug.px, y_top + ug.py))
    pins = ["TOP", *nets, "VSS"]
    return Array(cell, _subckt(name, pins, body), pins, lines, lw, W, units, len(_ring(R, C)), top_seg, plate,
                 (ug.qx, ug.qy))


def slice_net(plate: str, group: int, index: int) -> str:
    """Plate net of one coarse slice: A/B, group (0 = MSB), index of the unit within its group."""
    return f"{plate}{group}_{index}"


def cs_array(tech: Technology, rules: Rules, ly: kdb.Layout, name: str, group_units: list[Cell], dummy: Cell,
             plan: Plan) -> Array:
    """The CS coarse array in one row of slices: every unit has its own plate nets A<k>_<i>, B<k>_<i>
    (group k, i-th unit), and a dummy unit sits between two active ones, so that each unit's own switch
    (wider than a unit) fits under it at twice the unit pitch. Plate A leaves through the trunk's south
    end and a via stack in the channel under the row, plate B through the BOT stub; both drop on met1 to a
    via stack at their landing level below the ring (A above B). Labels name the plate nets, so a layout
    check can read the groups back. `group_units` holds group k's unit cell at index k (MSB first): one outline,
    trunk and BOT pad centre for all (mim_unit's frame), so one UnitGeom places them all. Pins: A<k>_<i>,
    B<k>_<i>, VSS."""
    if plan.rows != 1:
        raise ValueError(f"{name}: the CS array is one row (each unit's trunk is its own plate A)")
    ug = UnitGeom.of(tech, group_units[0], rules)
    if any(not UnitGeom.of(tech, c, rules).placed_alike(ug) for c in group_units[1:]):
        raise ValueError(f"{name}: coarse units of different outlines cannot share the row")
    us, d = [import_cell(ly, c.top) for c in group_units], import_cell(ly, dummy.top)
    cell = ly.create_cell(name)
    cv = Canvas(tech, ly, cell, rules)
    C = 2 * plan.cols - 1                    # active columns 1, 3, .. with dummies between them
    s4, tw = rules.wide[4], ug.trunk[1] - ug.trunk[0]
    ch = 2 * s4 + tw
    y_row = ug.py + ch
    y_top = y_row + ug.py + s4
    W = (C + 2) * ug.qx - ug.gx
    col = lambda c: 2 * c + 1  # noqa: E731  (plan column -> array column inside the ring)
    active = {col(c) for (_, c) in plan.slots}
    body = []
    for (r, c) in _ring(1, C):
        y = 0 if r == 0 else y_top if r == 2 else y_row
        cv.place(d, kdb.Trans(c * ug.qx, y))
        body.append(f"XD{r}_{c} VSS {dummy.name}")
    for c in range(1, C + 1):
        if c not in active:
            cv.place(d, kdb.Trans(c * ug.qx, y_row))
            body.append(f"XD1_{c} VSS {dummy.name}")
    for (_, c), g in sorted(plan.slots.items()):
        cv.place(us[g], kdb.Trans(col(c) * ug.qx, y_row))
    _close_gaps(cv, ug)
    lw, pitch = line_geometry(rules)
    y_a = -(rules.wide[3] + lw // 2)
    y_b = y_a - pitch
    yc = ug.py + s4 + tw // 2
    pads3, units, plate, pins, drops = [], [], [], [], {}
    b_slot = ug.slots(rules)[0]
    seen: dict[int, int] = {}
    for (_, c), g in sorted(plan.slots.items()):
        i = seen[g] = seen.get(g, -1) + 1
        na, nb = slice_net("A", g, i), slice_net("B", g, i)
        x0 = col(c) * ug.qx
        body.append(f"XU0_{col(c)} {na} {nb} VSS {group_units[g].name}")
        units.append({"x_um": (x0 + ug.px / 2) / 1000, "y_um": (y_row + ug.py / 2) / 1000, "label": g, "net": na})
        # plate A: trunk extension into the channel, via stack down to a met1 drop
        xa = x0 + ug.trunk_c
        cv.metal(4, kdb.Box(x0 + ug.trunk[0], yc - tw // 2, x0 + ug.trunk[1], y_row))
        cv.via(1, 4, xa, yc)
        pads3.append(kdb.Box(xa, yc, xa, yc).enlarged(rules.stack_pad(3, 1, 4) // 2))
        yb = _bot_stub(cv, ug, x0, y_row, b_slot)
        xb = x0 + b_slot
        for net, x, y0, y1 in ((na, xa, yc, y_a), (nb, xb, yb, y_b)):
            cv.wire(1, x, y1, x, y0, rules.pad[(1, 1)])
            cv.via(1, 3, x, y1)
            # the landing pin: a stub of line width running east (where the block's landing continues),
            # long enough for met3 minimum area
            run = max(lw, -(-rules.min_side[3] ** 2 // lw // 10) * 10)
            cv.pin(3, net, kdb.Box(x - lw // 2, y1 - lw // 2, x - lw // 2 + run, y1 + lw // 2))
            drops[net] = x
            plate.append({"net": net, "layer": "met1", "length_um": (y0 - y1) / 1000})
        pins += [na, nb]
    _fills(cv, W, ug.py, ug.py + ch, pads3)
    _fills(cv, W, y_row + ug.py, y_top)
    cv.pin(5, "VSS", kdb.Box(0, y_top, ug.px, y_top + ug.py))
    pins.append("VSS")
    lines = {n: (y_a if n.startswith("A") else y_b) for n in drops}
    return Array(cell, _subckt(name, pins, body), pins, lines, lw, W, units, len(_ring(1, C)) + C - len(active),
                 [], plate, (ug.qx, ug.qy), drops)

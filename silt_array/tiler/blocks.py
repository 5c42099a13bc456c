"""Sub-DACs: a capacitor array with its row of switch cells, the lines that join them, and the straps.

MCS block (one side), bottom to top:
    control pins (met4 stubs ending on the bottom edge)   REF<k> CM<k> GND<k>
    lower lines (met3)        VREFL, VSS (the switches' reference ground VGND is VSS)
    bottom-plate switch row   one bp_switch per group
    array (fine_array)        its BOT lines take the switches' BP stubs; its BOTD line is V_CM
Ports: TOP VREFL VCM VDD VSS REF0.. CM0.. GND0..

CS block, top to bottom:
    array (cs_array)          with each unit's plate drops A<k>_<i>, B<k>_<i>, joined to its own switch by
                              short met3 landings (no plate line is shared: the weights stay binary)
    control lines (met3)      SAMP PAR<k> ANTI<k> VREFH, pins on the west edge
    charge-sharing switch row one cs_switch per unit (a slice: unit, switch and their private landings)
    comparator lines (met5)   N, then P, over a met3 VSS plane; P pin west, N pin east
Ports: P N VREFH VDD VSS SAMP PAR0.. ANTI0..

A met4 VSS strap on the west side joins the array's shield, the VSS line (or plane) and the VSS rail.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from ..cells.common import Cell
from .arrays import Array, line_geometry
from .geom import Canvas, Rules, import_cell, pin_boxes
from .rows import Route, Row, place_row, plan_row, route_row, row_gap, stub_x


@dataclass
class Block:
    cell: kdb.Cell
    netlist: str
    pins: list[str]
    pin_box: dict[str, tuple[int, kdb.Box]]      # pin -> (metal, box) in block coordinates
    lines: dict[str, tuple[int, int, int]]        # net -> (metal, y centre, width) of straps that reach both edges
    width: int                                     # x extent [left, width] of the lines that reach the east edge
    array: Array
    switch_box: kdb.Box
    segments: list[dict] = field(default_factory=list)   # stubs and straps drawn here
    left: int = 0                                  # west end of the edge-to-edge lines
    bottom: int = 0                                # lowest edge of the block's own shapes


def _pins_of(cv: Canvas, pins: dict[str, tuple[int, kdb.Box]]) -> dict[str, tuple[int, kdb.Box]]:
    for name, (m, b) in pins.items():
        cv.pin(m, name, b)
    return pins


def _edge_pins(segs: list[dict], edge: int, h: int) -> dict[str, tuple[int, kdb.Box]]:
    """Control stubs end on the block edge: their last 0.5 um is the pin."""
    return {s["net"]: (4, kdb.Box(s["x"] - h, edge, s["x"] + h, edge + 500)) for s in segs if s["to_edge"]}


def mcs_block(tech, rules: Rules, ly: kdb.Layout, name: str, arr: Array, sw: Cell) -> Block:
    G = len([p for p in arr.pins if p.startswith("BOT") and p != "BOTD"])
    cell = ly.create_cell(name)
    cv = Canvas(tech, ly, cell, rules)
    cv.place(arr.cell, kdb.Trans(0, 0))
    lw, pitch = line_geometry(rules)
    s3 = rules.space[3]
    zone_bottom = min(arr.lines.values()) - lw // 2
    swc = import_cell(ly, sw.top)
    row = plan_row(tech, ly, swc, G, 0, zone_bottom - s3)
    place_row(cv, swc, row)
    y_ref = row.box.bottom - s3 - lw // 2
    y_vss = y_ref - pitch
    edge = y_vss - lw // 2 - s3
    width = max(arr.width, row.box.right)
    # VSS strap (met4) at the row's west end, in the first cell's margin clear of its met2/met3: it lands on
    # the VSS line (via3), the switches' VSS rail (via1-3) and touches the S dummy row's west met4 ring
    margin = min(swc.bbox_per_layer(ly.layer(*tech.layers[f"met{k}"])).left for k in (2, 3)) - swc.bbox().left
    xs = row.box.left + margin - rules.space[3] - rules.stack_pad(3, 1, 4) // 2
    h4 = rules.pad[(3, 4)] // 2
    routes = [{"EN_REF": Route(f"REF{k}", False, edge=edge), "EN_CM": Route(f"CM{k}", False, edge=edge),
               "EN_GND": Route(f"GND{k}", False, edge=edge), "BP": Route(f"BOT{k}", True, arr.lines[f"BOT{k}"]),
               "VCM": Route("VCM", True, arr.lines["BOTD"]), "VREF": Route("VREFL", False, y_ref),
               "VGND": Route("VSS", False, y_vss)} for k in range(G)]
    segs = route_row(cv, row, routes, keepout=(xs - h4, xs + h4))
    for net, y in arr.lines.items():           # the array's lines reach every switch and the east edge
        cv.metal(3, kdb.Box(arr.width - lw, y - lw // 2, width, y + lw // 2))
    for y in (y_ref, y_vss):
        cv.metal(3, kdb.Box(0, y - lw // 2, width, y + lw // 2))
    vss_rail, vdd_rail = row.rail("VSS"), row.rail("VDD")
    cv.metal(4, kdb.Box(xs - h4, y_vss - h4, xs + h4, 500 + lw))
    cv.via(3, 4, xs, y_vss)
    cv.via(1, 4, xs, vss_rail.center().y)
    x_vdd = 0                 # the VDD spine lands on the east end (centre line of the DAC)
    vdd = kdb.Box(x_vdd, vdd_rail.bottom, width, vdd_rail.top)
    cv.metal(1, vdd)
    pins = {"TOP": pin_boxes(ly, arr.cell, tech)["TOP"],
            "VREFL": (3, kdb.Box(0, y_ref - lw // 2, lw, y_ref + lw // 2)),
            "VCM": (3, kdb.Box(0, arr.lines["BOTD"] - lw // 2, lw, arr.lines["BOTD"] + lw // 2)),
            "VDD": (1, kdb.Box(x_vdd, vdd.bottom, x_vdd + lw, vdd.top)),
            "VSS": (3, kdb.Box(0, y_vss - lw // 2, lw, y_vss + lw // 2))}
    h = rules.pad[(3, 4)] // 2
    pins.update(_edge_pins(segs, edge, h))
    _pins_of(cv, pins)
    ports = ["TOP", "VREFL", "VCM", "VDD", "VSS"] + [f"{p}{k}" for p in ("REF", "CM", "GND") for k in range(G)]
    body = [f"XA TOP {' '.join(f'BOT{k}' for k in range(G))} VCM VSS {arr.cell.name}"]
    body += [f"XS{k} REF{k} CM{k} GND{k} BOT{k} VREFL VCM VSS VDD VSS {sw.name}" for k in range(G)]
    net = "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"
    lines = {"VCM": (3, arr.lines["BOTD"], lw), "VREFL": (3, y_ref, lw), "VSS": (3, y_vss, lw),
             "VDD": (1, vdd.center().y, vdd.height())}
    return Block(cell, net, ports, pins, lines, width, arr, row.box, segs)


def pack(intervals: dict[str, tuple[int, int]], space: int) -> dict[str, int]:
    """Left-edge channel packing: net -> track index, nets on one track at least `space` apart."""
    ends: list[int] = []
    out = {}
    for net, (lo, hi) in sorted(intervals.items(), key=lambda kv: kv[1]):
        k = next((i for i, e in enumerate(ends) if e + space <= lo), len(ends))
        ends[k:k + 1] = [hi]
        out[net] = k
    return out


def spine_half(tech, rules: Rules, ly: kdb.Layout, sw: kdb.Cell) -> int:
    """Half-width of a gap beside `sw` (right edge) that takes a met1-met4 via stack on the centre line."""
    bb = sw.bbox()
    need = 0
    for m in (2, 3):
        e = sw.bbox_per_layer(ly.layer(*tech.layers[f"met{m}"]))
        need = max(need, rules.stack_pad(m, 1, 4) // 2 + rules.space[m] - (bb.right - e.right))
    need = max(need, rules.pad[(3, 4)] // 2 + rules.space[4], (row_gap(tech, ly, sw) + 1) // 2)   # cells either side
    return (need + 9) // 10 * 10


def _slice_row(tech, ly: kdb.Layout, swc: kdb.Cell, arr: Array, half: int, y_top: int) -> Row:
    """One switch per coarse unit, upside down, each centred one unit pitch east of its unit (slices are
    translates of each other); the gaps between switches then fall on the active columns, the array's
    centre among them, where the VDD spine needs `half` either side."""
    xs = sorted(u["x_um"] for u in arr.units)
    qx = arr.pitch[0]
    bb = swc.bbox()
    x0 = round(xs[0] * 1000) + qx - bb.width() // 2
    row = plan_row(tech, ly, swc, len(xs), x0, y_top, flip=True, pitch=2 * qx)
    xc = arr.width // 2
    if any(b.left < xc + half and b.right > xc - half for b in (bb.transformed(t) for t in row.trans)):
        raise ValueError("the coarse slice switches leave no gap for the VDD spine on the centre line")
    return row


def cs_block(tech, rules: Rules, ly: kdb.Layout, name: str, arr: Array, sw: Cell) -> Block:
    G = len({u["label"] for u in arr.units})
    cell = ly.create_cell(name)
    cv = Canvas(tech, ly, cell, rules)
    cv.place(arr.cell, kdb.Trans(0, 0))
    lw, pitch = line_geometry(rules)
    s3 = rules.space[3]
    swc = import_cell(ly, sw.top)
    xc = arr.width // 2
    half = spine_half(tech, rules, ly, swc)
    keep = (xc - rules.pad[(3, 4)] // 2, xc + rules.pad[(3, 4)] // 2)    # the VDD spine climbs here
    probe = _slice_row(tech, ly, swc, arr, half, 0)
    base = min(0, probe.box.left)
    x_strap, x_left = base - 1000, base - 2000
    x_right = max(arr.width, probe.box.right) - x_left
    slices = sorted(arr.units, key=lambda u: u["x_um"])       # in row order, like the switches
    group = [u["label"] for u in slices]
    plates = [(u["net"], "B" + u["net"][1:]) for u in slices]

    def routes(ys: dict[str, int], y_vgnd: int, y_p: int, y_n: int) -> list[dict[str, Route]]:
        return [{"SAMP": Route("SAMP", True, ys["SAMP"]), "PAR": Route(f"PAR{g}", True, ys[f"PAR{g}"]),
                 "ANTI": Route(f"ANTI{g}", True, ys[f"ANTI{g}"]), "VREF": Route("VREFH", True, ys["VREFH"]),
                 "VGND": Route("VSS", False, y_vgnd), "A": Route(a, True, arr.lines[a]),
                 "B": Route(b, True, arr.lines[b]), "P": Route("P", False, y_p, metal=5),
                 "N": Route("N", False, y_n, metal=5)} for g, (a, b) in zip(group, plates)]

    # control lines: every group has slices across the whole row, so all leave on the west edge;
    # lines that do not overlap share a track
    xs = [stub_x(t, r, rules, keep, sp) for t, r, sp in zip(probe.tracks, routes({n: 0 for n in _ctl(G)}, 0, 0, 0),
                                                          probe.spans)]
    h = lw // 2
    iv = {n: (x_left, max(x[p] for x, g in zip(xs, group) if p in ("SAMP", "VREF") or g == int(n[len(p):])) + h)
          for n, p in [("SAMP", "SAMP"), ("VREFH", "VREF"), *((f"{q}{k}", q) for q in ("PAR", "ANTI") for k in range(G))]}
    track = pack(iv, s3)
    y0 = min(arr.lines.values()) - lw // 2 - s3
    ys = {n: y0 - lw // 2 - k * pitch for n, k in track.items()}
    row = _slice_row(tech, ly, swc, arr, half, min(ys.values()) - lw // 2 - s3)
    place_row(cv, swc, row)
    # comparator lines (met5) just under the row over a met3 VSS plane; P lowest, clear of the met5 below
    m5, w5 = rules.space[5], rules.width[5]
    plane_top = row.box.bottom - rules.wide[3]     # the plane is wide metal
    y_vgnd = plane_top - lw // 2
    y_n = row.box.bottom - w5 // 2     # the cells have no met4/met5: the line may touch the row's edge
    y_p = y_n - w5 - m5
    bottom = y_p - w5 // 2 - m5
    segs = route_row(cv, row, routes(ys, y_vgnd, y_p, y_n), keep)
    for n, (lo, hi) in iv.items():
        cv.metal(3, kdb.Box(lo, ys[n] - h, hi, ys[n] + h))
    for sg in segs:                    # each slice's own landings: plate drop to switch stub
        if sg["pin"] in ("A", "B"):
            x0, x1 = sorted((arr.drops[sg["net"]], sg["x"]))
            cv.metal(3, kdb.Box(x0 - h, arr.lines[sg["net"]] - h, x1 + h, arr.lines[sg["net"]] + h))
            sg["length_um"] += (x1 - x0) / 1000
    cv.metal(3, kdb.Box(x_left, bottom, x_right, plane_top))
    for y, net in ((y_p, "P"), (y_n, "N")):
        cv.metal(5, kdb.Box(x_left, y - w5 // 2, x_right, y + w5 // 2))
        segs.append({"net": net, "layer": "met5", "length_um": (x_right - x_left) / 1000, "what": "comparator line"})
    # VSS strap (met4): array shield (west ring of the S dummy row) down to the plane, and the VSS rail
    vdd_rail, vss_rail = row.rail("VDD"), row.rail("VSS")
    h4 = rules.pad[(3, 4)] // 2
    cv.metal(4, kdb.Box(x_strap - h4, y_vgnd - h4, x_strap + h4, 500 + lw), kdb.Box(x_strap, 500, 0, 500 + lw))
    cv.via(3, 4, x_strap, y_vgnd)
    cv.metal(1, kdb.Box(x_strap, vss_rail.bottom, vss_rail.left, vss_rail.top))
    cv.via(1, 4, x_strap, vss_rail.center().y)
    pins = {n: (3, kdb.Box(lo, ys[n] - h, lo + lw, ys[n] + h)) for n, (lo, hi) in iv.items()}
    pins["P"] = (5, kdb.Box(x_left, y_p - w5 // 2, x_left + w5, y_p + w5 // 2))
    pins["N"] = (5, kdb.Box(x_right - w5, y_n - w5 // 2, x_right, y_n + w5 // 2))
    pins["VDD"] = (1, kdb.Box(xc - h, vdd_rail.bottom, xc + h, vdd_rail.top))
    pins["VSS"] = (3, kdb.Box(x_left, y_vgnd - h, x_left + lw, y_vgnd + h))
    _pins_of(cv, pins)
    ports = ["P", "N", "VREFH", "VDD", "VSS", "SAMP"] + [f"PAR{k}" for k in range(G)] + [f"ANTI{k}" for k in range(G)]
    body = [f"XA {' '.join(arr.pins)} {arr.cell.name}"]
    body += [f"XS{i} SAMP PAR{g} ANTI{g} {a} {b} P N VREFH VSS VDD VSS {sw.name}"
             for i, (g, (a, b)) in enumerate(zip(group, plates))]
    net = "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"
    lines = {"P": (5, y_p, w5), "N": (5, y_n, w5), **{n: (3, ys[n], lw) for n in iv}}
    return Block(cell, net, ports, pins, lines, x_right, arr, row.box, segs, x_left, bottom)


def _ctl(G: int) -> list[str]:
    return ["SAMP", "VREFH", *[f"{p}{k}" for p in ("PAR", "ANTI") for k in range(G)]]

"""The whole hybrid DAC: two mirrored MCS blocks side by side, the CS block centred above them.

    CS block        array, control lines, cs_switch row, comparator lines P (west pin) and N (east pin)
    MCS P | MCS N   the N block is the P block mirrored about the centre line: arrays, switches and the
                    comparator-side routing are mirror images
The two TOP buses leave their arrays at the centre line and rise on met4 jogs (mirror images) to a via4 on
their met5 comparator line. The MCS blocks' VCM, VREFL, VSS lines and VDD rail are bridged across the centre;
a met4 VDD spine on the centre line (between the two jogs) joins them to the CS row's VDD rail; the CS
block's met3 VSS plane lands on the MCS arrays' top dummy rows. The CS control lines run out to the edges.

Port order of <name>_dac is the contract with the Verilog-A view (silt_array/views).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import NamedTuple

import klayout.db as kdb

from ..analysis.design import sizing, unit_cap
from ..cells import bp_switch, cs_switch
from ..cells.common import Cell
from ..cells.dummy_unit import dummy_unit
from ..cells.mim_unit import mim_unit
from ..cells.stage import cell_config
from ..config import Config
from ..tech import Technology
from .arrays import Array, cs_array, fine_array
from .blocks import Block, cs_block, mcs_block, spine_half
from .geom import Canvas, Rules
from .placement import Plan, binary_counts, common_centroid, grid_shape
from .rows import row_gap


def dac_ports(x: int, y: int) -> list[str]:
    """P N VREFH VREFL VCM VDD VSS SAMP PAR* ANTI* PREF* PCM* PGND* NREF* NCM* NGND* (index 0 = MSB)."""
    gc, gf = range(x - 1), range(y - 1)
    return (["P", "N", "VREFH", "VREFL", "VCM", "VDD", "VSS", "SAMP"] + [f"PAR{k}" for k in gc]
            + [f"ANTI{k}" for k in gc] + [f"{s}{p}{k}" for s in "PN" for p in ("REF", "CM", "GND") for k in gf])


def cs_unit_size(cfg: Config, tech: Technology, w_um: float | None = None,
                 l_um: tuple[float, ...] | None = None) -> dict:
    """Coarse unit: W x W whose model value is C_u,cs of eq. (4.2), W on the grid. The extraction loop passes
    `w_um`, and `l_um` (one length per coarse group, MSB first) to redraw each group's units at the length
    that makes the group's extracted weight binary; all of them sit in the outline of the longest."""
    target = sizing(cfg, tech)["cu_cs_f"]
    w = tech.snap((target / tech.mim["ca_f_per_um2"]) ** 0.5 - tech.mim["dw_um"]) if w_um is None else tech.snap(w_um)
    ls = [w] * (cfg.x - 1) if l_um is None else [tech.snap(v) for v in l_um]
    if len(ls) != cfg.x - 1:
        raise ValueError(f"{len(ls)} coarse unit lengths for {cfg.x - 1} groups")
    drawn = [unit_cap(tech, w, v) for v in ls]
    return {"w_um": w, "l_um": ls, "frame_l_um": max(ls), "target_f": target, "drawn_f": drawn,
            "rel_error": [c / target - 1 for c in drawn]}


@dataclass
class Dac:
    layout: kdb.Layout
    name: str
    ports: list[str]
    cells: dict[str, Cell]              # every cell with a view of its own (leaf cells, arrays, blocks, DAC)
    plans: dict[str, Plan]
    arrays: dict[str, Array]
    blocks: dict[str, Block]
    cs_unit: dict
    placement: dict[str, kdb.Trans] = field(default_factory=dict)    # block instance transforms in the DAC
    top_segments: list[dict] = field(default_factory=list)           # comparator-input routing, whole DAC
    netlist: str = ""                                                 # the <name>_dac subckt alone
    cells_sw: dict[str, str] = field(default_factory=dict)           # sub-DAC -> its switch cell name
    jogs: dict[str, kdb.Box] = field(default_factory=dict)           # TOP jog (met4) of each side

    @property
    def top(self) -> kdb.Cell:
        return self.layout.cell(self.name)


class Leaves(NamedTuple):
    fine_unit: Cell
    fine_dummy: Cell
    coarse_dummy: Cell
    bp_switch: Cell
    cs_switch: Cell
    coarse_units: tuple[Cell, ...]      # one per coarse group, MSB first

    def by_name(self) -> dict[str, Cell]:
        return {c.name: c for c in (*self[:5], *self.coarse_units)}


def _leaves(tech: Technology, cfg: Config, csu: dict) -> Leaves:
    """Units at the configured / solved sizes (the coarse unit of each group in one outline); switches at the
    sizes the cells stage signs off (`cells: <switch>: params:` of the configuration)."""
    w, l = cfg.cu_mcs.w_um, cfg.cu_mcs.l_um
    bp = bp_switch.BpParams(**cell_config(cfg, "bp_switch").get("params", {}))
    cs = cs_switch.CsParams(**cell_config(cfg, "cs_switch").get("params", {}))
    frame = csu["frame_l_um"]
    return Leaves(mim_unit(tech, w, l), dummy_unit(tech, w, l), dummy_unit(tech, csu["w_um"], frame),
                  bp_switch.generate(tech, bp), cs_switch.generate(tech, cs),
                  tuple(mim_unit(tech, csu["w_um"], v, frame_l_um=frame) for v in csu["l_um"]))


def _netlist(parts: list[str]) -> str:
    seen, out = set(), []
    for p in parts:
        if p not in seen:
            seen.add(p)
            out.append(p)
    return "".join(out)


def _sub(cell: kdb.Cell, ly: kdb.Layout, netlist: str, pins: list[str], params: dict | None = None) -> Cell:
    return Cell(cell.name, ly, netlist, pins, params or {})


def build(cfg: Config, tech: Technology, cs_w_um: float | None = None,
          cs_l_um: tuple[float, ...] | None = None) -> Dac:
    rules = Rules.of(tech)
    ly = kdb.Layout()
    ly.dbu = 0.001
    csu = cs_unit_size(cfg, tech, cs_w_um, cs_l_um)
    lv = _leaves(tech, cfg, csu)
    fu, fd, cd, bp, cs, cus = lv
    leaves = lv.by_name()
    gf, gc = cfg.y - 1, cfg.x - 1
    plans = {"mcs": common_centroid(*grid_shape(2 ** gf), binary_counts(gf), dummy_lsb=True),
             "cs": common_centroid(1, 2 ** gc - 1, binary_counts(gc), dummy_lsb=False)}
    n = cfg.name
    fa = fine_array(tech, rules, ly, f"{n}_mcs_array", fu, fd, plans["mcs"])
    ca = cs_array(tech, rules, ly, f"{n}_cs_array", list(cus), cd, plans["cs"])
    mb = mcs_block(tech, rules, ly, f"{n}_mcs", fa, bp)
    cb = cs_block(tech, rules, ly, f"{n}_cs", ca, cs)
    dac = Dac(ly, f"{n}_dac", dac_ports(cfg.x, cfg.y), {}, plans, {"mcs": fa, "cs": ca}, {"mcs": mb, "cs": cb}, csu)
    dac.cells_sw = {"mcs": bp.name, "cs": cs.name}
    _top(tech, rules, dac)
    lib = {k: v.netlist for k, v in leaves.items()}
    fa_net = _netlist([lib[fu.name], lib[fd.name], fa.netlist])
    ca_net = _netlist([*(lib[c.name] for c in cus), lib[cd.name], ca.netlist])
    mb_net = _netlist([fa_net, lib[bp.name], mb.netlist])
    cb_net = _netlist([ca_net, lib[cs.name], cb.netlist])
    dac.cells = {**leaves,
                 fa.cell.name: _sub(fa.cell, ly, fa_net, fa.pins, {"plan": "mcs"}),
                 ca.cell.name: _sub(ca.cell, ly, ca_net, ca.pins, {"plan": "cs"}),
                 mb.cell.name: _sub(mb.cell, ly, mb_net, mb.pins),
                 cb.cell.name: _sub(cb.cell, ly, cb_net, cb.pins),
                 dac.name: _sub(dac.top, ly, _netlist([mb_net, cb_net, dac.netlist]), dac.ports)}
    return dac


def _jog_offset(x_edge: int, off: int, stubs: list[int], rules: Rules) -> int:
    """Distance of the P jog east of its array edge (the N jog mirrors it): the nearest to `off` that keeps
    both jogs' via4 clear of the CS switches' P/N stub vias, and the jogs clear of the VDD spine."""
    clear = max(rules.cut[4] + rules.cut_space[4], rules.pad[(4, 4)] + rules.space[4])
    spine = rules.pad[(4, 4)] // 2 + rules.space[4] + rules.pad[(3, 4)] // 2
    o = off
    while x_edge + o <= -spine:
        if all(abs(x - s) >= clear for x in (x_edge + o, -(x_edge + o)) for s in stubs):
            return o
        o += 10
    raise ValueError("no room for the TOP jogs between the arrays and the centre line")


def _top(tech: Technology, rules: Rules, dac: Dac) -> None:
    """The DAC cell: blocks, centre bridges, TOP jogs, VDD spine, pins and the reference subckt."""
    mb, cb = dac.blocks["mcs"], dac.blocks["cs"]
    fa = mb.array
    top = dac.layout.create_cell(dac.name)
    cv = Canvas(tech, dac.layout, top, rules)
    # centre gap: room for the two TOP jogs (a via4 pad each) between the arrays
    jog_off = rules.wide[4] + rules.pad[(4, 4)]       # jog centre east of the array edge
    swm = dac.layout.cell(dac.cells_sw["mcs"])
    row_half = max(row_gap(tech, dac.layout, swm, mirrored=True) // 2, spine_half(tech, rules, dac.layout, swm))
    half_gap = max(row_half - (mb.width - mb.switch_box.right),
                   jog_off + rules.pad[(4, 4)] // 2 + rules.space[4] - (mb.width - fa.width))
    tP = kdb.Trans(-half_gap - mb.width, 0)
    tN = kdb.Trans(kdb.Trans.M90, kdb.Vector(half_gap + mb.width, 0))
    y_cs = fa.cell.bbox().top - cb.bottom
    tC = kdb.Trans(-cb.array.width // 2, y_cs)
    for blk, t in ((mb, tP), (mb, tN), (cb, tC)):
        cv.place(blk.cell, t)
    dac.placement = {"mcs_p": tP, "mcs_n": tN, "cs": tC}
    # bridges across the centre for the shared MCS lines
    for net, (m, y, w) in mb.lines.items():
        cv.metal(m, kdb.Box(-half_gap, y - w // 2, half_gap, y + w // 2))
    segs = _jogs(cv, dac, jog_off, y_cs)
    # VDD spine on the centre line: from the bridged MCS VDD rails up to the CS row's VDD rail
    y0 = mb.lines["VDD"][1]
    vdd_c = cb.pin_box["VDD"][1].transformed(tC)
    cv.wire(4, 0, y0, 0, vdd_c.center().y, rules.pad[(3, 4)])
    for y in (y0, vdd_c.center().y):
        cv.via(1, 4, 0, y)
    _pins(cv, dac)
    body = [f"XCS P N VREFH VDD VSS SAMP {' '.join(p for p in cb.pins if p.startswith(('PAR', 'ANTI')))} {cb.cell.name}"]
    for side in "PN":
        ctl = " ".join(f"{side}{p}" for p in mb.pins if p.startswith(("REF", "CM", "GND")))
        body.append(f"XM{side} {side} VREFL VCM VDD VSS {ctl} {mb.cell.name}")
    dac.netlist = "\n".join([f".subckt {dac.name} {' '.join(dac.ports)}", *body, f".ends {dac.name}"]) + "\n"
    fa_top = [dict(s, net=side) for side in "PN" for s in fa.top_segments]
    stubs = [{"what": "cs switch stub", **{k: v for k, v in s.items() if k not in ("x", "to_edge")}}
             for s in cb.segments if s["net"] in ("P", "N")]
    dac.top_segments = fa_top + segs + stubs


def _jogs(cv: Canvas, dac: Dac, jog_off: int, y_cs: int) -> list[dict]:
    """TOP jogs: P from the west block's bus, N its mirror image, up to a via4 on their comparator line."""
    mb, cb, rules = dac.blocks["mcs"], dac.blocks["cs"], cv.rules
    tP, tN, tC = dac.placement["mcs_p"], dac.placement["mcs_n"], dac.placement["cs"]
    tp = mb.pin_box["TOP"][1]
    stubs = [sg["x"] + tC.disp.x for sg in cb.segments if sg["net"] in ("P", "N") and "x" in sg]
    jog = _jog_offset(tp.transformed(tP).right, jog_off, stubs, rules)
    segs = []
    for side, t, line in (("P", tP, "P"), ("N", tN, "N")):
        bus = tp.transformed(t)
        x_edge = bus.right if side == "P" else bus.left
        xj = x_edge + (jog if side == "P" else -jog)
        yl = cb.lines[line][1] + y_cs
        cv.metal(4, kdb.Box(min(x_edge, xj), bus.bottom, max(x_edge, xj), bus.top))
        dac.jogs[side] = cv.wire(4, xj, bus.center().y, xj, yl, tp.height())
        cv.via(4, 5, xj, yl)
        segs += [{"net": side, "layer": "met4", "length_um": jog / 1000, "what": "bus to jog"},
                 {"net": side, "layer": "met4", "length_um": (yl - bus.center().y) / 1000, "what": "jog"},
                 {"net": side, "layer": "via4", "length_um": 0.0, "what": "jog to comparator line"}]
    return segs


def _pins(cv: Canvas, dac: Dac) -> None:
    """DAC pins: CS control lines carried out to the west/east edges, the comparator lines' ends, the MCS
    blocks' references, supplies and controls (P block: P<name>, N block: N<name>)."""
    mb, cb = dac.blocks["mcs"], dac.blocks["cs"]
    tP, tN, tC = dac.placement["mcs_p"], dac.placement["mcs_n"], dac.placement["cs"]
    x_west = tP.disp.x + mb.cell.bbox().left
    x_east = -x_west
    pins = {}
    for net in [p for p in cb.pins if p in ("SAMP", "VREFH") or p.startswith(("PAR", "ANTI"))]:
        m_, b = cb.pin_box[net]
        b = b.transformed(tC)
        west = b.left == cb.left + tC.disp.x
        ext = kdb.Box(x_west, b.bottom, b.right, b.top) if west else kdb.Box(b.left, b.bottom, x_east, b.top)
        cv.metal(m_, ext)
        pins[net] = (m_, kdb.Box(x_west, b.bottom, x_west + b.width(), b.top) if west else
                     kdb.Box(x_east - b.width(), b.bottom, x_east, b.top))
    for net in ("P", "N"):
        m5, b = cb.pin_box[net]
        pins[net] = (m5, b.transformed(tC))
    for net in ("VREFL", "VCM", "VDD", "VSS"):
        m_, b = mb.pin_box[net]
        pins[net] = (m_, b.transformed(tP))
    for side, t in (("P", tP), ("N", tN)):
        for p in mb.pins:
            if p.startswith(("REF", "CM", "GND")):
                m_, b = mb.pin_box[p]
                pins[side + p] = (m_, b.transformed(t))
    for net, (m_, b) in pins.items():
        cv.pin(m_, net, b)

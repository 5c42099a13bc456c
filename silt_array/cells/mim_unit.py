"""Shielded MiM unit capacitor (sky130_fd_pr__cap_mim_m3_1) for both sub-DACs.

Plates
  TOP  capm top plate, contacted by a via3 array to a met4 plate and a vertical met4 trunk: the comparator side.
  BOT  met3 bottom plate (enclosing capm), brought down through via2 to a met2 pad: the switched side.
  VSS  the shield: a met3 ring and a met4 ring around the capacitor, stitched by via3 and via4 to a met5 cover
       over the whole cell, and a met2 frame (via2 to the met3 ring) under the plate-to-ring gap on the N, E
       and S sides; the W side stays open for BOT routing on met2.

Why TOP faces the comparator, and what the shield blocks
  - Below TOP lies only its own bottom plate: BOT (met3, larger than capm by capm.3) screens TOP from the
    substrate and from met1/met2 routing under the cell, so that coupling lands on BOT, which a switch drives.
  - Above TOP: the grounded met5 cover takes every field line that would reach routing over the array.
  - Beside TOP: the grounded met4 ring (TOP's own layer) and the met3 ring (capm's level, the bottom-plate
    level of neighbouring units) end the lateral fringe field from TOP's edges on ground instead of on a
    neighbour's bottom plate or a control line.
  - Below the plate-to-ring gap (1.2 um, capm.2b_a) the met2 frame takes the field of the TOP trunk and of the
    capm edges that would otherwise reach the substrate.
  - The only openings are the two met4 ring gaps where the TOP trunk leaves north and south. They are filled by
    the trunk itself, so in a column of units the trunks join by abutment and the gap faces the same net.
  What remains is TOP-to-VSS (a fixed load on the comparator node that the extraction loop sees) and
  TOP-to-BOT (part of the unit value). The bench reports TOP-to-anything-else as crosstalk.

Geometry comes only from tech rules: ring-to-plate spacing is capm.2b_a (met3 to a bottom plate)
plus capm.3, which is also Magic's 1.34 um capm-to-unrelated-met3 rule; ring width holds a via4 with the
larger of via4.4 / m5.3 enclosure. Origin: lower-left of the shield ring (the cell boundary).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..tech import Technology
from .common import Cell

SUBSTRATE = "VSUBS"  # Magic's name for the substrate node in extracted netlists
VIA2_CAPM_NM = 100  # Magic capm.8 (via2 to capm spacing); the parser cannot read its "capm.8 - via2.4" name


def nm(v_um: float) -> int:
    return int(round(v_um * 1000))


@dataclass(frozen=True)
class Frame:
    """Derived dimensions (nm) of a unit with capm [0, w] x [0, l] before the final shift to the ring origin."""
    w: int
    l: int
    enc3: int      # met3 bottom plate beyond capm
    gap: int       # capm edge to shield ring inner edge
    ring: int      # ring width
    trunk: int     # TOP trunk width
    trunk_gap: int  # trunk to met4 ring spacing

    @property
    def inner(self) -> kdb.Box:
        return kdb.Box(-self.gap, -self.gap, self.w + self.gap, self.l + self.gap)

    @property
    def outer(self) -> kdb.Box:
        return self.inner.enlarged(self.ring, self.ring)

    @property
    def trunk_x(self) -> tuple[int, int]:
        x0 = (self.w - self.trunk) // 2 // 5 * 5
        return x0, x0 + self.trunk


def frame(tech: Technology, w_um: float, l_um: float) -> Frame:
    via4 = nm(tech.rule("via4.1_a"))
    return Frame(w=nm(tech.snap(w_um)), l=nm(tech.snap(l_um)), enc3=nm(tech.rule("capm.3")),
                 gap=nm(tech.rule("capm.2b_a") + tech.rule("capm.3")),
                 ring=via4 + 2 * nm(max(tech.rule("via4.4"), tech.rule("m5.3"))),
                 trunk=2 * nm(tech.rule("m4.1")), trunk_gap=nm(tech.rule("m4.2")) + 100)


def via_row(lo: int, hi: int, size: int, space: int, enc: int) -> list[int]:
    """Lower edges of as many vias as fit in [lo, hi] with enclosure `enc`, centred on the 5 nm grid."""
    avail = hi - lo - 2 * enc - size
    if avail < 0:
        return []
    n = avail // (size + space) + 1
    start = lo + enc + (avail - (n - 1) * (size + space)) // 2 // 5 * 5
    return [start + i * (size + space) for i in range(n)]


def via_grid(box: kdb.Box, size: int, space: int, enc: int) -> list[kdb.Box]:
    return [kdb.Box(x, y, x + size, y + size) for x in via_row(box.left, box.right, size, space, enc)
            for y in via_row(box.bottom, box.top, size, space, enc)]


class Drawer:
    """Inserts shapes on named tech layers of one cell."""

    def __init__(self, tech: Technology, name: str):
        self.tech = tech
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer: str, *boxes: kdb.Box) -> None:
        shapes = self.cell.shapes(self.layout.layer(*self.tech.layers[layer]))
        for b in boxes:
            shapes.insert(b)

    def pin(self, metal: str, text: str, box: kdb.Box) -> None:
        """Pin shape on <metal>_pin and its label text on <metal>_label, both read by Magic as a port."""
        self.box(f"{metal}_pin", box)
        lbl = self.cell.shapes(self.layout.layer(*self.tech.layers[f"{metal}_label"]))
        lbl.insert(kdb.Text(text, kdb.Trans(box.center().x, box.center().y)))


def ring_boxes(inner: kdb.Box, width: int) -> list[kdb.Box]:
    """West, east, south, north sides of a ring; E/W run full height."""
    o = inner.enlarged(width, width)
    return [kdb.Box(o.left, o.bottom, inner.left, o.top), kdb.Box(inner.right, o.bottom, o.right, o.top),
            kdb.Box(inner.left, o.bottom, inner.right, inner.bottom), kdb.Box(inner.left, inner.top, inner.right, o.top)]


def draw(tech: Technology, name: str, w_um: float, l_um: float, dummy: bool = False, drop_via3: bool = False,
         plant_capm_gap_um: float | None = None, frame_l_um: float | None = None) -> Drawer:
    """Draw the unit (dummy=True: plates tied to the shield, ring closed). drop_via3 and plant_capm_gap_um
    plant faults for the tests: no via3 on the plate (open TOP), capm cut by a slot that wide.
    frame_l_um: the shield is drawn for a capm frame_l_um long and the shorter capm sits centred in it (to
    half a grid step), so units of one array that differ only in L share one outline, one trunk and one BOT
    pad centre."""
    f = frame(tech, w_um, l_um if frame_l_um is None else frame_l_um)
    l = nm(tech.snap(l_um))
    if l > f.l:
        raise ValueError(f"{name}: capm L {l_um} um longer than its frame {frame_l_um} um")
    y0 = (f.l - l) // 2 // 5 * 5
    d = Drawer(tech, name)
    capm = kdb.Box(0, y0, f.w, y0 + l)
    v3, s3 = nm(tech.rule("via3.1_a")), nm(tech.rule("via3.2"))
    v2, s2 = nm(tech.rule("via2.1a_a")), nm(tech.rule("via2.2"))
    v4, s4 = nm(tech.rule("via4.1_a")), nm(tech.rule("via4.1_a"))
    e23 = nm(max(tech.rule("m3.4"), 0.085))    # via2.5: met3 on two adjacent edges of via2 needs 0.085
    e3_v3 = nm(tech.rule("via3.4")) + 30       # via3.5: 0.09 on adjacent edges
    # capacitor: capm, via3 array (capm.4 enclosure), met4 top plate enclosing the vias by m4.3
    if plant_capm_gap_um is None:
        d.box("capm", capm)
    else:  # cut the plate in two with a slot `plant_capm_gap_um` wide
        x = f.w // 2 // 5 * 5
        d.box("capm", kdb.Box(0, capm.bottom, x, capm.top), kdb.Box(x + nm(plant_capm_gap_um), capm.bottom, f.w, capm.top))
    if not drop_via3:
        d.box("via3", *via_grid(capm, v3, s3, nm(tech.rule("capm.4"))))
    top_plate = capm.enlarged(-(nm(tech.rule("capm.4")) - nm(tech.rule("m4.3"))))
    d.box("met4", top_plate)
    # bottom plate with a via2 column on its west side, kept VIA2_CAPM_NM off capm
    v2_right = -max(f.enc3 + e23, VIA2_CAPM_NM) // 5 * 5
    x_plate = v2_right - v2 - e23
    plate = kdb.Box(x_plate, capm.bottom - f.enc3, f.w + f.enc3, capm.top + f.enc3)
    d.box("met3", plate)
    v2col = kdb.Box(v2_right - v2, plate.bottom, v2_right, plate.top)
    s2m, under = nm(tech.rule("m2.2")), nm(tech.rule("m3.2"))
    pad = kdb.Box(x_plate, plate.bottom + under + s2m, v2_right + e23, plate.top - under - s2m)
    d.box("met2", pad)
    d.box("via2", *[kdb.Box(v2col.left, y, v2col.right, y + v2) for y in via_row(pad.bottom, pad.top, v2, s2, e23)])
    # met2 shield under the plate-to-ring gap on the N, E and S sides (W stays open for BOT routing): it ends
    # the TOP trunk's and capm edges' field on VSS instead of the substrate
    hole = kdb.Box(pad.left - s2m, plate.bottom + under, plate.right - under, plate.top - under)
    o = f.outer
    shield2 = [kdb.Box(hole.left, o.bottom, o.right, hole.bottom), kdb.Box(hole.left, hole.top, o.right, o.top),
               kdb.Box(hole.right, hole.bottom, o.right, hole.top)]
    d.box("met2", *shield2)
    # shield: met3 ring, met4 ring (gaps for the trunk unless dummy), via3/via4 stitching, met5 cover
    rings3 = ring_boxes(f.inner, f.ring)
    d.box("met3", *rings3)
    for m2 in shield2:
        for r3 in rings3:
            if m2.overlaps(r3):
                d.box("via2", *via_grid(m2 & r3, v2, s2, e23))
    tx0, tx1 = f.trunk_x
    rings4 = list(rings3[:2])
    for side in rings3[2:]:
        if dummy:
            rings4.append(side)
        else:
            rings4 += [kdb.Box(side.left, side.bottom, tx0 - f.trunk_gap, side.top),
                       kdb.Box(tx1 + f.trunk_gap, side.bottom, side.right, side.top)]
    d.box("met4", *rings4)
    for b in rings4:
        d.box("via3", *via_grid(b, v3, s3, max(e3_v3, nm(tech.rule("m4.3")))))
    for b in rings4[:2]:
        d.box("via4", *via_grid(b, v4, s4, nm(max(tech.rule("via4.4"), tech.rule("m5.3")))))
    d.box("met5", f.outer)
    if dummy:
        # TOP plate to the (closed) met4 ring, BOT pad on met2 under the west ring and up by via2
        d.box("met4", kdb.Box(tx0, top_plate.top, tx1, f.inner.top))
        ring_w = rings3[0]
        d.box("met2", kdb.Box(ring_w.left, pad.bottom, pad.right, pad.top))
        d.box("via2", *via_grid(kdb.Box(ring_w.left, pad.bottom, ring_w.right, pad.top), v2, s2, e23))
        d.pin("met5", "VSS", f.outer)
    else:
        trunk = kdb.Box(tx0, f.outer.bottom, tx1, f.outer.top)
        d.box("met4", trunk)
        d.pin("met4", "TOP", kdb.Box(tx0, f.inner.top, tx1, f.outer.top))
        d.pin("met2", "BOT", pad)
        d.pin("met5", "VSS", f.outer)
    d.box("prbndry", f.outer)
    d.cell.transform(kdb.Trans(-f.outer.left, -f.outer.bottom))
    return d


def unit_name(prefix: str, tech: Technology, w_um: float, l_um: float, frame_l_um: float | None = None) -> str:
    base = f"{prefix}_{nm(tech.snap(w_um))}x{nm(tech.snap(l_um))}"
    return base if frame_l_um is None else f"{base}_f{nm(tech.snap(frame_l_um))}"


def mim_unit(tech: Technology, w_um: float, l_um: float, name: str | None = None,
             frame_l_um: float | None = None, **faults) -> Cell:
    """Shielded unit; W and L snap to tech.snap. Pins TOP (comparator side), BOT, VSS (shield).
    frame_l_um: outline of a unit frame_l_um long (see draw), for per-group lengths in one array."""
    w, l = tech.snap(w_um), tech.snap(l_um)
    frame_l_um = None if frame_l_um is None or tech.snap(frame_l_um) == l else tech.snap(frame_l_um)
    name = name or unit_name("mim_unit", tech, w, l, frame_l_um)
    d = draw(tech, name, w, l, frame_l_um=frame_l_um, **faults)
    netlist = (f".subckt {name} TOP BOT VSS\n"
               f"XC1 TOP BOT {tech.devices['mim']} W={w:g} L={l:g} MF=1\n.ends {name}\n")
    params = {"w_um": w, "l_um": l} | ({} if frame_l_um is None else {"frame_l_um": frame_l_um})
    return Cell(name, d.layout, netlist, ["TOP", "BOT", "VSS"], params)



# ---------------------------------------------------------------- characterisation
def harness(tech: Technology, unit: Cell, n: int) -> Cell:
    """`n` units abutted in a column (trunks join as in the array), flattened, inside aggressor wiring AGG at
    minimum spacing: met1/met2/met3/met5 rings, met4 lines on the E/W sides (N/S are where the trunk continues
    into the next unit), and a met1 line under every unit. C(TOP, AGG) is the lateral and vertical leakage."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    name = f"{unit.name}_xt{n}"
    top = ly.create_cell(name)
    cu = ly.create_cell(unit.name)
    cu.copy_tree(unit.top)
    h = unit.top.bbox().height()
    for k in range(n):
        top.insert(kdb.CellInstArray(cu.cell_index(), kdb.Trans(0, k * h)))
    top.flatten(True)
    box = top.bbox()
    for metal, r in (("met1", "m1"), ("met2", "m2"), ("met3", "m3"), ("met4", "m4"), ("met5", "m5")):
        s, w = nm(tech.rule(f"{r}.2")), nm(tech.rule(f"{r}.1"))
        inner = box.enlarged(s, s)
        shapes = top.shapes(ly.layer(*tech.layers[metal]))
        for b in ring_boxes(inner, w)[: 2 if metal == "met4" else 4]:
            shapes.insert(b)
        if metal == "met1":
            for k in range(n):
                shapes.insert(kdb.Box(inner.left, k * h + h // 2 - w, inner.right, k * h + h // 2 + w))
        top.shapes(ly.layer(*tech.layers[f"{metal}_label"])).insert(
            kdb.Text("AGG", kdb.Trans(inner.left - w // 2, box.center().y)))
    return Cell(name, ly, "", unit.pins + ["AGG"], dict(unit.params, column=n))


def _spec(cfg, cell: str) -> dict:
    from .stage import cell_spec
    return cell_spec(cfg, cell)


def characterise(tech: Technology, cfg, outdir: Path) -> dict:
    """Sign-off of the MCS unit size (cfg.cu_mcs): DRC, LVS, then the capacitance bench over cfg.corners."""
    from ..extract.capbench import CapCase, spice_body
    from ..extract.capbench import run as capbench
    from ..extract.magic import extract
    from ..verify.cell import verify_cell
    outdir = Path(outdir)
    cell = mim_unit(tech, cfg.cu_mcs.w_um, cfg.cu_mcs.l_um)
    res = {"cell": cell.name, "kind": "mim_unit", "params": cell.params}
    v = verify_cell(tech, cell, outdir)
    res.update({k: v[k] for k in ("drc_magic", "drc_klayout", "lvs")})
    work = outdir / cell.name
    pex = extract(tech, v["views"]["gds"], cell.name, work, parasitics=True)
    _, body = spice_body(pex, cell.name)
    cases = [CapCase("utop", tuple(body), "TOP", ("BOT", "VSS", SUBSTRATE)),
             CapCase("ubot", tuple(body), "BOT", ("TOP", "VSS", SUBSTRATE)),
             CapCase("model", tuple(l for l in cell.netlist.splitlines()[1:-1]), "TOP", ("BOT",))]
    for n in (1, 3):
        h = harness(tech, cell, n)
        gds = h.write(work)["gds"]
        _, hb = spice_body(extract(tech, gds, h.name, work / h.name, parasitics=True), h.name)
        cases.append(CapCase(f"xt{n}", tuple(hb), "TOP", ("BOT", "VSS", "AGG", SUBSTRATE)))
    temps = sorted({c.temp_c for c in cfg.corners})
    procs = sorted({c.process for c in cfg.corners})
    bench = capbench(tech, cases, procs, temps, work / "bench")
    res.update(_evaluate(cfg, cell, pex, body, bench))
    res["pass"] = v["clean"] and all(s["pass"] for s in res["spec"])
    return res


def _magic_plate_cap(body: list[str]) -> float:
    """Sum of Magic's parasitic capacitors between TOP and BOT (F): the TOOLCHAIN double-count suspect."""
    total = 0.0
    for l in body:
        t = l.split()
        if t[0][0].upper() == "C" and {t[1], t[2]} == {"TOP", "BOT"}:
            total += float(t[3].rstrip("fF")) * 1e-15
    return total


def _evaluate(cfg, cell: Cell, pex: Path, body: list[str], bench: dict) -> dict:
    spec = _spec(cfg, "mim_unit")
    corners = {}
    for c in cfg.corners:
        b = bench[(c.process, c.temp_c)]
        cm = b["model"]["BOT"]
        corners[c.name] = {
            "c_model_f": cm, "c_top_bot_f": b["utop"]["BOT"], "c_rel_err": b["utop"]["BOT"] / cm - 1,
            "c_top_vss_f": b["utop"]["VSS"], "c_top_sub_f": b["utop"][SUBSTRATE],
            "c_bot_vss_f": b["ubot"]["VSS"], "c_bot_sub_f": b["ubot"][SUBSTRATE],
            # interior unit of a column: difference of the 3- and 1-unit harnesses over two units
            "xt_top_agg_f": (b["xt3"]["AGG"] - b["xt1"]["AGG"]) / 2,
            "xt_top_sub_f": (b["xt3"][SUBSTRATE] - b["xt1"][SUBSTRATE]) / 2,
            "end_top_agg_f": b["xt1"]["AGG"], "end_top_sub_f": b["xt1"][SUBSTRATE],
        }
    worst = lambda k: max((v[k] for v in corners.values()), key=abs)  # noqa: E731
    plate = _magic_plate_cap(body)
    cm = corners[cfg.corners[0].name]["c_model_f"]
    lines = [spec["c_rel_err"].evaluate(worst("c_rel_err")),
             spec["top_xtalk_aF"].evaluate(worst("xt_top_agg_f") * 1e18),
             spec["top_substrate_aF"].evaluate(worst("xt_top_sub_f") * 1e18)]
    return {"corners": corners, "spec": lines, "extracted_spice": pex,
            "double_count": {"magic_top_bot_parasitic_f": plate, "rel_to_model": plate / cm,
                             "note": "Magic's TOP-BOT parasitic scales with the capm area (not with met4 or via3 coverage): inside capm "
                                     "only the MiM dielectric separates the plates, and the model (area incl. dw fringe) "
                                     "already holds it, so C_top_bot over-states the unit by this amount"}}

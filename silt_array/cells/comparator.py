"""StrongARM latch comparator with output inverters, drawn with klayout.db.

Circuit (clk high = evaluate, clk low = reset):
    M1/M2  input pair (inp -> xp, inn -> xn), sources on `tail`         nfet_01v8_lvt
    MT     tail switch (clk)                                             nfet_01v8_lvt
    M3/M4  latch NMOS: an (gate ap) over xp, ap (gate an) over xn        nfet_01v8_lvt
    M5/M6  latch PMOS: an (gate ap), ap (gate an) to vdd                 pfet_01v8_lvt
    R1..R4 reset PMOS (clk): an, ap, xp, xn to vdd                       pfet_01v8_lvt
    inverters an -> outp, ap -> outn (outputs low in reset; inp > inn makes outp high)
    TP/TN  offset trim (foreground calibration): on each integrating node a bank of binary-weighted MOS
           capacitors, nfet_01v8_lvt W_trim x L_trim unit fingers with drain and source on the node (xp / xn)
           and the gate on a trim bit (trp<k> / trn<k>, 2^k fingers for bit k)            nfet_01v8_lvt

Offset trim. A bit at VDD puts an inversion channel under its fingers once the node has fallen one threshold
below VDD in the integration phase, so that side integrates on a larger capacitance, falls more slowly and
the comparator needs more input on that side: trp bits raise the offset (decision at inp - inn = +V_os),
trn bits lower it. A bit at VSS leaves only the fingers' junction and overlap capacitance, the same on both
sides (the banks are mirror images), so code 0 (all bits low) is the untrimmed comparator with a slightly
larger node capacitance. Gate-on-bit rather than gate-on-node: the channel engages only in the second half
of the integration, so one minimum finger (0.42 x 0.35 um) moves the offset by 0.35 mV instead of 0.8 mV
(schematic, tt 27 C): a step the 0.25 mV residual (step / sqrt(12) plus calibration error) leaves room
for. On the extracted cell (more node capacitance) that finger gave only 0.14 mV (tt/-40 C) to 0.21 mV
(tt/85 C) per code, 31 codes = 2.95 raw sigmas at tt/-40 C, short of the +-3 sigma range the review asks
at every corner, so the unit finger is 0.84 x 0.35 um (about twice the step and range; the residual,
~0.05 mV with the 0.42 um unit, stays well inside 0.25 mV). The bank on a node draws no static current
and needs no switch in series with the node.
Cost: the banks' off-state capacitance (junctions of the shared strips, gate overlaps, the bank's bus)
loads xp / xn at every code. Extracted, code 0, at V_CM 0.6 V against the pre-trim cell (f2f16c1):
decision 10.4 -> 16.6 ns (ss/-40 C), energy 369 -> 575 fJ (ss/-40 C), 637 -> 831 fJ (ff/85 C). Open: a
longer, narrower unit (same gate area, half the strip width and overlap, e.g. 0.42 x 0.7 um) should keep the
step and range at about half that load; not yet characterised. The signed trim
code c (-(2^B - 1) .. 2^B - 1) sets the trn bank to c when c > 0 and the trp bank to -c when c < 0
(trim_bits(): the pin voltages of a code).
"""
from __future__ import annotations

import itertools
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import klayout.db as kdb

from ..tech import Technology
from .common import Cell

BASE_PINS = ["inp", "inn", "clk", "outp", "outn", "vdd", "vss"]
TRIM_BITS = 5                      # bits per side; the pin list below is fixed by it


def trim_pins(bits: int = TRIM_BITS) -> list[str]:
    return [f"trp{k}" for k in range(bits)] + [f"trn{k}" for k in range(bits)]


PINS = BASE_PINS + trim_pins()     # trim control pins at the end: existing instantiations extend simply


def trim_bits(code: int, bits: int = TRIM_BITS) -> dict[str, int]:
    """Pin -> logic level (0/1) of signed trim code `code`: c > 0 engages trn (lowers the offset), c < 0 trp."""
    if abs(code) > 2 ** bits - 1:
        raise ValueError(f"trim code {code} outside +-{2 ** bits - 1}")
    out = {pn: 0 for pn in trim_pins(bits)}
    side = "trn" if code > 0 else "trp"
    for k in range(bits):
        if abs(code) >> k & 1:
            out[f"{side}{k}"] = 1
    return out


# Trim code of the converter-level benches (extract: C_p,in and carry transitions; sim: C on P/N and the full
# ADC). They simulate nominal devices, whose offset (cells/comparator.json: trim.offset0_v, the systematic
# ~0.1 mV) is below half a trim step, so the calibration picks code 0 for them; mismatch enters those benches
# as a series offset drawn with the TRIMMED residual sigma (offset_mc.sigma_v), the offset the calibrated
# converter sees. Code 0 also keeps every trim capacitor off: the nominal load on xp / xn.
SYSTEM_TRIM_CODE = 0


def trim_tie(low: str, high: str, code: int = SYSTEM_TRIM_CODE) -> str:
    """Nets for the trim pins of an instance (appended after its vss): `high` for a set bit, `low` else."""
    return " ".join(high if v else low for v in trim_bits(code).values())


@dataclass(frozen=True)
class CompParams:
    """Finger width per row (um) and finger counts. Rows: input pair (ABBA groups of two fingers), NMOS
    (tail, latch, inverters), PMOS (latch, reset, inverters)."""
    w_in: float = 4.5      # input-pair finger width
    nf_in: int = 16        # fingers per input device (multiple of 4; groups of two, see pair_pattern)
    l_in: float = 0.5
    w_n: float = 1.0       # NMOS-row finger width
    nf_tail: int = 4       # even: the tail sits in the middle of the NMOS row, mirror-symmetric
    nf_ln: int = 2         # latch NMOS, per side (even)
    nf_bn: int = 1         # inverter NMOS, per side
    w_p: float = 1.0       # PMOS-row finger width
    nf_lp: int = 2         # latch PMOS, per side (even)
    nf_bp: int = 2         # inverter PMOS, per side
    nf_rst: int = 1        # each reset PMOS
    l: float = 0.35        # every device but the input pair and the trim
    w_trim: float = 0.84   # trim unit finger (MOS capacitor) width
    l_trim: float = 0.35   # and length

    @property
    def trim_bits(self) -> int:
        return TRIM_BITS

    @classmethod
    def from_dict(cls, d: dict | None) -> "CompParams":
        return cls(**(d or {}))


def devices(p: CompParams, trim_swapped: bool = False) -> list[tuple[str, str, str, str, str, str, float, float, int]]:
    """(name, kind, d, g, s, b, W_total, L, nf) of every transistor. `trim_swapped` plants a fault for the
    tests: each trim bank on the other node (trp bits on xn), a trim of the wrong polarity."""
    n, pk = "nfet", "pfet"
    xa, xb = ("xn", "xp") if trim_swapped else ("xp", "xn")
    trim = [(f"T{side.upper()}{k}", n, x, f"tr{side}{k}", x, "vss", p.w_trim * 2 ** k, p.l_trim, 2 ** k)
            for side, x in (("p", xa), ("n", xb)) for k in range(p.trim_bits)]
    return trim + [
        ("M1", n, "xp", "inp", "tail", "vss", p.w_in * p.nf_in, p.l_in, p.nf_in),
        ("M2", n, "xn", "inn", "tail", "vss", p.w_in * p.nf_in, p.l_in, p.nf_in),
        ("MT", n, "tail", "clk", "vss", "vss", p.w_n * p.nf_tail, p.l, p.nf_tail),
        ("M3", n, "an", "ap", "xp", "vss", p.w_n * p.nf_ln, p.l, p.nf_ln),
        ("M4", n, "ap", "an", "xn", "vss", p.w_n * p.nf_ln, p.l, p.nf_ln),
        ("M5", pk, "an", "ap", "vdd", "vdd", p.w_p * p.nf_lp, p.l, p.nf_lp),
        ("M6", pk, "ap", "an", "vdd", "vdd", p.w_p * p.nf_lp, p.l, p.nf_lp),
        ("R1", pk, "an", "clk", "vdd", "vdd", p.w_p * p.nf_rst, p.l, p.nf_rst),
        ("R2", pk, "ap", "clk", "vdd", "vdd", p.w_p * p.nf_rst, p.l, p.nf_rst),
        ("R3", pk, "xp", "clk", "vdd", "vdd", p.w_p * p.nf_rst, p.l, p.nf_rst),
        ("R4", pk, "xn", "clk", "vdd", "vdd", p.w_p * p.nf_rst, p.l, p.nf_rst),
        ("B1", n, "outp", "an", "vss", "vss", p.w_n * p.nf_bn, p.l, p.nf_bn),
        ("B2", pk, "outp", "an", "vdd", "vdd", p.w_p * p.nf_bp, p.l, p.nf_bp),
        ("B3", n, "outn", "ap", "vss", "vss", p.w_n * p.nf_bn, p.l, p.nf_bn),
        ("B4", pk, "outn", "ap", "vdd", "vdd", p.w_p * p.nf_bp, p.l, p.nf_bp),
    ]


def netlist(tech: Technology, p: CompParams, name: str = "comparator", fingers: bool = False,
            trim_swapped: bool = False) -> str:
    """The LVS reference (one line per device, W total, nf fingers), or with fingers=True one instance per
    finger, as Magic extracts them: the form to simulate. ngspice picks the model bin by the total W but
    evaluates the binned parameters at W/nf, which for the 1 um fingers here lands outside the bin (BSIM4
    stops on pclm < 0 in the mismatch sections); single-finger instances also draw mismatch per finger."""
    lines = [f".subckt {name} {' '.join(PINS)}"]
    for dev, kind, d, g, s, b, w, l, nf in devices(p, trim_swapped):
        if fingers:
            lines += [f"X{dev}_{k} {d} {g} {s} {b} {tech.devices[kind]} W={w / nf:g} L={l:g} nf=1" for k in range(nf)]
        else:
            lines.append(f"X{dev} {d} {g} {s} {b} {tech.devices[kind]} W={w:g} L={l:g} nf={nf}")
    return "\n".join(lines + [f".ends {name}", ""])


def params_dict(p: CompParams) -> dict:
    return asdict(p)


# ---------------------------------------------------------------------------------------------- layout
# Floorplan, top to bottom: channel C0 | PMOS row (in n-well, n-tap above) | C1 | NMOS row (p-tap below)
# | C2 | input-pair row (p-tap below) | C3. Every transistor row is a set of diffusion islands; each S/D
# strip carries a licon/li/mcon column and a met1 strap DOWN to a met2 bus of its net in the channel
# below; every gate has a poly head ABOVE the diffusion (licon/li/mcon) and a met1 stub UP to a met2 bus
# in the channel above. In a channel the buses reached from above sit above those reached from below, so
# a strap and a stub never overlap even where their x coincide. Vertical met3 trunks left and right of
# the rows join each net's buses (via2); differential nets get mirrored trunks (p side left, n side
# right), shared nets (clk, vdd, vss, tail) one trunk on each side. Pins are the met3 trunks.

LEFT = ("tail", "vss", "vdd", "clk", "outp", "an", "xp", "inp",     # trunks left of the rows, inner to outer;
        *(f"trp{k}" for k in range(TRIM_BITS)))                     # the right side mirrors them (p <-> n)


@dataclass(frozen=True)
class Island:
    strips: tuple[str, ...]     # n+1 source/drain nets, left to right
    gates: tuple[str, ...]      # n gate nets


@dataclass(frozen=True)
class Row:
    kind: str                   # "nfet" | "pfet"
    w: float                    # finger width (um)
    l: float
    islands: tuple[Island, ...]


def _fingers(a: str, g: str, b: str, nf: int) -> Island:
    """nf fingers of one device, strips alternating a, b, a, ... starting at a."""
    return Island(tuple(a if k % 2 == 0 else b for k in range(nf + 1)), (g,) * nf)


def _join(*parts: Island) -> Island:
    strips, gates = list(parts[0].strips), list(parts[0].gates)
    for p in parts[1:]:
        if p.strips[0] != strips[-1]:
            raise ValueError(f"cannot share diffusion {strips[-1]} / {p.strips[0]}")
        strips += p.strips[1:]
        gates += p.gates
    return Island(tuple(strips), tuple(gates))


def _mirror(i: Island) -> Island:
    return Island(tuple(SWAP.get(n, n) for n in reversed(i.strips)), tuple(SWAP.get(n, n) for n in reversed(i.gates)))


def pair_pattern(nf_in: int) -> tuple[str, ...]:
    """Drain order of the input pair's two-finger groups (nf_in groups in all): common centroid (both
    devices' group positions average to the row centre) and mirror-swap symmetric (group i and group
    n-1-i belong to different devices), so the mirrored routing sees both sides alike. Among such orders
    the most interleaved one (shortest run of one device, then fewest neighbours alike) is taken."""
    n, half = nf_in, nf_in // 2
    best = None
    for code in range(2 ** half):
        h = ["xp" if code >> i & 1 else "xn" for i in range(half)]
        seq = h + [SWAP[x] for x in reversed(h)]
        cp = sum(i for i, x in enumerate(seq) if x == "xp")
        if 2 * cp != (n - 1) * n // 2:          # centroid of xp groups = (n - 1) / 2
            continue
        runs = [len(list(g)) for _, g in itertools.groupby(seq)]
        key = (max(runs), sum(r - 1 for r in runs), seq)
        best = key if best is None or key < best else best
    if best is None:
        raise ValueError(f"no common-centroid mirror-symmetric order for nf_in={nf_in}")
    return tuple(best[2])


def trim_island(p: CompParams) -> Island:
    """The xp trim bank: every strip on xp (one shared diffusion), gates LSB first, 2^k fingers of bit k."""
    gates = tuple(f"trp{k}" for k in range(p.trim_bits) for _ in range(2 ** k))
    return Island(("xp",) * (len(gates) + 1), gates)


def rows(p: CompParams) -> tuple[Row, Row, Row, Row]:
    """PMOS, NMOS, input-pair and trim rows; each mirror-symmetric (p side left)."""
    if p.nf_in % 4 or p.nf_tail % 2 or p.nf_ln % 2 or p.nf_lp % 2 or p.nf_bp % 2 or not p.nf_rst % 2 \
            or not p.nf_bn % 2:
        raise ValueError("nf_in must be a multiple of 4, nf_tail/nf_ln/nf_lp/nf_bp even, nf_rst/nf_bn odd "
                         "(the shared-diffusion chains need it)")
    left_p = _join(_fingers("xp", "clk", "vdd", p.nf_rst), _fingers("vdd", "an", "outp", p.nf_bp),
                   _fingers("vdd", "clk", "an", p.nf_rst), _fingers("an", "ap", "vdd", p.nf_lp))
    prow = Row("pfet", p.w_p, p.l, (left_p, _mirror(left_p)))
    latch = _fingers("an", "ap", "xp", p.nf_ln)
    centre = _join(_fingers("outp", "an", "vss", p.nf_bn), _fingers("vss", "clk", "tail", p.nf_tail // 2))
    centre = _join(centre, _mirror(centre))
    nrow = Row("nfet", p.w_n, p.l, (latch, centre, _mirror(latch)))
    pair = _join(*[_fingers("tail", "inp" if x == "xp" else "inn", x, 2) for x in pair_pattern(p.nf_in)])
    irow = Row("nfet", p.w_in, p.l_in, (pair,))
    trim = trim_island(p)
    trow = Row("nfet", p.w_trim, p.l_trim, (trim, _mirror(trim)))
    return prow, nrow, irow, trow


class _Canvas:
    def __init__(self, tech: Technology, layout: kdb.Layout, cell: kdb.Cell):
        self.tech, self.layout, self.cell = tech, layout, cell

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        b = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(*self.tech.layers[layer])).insert(b)
        return b

    def pin(self, metal: str, text: str, b: kdb.Box) -> None:
        """Pin shape on <metal>_pin plus its label on <metal>_label: Magic reads both as a port."""
        self.cell.shapes(self.layout.layer(*self.tech.layers[f"{metal}_pin"])).insert(b)
        self.cell.shapes(self.layout.layer(*self.tech.layers[f"{metal}_label"])).insert(
            kdb.Text(text, kdb.Trans(b.center().x, b.center().y)))


class _R:
    """Rule values in nm, and the dimensions derived from them."""

    def __init__(self, tech: Technology):
        r = lambda n: int(round(tech.rule(n) * 1000))  # noqa: E731
        self.lc, self.lsp, self.lgate, self.lend = r("licon.1"), r("licon.2"), r("licon.11"), r("licon.5c")
        self.lpoly, self.ldiff_poly = r("licon.8a"), r("licon.14")
        self.li_e, self.li_sp, self.li_area = r("li.5"), r("li.3"), tech.rule("li.6") * 1e6
        self.mc, self.msp, self.m1e2, self.m1sp = r("mcon.1"), r("mcon.2"), r("met1.5"), r("m1.2")
        self.v1, self.v1e = r("via.1a_a"), max(r("via.5a"), r("m2.5"))
        # met2 around via2 on two adjacent edges: Magic's rule is named "via2.4a - via2.4"
        self.v2, self.v2e = r("via2.1a_a"), max(r("via2.5"), r("m3.4"), r("via2.4") + r("via2.4a - via2.4"))
        self.m2sp, self.m3sp = r("m2.2"), r("m3.2")
        self.m3area = int(tech.rule("m3.6") * 1e6)
        self.pend, self.pdiff, self.penc = r("poly.8"), r("poly.4"), r("poly.7")
        self.difsp, self.imp, self.lvt = r("difftap.3"), r("implant.enc_diff"), r("lvtn.enc_gate")
        self.npc, self.tap_x = r("npc.enc_licon"), r("licon.7")
        self.nw = max(r("diff/tap.8"), r("diff/tap.10"))
        self.end = max(self.lend + self.lc + self.lgate, self.penc)     # outer S/D strip
        self.sd = 2 * self.lgate + self.lc                              # inner S/D strip
        self.strap = self.v1 + 2 * self.v1e                             # met1 strap / stub width
        self.bus = self.v2 + 2 * self.v2e                               # met2 bus width
        self.pitch = self.bus + self.m2sp
        self.trunk = self.v2 + 2 * self.v2e
        self.tpitch = self.trunk + self.m3sp


def _rows_at(lo: int, hi: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit in [lo, hi], centred, on the 5 nm grid."""
    n = max(1, (hi - lo + space) // (size + space))
    start = lo + (hi - lo - (n * size + (n - 1) * space)) // 2
    return [start - start % 5 + i * (size + space) for i in range(n)]


@dataclass
class _Conn:
    net: str
    x: int          # centre of the met1 strap/stub
    y: int          # where it leaves the row (top of a strap going down, bottom of a stub going up)
    up: bool


@dataclass
class _RowGeom:
    conns: list[_Conn]
    x0: int
    x1: int
    y0: int          # lowest drawn shape (tap)
    y1: int          # highest drawn shape


def _island_width(R: _R, i: Island, L: int) -> int:
    n = len(i.gates)
    return 2 * R.end + n * L + (n - 1) * R.sd


def _row_width(R: _R, row: Row) -> int:
    L = int(round(row.l * 1000))
    return sum(_island_width(R, i, L) for i in row.islands) + (len(row.islands) - 1) * R.difsp


def _draw_row(cv: _Canvas, R: _R, row: Row, xc: int, y: int) -> _RowGeom:
    """Draw `row` centred on x = xc with its diffusion bottom at y."""
    L, W = int(round(row.l * 1000)), int(round(row.w * 1000))
    if L < R.lc + 2 * R.lpoly:
        raise ValueError(f"L={row.l} um leaves no room for a gate contact on the finger")
    width = _row_width(R, row)
    x = xc - width // 2
    x -= x % 5
    xl = x
    h = R.lc // 2
    crow = _rows_at(y + R.lend, y + W - R.lend, R.lc, R.lsp)
    li_lo, li_hi = crow[0] - R.li_e, crow[-1] + R.lc + R.li_e
    mrow = _rows_at(li_lo, li_hi, R.mc, R.msp)
    m1_hi = mrow[-1] + R.mc + R.m1e2
    pad_e = max(R.li_e, -(-int((R.li_area / R.lc - R.lc) / 2) // 5) * 5 + 5)     # gate li pad: li.6 area
    yh = max(y + W + R.ldiff_poly, li_hi + R.li_sp + pad_e, m1_hi + R.m1sp + R.m1e2)
    yh += (-yh) % 5
    ptop = yh + R.lc + R.lpoly
    conns, heads = [], []
    for isl in row.islands:
        cxs = [x + R.lend + h]
        gxs = []
        gx = x + R.end
        for _ in isl.gates:
            gxs.append(gx)
            cxs.append(gx + L + R.lgate + h)
            gx += L + R.sd
        xr = gxs[-1] + L + R.end
        cxs[-1] = xr - R.lend - h
        cv.box("diff", x, y, xr, y + W)
        for net, cx in zip(isl.strips, cxs):
            for cy in crow:
                cv.box("licon", cx - h, cy, cx + h, cy + R.lc)
            cv.box("li", cx - h, li_lo, cx + h, li_hi)
            for my in mrow:
                cv.box("mcon", cx - R.mc // 2, my, cx + R.mc // 2, my + R.mc)
            conns.append(_Conn(net, cx, m1_hi, up=False))
        for net, gx in zip(isl.gates, gxs):
            gc = gx + L // 2
            gc -= gc % 5
            cv.box("poly", gx, y - R.pend, gx + L, ptop)
            cv.box("licon", gc - h, yh, gc + h, yh + R.lc)
            cv.box("li", gc - h, yh - pad_e, gc + h, yh + R.lc + pad_e)
            cv.box("mcon", gc - R.mc // 2, yh, gc + R.mc // 2, yh + R.mc)
            conns.append(_Conn(net, gc, yh - R.m1e2, up=True))
            heads.append(gc)
        x = xr + R.difsp
    xr = x - R.difsp
    cv.box("npc", min(heads) - h - R.npc, yh - R.npc, max(heads) + h + R.npc, yh + R.lc + R.npc)
    nwell = row.kind == "pfet"
    cv.box("lvtn", xl - R.lvt, y - R.lvt, xr + R.lvt, y + W + R.lvt)
    # body tap strip: below the diffusion (nfet: straps cross it on met1), above the heads (pfet)
    if nwell:
        lc_y = max(ptop + R.pdiff + R.lend, yh + R.lc + pad_e + R.li_sp, yh + R.lc + R.npc + R.difsp)
    else:
        lc_y = y - max(R.difsp, 2 * R.imp) - R.lend - R.lc
    lc_y -= lc_y % 5
    t_lo, t_hi = lc_y - R.lend, lc_y + R.lc + R.lend
    tx0, tx1 = xl - 4 * R.strap, xr + 4 * R.strap
    cv.box("tap", tx0, t_lo, tx1, t_hi)
    for cx in _rows_at(tx0 + R.tap_x, tx1 - R.tap_x, R.lc, R.lsp):
        cv.box("licon", cx, lc_y, cx + R.lc, lc_y + R.lc)
    cv.box("li", tx0 + R.tap_x - R.li_e, lc_y, tx1 - R.tap_x + R.li_e, lc_y + R.lc)
    body = "vdd" if nwell else "vss"
    for ex in (tx0 + 2 * R.strap, tx1 - 2 * R.strap):
        cv.box("mcon", ex - R.mc // 2, lc_y, ex + R.mc // 2, lc_y + R.mc)
        conns.append(_Conn(body, ex, lc_y - R.m1e2 if nwell else lc_y + R.mc + R.m1e2, up=nwell))
    if nwell:
        mid = y + W + R.imp
        cv.box("psdm", xl - R.imp, y - R.imp, xr + R.imp, mid)
        cv.box("nsdm", tx0 - R.imp, max(t_lo - R.imp, mid), tx1 + R.imp, t_hi + R.imp)
        cv.box("nwell", tx0 - R.nw, y - R.nw, tx1 + R.nw, t_hi + R.nw)
        return _RowGeom(conns, tx0, tx1, y - R.nw, t_hi + R.nw)
    mid = y - (y - t_hi) // 2       # device implant and tap implant meet half-way
    mid -= mid % 5
    cv.box("nsdm", xl - R.imp, mid, xr + R.imp, y + W + R.imp)
    cv.box("psdm", tx0 - R.imp, t_lo - R.imp, tx1 + R.imp, mid)
    return _RowGeom(conns, tx0, tx1, t_lo - R.imp, ptop)


SWAP = {"xp": "xn", "an": "ap", "outp": "outn", "inp": "inn", **{f"trp{k}": f"trn{k}" for k in range(TRIM_BITS)}}
SWAP.update({v: k for k, v in list(SWAP.items())})
SHARED_ORDER = ("vdd", "vss", "clk", "tail")
MARGIN_NM = 300


@dataclass
class _Bus:
    net: str
    up: bool          # reached from the row below (True) or above (False)
    channel: int
    x0: int
    x1: int
    y: int = 0        # bottom edge


@dataclass(frozen=True)
class _Trunks:
    left: dict[str, int]      # net -> trunk left edge
    right: dict[str, int]
    x0: int                   # row extent (taps included)
    x1: int


def _tracks(R: _R, T: _Trunks, conns: list[_Conn], up: bool, ch: int) -> list[list[_Bus]]:
    """Tracks of one group of a channel, each a list of bus segments on one y, all mirror-swap symmetric:
    a shared net runs full width; a differential pair whose p side connects only left of the axis and n
    side only right shares one split track; a pair connecting on both halves gets two full-width tracks
    between vss shields, so both see the same neighbours."""
    nets = {c.net for c in conns if c.up == up}
    xs = {n: [c.x for c in conns if c.up == up and c.net == n] for n in nets}
    reach = R.v1 // 2 + R.v1e

    def full(n: str) -> _Bus:
        return _Bus(n, up, ch, T.left[n] if n in T.left else T.x0,
                    T.right[n] + R.trunk if n in T.right else T.x1)

    out = [[full(n)] for n in SHARED_ORDER if n in nets]
    pairs, split = [], []
    for pn in ("outp", "an", "xp", "inp", *(f"trp{k}" for k in range(TRIM_BITS))):
        nn = SWAP[pn]
        if pn not in nets and nn not in nets:
            continue
        if max(xs.get(pn, [-1])) < 0 and min(xs.get(nn, [1])) > 0:
            p_end, n_start = max(xs.get(pn, [-reach])) + reach, min(xs.get(nn, [reach])) - reach
            if n_start - p_end < R.m2sp:
                raise ValueError(f"split track {pn}/{nn}: segments {n_start - p_end} nm apart")
            split.append([_Bus(pn, up, ch, T.left[pn], p_end), _Bus(nn, up, ch, n_start, T.right[nn] + R.trunk)])
        else:
            pairs.append((pn, nn))
    out += split
    for pn, nn in pairs:
        if not out or out[-1][0].net != "vss":
            out.append([full("vss")])
        out += [[full(pn)], [full(nn)], [full("vss")]]
    return out


def _trunks(R: _R, geoms: list[_RowGeom]) -> _Trunks:
    x0, x1 = min(g.x0 for g in geoms), max(g.x1 for g in geoms)
    gap = 2 * R.pitch
    left = {n: x0 - gap - k * R.tpitch - R.trunk for k, n in enumerate(LEFT)}
    right = {n: -x - R.trunk for n, x in ((SWAP.get(n, n), x) for n, x in left.items())}
    return _Trunks(left, right, x0, x1)


def comparator(tech: Technology, p: CompParams = CompParams(), name: str = "comparator",
               open_net: str | None = None) -> Cell:
    """Layout and reference netlist. `open_net` plants a fault for the tests: the via2s joining that net's
    bottom-channel bus to its left trunk are left out (an open the LVS must catch)."""
    R = _R(tech)
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    order = rows(p)[::-1]          # trim, input pair, NMOS, PMOS: bottom-up
    cells, geoms = [], []
    for k, row in enumerate(order):
        tmp = layout.create_cell(f"_row{k}")
        geoms.append(_draw_row(_Canvas(tech, layout, tmp), R, row, 0, 0))
        cells.append(tmp)
    T = _trunks(R, geoms)
    # channel k lies below row k (channel len(order) above the top row); bottom-up placement
    y, buses, below = 0, [], []
    for k in range(len(order) + 1):
        down = geoms[k].conns if k < len(order) else []
        tracks = _tracks(R, T, down, False, k) + _tracks(R, T, below, True, k)
        ct = y + 2 * MARGIN_NM + len(tracks) * R.pitch - R.m2sp
        for i, tr in enumerate(tracks):
            for b in tr:
                b.y = ct - MARGIN_NM - (i + 1) * R.bus - i * R.m2sp
                buses.append(b)
        if k == len(order):
            break
        g = geoms[k]
        y_row = ct - g.y0
        top.insert(kdb.CellInstArray(cells[k].cell_index(), kdb.Trans(0, y_row)))
        g.conns = [_Conn(c.net, c.x, c.y + y_row, c.up) for c in g.conns]
        below = g.conns
        y = y_row + g.y1
    top.flatten(-1, True)
    _route(_Canvas(tech, layout, top), R, geoms, buses, T, open_net)
    return Cell(name, layout, netlist(tech, p, name), PINS, params_dict(p))


def _route(cv: _Canvas, R: _R, geoms: list[_RowGeom], buses: list[_Bus], T: _Trunks,
           open_net: str | None) -> None:
    """Straps/stubs to their buses (via1), buses to trunks (via2), trunks as pins."""
    hw = R.strap // 2
    for k, g in enumerate(geoms):
        for c in g.conns:
            ch = k + 1 if c.up else k
            b = next(b for b in buses if (b.net, b.up, b.channel) == (c.net, c.up, ch) and b.x0 < c.x < b.x1)
            # a pair on two full-width tracks: both nets' straps run across both tracks (via on their own),
            # so each crosses the other's bus and both are equally long
            partner = [o.y for o in buses if (o.net, o.up, o.channel) == (SWAP.get(c.net), c.up, ch)
                       and o.x0 < -c.x < o.x1 and b.x1 - b.x0 > T.x1 - T.x0]
            if c.up:
                cv.box("met1", c.x - hw, c.y, c.x + hw, max([b.y] + partner) + R.bus)
            else:
                cv.box("met1", c.x - hw, min([b.y] + partner), c.x + hw, c.y)
            vy = b.y + R.bus // 2
            cv.box("via", c.x - R.v1 // 2, vy - R.v1 // 2, c.x + R.v1 // 2, vy + R.v1 // 2)
    span: dict[tuple[str, int], list[int]] = {}
    for b in buses:
        cv.box("met2", b.x0, b.y, b.x1, b.y + R.bus)
        for tx in (T.left.get(b.net), T.right.get(b.net)):
            if tx is None or not b.x0 <= tx < b.x1 or (b.net == open_net and tx == T.left.get(b.net) and b.channel == 0):
                continue
            vy = b.y + R.bus // 2
            cv.box("via2", tx + R.v2e, vy - R.v2 // 2, tx + R.v2e + R.v2, vy + R.v2 // 2)
            span.setdefault((b.net, tx), []).append(b.y)
    for (net, tx), ys in span.items():
        y0, y1 = min(ys), max(ys) + R.bus
        short = max(0, R.m3area // R.trunk + 5 - (y1 - y0)) // 2          # a one-bus trunk: met3 min area
        short += short % 5
        b = cv.box("met3", tx, y0 - short, tx + R.trunk, y1 + short)
        if net in PINS:
            cv.pin("met3", net, b)
    box = cv.cell.bbox()
    cv.box("prbndry", box.left, box.bottom, box.right, box.top)


# ---------------------------------------------------------------------------------------------- sign-off
def bench_setup(cfg, bench: dict, mc_runs: int | None = None):
    """BenchSetup from the configuration (`cells: comparator: bench:`) and the global numbers."""
    from .bench_comparator import BenchSetup
    keys = set(BenchSetup.__dataclass_fields__) - {"vdd", "lsb", "mc_runs", "mc_seed"}
    unknown = set(bench) - keys - {"cm_decision", "jobs"}
    if unknown:
        raise ValueError(f"cells.comparator.bench: unknown keys {sorted(unknown)}")
    kw = {k: tuple(v) if isinstance(v, list) else v for k, v in bench.items() if k in keys}
    return BenchSetup(vdd=cfg.vdd, lsb=2 * cfg.vref_msb / 2 ** cfg.n, mc_runs=mc_runs or cfg.mc_runs_ci,
                      mc_seed=cfg.mc_seed, **kw)


def characterise(tech: Technology, cfg, outdir: Path, mc_runs: int | None = None) -> dict:
    """DRC, LVS, Magic extraction with parasitic caps, then every bench on the extracted netlist over
    cfg.corners; spec lines from cfg.spec (comp_noise_rms, comp_offset_sigma on the raw offset sigma) and
    cells.comparator.spec (offset_residual_sigma on the trimmed residual, ...)."""
    from ..extract.magic import extract
    from ..verify.cell import verify_cell
    from .stage import cell_config
    conf = cell_config(cfg, "comparator")
    p = CompParams.from_dict(conf.get("params"))
    s = bench_setup(cfg, conf.get("bench") or {}, mc_runs)
    cell = comparator(tech, p)
    v = verify_cell(tech, cell, Path(outdir))
    res = {"cell": cell.name, "kind": "comparator", "params": params_dict(p),
           **{k: v[k] for k in ("drc_magic", "drc_klayout", "lvs")}}
    if not v["lvs"]["pass"]:
        return {**res, "spec": [], "pass": False, "note": "LVS failed: benches not run on the extracted netlist"}
    work = Path(outdir).resolve() / cell.name
    pex = extract(tech, v["views"]["gds"], cell.name, work, parasitics=True)
    bench = run_benches(tech, s, pex.read_text(), cell.name, list(cfg.corners), work / "bench",
                        int((conf.get("bench") or {}).get("jobs", 3)),
                        [float(x) for x in (conf.get("bench") or {}).get("cm_decision", s.cms)])
    res.update(bench)
    res["extracted_spice"] = pex
    res["summary"] = summary(s, bench)
    res["spec"] = evaluate(cfg, conf, s, bench)
    res["pass"] = v["clean"] and all(x["pass"] for x in res["spec"])
    return res


def run_benches(tech: Technology, s, spice: str, cell: str, corners: list, workdir: Path, jobs: int = 3,
                cms_end: list[float] | None = None) -> dict:
    """Every bench at every corner on one netlist: {"corners": {name: {...}}, "dut": path}. The decision time
    with the trim banks fully loaded (decision_trim_loaded) is taken over `cms_end` (default: every bench
    common mode)."""
    from concurrent.futures import ThreadPoolExecutor

    from . import bench_comparator as B
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    dut = B.load_dut(tech, spice, cell)
    dut_path = workdir / f"{cell}.dut.spice"
    dut_path.write_text(dut.text)
    procs = sorted({c.process for c in corners})
    temps = {pr: sorted(c.temp_c for c in corners if c.process == pr) for pr in procs}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        mc = {c.name: ex.submit(B.offset_mc, tech, s, dut_path, c, workdir) for c in corners}
        sweep = {c.name: ex.submit(B.trim_sweep, tech, s, dut_path, c, workdir) for c in corners}
        noise = {c.name: ex.submit(B.noise, tech, s, dut, c, workdir) for c in corners}
        loaded = {pr: ex.submit(B.decision_trim_loaded, tech, replace(s, cms=tuple(cms_end or s.cms)), dut_path, pr,
                                temps[pr], workdir) for pr in procs}
        tran = {pr: ex.submit(B.transient, tech, s, dut_path, pr, temps[pr], workdir) for pr in procs}
        cin = {pr: ex.submit(B.input_cap, tech, s, dut_path, pr, temps[pr], workdir) for pr in procs}
        out = {}
        for c in corners:
            t = tran[c.process].result()[c.temp_c]
            out[c.name] = {"corner": c.name, "process": c.process, "temp_c": c.temp_c,
                           "decision": {f"{cm:g}": d for cm, d in t["by_cm"].items()},
                           "c_in": cin[c.process].result()[c.temp_c], "offset_mc": mc[c.name].result(),
                           "trim": sweep[c.name].result(),
                           "decision_trim_loaded": {f"{cm:g}": d for cm, d in
                                                    loaded[c.process].result()[c.temp_c]["by_cm"].items()},
                           "noise": noise[c.name].result()}
    return {"corners": out, "dut": dut_path, "bench_setup": s.__dict__}


def summary(s, bench: dict) -> dict:
    """Per corner, the numbers a reader (and the extraction loop: c_in_reset_ff) wants at a glance."""
    vcm = f"{s.vcm:g}"
    out = {}
    for name, c in bench["corners"].items():
        d = c["decision"][vcm]
        out[name] = {
            "offset_mean_mv": c["offset_mc"]["mean_v"] * 1e3, "offset_sigma_mv": c["offset_mc"]["sigma_v"] * 1e3,
            "offset_raw_mean_mv": c["offset_mc"]["raw_mean_v"] * 1e3,
            "offset_raw_sigma_mv": c["offset_mc"]["raw_sigma_v"] * 1e3,
            "trim_step_mv": c["trim"]["step_v"] * 1e3, "trim_range_sigma": trim_range_sigma(c),
            "trim_code_nominal": int(round(c["trim"]["offset0_v"] / c["trim"]["step_v"])),
            # the code calibrated at the bench's vcm, used at other input common modes (bench.cm_check)
            "offset_cm_check_sigma_mv": {v: {"raw": d["raw_sigma_v"] * 1e3, "trimmed": d["trimmed_sigma_v"] * 1e3}
                                         for v, d in c["offset_mc"].get("cm_check", {}).items()},
            "t_dec_trim_loaded_ns_by_cm": {cm: (x["t_dec_s"] * 1e9 if x["correct"] else None)
                                           for cm, x in c["decision_trim_loaded"].items()},
            "trim_codes": c["offset_mc"]["codes"],
            "offset_systematic_mv": c["noise"]["offset_noiseless_v"] * 1e3,
            "noise_mv": c["noise"]["sigma_v"] * 1e3, "noise_se_mv": c["noise"]["sigma_se_v"] * 1e3,
            "noise_lsb": c["noise"]["sigma_v"] / s.lsb,
            "t_dec_ns_by_cm": {cm: (x["t_dec_s"] * 1e9 if x["correct"] else None) for cm, x in c["decision"].items()},
            "energy_fj": max(d[sg]["energy_j"] for sg in ("pos", "neg")) * 1e15,
            "kick_at_decision_mv": max((d[sg]["kick_diff_at_dec_v"] for sg in ("pos", "neg")), key=abs) * 1e3,
            "kick_peak_mv": max((d[sg]["kick_diff_peak_v"] for sg in ("pos", "neg")), key=abs) * 1e3,
            "kick_residual_mv": max((d[sg]["kick_diff_end_v"] for sg in ("pos", "neg")), key=abs) * 1e3,
            "kick_cm_peak_mv": min(d[sg]["kick_cm_peak_v"] for sg in ("pos", "neg")) * 1e3,
            "kick_charge_fc": max((d[sg]["kick_diff_peak_v"] for sg in ("pos", "neg")), key=abs) / 2 * s.c_dac_f * 1e15,
            "c_in_reset_ff": c["c_in"]["reset"]["c_in_f"] * 1e15, "c_in_eval_ff": c["c_in"]["eval"]["c_in_f"] * 1e15,
        }
    return out


def trim_range_sigma(c: dict) -> float:
    """Trim range at one corner in raw offset sigmas: the smaller of the two shifts the end codes make on
    nominal devices (trim_sweep), each taken with the sign the trim's polarity promises (the most negative
    code raises the offset, the most positive lowers it), over that corner's raw Monte Carlo sigma. A
    wrong-polarity trim comes out negative."""
    t = c["trim"]
    return min(t["range_hi_v"], -t["range_lo_v"]) / c["offset_mc"]["raw_sigma_v"]


def offset_residual_limit_v(cfg) -> tuple[float, str]:
    """The comparator offset sigma the calibrated converter may see (V) and where it comes from: the cell line
    cells.comparator.spec.offset_residual_sigma (trimmed residual), else, in a configuration without that line,
    the spec line comp_offset_sigma. Used where no comparator bench result exists yet."""
    from .stage import cell_spec
    line = cell_spec(cfg, "comparator").get("offset_residual_sigma")
    if line is not None:
        return line.limit * 1e-3, "cell limit cells.comparator.spec.offset_residual_sigma (trimmed residual)"
    return cfg.spec["comp_offset_sigma"].limit * 1e-3, "spec limit comp_offset_sigma (no offset_residual_sigma line)"


def noise_budget_lsb(cfg) -> tuple[float, str]:
    """The comparator noise the system models draw when no bench result exists (LSB) and where it comes from: the
    derived budget cells.comparator.spec.noise_budget_rms, else the table's row comp_noise_rms."""
    from .stage import cell_spec
    line = cell_spec(cfg, "comparator").get("noise_budget_rms")
    if line is not None:
        return line.limit, "cell limit cells.comparator.spec.noise_budget_rms (derived budget)"
    return cfg.spec["comp_noise_rms"].limit, "spec limit comp_noise_rms (no noise_budget_rms line)"


def _worst(values: list[float], key=abs) -> float:
    return max(values, key=key)


def evaluate(cfg, conf: dict, s, bench: dict) -> list[dict]:
    from .stage import cell_spec
    spec = cell_spec(cfg, "comparator")
    cs = bench["corners"].values()
    cm_dec = [float(x) for x in (conf.get("bench") or {}).get("cm_decision", s.cms)]
    vcm = f"{s.vcm:g}"

    def t_dec(c: dict, cm: str) -> float:
        d = c["decision"][cm]
        return d["t_dec_s"] if d["correct"] else float("inf")

    ok_cms = [cm for cm in s.cms if all(t_dec(c, f"{cm:g}") <= s.t_budget_s for c in cs)]
    low = min((cm for cm in ok_cms if all(x in ok_cms for x in s.cms if cm <= x <= max(s.cms))), default=float("inf"))
    lines = [
        # the table's row on the raw (untrimmed, code 0) offset sigma; the trimmed residual (offset at the code the
        # foreground calibration picks, bench_comparator.offset_mc) is the cell line offset_residual_sigma
        {**cfg.spec["comp_offset_sigma"].evaluate(max(c["offset_mc"]["raw_sigma_v"] for c in cs) * 1e3),
         "source": f"cells/comparator.json: Monte Carlo offset, raw (trim code 0) at V_CM {vcm} V, worst corner "
                   f"(trimmed residual up to {max(c['offset_mc']['sigma_v'] for c in cs) * 1e3:.3f} mV: "
                   f"offset_residual_sigma)"},
        {**spec["offset_residual_sigma"].evaluate(max(c["offset_mc"]["sigma_v"] for c in cs) * 1e3),
         "source": f"cells/comparator.json: Monte Carlo offset after foreground trim calibration at V_CM {vcm} V "
                   f"(residual at the calibrated code), worst corner"},
        spec["trim_range_sigma"].evaluate(min(trim_range_sigma(c) for c in cs)),
        cfg.spec["comp_noise_rms"].evaluate(max(c["noise"]["sigma_v"] for c in cs) / s.lsb),
        *([spec["noise_budget_rms"].evaluate(max(c["noise"]["sigma_v"] for c in cs) / s.lsb)]
          if "noise_budget_rms" in spec else []),     # the design's tighter budget of the same figure
        spec["t_decision_ns"].evaluate(max(t_dec(c, f"{cm:g}") for c in cs for cm in cm_dec) * 1e9),
        spec["cm_low_v"].evaluate(low),
        spec["energy_fj"].evaluate(max(max(c["decision"][vcm][sg]["energy_j"] for sg in ("pos", "neg"))
                                       for c in cs) * 1e15),
        spec["kick_residual_lsb"].evaluate(_worst([c["decision"][vcm][sg]["kick_diff_end_v"] / s.lsb
                                                   for c in cs for sg in ("pos", "neg")])),
    ]
    return lines

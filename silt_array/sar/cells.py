"""Which sky130_fd_sc_hd cell each leaf of sar_cells.v stands for, and its delays from the liberty."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..tech import Technology
from . import liberty

SLEW_NS = 0.1     # input transition assumed for every arc (a short, locally driven net)
LOAD_PF = 0.005   # output load assumed for every arc: about two fanouts plus local wire


@dataclass(frozen=True)
class Leaf:
    module: str
    libcell: str
    inputs: tuple[str, ...]     # Verilog pin -> liberty pin, in order
    lib_inputs: tuple[str, ...]
    output: str
    lib_output: str


LEAVES = {
    "sar_inv": Leaf("sar_inv", "sky130_fd_sc_hd__inv_1", ("a",), ("A",), "y", "Y"),
    "sar_nor2": Leaf("sar_nor2", "sky130_fd_sc_hd__nor2_1", ("a", "b"), ("A", "B"), "y", "Y"),
    "sar_nand2": Leaf("sar_nand2", "sky130_fd_sc_hd__nand2_1", ("a", "b"), ("A", "B"), "y", "Y"),
    "sar_dly": Leaf("sar_dly", "sky130_fd_sc_hd__dlygate4sd3_1", ("a",), ("A",), "y", "X"),
    "sar_dffr": Leaf("sar_dffr", "sky130_fd_sc_hd__dfrtp_1", ("d", "clk", "rn"), ("D", "CLK", "RESET_B"), "q", "Q"),
}

# Liberty corner standing in for each process corner. The kit characterises sky130_fd_sc_hd at
# 1.28 V (ss) at the lowest; tt and ff exist only at >= 1.56 V, so those delays are faster than the real
# 1.2 V ones. What the gating needs is the ratio of the delay element to clock-to-Q + gate, which these
# cells keep across corners (see the report).
LIB_CORNER = {"ss": "ss_n40C_1v28", "tt": "tt_025C_1v80", "ff": "ff_n40C_1v56"}

_LIB_NAME = re.compile(r"^(?P<proc>[a-z]+)_(?P<neg>n?)(?P<temp>\d+)C_(?P<vi>\d+)v(?P<vf>\d+)$")


@dataclass(frozen=True)
class LibPVT:
    process: str
    temp_c: float
    vdd: float


def liberty_pvt(lib_corner: str) -> LibPVT:
    """Process, temperature and voltage of a sky130_fd_sc_hd Liberty corner name: `ss_n40C_1v28` -> ss, -40 C,
    1.28 V; `tt_025C_1v80` -> tt, 25 C, 1.80 V (the kit writes n for a negative temperature, v for the point)."""
    m = _LIB_NAME.match(lib_corner)
    if not m:
        raise ValueError(f"not a Liberty corner name (<process>_[n]<T>C_<V>v<VV>): {lib_corner!r}")
    t = float(m["temp"]) * (-1 if m["neg"] else 1)
    return LibPVT(m["proc"], t, float(f"{m['vi']}.{m['vf']}"))


@dataclass(frozen=True)
class Timing:
    """Leaf delays (ps) for one liberty corner; `no_delay` plants the 'delayed clock removed' fault."""
    corner: str
    inv: tuple[int, int]
    nor: tuple[int, int]
    nand: tuple[int, int]
    dly: tuple[int, int]
    dff_cq: tuple[int, int]
    dff_rst: int

    def defines(self) -> dict[str, int]:
        return {"SAR_INV_R": self.inv[0], "SAR_INV_F": self.inv[1], "SAR_NOR_R": self.nor[0],
                "SAR_NOR_F": self.nor[1], "SAR_NAND_R": self.nand[0], "SAR_NAND_F": self.nand[1],
                "SAR_DLY_R": self.dly[0], "SAR_DLY_F": self.dly[1], "SAR_DFF_CQR": self.dff_cq[0],
                "SAR_DFF_CQF": self.dff_cq[1], "SAR_DFF_RST": self.dff_rst}

    def without_delay_element(self) -> "Timing":
        return Timing(self.corner + "_nodly", self.inv, self.nor, self.nand, (0, 0), self.dff_cq, self.dff_rst)


def _ps(ns: float) -> int:
    return max(1, round(ns * 1000))


def timing(tech: Technology, lib_corner: str) -> Timing:
    path = liberty.lib_path(tech, lib_corner)

    def rf(leaf: str, related: str) -> tuple[int, int]:
        lf = LEAVES[leaf]
        c = liberty.cell(path, lf.libcell)
        return tuple(_ps(c.delay(lf.lib_output, related, e, SLEW_NS, LOAD_PF)) for e in ("rise", "fall"))

    def worst(leaf: str) -> tuple[int, int]:
        arcs = [rf(leaf, p) for p in LEAVES[leaf].lib_inputs]
        return (max(a[0] for a in arcs), max(a[1] for a in arcs))

    dff = liberty.cell(path, LEAVES["sar_dffr"].libcell)
    return Timing(lib_corner, worst("sar_inv"), worst("sar_nor2"), worst("sar_nand2"), worst("sar_dly"),
                  rf("sar_dffr", "CLK"), _ps(dff.delay("Q", "RESET_B", "fall", SLEW_NS, LOAD_PF)))


def src(name: str) -> Path:
    return Path(__file__).with_name(name)

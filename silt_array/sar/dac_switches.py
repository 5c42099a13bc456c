"""The DAC's switch cells (silt_array.cells.bp_switch / cs_switch) as the controller's load in the
mixed-signal bench, and which of their devices connect each bottom plate to what.

Switches are found from the cell netlists, not named by hand: every device with a channel terminal on a
plate pin is a path from that plate, and devices joining the same two nets form one switch (a
transmission gate is one switch of two devices)."""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..cells import bp_switch, cs_switch
from ..tech import Technology


@dataclass(frozen=True)
class Device:
    path: str      # ngspice instance path ('xcs0.xmpa')
    kind: str      # 'n' or 'p'
    model: str
    gate: str      # node names as ngspice sees them from the top
    a: str
    b: str

    @property
    def vth_vec(self) -> str:
        return f"@m.{self.path}.m{self.model}[vth]"


@dataclass(frozen=True)
class Switch:
    plate: str
    to: str
    devices: tuple[Device, ...]

    @property
    def name(self) -> str:
        return f"{self.plate}->{self.to}"


@dataclass(frozen=True)
class Placed:
    """One switch-cell instance: its SPICE line and the switches on its plate pins."""
    line: str
    switches: tuple[Switch, ...]


def _subckt(netlist: str) -> tuple[str, list[str], list[list[str]]]:
    lines = [l.split() for l in netlist.splitlines() if l.strip() and not l.startswith("*")]
    head = next(l for l in lines if l[0].lower() == ".subckt")
    devs = [l for l in lines if l[0][0].upper() == "X"]
    return head[1], head[2:], devs


def place(netlist: str, inst: str, nets: dict[str, str], plates: tuple[str, ...]) -> Placed:
    """Instantiate a switch cell; `nets` maps its pins to top-level nets, `plates` names its plate pins."""
    name, pins, devs = _subckt(netlist)
    missing = set(pins) - set(nets)
    if missing:
        raise ValueError(f"{name}: pins {sorted(missing)} not connected")

    def node(n: str) -> str:
        return nets[n] if n in nets else f"{inst}.{n}".lower()

    paths: dict[tuple[str, str], list[Device]] = {}
    for d in devs:
        dr, g, s, _ = d[1:5]
        model = d[5]
        kind = "n" if "nfet" in model else "p" if "pfet" in model else ""
        for plate in plates:
            if kind and plate in (dr, s) and dr != s:     # drain = source: a compensation dummy, no path
                other = s if dr == plate else dr
                dev = Device(f"{inst}.{d[0]}".lower(), kind, model, node(g), node(plate), node(other))
                paths.setdefault((nets[plate], node(other)), []).append(dev)
    sws = tuple(Switch(p, o, tuple(ds)) for (p, o), ds in sorted(paths.items()))
    return Placed(f"{inst} {' '.join(nets[p] for p in pins)} {name}", sws)


def gate_node(control: str) -> str:
    """Top-level net of a controller output bit, after its output buffer ('cs_par[2]' -> 'g_cs_par_2')."""
    return "g_" + re.sub(r"\[(\d+)\]", r"_\1", control)


@dataclass(frozen=True)
class DacLoad:
    subckts: str
    instances: tuple[Placed, ...]

    @property
    def switches(self) -> list[Switch]:
        return [s for p in self.instances for s in p.switches]


def dac_load(tech: Technology, x: int, y: int) -> DacLoad:
    """The CS slices (2^j switch cells on plates cs<j>a/b for controller group j, LSB first) and 2(y-1) bottom-plate switch
    cells (plates bp<j><p|n>)."""
    bp, cs = bp_switch.generate(tech), cs_switch.generate(tech)
    inst = []
    for j in range(x - 1):
        for i in range(2 ** j):                  # one slice per unit (controller group j: 2^j units); shared plates here
            inst.append(place(cs.netlist, f"xcs{j}_{i}", {
                "SAMP": gate_node(f"cs_samp[{j}]"), "PAR": gate_node(f"cs_par[{j}]"), "ANTI": gate_node(f"cs_anti[{j}]"),
                "A": f"cs{j}a", "B": f"cs{j}b", "P": "vp", "N": "vn", "VREF": "vrefm", "VGND": "vgnd",
                "VDD": "vdd", "VSS": "0"}, ("A", "B")))
    for j in range(y - 1):
        for s in ("p", "n"):
            inst.append(place(bp.netlist, f"xbp{j}{s}", {
                "EN_REF": gate_node(f"mcs_{s}_ref[{j}]"), "EN_CM": gate_node(f"mcs_vcm[{j}]"),
                "EN_GND": gate_node(f"mcs_{s}_gnd[{j}]"), "BP": f"bp{j}{s}", "VREF": "vrefl", "VCM": "vcm",
                "VGND": "vgnd", "VDD": "vdd", "VSS": "0"}, ("BP",)))
    return DacLoad(bp.netlist + "\n" + cs.netlist, tuple(inst))


def expected_to(plate: str, code: int | None, n: int, x: int) -> str:
    """Where a plate must be connected: during sampling (code None) the idle reference, after a
    conversion what its bit selects (CS: ANTI for 1, PAR for 0; MCS: bit 1 -> P to ground, N to V_REF,LSB)."""
    if plate.startswith("cs"):
        j, side = int(plate[2:-1]), plate[-1]
        if code is None:
            return "vrefm" if side == "a" else "vgnd"
        anti = (code >> (n - x + 1 + j)) & 1
        return {("a", 0): "vp", ("b", 0): "vn", ("a", 1): "vn", ("b", 1): "vp"}[(side, anti)]
    j, side = int(plate[2:-1]), plate[-1]
    if code is None:
        return "vcm"
    bit = (code >> (j + 1)) & 1
    return "vgnd" if bit == (side == "p") else "vrefl"

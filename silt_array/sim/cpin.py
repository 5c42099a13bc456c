"""Capacitance on the comparator nodes P / N at the start of the conversion, measured on the assembled
circuit (DAC + both sampling switches in hold + comparator in reset, controls held at their post-sampling
levels) by an AC probe: C = Im(I) / (2 pi f) with 1 V AC on the node and the other node AC-grounded.

The behavioural model's C_p,in is this total minus the MCS weights and the direct P-N coupling (read from the
current the other node's source takes; a differential swing sees it twice): it holds the DAC's wiring and
plate couplings, the off switches' junctions and the comparator's input capacitance, which the readback of
capacitors alone cannot see (device capacitances are in the transistor models). Each CS plate is probed the
same way at its precharge level (a group's slices together); its total minus the group's weight is the
model's plate parasitic.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..cells.comparator import trim_tie
from ..tech import Technology
from . import ngspice
from .adc import Levels
from .netlist import Subckt, inline

F_HZ = 1e6


def deck(tech: Technology, process: str, temp_c: float, dac: Subckt, comparator: str, comparator_cell: str | None,
         switch: str, switch_cell: str, lev: Levels, plates: list[tuple[tuple[str, str], ...]]) -> str:
    ctl_high = {p for p in dac.pins if p == "SAMP" or re.fullmatch(r"[PN]CM\d+", p)}
    nets = {"P": "P", "N": "N", "VREFH": "vrefh", "VREFL": "vrefl", "VCM": "vcm", "VDD": "vdd", "VSS": "0"}
    d = [f"* C on P / N at the start of conversion ({process}, {temp_c:g} C)", tech.lib_line(process),
         f".temp {temp_c:g}", comparator, switch,
         f"Vdd vdd 0 {lev.vdd:g}", f"Vvrefh vrefh 0 {lev.vref_msb:g}", f"Vvrefl vrefl 0 {lev.vref_lsb:.7g}",
         f"Vvcm vcm 0 {lev.vcm:.7g}", f"Vin vin 0 {lev.vin_cm:g}", "Vlow lo 0 0", "Vhigh hi 0 " + f"{lev.vdd:g}",
         f"XSWP vin P lo vdd 0 {switch_cell}", f"XSWN vin N lo vdd 0 {switch_cell}",
         *([f"XCMP P N lo outp outn vdd 0 {trim_tie('0', 'vdd')} {comparator_cell}"] if comparator_cell else []),
         f"Vpp P_s 0 dc {lev.vin_cm:g} ac 1", "Rpp P_s P 1m", f"Vpn N_s 0 dc {lev.vin_cm:g} ac 0", "Rpn N_s N 1m"]
    nets.update({p: ("hi" if p in ctl_high else "lo") for p in dac.pins if p not in nets})
    d += inline(dac, nets, "dac_")
    # CS plates: a probe on every slice's plate net inside the DAC, at its precharge level (A at V_REF,MSB,
    # B at 0); a group's A (B) plates are driven together and their currents summed
    probes = [("P", ["vpp"]), ("N", ["vpn"])]
    for k, slices in enumerate(plates):
        for side, col, level in (("a", 0, lev.vref_msb), ("b", 1, 0.0)):
            srcs = [f"vq{side}{k}_{i}" for i in range(len(slices))]
            d += [f"{v} dac_{ab[col]} 0 dc {level:g} ac 0" for v, ab in zip(srcs, slices)]
            probes.append((f"{'AB'[col]}{k}", srcs))
    d += [".control", "set noaskquit"]
    for i, (label, srcs) in enumerate(probes):
        if i:
            d += [f"alter {v} acmag = 0" for v in probes[i - 1][1]]
        d += [f"alter {v} acmag = 1" for v in srcs]
        cur = " + ".join(f"{v}#branch" for v in srcs)
        d += [f"ac lin 1 {F_HZ:g} {F_HZ:g}", f"let c{i} = abs(imag({cur}))/(2*pi*{F_HZ:g})",
              f"echo CPIN {label} $&c{i}"]
        if label == "P":     # the current N's source takes is the direct P-N coupling
            d += [f"let cpn = abs(imag(vpn#branch))/(2*pi*{F_HZ:g})", "echo CPIN PN $&cpn"]
        d.append("destroy all")
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def measure(tech: Technology, process: str, temp_c: float, dac: Subckt, comparator: str, comparator_cell: str | None,
            switch: str, switch_cell: str, lev: Levels, plates: list[tuple[tuple[str, str], ...]], workdir: Path) -> dict[str, float]:
    """{name: F}: total capacitance on each comparator node (P, N; the other node AC-grounded), their direct
    coupling PN, and on the A and B plates of each CS group k (A<k>, B<k>: all its slices' plates together)."""
    out = ngspice.run(deck(tech, process, temp_c, dac, comparator, comparator_cell, switch, switch_cell, lev, plates),
                      workdir, "cpin")
    got = {m.group(1): float(m.group(2)) for m in re.finditer(r"^CPIN\s+(\S+)\s+(\S+)", out, re.M)}
    if set(got) != {"P", "N", "PN", *(f"{s}{k}" for k in range(len(plates)) for s in "AB")}:
        raise ngspice.NgspiceError(f"C on P/N not reported (see {workdir}/cpin.log)")
    return got

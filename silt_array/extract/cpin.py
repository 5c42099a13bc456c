"""C_p,in and the CS plate parasitics measured in ngspice on the extracted netlists.

The comparator-input node sees more than the DAC layout: the CS switches' junctions, the comparator's
input devices (in reset, clk low) and the sampling switches' output side (in hold, clk low). Those are device
capacitances, which an extracted netlist carries as transistor models, not as C elements, so they are
measured with a small-signal AC source on P (N at AC ground, and vice versa) at a frequency where every
switch is a short; the current N's source takes then is the direct P-N coupling (a differential swing sees
it twice, so the model holds it apart from C_p,in). The DAC is in its conversion state: SAMP low, fine groups on VCM, CS groups
disconnected, unless a case connects one (PAR/ANTI) to read that group's plate parasitic.
"""
from __future__ import annotations

import math
from pathlib import Path

from ..cells.comparator import trim_tie
from ..sim import ngspice
from ..tech import Corner, Technology

F_AC = 1e5


def deck(tech: Technology, cfg, corner: Corner, dac_text: str, dac_name: str, dac_pins: tuple[str, ...],
         comp_text: str, comp_cell: str, sw_text: str, sw_cell: str, vref_lsb: float) -> str:
    x, y = cfg.x, cfg.y
    vcm = vref_lsb / 2
    static = {"VREFH": cfg.vref_msb, "VREFL": vref_lsb, "VCM": vcm, "VDD": cfg.vdd, "VSS": 0.0, "SAMP": 0.0}
    static.update({f"{s}CM{k}": cfg.vdd for s in "PN" for k in range(y - 1)})
    lines = [ngspice.header(tech, corner.process, corner.temp_c), dac_text, comp_text, sw_text,
             f"XDAC {' '.join(dac_pins)} {dac_name}",
             f"XCMP P N 0 outp outn VDD 0 {trim_tie('0', 'VDD')} {comp_cell}",
             f"XSWP vinp P 0 VDD 0 {sw_cell}", f"XSWN vinn N 0 VDD 0 {sw_cell}",
             f"VINP vinp 0 {cfg.vref_msb / 2}", f"VINN vinn 0 {cfg.vref_msb / 2}",
             f"VMP P 0 DC {cfg.vref_msb / 2} AC 1", f"VMN N 0 DC {cfg.vref_msb / 2} AC 0"]
    for pin in dac_pins:
        if pin in ("P", "N"):
            continue
        if pin == "VSS":
            lines.append("VSSS VSS 0 0")
            continue
        lines.append(f"V{pin} {pin} 0 {static.get(pin, 0.0)}")
    cases = [("base", None)] + [(f"{c}{k}", f"{c}{k}") for c in ("PAR", "ANTI") for k in range(x - 1)]
    ctl = [".control", "set noaskquit"]
    for side in ("P", "N"):
        on, off = ("VMP", "VMN") if side == "P" else ("VMN", "VMP")
        ctl += [f"alter {on} ac = 1", f"alter {off} ac = 0"]
        for name, src in cases:
            if src:
                ctl.append(f"alter V{src} dc = {cfg.vdd}")
            ctl += [f"ac lin 1 {F_AC} {F_AC}", f"let c_{side}_{name} = abs(imag(i({on}))) / (2 * pi * {F_AC})",
                    f"print c_{side}_{name}"]
            if side == "P" and not src:     # the current N's source takes: the direct P-N coupling
                ctl += [f"let c_pn_base = abs(imag(i({off}))) / (2 * pi * {F_AC})", "print c_pn_base"]
            if src:
                ctl.append(f"alter V{src} dc = 0")
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def measure(tech: Technology, cfg, corner: Corner, workdir: Path, **kw) -> dict[str, float]:
    out = ngspice.run(deck(tech, cfg, corner, **kw), workdir, f"cpin_{corner.name}")
    vals = ngspice.values(out)
    res = {k: v for k, v in vals.items() if k.startswith("c_")}
    expect = 2 * (1 + 2 * (cfg.x - 1)) + 1
    if len(res) != expect or any(math.isnan(v) for v in res.values()):
        raise RuntimeError(f"C_p,in bench returned {len(res)} of {expect} values (see {workdir})")
    return res

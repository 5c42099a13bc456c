"""Corner pairs: what each sign-off corner loads, held against the specification's values.

Per corner the terms are the SPICE section of the kit's model library that a deck loads (its `.lib` line), the
capacitor and resistor corner that section includes (`parameters_cap_*`, `parameters_res_*`), Magic's extraction
style (the extraction script's `extract style`), the deck's temperature (`.temp`), the benches' supply, and the
controller's Liberty (process, voltage and temperature read from its name, against `sar.spec`'s
liberty_vdd_error and liberty_temp_error). The specification's values are `corner_pairs:` of the configuration,
the corner's own temperature and `vdd:`. `gather` reads the terms from the code, `problems` compares them; a
test plants one wrong term at a time.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .config import ConfigError
from .tech import Corner, Technology

EXTRACT_TCL = Path(__file__).parent / "extract" / "extract.tcl"
_PARAM = re.compile(r"parameters_(cap|res)_(\w+)\.spice")


@dataclass(frozen=True)
class PairSpec:
    spice: dict[str, str]        # process -> model-library section
    capres: dict[str, str]       # process -> "cap_<x>+res_<y>" that section must include
    extraction: str              # Magic extraction style, every corner
    vdd: float


def pair_spec(cfg_raw: dict) -> PairSpec:
    p = cfg_raw.get("corner_pairs")
    if not isinstance(p, dict) or any(k not in p for k in ("spice", "capres", "extraction")):
        raise ConfigError("corner_pairs: needs spice, capres and extraction")
    return PairSpec({str(k): str(v) for k, v in p["spice"].items()}, {str(k): str(v) for k, v in p["capres"].items()},
                    str(p["extraction"]), float(cfg_raw["vdd"]))


def section_capres(model_lib: Path, section: str) -> str | None:
    """'cap_<x>+res_<y>' included by `.lib section` ... `.endl` of the model library; None without the section."""
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", model_lib.read_text(), re.M | re.S | re.I)
    if m is None:
        return None
    found = dict(_PARAM.findall(m[1]))
    return f"cap_{found.get('cap', '?')}+res_{found.get('res', '?')}"


def extraction_style(script: Path) -> str | None:
    """The style the extraction script selects (`extract style X`); None when it relies on Magic's default."""
    m = re.search(r"^\s*extract\s+style\s+(\S+)\s*$", script.read_text(), re.M)
    return m[1] if m else None


def deck_corner(deck: str) -> tuple[str | None, float | None]:
    """(section, temperature) of a generated deck: its `.lib <file> <section>` and `.temp <t>` lines."""
    lib = re.search(r"^\.lib\s+\S+\s+(\S+)\s*$", deck, re.M | re.I)
    temp = re.search(r"^\.temp\s+(\S+)\s*$", deck, re.M | re.I)
    return (lib[1] if lib else None), (float(temp[1]) if temp else None)


def gather(tech: Technology, cfg, corners, extract_tcl: Path = EXTRACT_TCL,
           lib_corner: dict[str, str] | None = None) -> dict[str, dict]:
    """corner name -> its terms as the code loads them: the deck header the benches write (sim/ngspice.py), the
    section's cap/res corner, the extraction style, the benches' supply and the SAR stage's Liberty lines."""
    from .sar import stage as sar_stage
    from .sim import ngspice
    style = extraction_style(extract_tcl)
    sc = sar_stage.sar_config(cfg)
    out = {}
    for c in corners:
        section, temp = deck_corner(ngspice.header(tech, c.process, c.temp_c))
        lib = {l["name"]: l for l in sar_stage.liberty_lines([c], cfg.vdd, sc, lib_corner)}
        out[c.name] = {"corner": c, "spice": section, "temp_c": temp, "vdd": tech.vdd, "extraction": style,
                       "capres": section_capres(tech.model_lib, section) if section else None, "liberty": lib}
    return out


def problems(spec: PairSpec, terms: dict[str, dict]) -> list[tuple[str, str, str]]:
    """(corner, term, what) for every term that differs from the specification's value."""
    out = []
    for name, t in terms.items():
        c: Corner = t["corner"]
        want = {"spice": spec.spice.get(c.process), "capres": spec.capres.get(c.process),
                "extraction": spec.extraction}
        for term, w in want.items():
            if w is None or t[term] != w:
                out.append((name, term, f"{t[term]!r}, the specification's {w!r}"))
        if t["temp_c"] is None or abs(t["temp_c"] - c.temp_c) > 1e-9:
            out.append((name, "temp_c", f"deck at {t['temp_c']!r} C, corner at {c.temp_c:g} C"))
        if abs(t["vdd"] - spec.vdd) > 1e-9:
            out.append((name, "vdd", f"benches at {t['vdd']:g} V, the specification's {spec.vdd:g} V"))
        lib = t["liberty"]
        first = next(iter(lib.values()))        # every line of a corner reads the same Liberty
        if first["liberty_process"] != c.process:
            out.append((name, "liberty_process", f"{first['liberty']} for process {c.process}"))
        out += [(name, n, f"{l['value']:+g} {l['unit']}, limit {l['limit']:g}") for n, l in lib.items()
                if not l["pass"]]
    return out

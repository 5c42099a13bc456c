"""Conversion timing and corners against the specification (no ngspice).

- t_sample + n t_bit = 1/fs (the required 1 MS/s), the comparator bench's slot and evaluation window are the
  controller's, the switch benches' settling window (read from their decks and from the reasons of their lines)
  is clk high minus the logic share, the decision limit fits the evaluation window (silt_array/requirements.py
  timing_problems);
- every sign-off corner's SPICE section exists in the model library;
- the Liberty pairing of the SAR stage (silt_array/sar/stage.py liberty_lines) flags a wrong voltage or
  temperature;
- every sign-off corner's pairs (silt_array/pairs.py: SPICE section, cap/res corner, extraction style,
  temperature, supply, Liberty) equal the specification's values (configs/sar10.yaml corner_pairs).
Each comparison has a just-past case that fails and a just-inside case that passes."""
from __future__ import annotations

import copy
import re
import tempfile
from pathlib import Path

import pytest
import yaml

from silt_array import requirements as R
from silt_array.cells import bench_comparator
from silt_array.cells.comparator import bench_setup
from silt_array import pairs as P
from silt_array.config import ConfigError, load
from silt_array.sar import cells as sar_cells
from silt_array.sar import stage as sar_stage
from silt_array.tech import Corner, load as load_tech

ROOT = Path(__file__).resolve().parents[1]
CFG_PATH = ROOT / "configs" / "sar10.yaml"
RAW = yaml.safe_load(CFG_PATH.read_text())
REQ = R.load(ROOT / "configs" / "sar10.requirements.yaml")
PKG = ROOT / "silt_array" / "cells"


@pytest.fixture(scope="module")
def cfg():
    return load(CFG_PATH)


@pytest.fixture(scope="module")
def tech():
    return load_tech("sky130A")


def edited(edit) -> dict:
    c = copy.deepcopy(RAW)
    edit(c)
    return c


def _ns(s: str) -> float:
    return float(s) * 1e-9


def cs_deck_text() -> str:
    """The charge-sharing bench's deck at one corner as cs_bench writes it (on a stub netlist of the cell)."""
    from silt_array.cells import cs_switch
    from silt_array.cells.bench_switches import cs_deck
    tech, cfg = load_tech("sky130A"), load(CFG_PATH)
    with tempfile.TemporaryDirectory() as d:
        stub = Path(d) / "stub.spice"
        stub.write_text(f".subckt cs_switch {' '.join(cs_switch.PINS)}\n.ends\n")
        load_ = cs_switch.bench_load(tech, cfg, RAW["cells"]["cs_switch"]["load"])
        return cs_deck(tech, stub, "cs_switch", load_, "tt", [27.0])


def deck_windows() -> dict[str, float]:
    """Settling windows as the switch benches run them: from the end of the enable edge to the measurement."""
    bp = (PKG / "bench_bp.cir").read_text()
    cs = cs_deck_text()
    ref = re.search(r"Veref EN_REF 0 pwl\(0 0 \S+n 0 (\S+)n", bp)
    gnd = re.search(r"Vegnd EN_GND 0 pwl\(0 0 \S+n 0 (\S+)n", bp)
    r40 = re.search(r"meas tran r40 find v\(BP\) at=(\S+)n", bp)
    g40 = re.search(r"meas tran g40 find v\(BP\) at=(\S+)n", bp)
    par = re.search(r"Vpar PAR 0 pwl\(0 0 \S+n 0 (\S+)n", cs)
    fine = re.search(r"Vfp FP 0 pwl\(0 0 \S+n 0 (\S+)n", cs)
    vd40 = re.search(r"meas tran vd40_nom find vd at=(\S+)n", cs)
    vdf40 = re.search(r"meas tran vdf40_nom find vd at=(\S+)n", cs)
    found = dict(ref=ref, gnd=gnd, r40=r40, g40=g40, par=par, fine=fine, vd40=vd40, vdf40=vdf40)
    missing = [k for k, m in found.items() if m is None]
    assert not missing, f"bench decks changed: {missing} not found"
    return {"bp_switch bench, V_REF step": _ns(r40[1]) - _ns(ref[1]),
            "bp_switch bench, ground step": _ns(g40[1]) - _ns(gnd[1]),
            "cs_switch bench, charge sharing": _ns(vd40[1]) - _ns(par[1]),
            "cs_switch bench, fine step": _ns(vdf40[1]) - _ns(fine[1])}


def reason_windows(raw: dict) -> dict[str, float]:
    """The window each switch line's reason states ('40 ns ...')."""
    out = {}
    for cell, lines in (("bp_switch", ("settle_err", "ron_max")), ("cs_switch", ("settle_err", "fine_step_err"))):
        for name in lines:
            m = re.search(r"(\d+(?:\.\d+)?) ns", raw["cells"][cell]["spec"][name]["reason"])
            assert m, f"cells.{cell}.spec.{name}: reason states no window"
            out[f"cells.{cell}.spec.{name} reason"] = _ns(m[1])
    return out


def windows(raw: dict) -> dict[str, float]:
    return {**deck_windows(), **reason_windows(raw)}


# ------------------------------------------------------------------------------------------ conversion timing
def test_timing_of_the_config(cfg):
    s = bench_setup(cfg, RAW["cells"]["comparator"]["bench"])
    assert R.timing_problems(RAW, windows(RAW), s.t_budget_s) == []
    sc = sar_stage.sar_config(cfg)
    assert cfg.t_sample_s + cfg.n * sc.t_bit_s == pytest.approx(1 / float(REQ["conditions"]["resolution"]["fs_hz"]))
    assert list(deck_windows().values()) == pytest.approx([40e-9] * 4)


def _sar(**kw):
    return lambda c: c["sar"].update(kw)


def _bench(**kw):
    return lambda c: c["cells"]["comparator"]["bench"].update(kw)


@pytest.mark.parametrize("edit,key", [
    (_sar(t_bit_s=80.01e-9), "t_sample + n t_bit"),                       # 1000.1 ns conversion
    (lambda c: c["timing"].update(t_sample_s=200.1e-9), "t_sample + n t_bit"),
    (lambda c: c.update(fs_hz=1.001e6), "t_sample + n t_bit"),
    (_bench(t_slot_s=80.01e-9), "t_slot_s"),
    (_bench(t_eval_s=30.01e-9), "t_eval_s"),
    (_sar(t_clk_high_s=50.01e-9), "t_eval_s"),                             # moves the evaluation window too
    (_sar(t_logic_max_s=10.01e-9), "settling window"),
    (lambda c: c["cells"]["comparator"]["spec"]["t_decision_ns"].update(limit=30.01), "exceeds the evaluation"),
    (_sar(t_comp_s=19.99e-9), "plays back less"),
])
def test_timing_fault_fails(edit, key):
    raw = edited(edit)
    probs = R.timing_problems(raw, windows(raw), 20e-9)
    assert any(key in p for p in probs), probs


@pytest.mark.parametrize("edit", [
    lambda c: (c["cells"]["comparator"]["spec"]["t_decision_ns"].update(limit=30.0),   # fills the window,
               c["sar"].update(t_comp_s=30e-9)),                                        # played back in full
    lambda c: (c["cells"]["comparator"]["spec"]["t_decision_ns"].update(limit=19.99)),
    _sar(t_comp_s=25e-9),                                                              # plays back more
])
def test_timing_just_inside_passes(edit):
    raw = edited(edit)
    budget = raw["cells"]["comparator"]["spec"]["t_decision_ns"]["limit"] * 1e-9
    assert R.timing_problems(raw, windows(raw), budget) == []


def test_settling_window_fault():
    w = windows(RAW)
    assert R.timing_problems(RAW, {**w, "cs_switch bench, charge sharing": 40.01e-9}, 20e-9)
    assert R.timing_problems(RAW, {**w, "cells.bp_switch.spec.ron_max reason": 41e-9}, 20e-9)
    assert R.timing_problems(RAW, {**w, "cs_switch bench, fine step": 40e-9}, 20e-9) == []


def test_comparator_bench_budget_is_the_decision_limit(cfg):
    """The comparator bench's own decision budget (BenchSetup.t_budget_s: cm_low_v is read against it) is the
    t_decision_ns line; a bench budget off by 0.01 ns is caught."""
    s = bench_setup(cfg, RAW["cells"]["comparator"]["bench"])
    assert s.t_budget_s == pytest.approx(RAW["cells"]["comparator"]["spec"]["t_decision_ns"]["limit"] * 1e-9)
    assert R.timing_problems(RAW, None, s.t_budget_s + 0.01e-9)
    assert bench_comparator.BenchSetup.t_slot_s == RAW["cells"]["comparator"]["bench"]["t_slot_s"]


# ------------------------------------------------------------------------------------------ SPICE corners
def lib_sections(path: Path) -> set[str]:
    return {m[1] for m in re.finditer(r"^\.lib\s+(\S+)\s*$", path.read_text(), re.M | re.I)}


def section_problems(corners, corner_sections: dict[str, str], sections: set[str]) -> list[str]:
    out = []
    for c in corners:
        sec = corner_sections.get(c.process)
        if sec is None:
            out.append(f"{c.name}: no SPICE section for process {c.process!r}")
        elif sec not in sections:
            out.append(f"{c.name}: section {sec!r} is not a .lib section of the model library")
    return out


def test_corner_sections_exist_in_the_model_library(cfg, tech):
    sections = lib_sections(tech.model_lib)
    assert {"tt", "ss", "ff", "tt_mm", "ss_mm", "ff_mm"} <= sections
    assert section_problems(cfg.corners, tech.corner_sections, sections) == []
    assert section_problems(cfg.corners, tech.mismatch_sections, sections) == []     # Monte Carlo sections
    # a wrong section name and a process without a section are caught
    assert section_problems(cfg.corners, {**tech.corner_sections, "ss": "nokit"}, sections)
    assert section_problems([Corner("tt", 27.0)], {}, sections)


# ------------------------------------------------------------------------------------------ Liberty pairing
def test_liberty_name_parsing(tech):
    """The name carries the characterisation point; the file's own nom_voltage / nom_temperature agree."""
    from silt_array.sar import liberty
    assert sar_cells.liberty_pvt("ss_n40C_1v28") == sar_cells.LibPVT("ss", -40.0, 1.28)
    assert sar_cells.liberty_pvt("tt_025C_1v80") == sar_cells.LibPVT("tt", 25.0, 1.80)
    assert sar_cells.liberty_pvt("ff_100C_1v95") == sar_cells.LibPVT("ff", 100.0, 1.95)
    with pytest.raises(ValueError):
        sar_cells.liberty_pvt("nokit_1v2")
    for p, lib in sar_cells.LIB_CORNER.items():
        pvt = sar_cells.liberty_pvt(lib)
        assert pvt.process == p
        head = liberty.lib_path(tech, lib).open().read(20000)
        assert float(re.search(r"nom_voltage\s*:\s*([\d.]+)", head)[1]) == pytest.approx(pvt.vdd)
        assert float(re.search(r"nom_temperature\s*:\s*(-?[\d.]+)", head)[1]) == pytest.approx(pvt.temp_c)


def _lines(cfg, corners, lib):
    sc = sar_stage.sar_config(cfg)
    return {(l["corner"], l["name"]): l for l in sar_stage.liberty_lines(corners, cfg.vdd, sc, lib)}


@pytest.mark.parametrize("lib,ok", [("tt_025C_1v80", False), ("tt_025C_1v27", False), ("tt_025C_1v26", True),
                                    ("tt_025C_1v20", True), ("tt_025C_1v14", True), ("tt_025C_1v13", False)])
def test_liberty_voltage_against_vdd(cfg, lib, ok):
    """A 1.80 V Liberty for the 1.2 V supply fails; 1.2 V +-0.06 (the limit, on it) passes, 0.07 off fails."""
    ln = _lines(cfg, [Corner("tt", 25.0)], {"tt": lib})[("tt_25C", "liberty_vdd_error")]
    assert ln["pass"] is ok, ln


@pytest.mark.parametrize("lib,temp,ok", [("ss_n40C_1v20", 85.0, False), ("ss_100C_1v20", 85.0, False),
                                         ("ss_100C_1v20", 90.0, True), ("ss_n40C_1v20", -40.0, True),
                                         ("ss_n40C_1v20", -29.0, False), ("ss_n40C_1v20", -30.0, True)])
def test_liberty_temperature_against_the_corner(cfg, lib, temp, ok):
    """ss_n40C standing in for an 85 C corner fails; within 10 C passes."""
    c = Corner("ss", temp)
    ln = _lines(cfg, [c], {"ss": lib})[(c.name, "liberty_temp_error")]
    assert ln["pass"] is ok, ln


# ------------------------------------------------------------------------------------------ corner pairs
def _short_corners(cfg):
    return load(CFG_PATH, "short").corners


def _all_corners(cfg):
    return list(cfg.corners) + [c for c in _short_corners(cfg) if c not in cfg.corners]


def test_corner_pairs_of_the_config(cfg, tech):
    """Every sign-off corner (the six and the CI profile's) loads the specification's SPICE section, cap/res
    corner, extraction style, temperature and supply. The one term not met today is the controller's Liberty
    voltage and temperature (issue 23): each such pair at a CI corner must be a row of the unmet list, so the
    pair is reported, never taken as the expected result."""
    spec = P.pair_spec(RAW)
    probs = P.problems(spec, P.gather(tech, cfg, _all_corners(cfg)))
    assert {t for _, t, _ in probs} <= {"liberty_vdd_error", "liberty_temp_error"}, probs
    listed = {r["line"] for r in yaml.safe_load((ROOT / "configs/sar10.unmet.yaml").read_text())["runs"]["sar10_short"]}
    short = {c.name for c in _short_corners(cfg)}
    assert {f"sar.{t}@{c}" for c, t, _ in probs if c in short} <= listed


def test_corner_pairs_spec_values():
    """The specification's values themselves: the kit's own section per process, nominal cap/res, Magic's
    nominal extraction style, the required supply."""
    spec = P.pair_spec(RAW)
    assert spec.spice == {"tt": "tt", "ss": "ss", "ff": "ff"}
    assert set(spec.capres.values()) == {"cap_nom+res_nom"} and spec.extraction == "ngspice()"
    assert spec.vdd == float(REQ["conditions"]["vdd"]["value"])
    with pytest.raises(ConfigError):
        P.pair_spec({k: v for k, v in RAW.items() if k != "corner_pairs"})


def _pair_terms(cfg, tech):
    return P.gather(tech, cfg, [Corner("tt", -40.0), Corner("ss", 85.0), Corner("ff", -40.0)],
                    lib_corner={"tt": "tt_n40C_1v20", "ss": "ss_085C_1v20", "ff": "ff_n40C_1v20"})


def _plant(terms, corner, **kw):
    t = copy.deepcopy(terms)
    t[corner].update(kw)
    return t


def test_corner_pairs_all_met_with_a_matching_liberty(cfg, tech):
    """With a Liberty at each corner's own point every term is met: the just-inside case of each plant below."""
    assert P.problems(P.pair_spec(RAW), _pair_terms(cfg, tech)) == []


@pytest.mark.parametrize("corner,term,value", [
    ("ss_85C", "spice", "ff"), ("ss_85C", "spice", "ss_mm"), ("tt_m40C", "spice", None),
    ("ff_m40C", "capres", "cap_high+res_nom"), ("ff_m40C", "capres", "cap_nom+res_low"), ("tt_m40C", "capres", None),
    ("tt_m40C", "extraction", "ngspice(hrhc)"), ("ss_85C", "extraction", None),
    ("ss_85C", "temp_c", 85.001), ("tt_m40C", "temp_c", -39.999), ("ff_m40C", "temp_c", None),
    ("ff_m40C", "vdd", 1.2001), ("tt_m40C", "vdd", 1.1999),
])
def test_corner_pairs_one_term_one_step_past_fails(cfg, tech, corner, term, value):
    """One term of one corner one step off the specification's value (or missing) while every other term and
    corner is met: exactly that corner and term are reported."""
    probs = P.problems(P.pair_spec(RAW), _plant(_pair_terms(cfg, tech), corner, **{term: value}))
    assert [(c, t) for c, t, _ in probs] == [(corner, term)], probs


@pytest.mark.parametrize("lib_corner,bad", [
    ({"ss": "ff_085C_1v20"}, {"liberty_process"}),                  # another process's Liberty
    ({"ss": "ss_085C_1v26"}, set()),                                # 0.06 V off: on the limit
    ({"ss": "ss_085C_1v27"}, {"liberty_vdd_error"}),                # 0.07 V off
    ({"ss": "ss_085C_1v13"}, {"liberty_vdd_error"}),                # -0.07 V off
    ({"ss": "ss_095C_1v20"}, set()),                                # 10 C off: on the limit
    ({"ss": "ss_096C_1v20"}, {"liberty_temp_error"}),
    ({"ss": "ss_074C_1v20"}, {"liberty_temp_error"}),
])
def test_corner_pairs_liberty_one_corner(cfg, tech, lib_corner, bad):
    """The Liberty term of the ss/85 C corner planted, the other corners' Liberty at their own point."""
    libs = {"tt": "tt_n40C_1v20", "ss": "ss_085C_1v20", "ff": "ff_n40C_1v20", **lib_corner}
    terms = P.gather(tech, cfg, [Corner("tt", -40.0), Corner("ss", 85.0), Corner("ff", -40.0)], lib_corner=libs)
    probs = P.problems(P.pair_spec(RAW), terms)
    assert {(c, t) for c, t, _ in probs} == {("ss_85C", t) for t in bad}, probs


def test_corner_pair_readers(tech, tmp_path):
    """The readers the terms come from: a section's cap/res includes, the extraction script's style, a deck's
    section and temperature."""
    assert P.section_capres(tech.model_lib, "ss") == "cap_nom+res_nom"
    assert P.section_capres(tech.model_lib, "hh") == "cap_high+res_high"
    assert P.section_capres(tech.model_lib, "nokit") is None
    assert P.extraction_style(P.EXTRACT_TCL) == "ngspice()"
    tcl = tmp_path / "x.tcl"
    tcl.write_text("gds read x\nextract all\n")
    assert P.extraction_style(tcl) is None
    tcl.write_text("extract style ngspice(lrlc)\nextract all\n")
    assert P.extraction_style(tcl) == "ngspice(lrlc)"
    assert P.deck_corner("* x\n.lib /a/b.spice ff\n.temp -40\n") == ("ff", -40.0)
    assert P.deck_corner("* x\n") == (None, None)


def test_liberty_line_without_a_limit_fails(cfg, tmp_path):
    raw = edited(lambda c: c["sar"].pop("spec"))
    p = tmp_path / "nolimit.yaml"
    p.write_text(yaml.safe_dump(raw))
    c = load(p)
    lines = sar_stage.liberty_lines([Corner("ss", -40.0)], c.vdd, sar_stage.sar_config(c), {"ss": "ss_n40C_1v20"})
    assert lines and not any(l["pass"] for l in lines)

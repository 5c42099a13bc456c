"""Full-ADC transistor-level bench (silt_array/sim): netlist handling, deck structure, and one corner of
transistor-level conversions checked against the behavioural model, with a planted fault and a reduced
Monte Carlo. The comparator-noise runs (~11 min per conversion) run only through the stage."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from silt_array.config import load
from silt_array.extract import transitions as T
from silt_array.sar.stage import clocking, sar_config
from silt_array.sim import adc, codes as C, ngspice, netlist as N, run as R, stage as S, weights as W
from silt_array.sim.views import dac_view
from silt_array.tech import load as load_tech

ROOT = Path(__file__).resolve().parents[1]
CFG = ROOT / "configs" / "sar10.yaml"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def cfg():
    return load(CFG)


@pytest.fixture(scope="module")
def tech():
    return load_tech("sky130A")


def test_flatten_merges_correction_caps():
    """Magic's negative parent caps cancel the children's: merged values are physical, zero sums vanish."""
    sub = N.sanitize(N.flatten(N.parse((CASES / "sim_hier.spice").read_text()), "top", {"VSUBS": "VSS"}))
    caps = {frozenset(e.nodes): float(e.ref) for e in sub.elements if e.name.startswith("Cf")}
    assert caps[frozenset(("P", "Q"))] == pytest.approx(2.5e-15)
    assert frozenset(("P", "VSS")) not in caps                      # 2 x 0.5 fF - 1 fF
    assert caps[frozenset(("Q", "a_b_1"))] == pytest.approx(0.3e-15)
    assert sum(e.ref == "sky130_fd_pr__cap_mim_m3_1" for e in sub.elements) == 2
    assert all(float(c) > 0 for c in caps.values())


def test_sanitize_refuses_colliding_names():
    sub = N.Subckt("t", ("a",), (N.Element("R1", ("x/y", "x_y"), "1k", ()),))
    with pytest.raises(ValueError, match="collide"):
        N.sanitize(sub)


def test_code_set_and_control_map(cfg):
    codes = C.full_set(cfg.n, cfg.y)
    assert {31, 32, 33, 511, 512, 513, 991, 992, 993, 0, 1023} <= set(codes)
    assert len(codes) == 3 * 31 + 4
    # the centre of a code converts to that code with the ideal DAC
    from silt_array.analysis.design import nominal
    from silt_array.analysis.model import convert
    d = nominal(cfg, load_tech(cfg.tech), cp_in=0.0)
    vin = np.array(C.inputs(codes, cfg.n, cfg.vref_msb, 0.6))
    assert list(convert(d, vin[:, 0], vin[:, 1])) == codes
    m = adc.control_map(cfg.x, cfg.y)
    assert m["PAR0"] == f"cs_par[{cfg.x - 2}]" and m["ANTI3"] == "cs_anti[0]" and m["SAMP"] == f"cs_samp[{cfg.x - 2}]"
    assert m["PREF0"] == f"mcs_p_ref[{cfg.y - 2}]" and m["NGND4"] == "mcs_n_gnd[0]" and m["NCM1"] == m["PCM1"]


@pytest.fixture(scope="module")
def schematic(cfg, tech, tmp_path_factory):
    return dac_view(cfg, tech, tmp_path_factory.mktemp("views"), extracted=False)[0]


def test_weights_and_plants(cfg, tech, schematic):
    """Groups found from the devices; a planted W scale moves only its group; Monte Carlo is seeded."""
    w = W.read(tech, schematic, cfg.y, cfg.x)
    assert w.units_mcs["P"] == [16, 8, 4, 2, 1, 1] and w.units_cs == [8, 4, 2, 1]
    cu = w.c_mcs["P"][-1]
    assert np.allclose(w.c_mcs["N"], w.c_mcs["P"]) and np.allclose(w.c_mcs["P"], cu * np.array(w.units_mcs["P"]))
    pw = W.read(tech, W.scale_group_mim(schematic, tech, w.plates_cs[0], 1.03), cfg.y, cfg.x)
    rel = np.array(pw.c_cs) / np.array(w.c_cs) - 1
    assert rel[0] == pytest.approx(0.03 * 4.075 / 4.225, rel=0.05) and np.allclose(rel[1:], 0)
    a, b = (W.read(tech, W.perturb_mims(schematic, tech, 0.01, np.random.default_rng(7)), cfg.y, cfg.x) for _ in range(2))
    assert a.c_cs == b.c_cs and a.c_cs != w.c_cs


def test_deck_connects_every_port(cfg, tech, schematic, tmp_path):
    s = S.setup(cfg, extracted=False, root=tmp_path)
    b = s.bench
    from silt_array.sar import cells
    t = cells.timing(tech, cells.LIB_CORNER["tt"])
    sch = adc.Schedule(b.ck, cfg.n, 2, R.comparator_hold(t), 10e-12)
    vins = C.inputs([31, 512], cfg.n, cfg.vref_msb, 0.6)
    noise = adc.Noise(b.views.comparator.text, 1e-17, 40e-12)
    v = b.views
    quiet = adc.deck(tech, "tt", 27, schematic, v.comparator.text, v.comparator.cell, v.switch.text, v.switch.cell,
                     b.ctrl, t, sch, b.lev, vins, None)
    noisy = adc.deck(tech, "tt", 27, schematic, v.comparator.text, v.comparator.cell, v.switch.text, v.switch.cell,
                     b.ctrl, t, sch, b.lev, vins, noise)
    xdac = next(l for l in quiet.splitlines() if l.startswith("XDAC"))
    assert len(xdac.split()) == len(schematic.pins) + 2
    from silt_array.cells.comparator import PINS as CMP_PINS    # trim pins tied too (the calibrated code)
    xcmp = next(l for l in quiet.splitlines() if l.startswith("XCMP")).split()
    assert len(xcmp) == len(CMP_PINS) + 2 and xcmp[-1] == v.comparator.cell
    assert "trnoise" not in quiet and noisy.count("trnoise(") == 2
    assert quiet.count("meas tran code_") == 2 * cfg.n and quiet.count("meas tran vd_") == 2 * cfg.n
    assert 0 < R.comparator_hold(t) < (max(t.dff_cq) + min(t.dly)) * 1e-12


# ------------------------------------------------------------------ transistor level, one corner
PLANT = {"sim-swap-cs": 0}          # MSB coarse group's PAR and ANTI lines swapped in the deck
MC_RUNS, MC_CODES = 3, (512,)


@pytest.fixture(scope="module")
def corner_run(cfg, tmp_path_factory):
    """One ngspice batch on 2 processes: the test codes (2 chunks), the planted fault, 3 Monte Carlo samples.
    Hermetic: an empty build directory, so a local build (the loop's last pass and references, the cells'
    comparator data) does not change what is tested; the DAC is the tiler's nominal layout with the analysis
    references, as on a clean clone. The signed-off configuration's codes are the sim stage's (sim.json)."""
    root = tmp_path_factory.mktemp("sim")
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(type(cfg), "build_dir", property(lambda self: root / "build"))
        s = S.setup(cfg, root=root)
        corner = cfg.corners[0]
        s = replace(s, sc=replace(s.sc, chunk=2, mc_process=corner.process, mc_temp_c=corner.temp_c,
                                  mc_codes=MC_CODES))
        codes = list(s.sc.test_codes)      # sim: test_codes (first coarse/fine carry k-1, k and mid-scale)
        chunks = S.code_chunks(s, [corner], {"codes"}, {}, codes=codes)
        planted = S.code_chunks(s, [corner], {"codes"}, PLANT, codes=codes[-1:])
        mcc, mc = S.mc_chunks(s, MC_RUNS)
        preps = R.run_preps(s.bench, [corner], root, 2)
        res = R.run_chunks(s.bench, chunks + planted + mcc, preps, root, 2)
        nominal = [x for x in res if x[0].tag == "codes"]
        return {"s": s, "corner": corner, "preps": preps, "nominal": S.summarise(s, nominal, preps, None, {}),
                "planted": S.summarise(s, [x for x in res if x[0].tag.startswith("codes-")], preps, None, PLANT),
                "mc": S.summarise(s, [x for x in res if x[0].tag == "mc"], preps, mc, {})}


def _conv(d: dict, tag: str) -> list[dict]:
    return [c for t in d["corners"].values() for k, e in t.items() if k == tag for c in e["conversions"]]


@pytest.mark.slow
def test_decisions_follow_the_comparator_inputs(corner_run):
    """The chain comparator -> adc_bridge -> controller -> code: every output bit is the sign of V_P - V_N
    the comparator saw at its strobe (where that is clear of a tie)."""
    for c in _conv(corner_run["nominal"], "codes"):
        for i, r in enumerate(c["residues_v"]):
            if abs(r) > 1e-3:
                assert (c["code"] >> (len(c["residues_v"]) - 1 - i)) & 1 == int(r > 0), (c["code_in"], i, r)
        assert c["undecided_bits"] == 0


MODEL_CARRY_CODES = 3     # the capacitance model's known error at a coarse/fine carry (sim_carries, extract)


@pytest.mark.slow
def test_codes_follow_the_model(corner_run):
    """Mid-scale: the transistor-level code equals the model's. At the first coarse/fine carry the model is
    known to be up to 3 codes off (the transistor-level carry bench of the extraction loop measures why:
    plate leakage and channel charge that a capacitance model does not hold; the sim stage's codes_match
    line stays strict and reports it), so there the test bounds the difference instead."""
    conv = _conv(corner_run["nominal"], "codes")
    assert [c["code_in"] for c in conv] == list(corner_run["s"].sc.test_codes)
    mid = [c for c in conv if c["code_in"] == 2 ** (corner_run["s"].cfg.n - 1)]
    assert mid and all(c["match"] for c in mid), [(c["code"], c["model_code"]) for c in mid]
    far = [(c["code_in"], c["code"], c["model_code"]) for c in conv if abs(c["code"] - c["model_code"]) > MODEL_CARRY_CODES]
    assert not far, f"transistor-level code far from the model (input code, transistor, model): {far}"
    line = next(l for l in corner_run["nominal"]["spec"] if l["name"] == "codes_match")
    assert line["corner"] == corner_run["corner"].name and line["pass"] == all(c["match"] for c in conv)
    p = next(l for l in corner_run["nominal"]["spec"] if l["name"] == "power_total")
    assert 0 < p["value"] and "estimate" in p["source"]


@pytest.mark.slow
def test_planted_swap_fails_the_code_check(corner_run):
    """Swapping the MSB coarse group's PAR/ANTI lines must show as mismatching codes, with the code shown."""
    nominal = {c["code_in"]: c["code"] for c in _conv(corner_run["nominal"], "codes")}
    conv = [c for t in corner_run["planted"]["corners"].values() for e in t.values() for c in e["conversions"]]
    assert conv and all(not c["match"] for c in conv)
    assert all(c["code"] != nominal[c["code_in"]] for c in conv)
    line = next(l for l in corner_run["planted"]["spec"] if l["name"] == "codes_match")
    assert not line["pass"] and line["value"] == len(conv)
    assert "**NO**" in S.markdown(corner_run["planted"])


@pytest.mark.slow
def test_monte_carlo_reduced(corner_run):
    """3 fixed-seed samples (MiM units and comparator offset) x mid-scale: the model with each sample's own
    weights and offset predicts its codes."""
    d = corner_run["mc"]
    conv = _conv(d, "mc")
    assert len(conv) == MC_RUNS * len(MC_CODES)
    assert len({c["model_offset_v"] for c in conv}) == MC_RUNS
    bad = [(c["run"], c["code_in"], c["code"], c["model_code"]) for c in conv if not c["match"]]
    assert not bad, f"Monte Carlo sample codes != model (run, input code, transistor, model): {bad}"
    assert d["mc"]["runs"] == MC_RUNS and d["mc"]["seed"] == corner_run["s"].cfg.mc_seed


@pytest.mark.slow
def test_carry_bench_replays_the_conversions(corner_run, tmp_path):
    """The extraction loop's transistor-level carry bench (extract.transitions: ideal control sources apply
    a code's decisions) sees the same V_P - V_N before every decision as the full ADC (controller, drivers,
    comparator) that produced that code, within 1 LSB: its controls are wired and ordered as the real ones."""
    s, corner = corner_run["s"], corner_run["corner"]
    v, lev = s.bench.views, s.bench.lev
    kw = dict(dac_text=N.text(v.dac), dac_name=v.dac.name, dac_pins=tuple(v.dac.pins), comp_text=v.comparator.text,
              comp_cell=v.comparator.cell, sw_text=v.switch.text, sw_cell=v.switch.cell)
    conv = _conv(corner_run["nominal"], "codes")
    sc = sar_config(s.cfg)
    deck = T.deck(s.tech, corner, kw, s.cfg.x, s.cfg.y, s.cfg.n, lev.vdd, lev.vref_msb, lev.vref_lsb, lev.vin_cm,
                  T.Timing(clocking(s.cfg, sc), sc.t_logic_max_s), [(c["code"], c["vinp"] - c["vinn"]) for c in conv])
    vals = ngspice.values(ngspice.run(deck, tmp_path, "replay"))
    lsb = 2 * lev.vref_msb / 2 ** s.cfg.n
    for q, c in enumerate(conv):
        got = [vals[f"d_{q}_{i}"] for i in range(s.cfg.n)]
        assert np.allclose(got, c["residues_v"], atol=lsb), (c["code_in"], got, c["residues_v"])

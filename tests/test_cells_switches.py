"""DAC switches: drawn MOS generator, bottom-plate switch, charge-sharing switch.

Slow tests run Magic, KLayout, Netgen and ngspice: layout faults and a mis-sized device at one corner
(ss/-40 C, where the switches are weakest). The nominal cells' lines are the sign-off's (`make signoff-short`
at three corners, gated against configs/sar10.unmet.yaml; the full run's cells stage at six).
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from silt_array import config
from silt_array.cells import bp_switch, cs_switch
from silt_array.cells.common import Cell
from silt_array.cells.mos import Dev, _track_order, compose, mos
from silt_array.tech import Corner, load
from silt_array.verify.cell import verify_cell

CFG = Path(__file__).resolve().parents[1] / "configs" / "sar10.yaml"
SS_COLD = (Corner("ss", -40.0),)


@pytest.fixture(scope="module")
def tech():
    return load("sky130A")


@pytest.fixture(scope="module")
def cfg():
    return config.load(CFG)


def test_mos_dimensions_come_from_rules(tech):
    _, g = mos(tech, "nfet", 2.0, 0.35, 2)
    poly = g.shapes["poly"]
    diff = g.shapes["diff"][0]
    # gate overhang past the diffusion is poly.8, the diffusion extends poly.7 past the outer gates at least
    assert min(b.bottom for b in poly) == diff.bottom - round(tech.rule("poly.8") * 1000)
    assert min(b.left for b in poly) - diff.left >= round(tech.rule("poly.7") * 1000)
    with pytest.raises(ValueError):
        mos(tech, "nfet", 1.0, 0.15, 1)      # below the sign-off L


def test_track_order_rejects_a_cyclic_channel():
    # net a rises (nfet row) where b falls (pfet row) and vice versa at another x: no track order exists
    with pytest.raises(ValueError):
        _track_order([("a", 0), ("b", 1000)], [("b", 0), ("a", 1000)], ["a", "b"], 500)


@pytest.mark.slow
def test_mos_generator_is_drc_and_lvs_clean(tech, tmp_path):
    n = [Dev("M1", "nfet", 2.0, "D1", "G1", "S1", nf=2)]
    p = [Dev("M2", "pfet", 3.0, "D2", "G2", "S2", nf=3)]
    cell = compose(tech, "mos_pair", n, p, ["D1", "G1", "S1", "D2", "G2", "S2", "VDD", "VSS"])
    r = verify_cell(tech, cell, tmp_path)
    assert r["drc_magic"] == [] and r["drc_klayout"] == [] and r["lvs"]["pass"], r


@pytest.mark.slow
def test_bp_switch_opened_drain_fails_lvs(tech, tmp_path):
    good = bp_switch.generate(tech)
    bad = bp_switch.generate(tech, bp_switch.BpParams(open_bp_mg=True))
    ref = good.netlist.replace(f".subckt {good.name} ", f".subckt {bad.name} ")
    r = verify_cell(tech, Cell(bad.name, bad.layout, ref, bad.pins), tmp_path)
    assert r["drc_magic"] == [] and r["drc_klayout"] == []
    assert not r["lvs"]["pass"]


@pytest.mark.slow
def test_bp_switch_undersized_fails_settling(tech, cfg, tmp_path):
    """A long-channel minimum-width pass device (~90 kOhm) cannot settle 0.6 pF in 40 ns."""
    weak = replace(bp_switch.BpParams(), w_pass_um=0.42, l_um=6.0)
    r = bp_switch.characterise(tech, cfg, tmp_path, corners=SS_COLD, params=weak)
    assert r["clean"]
    lines = {s["name"]: s for s in r["spec"]}
    assert not lines["settle_err"]["pass"] and not lines["ron_max"]["pass"]
    assert not r["pass"]


@pytest.mark.slow
def test_cs_switch_opened_tg_fails_lvs(tech, tmp_path):
    good = cs_switch.generate(tech)
    bad = cs_switch.generate(tech, cs_switch.CsParams(open_tg=True))
    ref = good.netlist.replace(f".subckt {good.name} ", f".subckt {bad.name} ")
    r = verify_cell(tech, Cell(bad.name, bad.layout, ref, bad.pins), tmp_path)
    assert r["drc_magic"] == [] and r["drc_klayout"] == []
    assert not r["lvs"]["pass"]

import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from silt_array import tech as techmod
from silt_array.analysis import design
from silt_array.cli import main
from silt_array.config import load
from silt_array.datasheet.sources import dac_to_json
from silt_array.extract import loop
from silt_array.extract.readback import capacitances, net_total

ROOT = Path(__file__).resolve().parents[1]
TECH = techmod.load()


def test_group_lengths_make_the_coarse_weights_binary():
    """A part of each group's weight that does not scale with it (here 20 fF on every group's plate A) breaks
    the carries whatever V_REF,LSB is; the per-group unit lengths the loop asks for take it out, to within
    the length grid (one grid step on the 8-unit group is ~0.2 LSB)."""
    cfg = load(ROOT / "configs/sar10.yaml")
    ca, dw, k = TECH.mim["ca_f_per_um2"], TECH.mim["dw_um"], 0.3e-15
    c_of = lambda w, l: ca * (w + dw) * (l + dw) + k * 2 * (w + l + 2 * dw)  # noqa: E731
    units = 2.0 ** np.arange(cfg.x - 1)[::-1]
    w = 4.075
    d = design.nominal(cfg, TECH)

    def dac(ls):
        c = units * np.array([c_of(w, l) for l in ls])
        cpa = 0.5 * units * c_of(w, w) + 20e-15          # switch and wiring: independent of the unit's L
        dd = replace(d, c_cs=c, cpa_cs=cpa, cpb_cs=cpa)
        v = _carry_vref(dd, cfg.y)
        return replace(dd, vref_lsb=v, vcm=v / 2)

    before = dac([w] * (cfg.x - 1))
    assert loop.carry_error_lsb(before, cfg.y) > 1.0
    target = loop.effective_coarse_unit(before)
    ls = loop.coarse_unit_lengths(TECH, before, target, w, [w] * (cfg.x - 1))
    assert ls[0] > ls[-1]                      # the one-unit group carries all 20 fF on one unit: shortest
    assert loop.carry_error_lsb(dac(ls), cfg.y) < 0.25


def test_carry_error_sees_a_mis_scaled_coarse_unit():
    cfg = load(ROOT / "configs/sar10.yaml")
    d = design.nominal(cfg, TECH)
    assert loop.carry_error_lsb(d, cfg.y) < 1e-6
    assert loop.carry_error_lsb(replace(d, c_cs=d.c_cs * 1.01), cfg.y) > 0.25


def test_readback_sums_parasitics_and_mim_model():
    spice = ("* test\n.subckt t A B G\nXC1 A B sky130_fd_pr__cap_mim_m3_1 w=4 l=4\nC1 A G 1.5f\nC2 A B 0.25f\n"
             "C3 B G 2f\n.ends t\n")
    caps = capacitances(TECH, spice, "t")
    mim = TECH.mim["ca_f_per_um2"] * 4.15 ** 2
    assert caps[frozenset("AB")]["mim"] == pytest.approx(mim)
    assert net_total(caps, "A") == pytest.approx(mim + 1.75e-15)
    assert net_total(caps, "A", exclude={"B"}) == pytest.approx(1.5e-15)


def test_planted_cu_cs_scale_fails_dnl_in_check(tmp_path, monkeypatch):
    """--plant cu-cs-scale re-evaluates the linearity lines from extract.json's final DAC."""
    cfg = load(ROOT / "configs/sar10.yaml")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / cfg.name).mkdir(parents=True)
    (tmp_path / "build" / cfg.name / "extract.json").write_text(json.dumps({"final_dac": dac_to_json(design.nominal(cfg, TECH))}))
    cfg_path = str(ROOT / "configs/sar10.yaml")
    main(["check", cfg_path, "--plant", "cu-cs-scale=1.0"])
    ok = json.loads((tmp_path / "build" / cfg.name / "check_planted.json").read_text())
    assert {r["name"]: r["status"] for r in ok["lines"]}["dnl"] == "PASS"
    assert main(["check", cfg_path, "--plant", "cu-cs-scale=1.03"]) == 1
    bad = json.loads((tmp_path / "build" / cfg.name / "check_planted.json").read_text())
    dnl = {r["name"]: r for r in bad["lines"]}["dnl"]
    assert dnl["status"] == "FAIL" and dnl["worst"]["value"] > 0.5


def _carry_vref(d, y):
    cu_mcs = (d.c_mcs_p.sum() + d.c_mcs_n.sum()) / 2 / 2 ** (y - 1)
    return loop.carry_vref_lsb(loop.effective_coarse_unit(d), cu_mcs, d.vref_cs, y)


def test_effective_unit_carries_the_precharged_plate_parasitic():
    """A plate parasitic that scales with the group (C_pA = C_pB) is absorbed by the loop's effective unit;
    one that does not scale is reported as a per-group offset and still breaks the carry."""
    cfg = load(ROOT / "configs/sar10.yaml")
    d = design.nominal(cfg, TECH)
    scaled = replace(d, cpa_cs=0.5 * d.c_cs, cpb_cs=0.5 * d.c_cs)
    assert loop.carry_error_lsb(scaled, cfg.y) > 1.0
    v = _carry_vref(scaled, cfg.y)
    assert loop.carry_error_lsb(replace(scaled, vref_lsb=v, vcm=v / 2), cfg.y) < 1e-6
    assert abs(loop.coarse_binary_fit(scaled)["offset_f"]) < 1e-18
    fixed = replace(d, cpa_cs=d.c_cs + 20e-15, cpb_cs=d.c_cs + 20e-15)
    v = _carry_vref(fixed, cfg.y)
    assert loop.carry_error_lsb(replace(fixed, vref_lsb=v, vcm=v / 2), cfg.y) > 1.0
    assert loop.coarse_binary_fit(fixed)["offset_f"] == pytest.approx(10e-15, rel=1e-6)


def test_only_the_precharged_plate_parasitic_adds_weight():
    """The connecting switch's channel (connected-state C_pA minus its hold-state part) joins the node
    uncharged: it loads both nodes alike and moves no carry, and the loop's effective unit counts only the
    precharged part (with none of C_pA precharged, the analysis V_REF,LSB is still right)."""
    cfg = load(ROOT / "configs/sar10.yaml")
    d = design.nominal(cfg, TECH)
    connected = replace(d, cpa_cs=0.5 * d.c_cs, cpb_cs=0.5 * d.c_cs)
    assert loop.carry_error_lsb(connected, cfg.y) > 1.0                     # all of it precharged
    channel = replace(connected, cpa_pre_cs=0.0 * d.c_cs)
    assert loop.carry_error_lsb(channel, cfg.y) < 1e-6
    part = replace(connected, cpa_pre_cs=0.2 * d.c_cs)
    assert _carry_vref(part, cfg.y) / d.vref_lsb == pytest.approx(1.1)     # C + C_pA,pre/2
    v = _carry_vref(part, cfg.y)
    assert loop.carry_error_lsb(replace(part, vref_lsb=v, vcm=v / 2), cfg.y) < 1e-6


def _model_stages(d, n, carries):
    """P - N before every decision along the paths the transistor bench runs, from the behavioural model."""
    from silt_array.analysis.model import convert
    from silt_array.extract import transitions as T
    out = {}
    for k, p, v in T.conversions(carries, n, d.vref_msb):
        _, tr = convert(d, d.vref_msb / 2 + v / 2, d.vref_msb / 2 - v / 2, forced=T.bits_msb_first(p, n), trace=True)
        out[(k, p, v)] = [float(vp - vn) for vp, vn in tr]
    return out


def test_carry_transitions_from_stage_voltages_match_the_bisection():
    """The transistor bench's arithmetic (transitions from P - N at two inputs per path, DNL against the
    local LSB) on the behavioural model gives the DNL that bisection of the full transfer gives, at every
    carry of a DAC with a mis-scaled coarse unit; and the V_REF,LSB scale it solves from two runs 1 % apart
    puts the carries back within 0.05 LSB."""
    from silt_array.analysis.linearity import transition_dnl_inl
    from silt_array.extract import transitions as T
    cfg = load(ROOT / "configs/sar10.yaml")
    d = replace(design.nominal(cfg, TECH), c_cs=design.nominal(cfg, TECH).c_cs * 1.01)
    carries = T.carry_codes(cfg.n, cfg.y)
    got = T.carry_dnl(_model_stages(d, cfg.n, carries), carries, cfg.n)
    w = 1 + transition_dnl_inl(d)["dnl"]                   # code widths; w[c - 1] is code c
    assert len(got) == len(carries) and T.worst(got) > 0.25
    for k, v in got.items():
        local = (w[k - 3] + w[k]) / 2                       # codes k - 2 and k + 1, as the bench
        assert v["dnl_below"] == pytest.approx(w[k - 2] / local - 1, abs=0.005)
        assert v["dnl_at"] == pytest.approx(w[k - 1] / local - 1, abs=0.005)
    d1 = replace(d, vref_lsb=d.vref_lsb * (1 + T.STEP), vcm=d.vcm * (1 + T.STEP))
    s = T.best_scale(_model_stages(d, cfg.n, carries), _model_stages(d1, cfg.n, carries), carries, cfg.n)
    fixed = replace(d, vref_lsb=d.vref_lsb * s, vcm=d.vcm * s)
    assert T.worst(T.carry_dnl(_model_stages(fixed, cfg.n, carries), carries, cfg.n)) < 0.05


def test_carry_runs_split_evenly_over_the_workers():
    """Every conversion once, in order, in parts of at most the chunk size whose count is a multiple of the
    workers and whose sizes differ by at most one (but the last)."""
    from silt_array.extract.transitions import split
    for n in (1, 4, 20, 33, 124):
        parts = split(list(range(n)), 16, 2)
        assert [x for p in parts for x in p] == list(range(n))
        assert max(map(len, parts)) <= 16 and max(map(len, parts[:-1] or parts)) - min(map(len, parts[:-1] or parts)) <= 1
    assert [len(p) for p in split(list(range(20)), 16, 2)] == [10, 10]

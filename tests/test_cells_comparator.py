"""StrongARM comparator: layout sign-off, planted faults, the trnoise sizing against .noise, offset MC."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from silt_array.cells import bench_comparator as B
from silt_array.cells.comparator import (PINS, CompParams, comparator, evaluate, netlist, offset_residual_limit_v,
                                        pair_pattern, rows, SWAP, trim_bits)
from silt_array.cells.stage import cell_spec
from silt_array.config import load as load_config
from silt_array.tech import Corner, load

ROOT = Path(__file__).resolve().parents[1]
STATIC_TOL = 0.10      # |trnoise rms / .noise rms - 1|: statistics of a 4 us record (~2 %) + flicker above 1 MHz


@pytest.fixture(scope="module")
def tech():
    return load("sky130A")


@pytest.fixture(scope="module")
def cfg():
    return load_config(ROOT / "configs" / "sar10.yaml")


def test_pair_pattern_common_centroid_and_mirror():
    for nf in (8, 12, 16, 20):
        seq = pair_pattern(nf)
        pos = {x: [i for i, y in enumerate(seq) if y == x] for x in ("xp", "xn")}
        assert len(pos["xp"]) == len(pos["xn"]) == nf // 2
        assert np.mean(pos["xp"]) == pytest.approx(np.mean(pos["xn"]))
        assert all(SWAP[a] == b for a, b in zip(seq, reversed(seq)))


def test_rows_are_mirror_symmetric():
    for row in rows(CompParams()):
        strips = [n for i in row.islands for n in i.strips]
        gates = [n for i in row.islands for n in i.gates]
        assert [SWAP.get(n, n) for n in reversed(strips)] == strips
        assert [SWAP.get(n, n) for n in reversed(gates)] == gates


def test_load_dut_names_nodes_and_roles(tech):
    p = CompParams()
    dut = B.load_dut(tech, netlist(tech, p, fingers=True), "comparator")
    width = {}
    for m in dut.mos:
        width[m.role] = width.get(m.role, 0.0) + m.w
    assert width == pytest.approx({"trim": 2 * p.w_trim * (2 ** p.trim_bits - 1),
                                   "pair": 2 * p.w_in * p.nf_in, "tail": p.w_n * p.nf_tail,
                                   "latn": 2 * p.w_n * p.nf_ln, "latp": 2 * p.w_p * p.nf_lp,
                                   "reset": 4 * p.w_p * p.nf_rst, "buf": 2 * (p.w_n * p.nf_bn + p.w_p * p.nf_bp)})
    cls = B.device_classes(dut)
    assert (cls["pair"].g, cls["pair"].d, cls["pair"].s) == ("inp", "xp", "tail")
    assert cls["pair"].w == pytest.approx(p.w_in * p.nf_in)
    noisy = B.with_gate_noise(dut, {"latn": 1e-16}, 40e-12, "comparator")
    assert noisy.count("trnoise(") == 2 * p.nf_ln


def test_trim_code_bits_and_pins():
    assert PINS[:7] == ["inp", "inn", "clk", "outp", "outn", "vdd", "vss"]    # trim pins appended at the end
    assert PINS[7:] == [f"trp{k}" for k in range(5)] + [f"trn{k}" for k in range(5)]
    assert trim_bits(0) == {pn: 0 for pn in PINS[7:]}
    b = trim_bits(13)
    assert [b[f"trn{k}"] for k in range(5)] == [1, 0, 1, 1, 0] and not any(b[f"trp{k}"] for k in range(5))
    b = trim_bits(-31)
    assert all(b[f"trp{k}"] for k in range(5)) and not any(b[f"trn{k}"] for k in range(5))
    with pytest.raises(ValueError):
        trim_bits(32)


def test_probit_fit_recovers_sigma():
    rng = np.random.default_rng(1)
    v = np.linspace(-1e-3, 1e-3, 9)
    n = np.full(9, 400.0)
    ones = rng.binomial(400, norm.cdf((v - 1e-4) / 3e-4))
    mu, sigma = B.fit_probit(v, ones.astype(float), n)
    se = B.probit_se(v, mu, sigma, n)
    assert abs(sigma - 3e-4) < 4 * se and abs(mu - 1e-4) < 3e-5


def _fake_bench(raw_v: float, trimmed_v: float, noise_v: float = 0.1e-3) -> dict:
    """A bench result with every field evaluate() reads: offset MC raw/trimmed sigma and noise as given, the rest
    inside."""
    dec = {"t_dec_s": 10e-9, "correct": True, "energy_j": 400e-15, "kick_diff_end_v": 0.0}
    corner = {"offset_mc": {"sigma_v": trimmed_v, "raw_sigma_v": raw_v},
              "trim": {"range_hi_v": 4 * raw_v, "range_lo_v": -4 * raw_v},
              "noise": {"sigma_v": noise_v},
              "decision": {f"{cm:g}": {"t_dec_s": 10e-9, "correct": True,
                                       "pos": dict(dec), "neg": dict(dec)} for cm in B.BenchSetup.cms}}
    return {"corners": {"tt_27C": corner}}


@pytest.mark.parametrize("raw_mv,trimmed_mv,raw_ok,trimmed_ok", [
    (1.99, 0.249, True, True), (2.01, 0.249, False, True), (1.99, 0.251, True, False)])
def test_offset_lines_raw_against_the_row_trimmed_against_cell_line(cfg, raw_mv, trimmed_mv, raw_ok, trimmed_ok):
    """comp_offset_sigma (the required 2 mV) evaluates the raw Monte Carlo sigma, offset_residual_sigma (0.25 mV)
    the trimmed residual: each line fails just past its limit and passes just inside, independently."""
    s = B.BenchSetup(vdd=cfg.vdd, lsb=2 * cfg.vref_msb / 2 ** cfg.n)
    lines = {l["name"]: l for l in evaluate(cfg, {}, s, _fake_bench(raw_mv * 1e-3, trimmed_mv * 1e-3))}
    assert lines["comp_offset_sigma"]["value"] == pytest.approx(raw_mv)
    assert lines["comp_offset_sigma"]["pass"] is raw_ok
    assert lines["offset_residual_sigma"]["value"] == pytest.approx(trimmed_mv)
    assert lines["offset_residual_sigma"]["pass"] is trimmed_ok


@pytest.mark.parametrize("noise_lsb,row_ok,budget_ok", [
    (0.2 * (1 - 1e-6), True, True), (0.2 * (1 + 1e-6), True, False), (0.3 * (1 + 1e-6), False, False),
    (0.3 * (1 - 1e-6), True, False)])
def test_noise_against_the_row_and_its_derived_budget(cfg, noise_lsb, row_ok, budget_ok):
    """The measured noise is held against the table's row comp_noise_rms (the required 0.3 LSB) and the
    comparator's derived budget noise_budget_rms (0.2 LSB): each fails just past its own limit."""
    s = B.BenchSetup(vdd=cfg.vdd, lsb=2 * cfg.vref_msb / 2 ** cfg.n)
    lines = {l["name"]: l for l in evaluate(cfg, {}, s, _fake_bench(1e-3, 0.1e-3, noise_lsb * s.lsb))}
    assert (lines["comp_noise_rms"]["limit"], lines["noise_budget_rms"]["limit"]) == (0.3, 0.2)
    assert lines["comp_noise_rms"]["value"] == lines["noise_budget_rms"]["value"] == pytest.approx(noise_lsb)
    assert (lines["comp_noise_rms"]["pass"], lines["noise_budget_rms"]["pass"]) == (row_ok, budget_ok)


def test_system_readers_use_the_trimmed_residual(cfg, tmp_path, monkeypatch):
    """The extract and sim stages' Monte Carlo draw the trimmed residual (what the calibrated converter sees),
    never the raw sigma the spec line holds; without a bench result, the residual's limit (0.25 mV), not 2 mV."""
    import json
    from dataclasses import replace as dc_replace
    from silt_array.extract.stage import _comparator_numbers
    from silt_array.sim.stage import offset_sigma_v
    assert offset_residual_limit_v(cfg)[0] == pytest.approx(0.25e-3)
    monkeypatch.chdir(tmp_path)                       # build/<name>/ under tmp_path
    c = dc_replace(cfg, path=ROOT / "configs" / "sar10.yaml", name="readers")
    assert _comparator_numbers(c)["offset_sigma_v"] == pytest.approx(0.25e-3)
    assert offset_sigma_v(c, "tt")[0] == pytest.approx(0.25e-3)
    s = B.BenchSetup(vdd=cfg.vdd, lsb=2 * cfg.vref_msb / 2 ** cfg.n)
    bench = _fake_bench(1.3e-3, 0.1e-3)
    (c.build_dir / "cells").mkdir(parents=True)
    (c.build_dir / "cells" / "comparator.json").write_text(json.dumps(
        {**bench, "spec": evaluate(cfg, {}, s, bench)}))
    assert _comparator_numbers(c)["offset_sigma_v"] == pytest.approx(0.1e-3)
    assert offset_sigma_v(c, "tt")[0] == pytest.approx(0.1e-3)


def test_mc_runs_reach_the_comparator_offset_bench_only(cfg, tmp_path, monkeypatch):
    """`silt-array cells --mc-runs N` (make mc) sets the comparator's offset Monte Carlo to N runs; a cell without a
    Monte Carlo is characterised as before; without the option the comparator keeps the configuration's count."""
    import argparse
    from silt_array.cells import comparator, mim_unit, stage
    seen = {}
    monkeypatch.setattr(comparator, "characterise",
                        lambda tech, c, out, mc_runs=None: seen.setdefault("comparator", []).append(
                            comparator.bench_setup(c, {}, mc_runs).mc_runs) or {"cell": "comparator", "pass": True})
    monkeypatch.setattr(mim_unit, "characterise",
                        lambda tech, c, out: seen.setdefault("mim_unit", []).append(None) or {"cell": "mim_unit", "pass": True})
    monkeypatch.chdir(tmp_path)
    for runs in (31, None):
        assert stage.run(cfg, argparse.Namespace(only=["comparator", "mim_unit"], mc_runs=runs))
    assert seen == {"comparator": [31, cfg.mc_runs_ci], "mim_unit": [None, None]}


@pytest.mark.slow
def test_trnoise_sizing_matches_noise_analysis(tech, tmp_path):
    """The density -> trnoise amplitude rule (bench_comparator.trnoise_amplitude on the white floor of the
    gate-referred .noise density) reproduces .noise's output rms of a biased MOS within STATIC_TOL."""
    r = B.static_check(tech, "tt", 27.0, B.StaticCase(), tmp_path)
    assert abs(r["ratio"] - 1) < STATIC_TOL, r
    # the check can fail: a source sized at twice the density is caught
    assert abs(np.sqrt(2) * r["ratio"] - 1) > STATIC_TOL


@pytest.mark.slow
def test_layout_drc_lvs_clean_and_open_caught(tech, tmp_path):
    from silt_array.verify.cell import verify_cell
    v = verify_cell(tech, comparator(tech, CompParams()), tmp_path / "good")
    assert v["drc_magic"] == [] and v["drc_klayout"] == [], (v["drc_magic"], v["drc_klayout"])
    assert v["lvs"]["pass"], v["lvs"]
    bad = verify_cell(tech, comparator(tech, CompParams(), open_net="xp"), tmp_path / "open")
    assert not bad["lvs"]["pass"]


@pytest.mark.slow
def test_trim_polarity_and_range_wrong_polarity_caught(tech, cfg, tmp_path):
    """Schematic, nominal devices, tt 27 C: a positive code lowers the offset, monotone, by a step whose
    quantisation residual (step / sqrt(12)) fits the trimmed-residual line (cells.comparator.spec.
    offset_residual_sigma), over a range of > +-4.6 mV (3 x the
    1.54 mV raw sigma); the same check on a netlist with each trim bank on the other node (planted wrong
    polarity) fails. (The schematic lacks the node parasitics: its step is about twice the extracted one.)"""
    s = B.BenchSetup(vdd=cfg.vdd, lsb=2 * cfg.vref_msb / 2 ** cfg.n, mc_seed=cfg.mc_seed)
    residual_v = cell_spec(cfg, "comparator")["offset_residual_sigma"].limit * 1e-3

    def sweep(tag, swapped):
        path = tmp_path / f"{tag}.spice"
        path.write_text(B.load_dut(tech, netlist(tech, CompParams(), fingers=True, trim_swapped=swapped),
                                   "comparator").text)
        return B.trim_sweep(tech, s, path, Corner("tt", 27.0), tmp_path / tag)

    def ok(r):
        return (r["monotone"] and 0 < r["step_v"] / np.sqrt(12) < residual_v
                and min(r["range_hi_v"], -r["range_lo_v"]) > 3 * 1.54e-3)

    good, bad = sweep("good", False), sweep("swapped", True)
    assert ok(good), good
    assert not ok(bad), bad
    assert bad["step_v"] < 0


@pytest.mark.slow
def test_offset_mc_trim_residual(tech, cfg, tmp_path):
    """Schematic offset MC with the foreground calibration (4 runs, tt 27 C): the trimmed residual of every
    run is within half a trim step of zero (0.6 x the sample's mean step per code: the steps are not all
    alike) and its sigma below half the raw one; with the wrong-polarity trim
    the same calibration leaves a residual no smaller than the raw offset. Not against offset_residual_sigma: the
    schematic lacks the node parasitics and steps about twice the extracted cell (0.7 mV, residual ~0.2 mV);
    the spec line is signed off on the extracted cell (characterise)."""
    s = B.BenchSetup(vdd=cfg.vdd, lsb=2 * cfg.vref_msb / 2 ** cfg.n, mc_runs=4, mc_seed=cfg.mc_seed)
    def mc(tag, swapped):
        path = tmp_path / f"{tag}.spice"
        path.write_text(B.load_dut(tech, netlist(tech, CompParams(), fingers=True, trim_swapped=swapped),
                                   "comparator").text)
        return B.offset_mc(tech, s, path, Corner("tt", 27.0), tmp_path / tag)
    with ThreadPoolExecutor(max_workers=2) as ex:      # two ngspice processes: the two cores CI has
        g, b = ex.map(mc, ("good", "swapped"), (False, True))
    assert np.all(np.abs(g["offsets_v"]) <= 0.6 * np.array(g["step_v"])), g     # the code nearest zero
    assert g["sigma_v"] < 0.5 * g["raw_sigma_v"], g
    assert np.all(np.abs(b["offsets_v"]) >= np.abs(b["raw_offsets_v"]) - 2 * s.vrange / 2 ** s.nbis), b


@pytest.mark.slow
def test_offset_mc_flags_undersized_pair(tech, cfg, tmp_path):
    """Schematic offset MC (8 runs, tt 27 C): the sized pair's raw sigma stays inside the required 2 mV (the spec
    line comp_offset_sigma, held on the raw sigma), a pair of 1/17 of the gate area does not."""
    s = B.BenchSetup(vdd=cfg.vdd, lsb=2 * cfg.vref_msb / 2 ** cfg.n, mc_runs=8, mc_seed=cfg.mc_seed)
    def raw_sigma(tag, p):
        path = tmp_path / f"{tag}.spice"
        path.write_text(B.load_dut(tech, netlist(tech, p, fingers=True), "comparator").text)
        return B.offset_mc(tech, s, path, Corner("tt", 27.0), tmp_path / tag)["raw_sigma_v"]
    with ThreadPoolExecutor(max_workers=2) as ex:
        sig = dict(zip(("sized", "small"), ex.map(raw_sigma, ("sized", "small"),
                                                 (CompParams(), CompParams(w_in=1.5, nf_in=4, l_in=0.35)))))
    assert cfg.spec["comp_offset_sigma"].limit == 2.0
    assert sig["sized"] < cfg.spec["comp_offset_sigma"].limit * 1e-3 < sig["small"], sig

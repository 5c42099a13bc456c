"""The plants stage (silt_array.verify.plants): a line is 1 only when its check fails for the fault's own
reason and the unplanted control passes. The fast tests hand the judges tool results they must reject (a
fault not caught, caught for another reason, a control that fails too); the slow one plants a real short."""
from __future__ import annotations

import argparse
import json
from dataclasses import replace
from pathlib import Path

import pytest

from silt_array.analysis import design
from silt_array.analysis.linearity import transition_dnl_inl
from silt_array.config import load
from silt_array.datasheet.sources import dac_to_json
from silt_array.tech import load as load_tech
from silt_array.verify import plants
from silt_array.verify.plants import (Verdict, at_carry, judge_dnl, judge_drc, judge_layout, judge_lvs, line,
                                      net_counts)

ROOT = Path(__file__).resolve().parents[1]
TECH = load_tech()


@pytest.fixture(scope="module")
def cfg():
    return load(ROOT / "configs/sar10.yaml")


def _lvs(final: str, nets: tuple[int, int] | None, ok: bool = False) -> dict:
    return {"pass": ok, "final": final, "nets": nets, "shorted": []}


MATCH = _lvs("Circuits match uniquely", (16, 16), ok=True)
MISMATCH = "Netlists do not match"


def _value(judged: tuple[bool, bool, str]) -> int:
    return line("f", Verdict(*judged, "planted somewhere"))["value"]


def test_line_is_one_only_when_caught_and_the_control_passes():
    good = line("short", Verdict(True, True, "why", "where"))
    assert good["name"] == "plant_short" and good["value"] == 1 and good["pass"]
    assert {"source", "reason", "limit", "margin", "unit"} <= set(good)
    for caught, control in ((False, True), (True, False), (False, False)):
        bad = line("short", Verdict(caught, control, "why", "where"))
        assert bad["value"] == 0 and not bad["pass"] and bad["margin"] < 0


def test_short_is_caught_only_as_merged_nets():
    caught, control, reason = judge_lvs(_lvs(MISMATCH, (15, 16)), MATCH, more_nets=False)
    assert caught and control and "15 vs 16" in reason
    assert _value(judge_lvs(_lvs(MISMATCH, (17, 16)), MATCH, False)) == 0        # an open, not a short
    assert _value(judge_lvs(_lvs(MISMATCH, (16, 16)), MATCH, False)) == 0        # e.g. a property error
    assert _value(judge_lvs(_lvs(MISMATCH, None), MATCH, False)) == 0
    assert _value(judge_lvs(MATCH, MATCH, False)) == 0                            # not caught at all
    assert _value(judge_lvs(_lvs(MISMATCH, (15, 16)), _lvs(MISMATCH, (15, 16)), False)) == 0   # control fails


def test_open_is_caught_only_as_a_split_net():
    assert _value(judge_lvs(_lvs(MISMATCH, (26, 25)), MATCH, more_nets=True)) == 1
    assert _value(judge_lvs(_lvs(MISMATCH, (24, 25)), MATCH, True)) == 0
    assert _value(judge_lvs(_lvs(MISMATCH, (26, 25)), _lvs(MISMATCH, (25, 24)), True)) == 0


def test_net_counts_are_the_top_level_comparison():
    report = ("Subcircuit summary:\nNumber of nets: 2                 |Number of nets: 2\n"
              "Netlists match uniquely.\nSubcircuit summary:\n"
              "Number of nets: 15 **Mismatch**   |Number of nets: 16 **Mismatch**\nNetlists do not match.\n")
    assert net_counts(report) == (15, 16)
    assert net_counts("Final result: Circuits match uniquely.") is None


def test_capm_spacing_needs_capm_2a_in_both_decks_and_none_in_the_control():
    planted = {"Magic": {"capm.2a": 6, "capm.7": 8}, "KLayout": {"capm.2a": 1}}
    clean = {"Magic": {}, "KLayout": {}}
    caught, control, reason = judge_drc(planted, clean, "capm.2a")
    assert caught and control and "Magic capm.2a x6" in reason and "KLayout capm.2a x1" in reason
    assert _value(judge_drc({"Magic": {"capm.2a": 6}, "KLayout": {}}, clean, "capm.2a")) == 0
    assert _value(judge_drc({"Magic": {"m3.2": 1}, "KLayout": {"m3.2": 1}}, clean, "capm.2a")) == 0
    assert _value(judge_drc(planted, {"Magic": {}, "KLayout": {"capm.2a": 1}}, "capm.2a")) == 0


def _check(failing: set[str], missing_layers: tuple[str, ...] = ()) -> dict:
    names = [plants.RINGED, plants.SHIELDED, "common-centroid symmetry"]
    checks = [{"name": n, "pass": n not in failing} for n in names]
    return {"checks": checks, "pass": not failing, "arrays": [{"ring": {"holes": []}}],
            "shields": {"missing": [{"layer": l} for l in missing_layers]}}


def test_layout_plants_need_their_own_check_to_fail():
    ok = _check(set())
    assert _value(judge_layout(_check({plants.RINGED, plants.SHIELDED}, ("met4",)), ok, plants.RINGED)) == 1
    assert _value(judge_layout(_check({plants.SHIELDED}, ("met4",)), ok, plants.RINGED)) == 0
    assert _value(judge_layout(_check({plants.SHIELDED}, ("met4",)), ok, plants.SHIELDED, {"met4"})) == 1
    assert _value(judge_layout(_check({plants.SHIELDED}, ("met3",)), ok, plants.SHIELDED, {"met4"})) == 0
    assert _value(judge_layout(_check({plants.RINGED}), _check({plants.RINGED}), plants.RINGED)) == 0


def test_carry_codes():
    assert all(at_carry(c, 6) for c in (31, 32, 63, 64, 511, 512, 991, 992))
    assert not any(at_carry(c, 6) for c in (1, 30, 33, 100, 500))


def test_dnl_plant_needs_the_carry_and_the_regression(cfg):
    d = design.nominal(cfg, TECH)
    control = transition_dnl_inl(d)
    planted = transition_dnl_inl(replace(d, c_cs=d.c_cs * plants.CU_CS_SCALE))
    caught, ok, reason = judge_dnl(planted, control, cfg.spec["dnl"], cfg.y)
    assert caught and ok and f"code {planted['worst_dnl_code']}" in reason
    assert _value(judge_dnl(control, control, cfg.spec["dnl"], cfg.y)) == 0                   # not planted
    assert _value(judge_dnl({**planted, "worst_dnl_code": 100}, control, cfg.spec["dnl"], cfg.y)) == 0
    already = {**control, "dnl_max": planted["dnl_max"] - 0.1}                                  # no regression
    assert _value(judge_dnl(planted, already, cfg.spec["dnl"], cfg.y)) == 0


def test_cu_cs_scale_on_a_synthetic_extract(cfg, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cfg.build_dir.mkdir(parents=True)
    (cfg.build_dir / "extract.json").write_text(json.dumps({"final_dac": dac_to_json(design.nominal(cfg, TECH))}))
    got = plants.attempt("cu_cs_scale", cfg, TECH, cfg.build_dir / "plants")
    assert got["value"] == 1 and "regression" in got["reason"], got
    d = design.nominal(cfg, TECH)
    flat = replace(d, c_cs=d.c_cs / plants.CU_CS_SCALE)          # the plant only restores the nominal unit
    (cfg.build_dir / "extract.json").write_text(json.dumps({"final_dac": dac_to_json(flat)}))
    assert plants.attempt("cu_cs_scale", cfg, TECH, cfg.build_dir / "plants")["value"] == 0


def test_missing_inputs_fail_their_lines_not_the_stage(cfg, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert plants.run(cfg, argparse.Namespace(jobs=2)) is False
    data = json.loads((cfg.build_dir / "plants.json").read_text())
    assert [l["name"] for l in data["spec"]] == [f"plant_{f}" for f in plants.PLANTS]
    assert all(l["value"] == 0 and l["reason"].startswith("missing: ") for l in data["spec"]), data["spec"]
    assert (cfg.build_dir / "plants.md").exists()


@pytest.mark.slow
def test_short_in_a_leaf_cell_fails_lvs_and_the_cell_passes(tmp_path):
    from silt_array.cells.bp_switch import generate
    views = generate(TECH).write(tmp_path)
    what = plants.bridge(TECH, views["gds"], "bp_switch", "met3", tmp_path / "short" / "bp_switch.gds")
    planted = plants.lvs_of(TECH, tmp_path / "short" / "bp_switch.gds", "bp_switch", views["spice"], tmp_path / "p")
    control = plants.lvs_of(TECH, views["gds"], "bp_switch", views["spice"], tmp_path / "c")
    caught, ok, reason = judge_lvs(planted, control, more_nets=False)
    assert caught and ok, (what, reason)
    assert planted["shorted"], reason

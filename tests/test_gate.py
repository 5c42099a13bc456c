"""The sign-off gate: every comparison fails just past its limit and passes just inside, and the unmet list
fails a run for each of its reasons (a line off the list fails, a listed line passes, a listed value gets
worse beyond the tolerance, a listed line is not evaluated, a value is missing)."""
from __future__ import annotations

import json
from pathlib import Path

import pytest
import yaml

from silt_array.config import SpecLine
from silt_array.datasheet import lines as L
from silt_array.datasheet import unmet as U

ROOT = Path(__file__).resolve().parents[1]
EPS = 1e-6


@pytest.mark.parametrize("kind,limit,inside,past", [
    ("max", 25.0, 25.0 - EPS, 25.0 + EPS),
    ("min", 9.0, 9.0 + EPS, 9.0 - EPS),
    ("absmax", 0.5, 0.5 - EPS, 0.5 + EPS),
    ("absmax", 0.5, -0.5 + EPS, -0.5 - EPS),     # the negative side of a +-limit
])
def test_spec_line_just_inside_passes_just_past_fails(kind, limit, inside, past):
    s = SpecLine("x", limit, kind, "u", "corners")
    assert s.evaluate(inside)["pass"] and s.evaluate(inside)["margin"] > 0
    assert not s.evaluate(past)["pass"] and s.evaluate(past)["margin"] < 0


@pytest.mark.parametrize("count,ok", [(0, True), (1, False), (None, False)])
def test_count_line_zero_only(count, ok):
    assert L.count_line("cells.x", "drc_magic", count, "layout", "t")["pass"] is ok


def test_lvs_errors_counts_property_and_pin_errors():
    assert L._lvs_errors({"pass": True}) == 0
    assert L._lvs_errors({"pass": False, "property_errors": 3}) == 3
    assert L._lvs_errors({"pass": False, "property_errors": 0, "pin_errors": True}) == 1
    assert L._lvs_errors({"pass": False}) == 1
    assert L._lvs_errors(None) is None


def _line(kind="max", value=1.0, limit=0.5, passed=None, name="dnl", scope="tt_27C"):
    p = SpecLine(name, limit, kind, "LSB", "corners").evaluate(value) if value is not None else {
        "name": name, "value": None, "limit": limit, "kind": kind, "unit": "LSB", "pass": False, "margin": None}
    if passed is not None:
        p["pass"] = passed
    return {**p, "table": "spec", "scope": scope, "source": "t", "at": None}


def _list(rows, tol=0.1, crosscheck=()):
    return U.UnmetList(Path("x"), "run", {r.key: r for r in rows}, tuple(crosscheck))


def _row(value, key="spec.dnl@tt_27C", tol=0.1):
    return U.Row(key, value, 0.5, "LSB", "#19", tol)


@pytest.mark.parametrize("kind,recorded,inside,past", [
    ("max", 1.0, 1.1 - EPS, 1.1 + EPS),
    ("min", 8.0, 7.2 + EPS, 7.2 - EPS),
    ("absmax", -1.0, -1.1 + EPS, -1.1 - EPS),
    ("absmax", 1.0, 1.1 - EPS, -1.1 - EPS),
])
def test_listed_value_worse_than_recorded_beyond_tolerance_fails(kind, recorded, inside, past):
    limit = 9.0 if kind == "min" else 0.5
    row = _row(recorded)
    assert U.verdict(_line(kind, inside, limit), row) == U.UNMET
    assert U.verdict(_line(kind, past, limit), row) == U.FAILS[2]


def test_line_off_the_list_fails_and_listed_passing_line_fails():
    assert U.verdict(_line(value=0.6), None) == U.FAILS[0]
    assert U.verdict(_line(value=0.4), None) == U.OK
    assert U.verdict(_line(value=0.4), _row(1.0)) == U.FAILS[1]


def test_missing_value_fails_unless_listed_as_missing():
    miss = L.missing("spec", "dnl", "tt_27C", "no result")
    assert U.verdict(miss, None) == U.FAILS[0]
    assert U.verdict(miss, _row(None)) == U.UNMET
    assert U.verdict(miss, _row(1.0)) == U.FAILS[2]     # had a value, lost it


def test_gate_flags_a_listed_line_the_run_did_not_evaluate():
    v = U.gate([_line(value=0.4, scope="ss_m40C")], _list([_row(1.0)]))
    assert [x["verdict"] for x in v] == [U.OK, U.FAILS[3]]
    assert not U.passed(v)
    assert U.passed(U.gate([_line(value=1.05)], _list([_row(1.0)])))


def test_table_prints_the_required_figure_and_count():
    v = U.gate([_line(value=1.05)], _list([_row(1.0)]))
    text = U.table(v, {"spec.dnl": "DNL within ±0.5 LSB"}, "t")
    assert text.rstrip().endswith("1 unmet")
    assert "| line | value | limit | required |" in text
    assert "| spec.dnl@tt_27C | 1.05 LSB | ≤ 0.5 | DNL within ±0.5 LSB | 1 | #19 | unmet |" in text


REQ_ROWS = {"spec.dnl": "DNL within ±0.5 LSB", "spec.enob": "ENOB of at least 9.0", "spec.dac_area": "DAC area"}
LIMITS = {"spec.dnl": SpecLine("dnl", 0.5, "absmax", "LSB", "corners"),
          "spec.enob": SpecLine("enob", 9.0, "min", "bit", "corners")}


def _req_rows(verdicts) -> dict[str, list[str]]:
    text = U.requirements_table(verdicts, REQ_ROWS, LIMITS, "t")
    return {r.split("|")[1].strip(): [c.strip() for c in r.split("|")[2:-1]]
            for r in text.splitlines() if r.startswith("| spec.")}


@pytest.mark.parametrize("past", (0.5 + EPS, -0.5 - EPS))
def test_requirements_table_every_row_one_corner_just_past(past):
    """Every row is printed, met or not; one corner just past its limit (either sign) while the others pass
    makes the row unmet with that corner's value as the worst; just inside, the row is met."""
    def run(bad):
        lines = [_line("absmax", 0.1, scope="ss_m40C"), _line("absmax", bad, scope="ff_85C"),
                 _line("absmax", -0.2, scope="tt_27C"), _line("min", 9.3, 9.0, name="enob", scope="tt_27C")]
        return _req_rows(U.gate(lines, _list([])))
    rows = run(past)
    assert set(rows) == set(REQ_ROWS)
    assert rows["spec.dnl"] == ["DNL within ±0.5 LSB", "abs ≤ 0.5 LSB", f"{past:.4g} LSB", "ff_85C", "3",
                                "unmet (1 of 3 fail)"]
    assert rows["spec.enob"][2:] == ["9.3 LSB", "tt_27C", "1", "met"]
    assert rows["spec.dac_area"][1:] == ["missing from the table", "-", "-", "0", "not evaluated"]
    inside = run(0.5 - EPS if past > 0 else -0.5 + EPS)["spec.dnl"]
    assert inside[3:] == ["ff_85C", "3", "met"]


def test_requirements_table_worst_is_the_smallest_margin_for_min_lines():
    """A min line's worst is its lowest value (min taken for max would print the highest)."""
    lines = [_line("min", v, 9.0, name="enob", scope=s) for v, s in ((9.4, "tt_27C"), (9.0 - EPS, "ff_85C"),
                                                                     (9.2, "ss_m40C"))]
    row = _req_rows(U.gate(lines, _list([])))["spec.enob"]
    assert row[3:] == ["ff_85C", "3", "unmet (1 of 3 fail)"]
    lines[1] = _line("min", 9.0 + EPS, 9.0, name="enob", scope="ff_85C")
    assert _req_rows(U.gate(lines, _list([])))["spec.enob"][3:] == ["ff_85C", "3", "met"]


def test_expected_system_lines_at_every_corner_and_in_the_monte_carlo():
    from silt_array.config import load
    cfg = load(ROOT / "configs/sar10.yaml")
    got = [_line(value=0.1, scope=c.name) for c in cfg.corners]
    miss = L.expected_system(cfg, got)
    names = {(m["name"], m["scope"]) for m in miss}
    assert ("dnl", "mc") in names and ("dac_area", "-") in names
    assert not any(n == "dnl" and s != "mc" for n, s in names)
    assert [s for n, s in names if n == "comp_offset_sigma"] == ["-"]   # no evaluation at all: one missing row
    once = [_line(value=1.0, name="comp_offset_sigma", scope="-")]   # worst over its own bench's corners and MC
    assert not [m for m in L.expected_system(cfg, once) if m["name"] == "comp_offset_sigma"]
    got2 = [g for g in got if g["scope"] != cfg.corners[0].name]
    assert ("dnl", cfg.corners[0].name) in {(m["name"], m["scope"]) for m in L.expected_system(cfg, got2)}


def test_cell_line_not_evaluated_is_missing(tmp_path):
    from silt_array.config import load
    cfg = load(ROOT / "configs/sar10.yaml")
    (tmp_path / "cells").mkdir()
    res = {"status": "ran", "drc_magic": [], "drc_klayout": [{"rule": "m1.1", "count": 2}], "lvs": {"pass": True},
           "spec": [SpecLine("settle_err", 0.25, "max", "LSB", "cell").evaluate(0.1)]}
    (tmp_path / "cells" / "bp_switch.json").write_text(json.dumps(res))
    got = {(l["table"], l["name"]): l for l in L.cell_lines(tmp_path, cfg)}
    assert got[("cells.bp_switch", "settle_err")]["pass"]
    assert not got[("cells.bp_switch", "bp_switch.drc_klayout")]["pass"]
    assert got[("cells.bp_switch", "bp_switch.drc_magic")]["pass"]
    assert got[("cells.bp_switch", "ron_max")]["value"] is None and not got[("cells.bp_switch", "ron_max")]["pass"]
    assert got[("cells.comparator", "ran")]["source"].startswith("missing")


def test_committed_list_rows_are_complete():
    """Every row of the committed list names its line, value, limit and the issue or reason working on it."""
    raw = yaml.safe_load((ROOT / "configs/sar10.unmet.yaml").read_text())
    rows = [r for run in raw["runs"].values() for r in run]
    assert rows, "the list is empty: then remove its runs, and the gate holds every line"
    for r in rows:
        assert {"line", "value", "limit", "unit", "issue"} <= set(r), r
        assert "@" in r["line"] and str(r["issue"]).strip(), r
    for c in raw.get("crosscheck") or []:
        assert {"figure", "needs", "issue"} <= set(c), c


def test_release_refuses_while_a_list_holds_a_row(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cfgp = tmp_path / "c.yaml"
    cfgp.write_text((ROOT / "configs/sar10.yaml").read_text())
    (tmp_path / "c.unmet.yaml").write_text(yaml.safe_dump({"tolerance_rel": 0.1, "runs": {"sar10": [
        {"line": "spec.dnl@tt_27C", "value": 1.0, "limit": 0.5, "unit": "LSB", "issue": "#19"}]}}))
    assert U.main(["release", str(cfgp)]) == 1
    (tmp_path / "c.unmet.yaml").write_text(yaml.safe_dump({"runs": {"sar10": []},
                                                           "crosscheck": [{"figure": "power", "needs": "x", "issue": "#1"}]}))
    assert U.main(["release", str(cfgp)]) == 1
    (tmp_path / "c.unmet.yaml").write_text(yaml.safe_dump({"runs": {"sar10": []}}))
    assert U.main(["release", str(cfgp)]) == 0


def test_ngspice_runs_single_threaded(tmp_path):
    """Parallel work is separate processes: each ngspice run gets num_threads=1 (its OpenMP default is 2)."""
    from silt_array.sim import ngspice
    out = ngspice.run("* t\nV1 a 0 1\nR1 a 0 1k\n.control\necho NT $num_threads\nop\n.endc\n.end\n", tmp_path, "t")
    assert "NT 1" in out.splitlines()


def test_stage_tables_read_what_the_run_wrote(tmp_path):
    """A profile run's carry codes (sim_carries.json), the loop's convergence, a stage result that is absent."""
    from silt_array.config import load
    cfg = load(ROOT / "configs/sar10.yaml")
    bad = {**SpecLine("codes_match", 0, "max", "conversions", "corners").evaluate(4), "corner": "tt_27C"}
    power = {**cfg.spec["power_total"].evaluate(20.0), "corner": "tt_27C"}
    (tmp_path / "sim_carries.json").write_text(json.dumps({"spec": [bad, power]}))
    (tmp_path / "extract.json").write_text(json.dumps({"converged": False, "spec": []}))
    got = {L.key(l): l for l in L.stage_table_lines(tmp_path, cfg)}
    assert not got["sim.codes_match@tt_27C"]["pass"] and got["sim.codes_match@tt_27C"]["value"] == 4
    assert "sim.power_total@tt_27C" not in got          # a system line belongs to the system table
    assert not got["extract.converged@-"]["pass"]
    assert got["sar.ran@-"]["source"].startswith("missing") and got["plants.ran@-"]["value"] is None
    (tmp_path / "sim.json").write_text(json.dumps({"spec": [{**bad, "value": 0.0, "pass": True, "margin": 0.0}]}))
    assert {L.key(l): l for l in L.stage_table_lines(tmp_path, cfg)}["sim.codes_match@tt_27C"]["pass"]


def test_a_crashed_or_absent_stage_is_a_failing_line(tmp_path):
    (tmp_path / "stages.json").write_text(json.dumps({"stages": {"tile": {"finished": True, "passed": False},
                                                                 "sim": {"finished": False, "error": "boom"}}}))
    got = {l["name"]: l for l in L.stage_run_lines(tmp_path, ["tile", "sim", "plants"])}
    assert got["tile"]["pass"] and not got["sim"]["pass"] and not got["plants"]["pass"]
    assert "boom" in got["sim"]["source"]


def test_printout_without_a_run_counts_the_listed_rows_as_unmet():
    ul = _list([_row(1.0), _row(2.0, key="spec.dnl@ff_85C")])
    text = U.table(U.listed_only(ul), {}, "t")
    assert text.rstrip().endswith("2 unmet") and "failing the gate" not in text


def test_signoff_records_a_crashing_stage_and_goes_on(monkeypatch):
    import argparse
    from silt_array.config import load
    from silt_array.datasheet import signoff
    monkeypatch.setitem(signoff.STAGES, "boom", "silt_array.no_such_stage")
    rec = signoff.run_stage(load(ROOT / "configs/sar10.yaml"), "boom", argparse.Namespace(), None)
    assert rec["finished"] is False and rec["passed"] is False and "no_such_stage" in rec["error"]
    assert signoff.stage_args("sim", argparse.Namespace(), "short").only == ["carries"]
    assert signoff.stage_args("sim", argparse.Namespace(), None).only == []

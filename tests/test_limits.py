"""The configuration's limits against the brief (configs/sar10.brief.yaml, silt_array/brief.py).

Each comparison is run on the real files (must hold) and on edited copies: a just-past edit must be reported, a
just-inside one must not. The brief is read where the project keeps it: ../shared/brief/mission.md beside the
repository."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest
import yaml

from silt_array import brief as B
from silt_array.tech import load as load_tech

ROOT = Path(__file__).resolve().parents[1]
MISSION = Path(__file__).parents[2] / "shared" / "brief" / "mission.md"
BRIEF = B.load(ROOT / "configs" / "sar10.brief.yaml")
CFG = yaml.safe_load((ROOT / "configs" / "sar10.yaml").read_text())


@pytest.fixture(scope="module")
def mission() -> str:
    if not MISSION.is_file():
        pytest.fail(f"the brief is not at {MISSION} (../shared/brief/mission.md beside the repository)")
    return MISSION.read_text()


@pytest.fixture(scope="module")
def tech():
    return load_tech("sky130A")


def edited(obj: dict, edit) -> dict:
    c = copy.deepcopy(obj)
    edit(c)
    return c


# ------------------------------------------------------------------------------------------ the real files
def test_brief_file_against_the_brief_and_the_config(mission, tech):
    assert B.problems(BRIEF, CFG, mission, ROOT, tech.devices, tech.l_min_signoff_um) == []


def test_brief_file_covers_the_briefs_table(mission):
    """Every figure the mission asks to be machine-readable is in the brief file, and each text is a phrase."""
    assert set(BRIEF["spec"]) == {"power_total", "dnl", "inl", "enob", "comp_noise_rms", "comp_offset_sigma",
                                  "dac_area"}
    assert {"vdd", "resolution", "split", "corners", "monte_carlo", "devices", "ci_corners"} <= set(BRIEF["conditions"])
    assert len(B.texts(BRIEF)) >= 16
    assert B.text_problems(BRIEF, mission) == []


def test_every_brief_row_is_a_config_line():
    """Every row of the brief's table stays in the fixed table (the brief: 'every row of this brief's table
    stays'); the only revised line is the comparator noise, the offset line is the brief's 2 mV (on the raw
    sigma)."""
    assert set(BRIEF["spec"]) <= set(CFG["spec"])
    assert {n for n, b in BRIEF["spec"].items() if b.get("revised")} == {"comp_noise_rms"}
    assert CFG["spec"]["comp_offset_sigma"]["limit"] == BRIEF["spec"]["comp_offset_sigma"]["limit"] == 2.0


def test_the_trimmed_residual_is_a_cell_line_with_a_reason():
    line = CFG["cells"]["comparator"]["spec"]["offset_residual_sigma"]
    assert (line["limit"], line["kind"], line["unit"]) == (0.25, "max", "mV")
    assert "docs/spec/sar10.md" in line["reason"] and "2.06" in line["reason"]


# ------------------------------------------------------------------------------------------ texts
def test_text_not_in_brief_fails(mission):
    bad = edited(BRIEF, lambda b: b["spec"]["dnl"].update(text="DNL within ±0.4 LSB"))
    assert any("spec.dnl" in p and "not a phrase" in p for p in B.text_problems(bad, mission))
    # one character off (a retyped plus-minus) also fails
    bad = edited(BRIEF, lambda b: b["spec"]["dnl"].update(text="DNL within +-0.5 LSB"))
    assert B.text_problems(bad, mission)
    ok = edited(BRIEF, lambda b: b["spec"]["dnl"].update(text="DNL within ±0.5 LSB and INL within ±1 LSB"))
    assert B.text_problems(ok, mission) == []
    assert B.text_problems(edited(BRIEF, lambda b: b["spec"]["dnl"].update(text="")), mission)


# ------------------------------------------------------------------------------------------ spec lines
def _rev(limit, reason="docs/spec/sar10.md: reason", **kw):
    return lambda b: b["spec"]["comp_noise_rms"].update(revised={"limit": limit, "reason": reason, **kw})


def _cfg_limit(name, limit):
    return lambda c: c["spec"][name].update(limit=limit)


@pytest.mark.parametrize("factor,ok", [(2.0, True), (2.01, False), (1 / 2.0, True), (1 / 2.01, False)])
def test_revision_within_factor_two(factor, ok):
    """comp_noise_rms (brief 0.3 LSB): a tightening revision to 0.3 / factor, config at the same value. A
    loosening one (factor < 1) is also held to the factor, and must say why: it carries `loosens` here."""
    r = 0.3 / factor
    b = edited(BRIEF, _rev(r, loosens="test" if factor < 1 else None))
    c = edited(CFG, _cfg_limit("comp_noise_rms", r))
    probs = B.spec_problems(b, c, ROOT)
    assert (probs == []) is ok, probs
    if not ok:
        assert any("factor" in p for p in probs)


def test_revision_needs_a_written_reason_pointing_at_the_review():
    for reason in (None, "", "   "):
        probs = B.spec_problems(edited(BRIEF, _rev(0.2, reason)), CFG, ROOT)
        assert any("without a written reason" in p for p in probs), probs
    probs = B.spec_problems(edited(BRIEF, _rev(0.2, "the noise is too large")), CFG, ROOT)
    assert any("specification review" in p for p in probs), probs
    probs = B.spec_problems(edited(BRIEF, _rev(0.2, "see docs/spec/nokit.md")), CFG, ROOT)
    assert any("do not exist" in p for p in probs), probs
    assert B.spec_problems(edited(BRIEF, _rev(0.2, "see docs/spec/sar10.md")), CFG, ROOT) == []


def test_loosening_revision_must_say_why():
    """0.3 -> 0.35 LSB rms (loosening a max line, factor 1.17): fails without `loosens`, passes with it."""
    c = edited(CFG, _cfg_limit("comp_noise_rms", 0.35))
    probs = B.spec_problems(edited(BRIEF, _rev(0.35)), c, ROOT)
    assert any("loosens" in p for p in probs), probs
    assert B.spec_problems(edited(BRIEF, _rev(0.35, loosens="a written why")), c, ROOT) == []
    # min line: ENOB 9.0 -> 8.9 loosens, 9.1 tightens
    for r, ok in ((8.9, False), (9.1, True)):
        b = edited(BRIEF, lambda b: b["spec"]["enob"].update(revised={"limit": r, "reason": "docs/spec/sar10.md"}))
        assert (B.spec_problems(b, edited(CFG, _cfg_limit("enob", r)), ROOT) == []) is ok


def test_config_limit_is_the_briefs_unless_revised():
    # unrevised line moved: DNL 0.5 -> 0.49 fails, 0.5 passes
    assert any("no revision" in p for p in B.spec_problems(BRIEF, edited(CFG, _cfg_limit("dnl", 0.49)), ROOT))
    assert B.spec_problems(BRIEF, edited(CFG, _cfg_limit("dnl", 0.5)), ROOT) == []
    # the offset line back at the old 0.25 mV (factor 8) without a revision fails
    assert B.spec_problems(BRIEF, edited(CFG, _cfg_limit("comp_offset_sigma", 0.25)), ROOT)
    # and with one, it fails on the factor
    b = edited(BRIEF, lambda b: b["spec"]["comp_offset_sigma"].update(
        revised={"limit": 0.25, "reason": "docs/spec/sar10.md"}))
    probs = B.spec_problems(b, edited(CFG, _cfg_limit("comp_offset_sigma", 0.25)), ROOT)
    assert any("factor 8" in p for p in probs), probs
    # revised line whose config limit is not the revision
    assert any("not the recorded revision" in p
               for p in B.spec_problems(BRIEF, edited(CFG, _cfg_limit("comp_noise_rms", 0.21)), ROOT))
    # a revision to the brief's own figure is no revision
    assert B.spec_problems(edited(BRIEF, _rev(0.3)), edited(CFG, _cfg_limit("comp_noise_rms", 0.3)), ROOT)


@pytest.mark.parametrize("field,value", [("kind", "absmax"), ("kind", "min"), ("unit", "uV"), ("unit", "mV rms")])
def test_wrong_kind_or_unit_fails(field, value):
    c = edited(CFG, lambda c: c["spec"]["comp_offset_sigma"].update({field: value}))
    probs = B.spec_problems(BRIEF, c, ROOT)
    assert any(field in p and "comp_offset_sigma" in p for p in probs), probs


def test_scope_must_cover_the_briefs():
    c = edited(CFG, lambda c: c["spec"]["dnl"].update(scope="corners"))         # mismatch dropped
    assert any("scope" in p for p in B.spec_problems(BRIEF, c, ROOT))
    c = edited(CFG, lambda c: c["spec"]["power_total"].update(scope="typical"))
    assert any("scope" in p for p in B.spec_problems(BRIEF, c, ROOT))
    c = edited(CFG, lambda c: c["spec"]["power_total"].update(scope="corners+mismatch"))   # wider: fine
    assert B.spec_problems(BRIEF, c, ROOT) == []


def test_missing_row_fails():
    c = edited(CFG, lambda c: c["spec"].pop("inl"))
    assert any("spec.inl" in p and "missing" in p for p in B.spec_problems(BRIEF, c, ROOT))


# ------------------------------------------------------------------------------------------ conditions
def test_corners_equal_the_briefs_set():
    assert B.condition_problems(BRIEF, CFG, ROOT) == []
    for edit in (lambda c: c["corners"].update(temps_c=[-40]),                 # a missing corner
                 lambda c: c["corners"].update(processes=["tt", "ss"]),
                 lambda c: c["corners"].update(temps_c=[-40, 80]),
                 lambda c: c["corners"].update(processes=["tt", "ss", "ff", "sf"])):
        probs = B.condition_problems(BRIEF, edited(CFG, edit), ROOT)
        assert any(p.startswith("corners") for p in probs), probs
    same = edited(CFG, lambda c: c.update(corners={"pairs": [[p, t] for p in ("tt", "ss", "ff") for t in (-40, 85)]}))
    assert B.condition_problems(BRIEF, same, ROOT) == []


@pytest.mark.parametrize("edit,key,ok", [
    (lambda c: c["mc"].update(runs_ci=29), "mc.runs_ci", False),
    (lambda c: c["mc"].update(runs_ci=30), "mc.runs_ci", True),
    (lambda c: c.update(n=9), "n:", False),
    (lambda c: c.update(fs_hz=1.01e6), "fs_hz", False),
    (lambda c: c.update(fs_hz=1.0e6), "fs_hz", True),
    (lambda c: c.update(vdd=1.25), "vdd", False),
    (lambda c: c.update(vdd=1.2), "vdd", True),
    (lambda c: c.update(x=4, y=7), "split", False),
    (lambda c: c.update(x=5, y=5), "split", False),
])
def test_conditions(edit, key, ok):
    probs = B.condition_problems(BRIEF, edited(CFG, edit), ROOT)
    assert (not any(p.startswith(key) for p in probs)) is ok, probs


def test_split_revision_rules():
    s = BRIEF["conditions"]["split"]
    assert (s["x"], s["y"]) == (5, 5) and (s["revised"]["x"], s["revised"]["y"]) == (CFG["x"], CFG["y"]) == (5, 6)
    no_reason = edited(BRIEF, lambda b: b["conditions"]["split"]["revised"].pop("reason"))
    assert any("reason" in p for p in B.condition_problems(no_reason, CFG, ROOT))
    # y 5 -> 11 is a factor 2.2: fails; 5 -> 10 (factor 2) passes the factor rule
    for y, ok in ((11, False), (10, True)):
        b = edited(BRIEF, lambda b: b["conditions"]["split"]["revised"].update(y=y))
        probs = B.condition_problems(b, edited(CFG, lambda c: c.update(y=y)), ROOT)
        assert (not any("factor" in p for p in probs)) is ok, probs
    unrecorded = edited(BRIEF, lambda b: b["conditions"]["split"].pop("revised"))
    assert any("no revision recorded" in p for p in B.condition_problems(unrecorded, CFG, ROOT))


# ------------------------------------------------------------------------------------------ CI profile
@pytest.mark.parametrize("pairs,ok", [
    ([["tt", 27], ["ss", -40], ["ff", 85]], True),
    ([["tt", 27], ["ss", -40], ["ff", 85], ["ss", 85]], True),
    ([["ss", -40], ["ff", 85]], False),                     # no typical
    ([["tt", 27], ["ss", -40]], False),                     # ff/85 missing
    ([["tt", 27], ["ss", -40], ["ff", 84]], False),
    ([["tt", 27], ["ss", -40], ["ff", 85], ["sf", 27]], False),   # a process the brief does not name
])
def test_short_profile_corners(pairs, ok):
    c = edited(CFG, lambda c: c["profiles"]["short"]["corners"].update(pairs=pairs))
    assert (B.profile_problems(BRIEF, c) == []) is ok


def test_short_profile_of_the_config():
    assert B.profile_problems(BRIEF, CFG) == []
    assert B.profile_problems(BRIEF, edited(CFG, lambda c: c.pop("profiles")))


# ------------------------------------------------------------------------------------------ devices
def test_devices_and_lengths(tech):
    assert B.device_problems(BRIEF, CFG, tech.devices, tech.l_min_signoff_um) == []
    c = edited(CFG, lambda c: c["cells"]["comparator"]["params"].update(l_trim=0.34))
    assert any("l_trim" in p for p in B.device_problems(BRIEF, c, tech.devices, tech.l_min_signoff_um))
    c = edited(CFG, lambda c: c["cells"]["comparator"]["params"].update(l_trim=0.35))
    assert B.device_problems(BRIEF, c, tech.devices, tech.l_min_signoff_um) == []
    svt = {**tech.devices, "nfet": "sky130_fd_pr__nfet_01v8"}
    assert any("nfet" in p for p in B.device_problems(BRIEF, CFG, svt, tech.l_min_signoff_um))
    assert B.device_problems(BRIEF, CFG, tech.devices, 0.34)

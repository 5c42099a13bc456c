"""The configuration's limits against the requirements (configs/sar10.requirements.yaml,
silt_array/requirements.py).

Each comparison is run on the real files (must hold) and on edited copies: a just-past edit must be reported, a
just-inside one must not. A limit never changes, so every row of the requirements' table moved one step either
way fails. The requirements are read where the project keeps them: ../shared/requirements.md beside the
repository."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest
import yaml

from silt_array import requirements as R
from silt_array.tech import load as load_tech

ROOT = Path(__file__).resolve().parents[1]
REQUIRED = Path(__file__).parents[2] / "shared" / "requirements.md"
REQ = R.load(ROOT / "configs" / "sar10.requirements.yaml")
CFG = yaml.safe_load((ROOT / "configs" / "sar10.yaml").read_text())
ROWS = ("power_total", "dnl", "inl", "enob", "comp_noise_rms", "comp_offset_sigma", "dac_area")
STEP = 1e-6       # relative: one step past a figure, far below any figure's printed digits


@pytest.fixture(scope="module")
def required() -> str:
    if not REQUIRED.is_file():
        pytest.fail(f"the requirements are not at {REQUIRED} (../shared/requirements.md beside the repository)")
    return REQUIRED.read_text()


@pytest.fixture(scope="module")
def tech():
    return load_tech("sky130A")


def edited(obj: dict, edit) -> dict:
    c = copy.deepcopy(obj)
    edit(c)
    return c


def _cfg_limit(name, limit):
    return lambda c: c["spec"][name].update(limit=limit)


# ------------------------------------------------------------------------------------------ the real files
def test_requirements_file_against_the_requirements_and_the_config(required, tech):
    assert R.problems(REQ, CFG, required, tech.devices, tech.l_min_signoff_um) == []


def test_requirements_file_covers_the_requirements_table(required):
    """Every figure of the requirements' table is in the file, and each text is a phrase of the requirements."""
    assert set(REQ["spec"]) == set(ROWS)
    assert {"vdd", "resolution", "split", "corners", "monte_carlo", "devices", "ci_corners"} <= set(REQ["conditions"])
    assert len(R.texts(REQ)) >= 14
    assert R.text_problems(REQ, required) == []


def test_table_rows_carry_the_required_figures():
    """The figures as the requirements word them (0.3 LSB noise, 2 mV offset sigma), in the table itself."""
    want = {"power_total": 25.0, "dnl": 0.5, "inl": 1.0, "enob": 9.0, "comp_noise_rms": 0.3,
            "comp_offset_sigma": 2.0, "dac_area": 0.03}
    assert {n: REQ["spec"][n]["limit"] for n in ROWS} == want
    assert {n: CFG["spec"][n]["limit"] for n in ROWS} == want


def test_the_comparators_budgets_are_derived_lines_with_reasons():
    spec = CFG["cells"]["comparator"]["spec"]
    got = {n: (l["derives_from"], l["limit"], l["kind"], l["unit"]) for n, l in spec.items() if "derives_from" in l}
    assert got == {"noise_budget_rms": ("comp_noise_rms", 0.2, "max", "LSB"),
                   "offset_residual_sigma": ("comp_offset_sigma", 0.25, "max", "mV")}
    assert "docs/spec/sar10.md" in spec["offset_residual_sigma"]["reason"] and "2.06" in spec["offset_residual_sigma"]["reason"]
    assert "8.83" in spec["noise_budget_rms"]["reason"] and "docs/spec/sar10.md" in spec["noise_budget_rms"]["reason"]


# ------------------------------------------------------------------------------------------ texts
def test_text_not_in_the_requirements_fails(required):
    bad = edited(REQ, lambda b: b["spec"]["dnl"].update(text="DNL within ±0.4 LSB"))
    assert any("spec.dnl" in p and "not a phrase" in p for p in R.text_problems(bad, required))
    # one character off (a retyped plus-minus) also fails
    assert R.text_problems(edited(REQ, lambda b: b["spec"]["dnl"].update(text="DNL within +-0.5 LSB")), required)
    ok = edited(REQ, lambda b: b["spec"]["dnl"].update(text="DNL within ±0.5 LSB and INL within ±1 LSB"))
    assert R.text_problems(ok, required) == []
    assert R.text_problems(edited(REQ, lambda b: b["spec"]["dnl"].update(text="")), required)


# ------------------------------------------------------------------------------------------ table rows
@pytest.mark.parametrize("name", ROWS)
@pytest.mark.parametrize("sign", (+1, -1))
def test_every_row_moved_one_step_either_way_fails(name, sign):
    figure = float(REQ["spec"][name]["limit"])
    moved = figure * (1 + sign * STEP)
    probs = R.spec_problems(REQ, edited(CFG, _cfg_limit(name, moved)))
    assert any(f"spec.{name}" in p and "not the requirements' figure" in p for p in probs), probs


@pytest.mark.parametrize("name", ROWS)
def test_every_row_at_its_figure_passes_and_missing_fails(name):
    figure = REQ["spec"][name]["limit"]
    assert R.spec_problems(REQ, edited(CFG, _cfg_limit(name, int(figure) if figure == int(figure) else figure))) == []
    probs = R.spec_problems(REQ, edited(CFG, lambda c: c["spec"].pop(name)))
    assert any(f"spec.{name}" in p and "missing" in p for p in probs), probs


@pytest.mark.parametrize("limit", ["0.3 LSB", None, "nan"])
def test_limit_that_is_no_number_fails(limit):
    probs = R.spec_problems(REQ, edited(CFG, _cfg_limit("comp_noise_rms", limit)))
    assert any("comp_noise_rms" in p for p in probs), probs


@pytest.mark.parametrize("field,value", [("kind", "absmax"), ("kind", "min"), ("unit", "uV"), ("unit", "mV rms")])
def test_wrong_kind_or_unit_fails(field, value):
    c = edited(CFG, lambda c: c["spec"]["comp_offset_sigma"].update({field: value}))
    probs = R.spec_problems(REQ, c)
    assert any(field in p and "comp_offset_sigma" in p for p in probs), probs


def test_scope_must_cover_the_required_one():
    c = edited(CFG, lambda c: c["spec"]["dnl"].update(scope="corners"))         # mismatch dropped
    assert any("scope" in p for p in R.spec_problems(REQ, c))
    c = edited(CFG, lambda c: c["spec"]["power_total"].update(scope="typical"))
    assert any("scope" in p for p in R.spec_problems(REQ, c))
    c = edited(CFG, lambda c: c["spec"]["power_total"].update(scope="corners+mismatch"))   # wider: fine
    assert R.spec_problems(REQ, c) == []


# ------------------------------------------------------------------------------------------ derived budgets
@pytest.mark.parametrize("kind,row,inside,past", [
    ("max", 0.3, 0.3, 0.3 * (1 + STEP)),
    ("max", 0.3, 0.2, 0.3 * (1 + STEP)),
    ("min", 9.0, 9.0, 9.0 * (1 - STEP)),
    ("min", 9.0, 9.5, 9.0 * (1 - STEP)),
    ("absmax", 0.5, 0.5, 0.5 * (1 + STEP)),
    ("absmax", 0.5, -0.25, -0.5 * (1 + STEP)),
])
def test_looser_one_step_each_kind(kind, row, inside, past):
    assert not R.looser(kind, inside, row)
    assert R.looser(kind, past, row)


def _budget(name, **kw):
    return lambda c: c["cells"]["comparator"]["spec"][name].update(kw)


@pytest.mark.parametrize("name,row", [("noise_budget_rms", 0.3), ("offset_residual_sigma", 2.0)])
def test_derived_budget_looser_than_its_row_fails(name, row):
    assert R.derived_problems(edited(CFG, _budget(name, limit=row))) == []
    probs = R.derived_problems(edited(CFG, _budget(name, limit=row * (1 + STEP))))
    assert any(name in p and "looser" in p for p in probs), probs


@pytest.mark.parametrize("edit,key", [
    (_budget("noise_budget_rms", derives_from="nokit_row"), "no row"),
    (_budget("noise_budget_rms", unit="mV"), "unit"),
    (_budget("noise_budget_rms", kind="absmax"), "kind"),
    (_budget("offset_residual_sigma", limit="tight"), "not a number"),
])
def test_derived_budget_malformed_fails(edit, key):
    probs = R.derived_problems(edited(CFG, edit))
    assert any(key in p for p in probs), probs


def test_derived_budget_follows_its_row():
    """The budget is held against the table's line: a row moved looser (which spec_problems catches) does not
    make a budget at the old figure fail, a row moved tighter than the budget does."""
    c = edited(CFG, _cfg_limit("comp_noise_rms", 0.2 * (1 - STEP)))
    assert any("noise_budget_rms" in p for p in R.derived_problems(c))
    assert R.derived_problems(edited(CFG, _cfg_limit("comp_noise_rms", 0.2))) == []


# ------------------------------------------------------------------------------------------ conditions
def test_corners_equal_the_required_set():
    assert R.condition_problems(REQ, CFG) == []
    for edit in (lambda c: c["corners"].update(temps_c=[-40]),                 # a missing corner
                 lambda c: c["corners"].update(processes=["tt", "ss"]),
                 lambda c: c["corners"].update(temps_c=[-40, 80]),
                 lambda c: c["corners"].update(processes=["tt", "ss", "ff", "sf"])):
        probs = R.condition_problems(REQ, edited(CFG, edit))
        assert any(p.startswith("corners") for p in probs), probs
    same = edited(CFG, lambda c: c.update(corners={"pairs": [[p, t] for p in ("tt", "ss", "ff") for t in (-40, 85)]}))
    assert R.condition_problems(REQ, same) == []


@pytest.mark.parametrize("edit,key,ok", [
    (lambda c: c["mc"].update(runs_ci=29), "mc.runs_ci", False),
    (lambda c: c["mc"].update(runs_ci=30), "mc.runs_ci", True),
    (lambda c: c.update(n=9), "n:", False),
    (lambda c: c.update(n=11), "n:", False),
    (lambda c: c.update(fs_hz=1.01e6), "fs_hz", False),
    (lambda c: c.update(fs_hz=0.99e6), "fs_hz", False),
    (lambda c: c.update(fs_hz=1.0e6), "fs_hz", True),
    (lambda c: c.update(vdd=1.25), "vdd", False),
    (lambda c: c.update(vdd=1.15), "vdd", False),
    (lambda c: c.update(vdd=1.2), "vdd", True),
])
def test_conditions(edit, key, ok):
    probs = R.condition_problems(REQ, edited(CFG, edit))
    assert (not any(p.startswith(key) for p in probs)) is ok, probs


@pytest.mark.parametrize("x,y,ok", [
    (5, 6, True),           # 5 coarse decisions, 5 fine ones: the required split in the thesis's notation
    (5, 5, False),          # 4 fine decisions (and 9 bits by eq. 3.1)
    (5, 7, False),          # 6 fine decisions
    (4, 7, False),          # 4 coarse decisions
    (6, 5, False),          # 6 coarse decisions
])
def test_split_as_decisions(x, y, ok):
    probs = R.split_problems(REQ, edited(CFG, lambda c: c.update(x=x, y=y)))
    assert (probs == []) is ok, probs


def test_split_needs_eq_3_1():
    """n, x, y off eq. 3.1 fails even with the required decision counts; a required count moved one fails."""
    assert any("eq. 3.1" in p for p in R.split_problems(REQ, edited(CFG, lambda c: c.update(n=11))))
    for k in ("coarse_decisions", "fine_decisions"):
        for d in (-1, 1):
            req = edited(REQ, lambda b: b["conditions"]["split"].update({k: b["conditions"]["split"][k] + d}))
            assert R.split_problems(req, CFG), (k, d)
    assert R.split_problems(REQ, edited(CFG, lambda c: c.update(y="6")))


# ------------------------------------------------------------------------------------------ provisional tables
@pytest.mark.parametrize("name", ("sar8", "sar12"))
def test_provisional_tables_keep_the_required_figures(name):
    raw = yaml.safe_load((ROOT / "configs" / f"{name}.yaml").read_text())
    assert R.provisional_problems(REQ, raw) == []
    assert raw["spec"]["enob"]["limit"] == raw["n"] - 1
    for row in ROWS:
        figure = float(raw["spec"][row]["limit"])
        for sign in (+1, -1):
            probs = R.provisional_problems(REQ, edited(raw, _cfg_limit(row, figure * (1 + sign * STEP))))
            assert any(f"spec.{row}" in p for p in probs), (name, row, sign, probs)
    looser = edited(raw, _budget("noise_budget_rms", limit=0.3 * (1 + STEP)))
    assert any("noise_budget_rms" in p for p in R.provisional_problems(REQ, looser))
    assert any(p.startswith("n:") for p in R.provisional_problems(REQ, edited(raw, lambda c: c.update(n="8"))))


# ------------------------------------------------------------------------------------------ CI profile
@pytest.mark.parametrize("pairs,ok", [
    ([["tt", 27], ["ss", -40], ["ff", 85]], True),
    ([["tt", 27], ["ss", -40], ["ff", 85], ["ss", 85]], True),
    ([["ss", -40], ["ff", 85]], False),                     # no typical
    ([["tt", 27], ["ss", -40]], False),                     # ff/85 missing
    ([["tt", 27], ["ss", -40], ["ff", 84]], False),
    ([["tt", 27], ["ss", -40], ["ff", 85], ["sf", 27]], False),   # a process the requirements do not name
])
def test_short_profile_corners(pairs, ok):
    c = edited(CFG, lambda c: c["profiles"]["short"]["corners"].update(pairs=pairs))
    assert (R.profile_problems(REQ, c) == []) is ok


def test_short_profile_of_the_config():
    assert R.profile_problems(REQ, CFG) == []
    assert R.profile_problems(REQ, edited(CFG, lambda c: c.pop("profiles")))


# ------------------------------------------------------------------------------------------ devices
def test_devices_and_lengths(tech):
    assert R.device_problems(REQ, CFG, tech.devices, tech.l_min_signoff_um) == []
    c = edited(CFG, lambda c: c["cells"]["comparator"]["params"].update(l_trim=0.34))
    assert any("l_trim" in p for p in R.device_problems(REQ, c, tech.devices, tech.l_min_signoff_um))
    c = edited(CFG, lambda c: c["cells"]["comparator"]["params"].update(l_trim=0.35))
    assert R.device_problems(REQ, c, tech.devices, tech.l_min_signoff_um) == []
    svt = {**tech.devices, "nfet": "sky130_fd_pr__nfet_01v8"}
    assert any("nfet" in p for p in R.device_problems(REQ, CFG, svt, tech.l_min_signoff_um))
    assert R.device_problems(REQ, CFG, tech.devices, 0.34)

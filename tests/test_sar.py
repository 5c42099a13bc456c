"""SAR controller (silt_array/sar): logic in Icarus, mixed-signal non-overlap in ngspice, power."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from silt_array.config import load
from silt_array.sar import cells, icarus, overlap, spice, stage
from silt_array.sar.elaborate import elaborate
from silt_array.tech import load as load_tech

CFG = Path(__file__).resolve().parents[1] / "configs" / "sar10.yaml"
SPLITS = [(8, 4, 5), (10, 5, 6), (12, 6, 7)]


@pytest.fixture(scope="module")
def cfg():
    return load(CFG)


@pytest.fixture(scope="module")
def tech():
    return load_tech("sky130A")


@pytest.fixture(scope="module")
def ck(cfg):
    return stage.clocking(cfg, stage.sar_config(cfg))


def test_handover_analysis():
    """The break-before-make arithmetic on hand-made intervals."""
    ok = overlap.handover("p", {"a": [(0, 1.0), (3.0, 4.0)], "b": [(1.5, 2.5)]})
    assert ok.overlap_s == 0 and ok.min_gap_s == pytest.approx(0.5) and ok.makes == 2
    bad = overlap.handover("p", {"a": [(0, 1.0)], "b": [(0.8, 2.0)]})
    assert bad.overlap_s == pytest.approx(0.2) and bad.min_gap_s == pytest.approx(-0.2)
    touch = overlap.handover("p", {"a": [(0, 1.0)], "b": [(1.0, 2.0)]})
    assert touch.overlap_s == 0 and touch.min_gap_s == 0     # zero gap is not break-before-make


def test_delay_element_covers_hazard_at_every_liberty_corner(tech):
    """The delayed clock must rise after the bit and its NOR complement settle (Fig. 4.11 glitch)."""
    for lib in cells.LIB_CORNER.values():
        t = cells.timing(tech, lib)
        assert t.dly[0] > t.dff_cq[0] + t.nor[1], lib


@pytest.mark.parametrize("n,x,y", SPLITS)
def test_elaborates(n, x, y, tmp_path):
    nl = elaborate(n, x, y, tmp_path)
    c = nl.count()
    assert c["sar_dffr"] == 2 * n and c["sar_dly"] == n + (n - 1)
    assert len([o for o in nl.outputs if o.startswith("cs_")]) == 3 * (x - 1)
    assert len([o for o in nl.outputs if o.startswith("mcs_")]) == 5 * (y - 1)


@pytest.mark.parametrize("lib", sorted(cells.LIB_CORNER.values()))
def test_all_codes_10bit(tech, ck, lib, tmp_path):
    r = icarus.run_all_codes(10, 5, 6, cells.timing(tech, lib), ck, tmp_path)
    assert r.codes_ok == 1024 and r.errors == 0, r.stdout[-1500:]
    assert r.samp_checks == 2 * 1024 + 1 and r.plate_checks == 11 * 1024
    assert len(r.handovers) == 4 + 2 * 5 and all(h.makes > 0 for h in r.handovers)
    assert r.overlap_s == 0 and r.min_gap_s > 0
    assert r.t_logic_s < 10e-9


@pytest.mark.parametrize("n,x,y", [(8, 4, 5), (12, 6, 7)])
def test_all_codes_other_splits(tech, ck, n, x, y, tmp_path):
    r = icarus.run_all_codes(n, x, y, cells.timing(tech, "ss_n40C_1v28"), ck, tmp_path)
    assert r.passed, r.stdout[-1500:]


def test_planted_no_delay_fails_logic(tech, ck, tmp_path):
    r = icarus.run_all_codes(10, 5, 6, cells.timing(tech, "tt_025C_1v80").without_delay_element(), ck, tmp_path)
    assert r.codes_ok == 1024          # the codes survive ...
    assert r.overlap_s > 0 and r.min_gap_s < 0 and not r.passed   # ... break-before-make does not


def test_planted_swapped_par_anti_fails_codes(tech, ck, tmp_path):
    """The ideal DAC model really judges the switch controls: swapping PAR and ANTI breaks the codes."""
    src = cells.src("sar_ctrl.v").read_text()
    bad = src.replace("assign cs_par  = bf", "assign cs_par  = bt").replace("assign cs_anti = bt", "assign cs_anti = bf")
    assert bad != src
    f = tmp_path / "sar_ctrl_swapped.v"
    f.write_text(bad)
    r = icarus.run_all_codes(10, 5, 6, cells.timing(tech, "tt_025C_1v80"), ck, tmp_path, ctrl=f)
    assert r.codes_ok < 1024 and r.errors > 0


def test_power_estimate(cfg, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    p = stage.estimate_power(cfg)
    assert p["cell_count"] == sum(elaborate(10, 5, 6, tmp_path).count().values())
    e = p["energy_per_conversion_j"]
    assert all(v > 0 for v in e.values()) and e["total"] == pytest.approx(e["pin_cap"] + e["wire"] + e["internal"])
    assert 0.5e-6 < p["p_dynamic_w"] < 25e-6   # a few uW: well inside the ADC's 25 uW, not zero


@pytest.mark.slow
def test_mixed_signal_planted_missing_delay_overlaps(cfg, tech, ck, tmp_path):
    """XSPICE controller + the DAC switch cells at tt/27 C: with the delay element no plate has two switches
    on and every plate is in its expected state; without it (planted fault) an overlap shows. The sign-off
    (`make signoff-short`, sar stage) holds the non-overlap at its three corners, the full run at six."""
    nl = elaborate(cfg.n, cfg.x, cfg.y, tmp_path)
    sup = stage.supplies(cfg, tech)
    t = cells.timing(tech, cells.LIB_CORNER["tt"])
    with ThreadPoolExecutor(max_workers=2) as ex:
        good = ex.submit(spice.run_process, tech, nl, t, sup, ck, "tt", [27.0], tmp_path / "good")
        bad = ex.submit(spice.run_process, tech, nl, t.without_delay_element(), sup, ck, "tt", [27.0], tmp_path / "bad")
        r, planted = good.result()[0], bad.result()[0]
    assert r.overlap_s == 0.0 and r.min_gap_s > 0 and not r.state_errors, (r.corner, r.min_gap_s, r.state_errors[:5])
    assert planted.overlap_s > 0 and planted.min_gap_s < 0

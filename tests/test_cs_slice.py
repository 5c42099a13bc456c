"""The charge-sharing slice's budget and candidates (docs/design/cs_slice.md): float windows, budget
arithmetic, and the candidates' benches on the cases and corners each conclusion of the note rests on."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from silt_array.cells import cs_budget, kit_leak
from silt_array.cells.bench_switches import CS_CASES
from silt_array.cells.cs_candidates import CHOSEN, by_name, bench
from silt_array.cells.cs_switch import bench_load
from silt_array.cells.stage import cell_config, cell_spec
from silt_array.config import load as load_config
from silt_array.tech import Corner
from silt_array.tech import load as load_tech

CFG = Path(__file__).resolve().parents[1] / "configs" / "sar10.yaml"


@pytest.fixture(scope="module")
def cfg():
    return load_config(CFG)


@pytest.fixture(scope="module")
def tech():
    return load_tech()


def cases(*names):
    return tuple(c for c in CS_CASES if c.name in ("nom",) + names)


def test_windows_follow_the_controller(cfg):
    # by hand from sar10's clocking: 200 ns sampling, first strobe 10 ns later, 80 ns slots with 50 ns high;
    # decision i latches at 200 + 10 + 30 + 80 i ns; the 2^j group connects on decision x-2-j = 3-j
    w = cs_budget.windows(cfg)
    assert w.pn_float_s == pytest.approx(730e-9)
    assert w.plate_float_s == pytest.approx({8: 40e-9, 4: 120e-9, 2: 200e-9, 1: 280e-9})


def test_budget_arithmetic():
    # 1/16 LSB of 1.6 mV split over P and N, on 1.142 pF, over 1 us: 57.1 pA per node
    assert cs_budget.node_current(0.0625, 1.6e-3, 1.142e-12, 1e-6) == pytest.approx(57.1e-12, rel=1e-3)
    # 0.15 % of 1.2 V on 39.3 fF over 280 ns: 0.253 nA
    assert cs_budget.plate_current(0.15, 1.2, 39.3e-15, 280e-9) == pytest.approx(0.2526e-9, rel=1e-3)
    # 0.25 LSB of 1.6 mV on 1.142 pF: 0.457 fC of P/N imbalance
    assert cs_budget.injection_charge(0.25, 1.6e-3, 1.142e-12) == pytest.approx(0.4568e-15, rel=1e-3)
    rows = [{"device": "pfet", "corner": "ff_85C", "l_um": 1.0, "vds_v": 1.2, "reverse_v": 0.4, "i_pa_per_um": 2.0},
            {"device": "pfet", "corner": "ff_85C", "l_um": 1.0, "vds_v": 0.6, "reverse_v": 0.4, "i_pa_per_um": 1.0},
            {"device": "pfet", "corner": "tt_85C", "l_um": 1.0, "vds_v": 1.2, "reverse_v": 0.4, "i_pa_per_um": 0.1}]
    (only,) = cs_budget.width_budget(rows, 50e-12, "ff_85C", 1.2)
    assert only["w_max_um"] == pytest.approx(25.0)
    caps = [{"device": "nfet", "corner": c, "c_ff_per_um": v} for c, v in (("a", 0.5), ("b", 0.8))]
    assert cs_budget.cap_width(caps, 8e-15) == pytest.approx({"nfet": 10.0})    # the worst corner's fF/um


def both(tech, cfg, tmp_path, names, corner, sel):
    """Two candidates' benches at one corner side by side (two simulator processes)."""
    with ThreadPoolExecutor(2) as ex:
        runs = ex.map(lambda n: bench(tech, cfg, by_name(n), tmp_path, (corner,), sel)[corner.name], names)
    return list(runs)


@pytest.mark.slow
def test_leak_today_fails_and_the_chosen_meets(tech, cfg, tmp_path):
    limit = cell_spec(cfg, "cs_switch")["leak_droop"].limit
    today, chosen = both(tech, cfg, tmp_path, ("today", CHOSEN), Corner("ff", 85.0), cases("leak"))
    assert today["leak_droop_lsb"] > 100 * limit
    assert chosen["leak_droop_lsb"] < limit


@pytest.mark.slow
def test_chosen_settles_where_the_rails_do_not(tech, cfg, tmp_path):
    """At ss/-40 C, the TG's dead zone around mid-supply: the chosen sizes settle with the gate levels beyond
    the rails and not with the same devices driven between the rails. Once settled, P - N stays put where
    nothing leaks (the bench's tolerances: at ngspice's default reltol it drifted ~1.5 LSB on its own)."""
    spec = cell_spec(cfg, "cs_switch")
    lim = spec["settle_err"].limit
    ss = Corner("ss", -40.0)
    boosted, rails = both(tech, cfg, tmp_path, (CHOSEN, CHOSEN + "_rails"), ss, cases("dz1", "dz3"))
    assert boosted["settle_err_lsb"] < lim and boosted["fine_step_err_lsb"] < spec["fine_step_err"].limit
    assert rails["settle_err_lsb"] > lim
    assert boosted["hold_drift_lsb"] < 0.01
    # the off-capacitance the bench measures against the kit's per-um table times the drain widths on P
    n, p = by_name(CHOSEN).devices()
    caps = kit_leak.drain_caps(tech, (ss,), tmp_path / "caps")
    slices = bench_load(tech, cfg, cell_config(cfg, "cs_switch")["load"]).slices
    predicted = slices * cs_budget.node_capacitance(n + p, caps, ss.name)
    assert boosted["c_p_off_ff"] == pytest.approx(predicted, rel=0.25)

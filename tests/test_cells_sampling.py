"""Bootstrapped sampling switch: bench arithmetic (fast), DRC/LVS and planted faults (slow).

The extracted cell's benches and lines are the sign-off's (`make signoff-short`: three corners, gated against
configs/sar10.unmet.yaml); the cells stage of the full run holds all six.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from silt_array.cells import bench_sampling as bs
from silt_array.cells import sampling_switch as ss
from silt_array.config import load as load_config
from silt_array.tech import Corner, load

ROOT = Path(__file__).resolve().parents[1]
CFG = ROOT / "configs" / "sar10.yaml"


@pytest.fixture(scope="module")
def tech():
    return load("sky130A")


@pytest.fixture(scope="module")
def cfg():
    return load_config(CFG)


def test_fft_metrics_coherent_sine_with_a_third_harmonic():
    n, j = 64, 31
    k = np.arange(n)
    v = np.sin(2 * np.pi * j * k / n) + 1e-3 * np.sin(2 * np.pi * 3 * j * k / n)
    m = bs.fft_metrics(v, j)
    assert m["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert m["sndr_db"] == pytest.approx(60.0, abs=0.01)


def test_delta_ron_is_thesis_eq_4_7():
    assert bs.delta_ron(np.array([990.0, 1000.0, 1010.0])) == pytest.approx(0.02)


def test_pedestal_straight_line_is_gain_not_nonlinearity():
    vin = np.linspace(0, 1.2, 25)
    lin = bs.pedestal_metrics(vin, 1e-3 + 2e-3 * vin, 1.2, 2.4 / 1024)
    assert lin["ped_diff_nonlin_lsb"] < 1e-9 and lin["ped_diff_span_lsb"] > 1.0
    bowed = bs.pedestal_metrics(vin, 2e-3 * (vin - 0.6) ** 3, 1.2, 2.4 / 1024)
    assert bowed["ped_diff_nonlin_lsb"] > 0.1


def test_load_dut_renames_nets_and_maps_the_substrate_to_vss(tech):
    text = ("* magic\n.subckt sw vin clk vout vdd vss VSUBS\n"
            "X0 a_1_2# clk vss VSUBS sky130_fd_pr__nfet_01v8_lvt ad=0.1 w=1 l=0.35\n"
            "X1 w_3# a_1_2# sky130_fd_pr__cap_mim_m3_1 l=22 w=22\nC0 a_1_2# VSUBS 1.5f\n.ends\n")
    dut = bs.load_dut(tech, text, "sw")
    assert dut.text.splitlines()[0] == ".subckt sw vin vout clk vdd vss"
    assert "#" not in dut.text and "VSUBS" not in dut.text
    (m,) = dut.mos
    assert (m.kind, m.g, m.s, m.b) == ("n", "clk", "vss", "vss") and m.d.startswith("n")


def test_stress_finds_overvoltage_and_forward_junction(tech):
    dut = bs.Dut("c", "", [bs.Mos("M1", "n", "d", "g", "vss", "pw"), bs.Mos("M2", "p", "d", "g", "vdd", "vdd")])
    t = np.linspace(0, 1, 5)
    v = {"d": np.array([0, 0.2, 0.4, 0.2, 0]), "g": np.array([0, 2.0, 2.2, 0, 0]), "vss": np.zeros(5),
         "vdd": np.full(5, 1.2), "pw": np.array([0, -1, -1, 0.3, 0])}
    r = bs.stress(dut, t, v, t_from=0.0)
    assert r["max_pair_v"] == pytest.approx(3.2) and r["max_pair_at"] == "M1.gb"
    assert r["junction_fwd_max_v"] == pytest.approx(0.3)


@pytest.mark.slow
def test_layout_is_drc_and_lvs_clean_and_an_open_column_fails_lvs(tech, tmp_path):
    from silt_array.verify.cell import verify_cell
    good = verify_cell(tech, ss.generate(tech, ss.SwitchParams()), tmp_path)
    assert good["drc_magic"] == [] and good["drc_klayout"] == []
    assert good["lvs"]["pass"], good["lvs"]
    ext = (tmp_path / "sampling_switch" / "sampling_switch.spice").read_text()
    m1 = [ln.split() for ln in ext.splitlines() if "nfet" in ln and {"vin", "vout"} <= set(ln.split()[1:4])]
    assert len(m1) == 1 and m1[0][4] not in ("vss", "vdd", "vin", "vout"), "M1's body must be the DNW p-well net"
    bad = verify_cell(tech, ss.generate(tech, ss.SwitchParams(open_col="gp")), tmp_path / "open")
    assert not bad["lvs"]["pass"]


@pytest.mark.slow
def test_bulk_of_m1_on_ground_fails_delta_ron(tech, cfg, tmp_path):
    """Schematic-level R_ON sweep at tt/27 C: the bootstrapped bulk passes the Delta R_ON line, ground fails."""
    limit = ss.cell_spec(cfg, "sampling_switch")["delta_ron"].limit / 100
    setup = ss.bench_setup(cfg, ss.cell_config(cfg, "sampling_switch"))
    p = ss.SwitchParams(**ss.cell_config(cfg, "sampling_switch")["params"])
    out = {}
    for tag, params in (("good", p), ("bad", replace(p, m1_bulk="vss"))):
        dut = bs.load_dut(tech, ss.netlist(tech, params), params.name)
        r = bs.run(tech, setup, dut, [Corner("tt", 27.0)], tmp_path / tag, ss.lsb_v(cfg), ron_only=True)
        out[tag] = r["tt_27C"]["delta_ron"]
    assert out["good"] < limit < out["bad"], out

"""OFF leakage and drain capacitance of the lvt devices from the kit's models (silt_array.cells.kit_leak).

Two corners bracket the leakage: ff/85 C (most) and tt/-40 C (far less). The op-based bench is checked
against a separately written one-device DC sweep, and the drawn junction against its absence.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

from silt_array.cells import kit_leak
from silt_array.sim import ngspice
from silt_array.tech import Corner, load

FF_HOT, TT_COLD = Corner("ff", 85.0), Corner("tt", -40.0)


@pytest.fixture(scope="module")
def tech():
    return load("sky130A")


@pytest.fixture(scope="module")
def leak(tech, tmp_path_factory):
    rows = kit_leak.off_current(tech, (FF_HOT, TT_COLD), tmp_path_factory.mktemp("leak"), lengths=(0.35, 4.0),
                                vds=(0.3, 1.2), reverse=(0.0, 0.3))
    return {(r["device"], r["corner"], r["l_um"], r["vds_v"], r["reverse_v"]): r["i_pa_per_um"] for r in rows}


def test_sd_geometry_is_the_drawn_diffusion(tech):
    g = kit_leak.sd_geometry(tech, 2.0, 0.35)
    # mos() puts licon.5c + licon.3 + licon.11 of diffusion beside the gate (more than poly.7)
    ls = tech.rule("licon.5c") + tech.rule("licon.3") + tech.rule("licon.11")
    assert g["ad"] == pytest.approx(2.0 * ls) and g["as"] == pytest.approx(2.0 * ls)
    assert g["pd"] == pytest.approx(2 * (2.0 + ls)) and g["ps"] == pytest.approx(2 * (2.0 + ls))


def test_off_current_magnitudes_and_trends(leak):
    assert len(leak) == 2 * 2 * 2 * 2 * 2
    hot = FF_HOT.name
    assert 10 < leak[("nfet", hot, 0.35, 1.2, 0.0)] < 60
    assert 60e3 < leak[("pfet", hot, 0.35, 1.2, 0.0)] < 500e3
    for v in (0.3, 1.2):
        assert leak[("pfet", hot, 0.35, v, 0.0)] > 100 * leak[("pfet", hot, 4.0, v, 0.0)]
        assert leak[("nfet", hot, 0.35, v, 0.0)] > leak[("nfet", hot, 4.0, v, 0.0)]
        for dev in ("nfet", "pfet"):
            assert leak[(dev, hot, 0.35, v, 0.0)] > 10 * leak[(dev, TT_COLD.name, 0.35, v, 0.0)]
            assert leak[(dev, hot, 0.35, v, 0.0)] > 30 * leak[(dev, hot, 0.35, v, 0.3)]


def _dc_deck(tech, c: Corner) -> str:
    """nfet L 0.35 at V_DS 1.2, r 0 and pfet L 4 at V_DS 0.3, r 0.3: each drain source swept, the current
    read by meas at the bias point (.temp here, not the bench's temperature loop)."""
    jn = " ".join(f"{k}={v:g}" for k, v in kit_leak.sd_geometry(tech, 1.0, 0.35).items())
    jp = " ".join(f"{k}={v:g}" for k, v in kit_leak.sd_geometry(tech, 1.0, 4.0).items())
    return "\n".join([
        "* one-device cross-check", tech.lib_line(c.process), f".temp {c.temp_c:g}",
        f".option gmin={kit_leak.GMIN_S:g} abstol={kit_leak.ABSTOL_A:g}",
        "Vsup vsup 0 1.2", "Vdn dn 0 0", "Vdp dp 0 0", "Vgp gp 0 1.5",
        f"Xn dn 0 0 0 {tech.devices['nfet']} W=1 L=0.35 nf=1 {jn}",
        f"Xp dp gp vsup vsup {tech.devices['pfet']} W=1 L=4 nf=1 {jp}",
        ".control",
        "dc Vdn 0 1.25 0.05", "let idn = -i(Vdn)", "meas dc inx find idn at=1.2", "destroy all",
        "dc Vdp 0 1.2 0.05", "let idp = i(Vdp)", "meas dc ipx find idp at=0.9",
        ".endc", ".end", ""])


def test_op_bench_agrees_with_a_dc_sweep(tech, leak, tmp_path):
    v = ngspice.values(ngspice.run(_dc_deck(tech, FF_HOT), tmp_path, "xcheck"))
    assert v["inx"] * 1e12 == pytest.approx(leak[("nfet", FF_HOT.name, 0.35, 1.2, 0.0)], rel=0.05)
    assert v["ipx"] * 1e12 == pytest.approx(leak[("pfet", FF_HOT.name, 4.0, 0.3, 0.3)], rel=0.05)


def test_drain_caps_carry_the_junction(tech, tmp_path):
    with ThreadPoolExecutor(2) as ex:
        with_jn, without = ex.map(lambda j: kit_leak.drain_caps(tech, (TT_COLD,), tmp_path / str(j), junction=j),
                                  (True, False))
    assert [r["device"] for r in with_jn] == ["nfet", "pfet"]
    for a, b in zip(with_jn, without):
        assert 0.3 < a["c_ff_per_um"] < 5, a
        assert b["c_ff_per_um"] < 0.8 * a["c_ff_per_um"], (a, b)

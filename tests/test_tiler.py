"""Tiler: common-centroid placement, the layout check on planted faults, per-group coarse lengths."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from silt_array.config import load as load_cfg
from silt_array.tech import load
from silt_array.tiler.assemble import build, dac_ports
from silt_array.tiler.placement import DUMMY_LSB, binary_counts, common_centroid, grid_shape
from silt_array.verify.layout_check import check
from silt_array.verify.plants import cut_shield, remove_dummy


@pytest.fixture(scope="module")
def tech():
    return load("sky130A")


@pytest.mark.parametrize("groups,dummy_lsb,shape", [(5, True, None), (4, True, None), (6, True, None),
                                                    (4, False, (1, 15)), (3, False, (1, 7)), (5, False, (1, 31))])
def test_common_centroid(groups, dummy_lsb, shape):
    counts = binary_counts(groups)
    rows, cols = shape or grid_shape(sum(counts) + dummy_lsb)
    plan = common_centroid(rows, cols, counts, dummy_lsb)
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    for g, n in enumerate(counts):
        us = plan.units(g)
        assert len(us) == n
        if n % 2 == 0:      # every even group on the centre: linear gradients cancel
            assert sum(r for r, _ in us) / n == pytest.approx(cr) and sum(c for _, c in us) / n == pytest.approx(cc)
    odd = [s for g in plan.labels for s in plan.units(g) if len(plan.units(g)) % 2]
    assert sum(r for r, _ in odd) / len(odd) == pytest.approx(cr)
    assert sum(c for _, c in odd) / len(odd) == pytest.approx(cc)
    assert len(plan.units(DUMMY_LSB)) == int(dummy_lsb)


def test_port_contract():
    assert dac_ports(5, 6)[:9] == ["P", "N", "VREFH", "VREFL", "VCM", "VDD", "VSS", "SAMP", "PAR0"]
    assert dac_ports(5, 6)[-1] == "NGND4" and len(dac_ports(5, 6)) == 8 + 2 * 4 + 6 * 5


@pytest.fixture(scope="module")
def sar8_dac(tech):
    return build(load_cfg("configs/sar8.yaml"), tech)


@pytest.fixture(scope="module")
def sar8_gds(sar8_dac, tmp_path_factory):
    path = tmp_path_factory.mktemp("sar8") / "sar8_dac.gds"
    opts = kdb.SaveLayoutOptions()
    opts.add_cell(sar8_dac.top.cell_index())
    sar8_dac.layout.write(str(path), opts)
    return path


def test_layout_check_passes_generated(tech, sar8_gds):
    res = check(tech, sar8_gds)
    assert res["pass"], res["checks"]
    assert [a["kind"] for a in res["arrays"]].count("comparator-side") == 2


def test_removed_dummy_fails_verify(tech, sar8_gds, tmp_path):
    bad = tmp_path / "no_dummy.gds"
    remove_dummy(sar8_gds, "sar8_mcs_array", bad)
    res = check(tech, bad)
    assert not res["pass"]
    assert not next(c for c in res["checks"] if c["name"].startswith("arrays ringed"))["pass"]


def test_cut_shield_fails_verify(tech, sar8_gds, tmp_path):
    bad = tmp_path / "cut_shield.gds"
    cut_shield(tech, sar8_gds, bad)
    res = check(tech, bad)
    assert not res["pass"] and res["shields"]["missing"]
    assert {m["layer"] for m in res["shields"]["missing"]} == {"met4"}


def test_foreign_route_beside_comparator_fails_verify(tech, sar8_dac, sar8_gds, tmp_path):
    """A met3 line (another net) run under the P jog, outside every cell."""
    ly = kdb.Layout()
    ly.read(str(sar8_gds))
    jog = sar8_dac.jogs["P"]
    ly.top_cells()[0].shapes(ly.layer(*tech.layers["met3"])).insert(
        kdb.Box(jog.left, jog.bottom + 1000, jog.right, jog.bottom + 4000))
    bad = tmp_path / "foreign.gds"
    ly.write(str(bad))
    res = check(tech, bad)
    assert not res["pass"] and res["comparator_shielding"]["unshielded"]


# The sar10 DAC itself (DRC, LVS and layout check of every block, its area, the opened MSB bottom plate and
# the cut MiM spacing) is signed off by `make signoff-short` in the same CI run: tile and verify lines, the
# plants stage, and the gate against configs/sar10.unmet.yaml.


@pytest.mark.slow
def test_per_group_coarse_lengths_clean_and_seen_by_lvs(tech, tmp_path):
    """The extraction loop's per-group unit lengths (one outline, capm centred in it): the CS array stays
    DRC/LVS clean and the whole DAC passes the layout check; LVS against the equal-length netlist fails on
    the lengths, so a wrong group length cannot pass."""
    from silt_array.extract.magic import extract_for_lvs
    from silt_array.tiler import stage
    from silt_array.verify.layout_check import check
    from silt_array.verify.lvs import lvs
    cfg = load_cfg("configs/sar10.yaml")
    dac, views = stage.generate(cfg, tech, tmp_path / "pg", 4.075, (4.02, 4.075, 4.11, 4.145))
    assert dac.cs_unit["frame_l_um"] == 4.145
    name = dac.arrays["cs"].cell.name
    v = views["cells"]
    assert stage.signoff(tech, name, v[name], tmp_path / "w")["clean"]
    assert check(tech, v[dac.name]["gds"])["pass"]
    _, flat = stage.generate(cfg, tech, tmp_path / "eq", 4.075)
    ext = extract_for_lvs(tech, v[name]["gds"], name, tmp_path / "x")
    res = lvs(tech, ext, name, flat["cells"][name]["spice"], name, tmp_path / "x")
    assert res["pass"] is False and res["property_errors"], res

import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from silt_array.config import ConfigError, load, parse

ROOT = Path(__file__).resolve().parents[1]
GOOD = yaml.safe_load((ROOT / "configs/sar10.yaml").read_text())


def test_sar10_loads_with_six_corners():
    cfg = load(ROOT / "configs/sar10.yaml")
    assert (cfg.n, cfg.x, cfg.y) == (10, 5, 6)
    assert len(cfg.corners) == 6
    assert {"dnl", "inl", "enob", "power_total", "dac_area", "comp_noise_rms", "comp_offset_sigma"} <= set(cfg.spec)


@pytest.mark.parametrize("edit,msg", [
    (lambda r: r.update(y=5), "eq. 3.1"),
    (lambda r: r.update(cp_in_estimate_f=-1e-15), "negative"),
    (lambda r: r["corners"].update(processes=["tt", "xx"]), "unknown corner"),
    (lambda r: r.pop("vref_msb"), "missing field 'vref_msb'"),
    (lambda r: r["cu_mcs"].update(w_um=0), "positive"),
    (lambda r: r["spec"]["dnl"].update(kind="around"), "kind"),
])
def test_bad_configs_give_clear_errors(edit, msg):
    raw = yaml.safe_load((ROOT / "configs/sar10.yaml").read_text())
    edit(raw)
    with pytest.raises(ConfigError, match=msg):
        parse(raw)


def test_cli_reports_bad_config_without_traceback():
    p = subprocess.run([sys.executable, "-m", "silt_array.cli", "analyze", str(ROOT / "tests/cases/bad_split.yaml")],
                       capture_output=True, text=True)
    assert p.returncode == 2
    assert "eq. 3.1" in p.stderr and "Traceback" not in p.stderr


def test_profile_short_merges_onto_the_config(tmp_path, monkeypatch):
    """`--profile short`: three corner pairs, 10 MC runs, its own name and build folder; limits and cells are the
    base file's; the merged file every worker re-reads is written there."""
    monkeypatch.chdir(tmp_path)
    base = load(ROOT / "configs/sar10.yaml")
    cfg = load(ROOT / "configs/sar10.yaml", "short")
    assert [c.name for c in cfg.corners] == ["tt_27C", "ss_m40C", "ff_85C"]
    assert cfg.mc_runs_ci == 10 and cfg.name == "sar10_short" and cfg.build_dir.name == "sar10_short"
    assert cfg.spec == base.spec
    assert Path(cfg.path) == Path("build/sar10_short/config.yaml") and (tmp_path / cfg.path).exists()
    merged = yaml.safe_load(Path(cfg.path).read_text())
    assert "profiles" not in merged and merged["cells"]["comparator"]["params"] == GOOD["cells"]["comparator"]["params"]
    with pytest.raises(ConfigError, match="no profile 'nosuch'"):
        load(ROOT / "configs/sar10.yaml", "nosuch")


def test_corner_pairs_are_checked():
    raw = yaml.safe_load((ROOT / "configs/sar10.yaml").read_text())
    raw["corners"] = {"pairs": [["tt", 27], ["xx", 85]]}
    with pytest.raises(ConfigError, match="unknown corner"):
        parse(raw)
    raw["corners"] = {"pairs": [["tt", "warm"]]}
    with pytest.raises(ConfigError, match="pairs"):
        parse(raw)

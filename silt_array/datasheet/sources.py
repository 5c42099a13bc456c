"""Where each line of the fixed specification table is signed off, and how results are collected."""
from __future__ import annotations

import json
from dataclasses import asdict
from pathlib import Path

import numpy as np

from ..analysis.model import HybridDAC

# line -> stage results (relative to build/<cfg>/) that sign it off; analysis estimates never do
SIGNOFF = {
    "power_total": ["sim.json", "sim_carries.json"],     # the latter: reduced code set, labelled as such
    "dnl": ["extract.json", "sim.json"],
    "inl": ["extract.json", "sim.json"],
    "enob": ["extract.json", "sim.json"],
    "comp_noise_rms": ["cells/comparator.json"],
    "comp_offset_sigma": ["cells/comparator.json"],
    "dac_area": ["tile.json"],
}


def load_json(path: Path) -> dict | None:
    try:
        return json.loads(Path(path).read_text())
    except (FileNotFoundError, json.JSONDecodeError):
        return None


def collect(build_dir: Path, cfg) -> dict[str, list[dict]]:
    """Every evaluated spec line per fixed-table name, tagged with its source file."""
    out: dict[str, list[dict]] = {name: [] for name in cfg.spec}
    for name in cfg.spec:
        for rel in SIGNOFF.get(name, []):
            data = load_json(Path(build_dir) / rel)
            for line in (data or {}).get("spec", []):
                if line.get("name") == name:
                    out[name].append({**line, "source": line.get("source", rel)})
    return out


def dac_to_json(d: HybridDAC) -> dict:
    return {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in asdict(d).items()}


def dac_from_json(j: dict) -> HybridDAC:
    arr = {"c_mcs_p", "c_mcs_n", "c_cs", "cpa_cs", "cpb_cs", "cpa_pre_cs"}
    return HybridDAC(**{k: (np.asarray(v, float) if k in arr and v is not None else v) for k, v in j.items()})

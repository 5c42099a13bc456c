"""The brief's figures (configs/<name>.brief.yaml, each with the brief's literal text), for printing beside
the limits that derive from them."""
from __future__ import annotations

import yaml

from ..config import companion


def figures(cfg) -> dict[str, str]:
    """spec.<line> -> the brief's figure as the brief words it (empty when there is no brief file)."""
    p = companion(cfg, "brief")
    raw = yaml.safe_load(p.read_text()) if p.exists() else {}
    return {f"spec.{name}": str(e.get("text", "")) for name, e in ((raw or {}).get("spec") or {}).items()}

"""Where things are: the project root, the shared specification, run folders."""
from __future__ import annotations

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHARED = Path(os.environ.get("YOKESHIFT_SHARED", ROOT.parent / "shared"))
SPEC_FILE = SHARED / "spec" / "yokeshift-adc-spec.yaml"
RUNS = Path(os.environ.get("YOKESHIFT_RUNS", ROOT / "runs"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "sky130A"


def pdk_path(*parts: str) -> Path:
    """A path inside the sky130A kit; raises if it does not exist."""
    p = PDK_ROOT / PDK
    for part in parts:
        p = p / part
    if not p.exists():
        raise FileNotFoundError(f"kit file not found: {p} (is PDK_ROOT set to the kit here?)")
    return p


def run_dir(*parts: str) -> Path:
    """A fresh run folder under runs/ (one per worker); created, never shared."""
    d = RUNS.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d

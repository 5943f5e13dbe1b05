"""Apply the planted-fault patches of tests/cases/comparator to copies (never to the product)."""
from __future__ import annotations

import re
from pathlib import Path

import yaml

CASES = Path(__file__).resolve().parent / "cases" / "comparator"


def read_patch(name: str) -> dict[str, str]:
    """A patch file: comment header, then one '-'/'+' device line pair (sizes of one device).

    The '-' line may hold W and L placeholders: the patch applies to whatever the current sizes
    are, and the '+' line gives the faulty ones.
    """
    p = CASES / f"{name}.patch"
    text = p.read_text()
    if not text.startswith("# DELIBERATE TEST BUG"):
        raise ValueError(f"{p}: a planted fault must say first that it is a deliberate test bug")
    plus = [l[1:] for l in text.splitlines() if l.startswith("+") and not l.startswith("+++")]
    if len(plus) != 1:
        raise ValueError(f"{p}: expected exactly one '+' line")
    m = re.match(r"\s*(\w+):\s*(\{.*\})\s*$", plus[0])
    if not m:
        raise ValueError(f"{p}: garbled '+' line {plus[0]!r}")
    return {m.group(1): yaml.safe_load(m.group(2))}


def patched_params(params_file: Path, patch: str, out: Path) -> Path:
    """Copy params_file to out with the patch's device sizes replaced."""
    data = yaml.safe_load(params_file.read_text())
    for dev, size in read_patch(patch).items():
        if dev not in data["devices"]:
            raise ValueError(f"patch {patch}: no device {dev} in {params_file}")
        data["devices"][dev] = size
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(yaml.safe_dump(data, sort_keys=False))
    return out

"""Find the external tools; a missing tool is an error, never a skip."""
from __future__ import annotations

import shutil


class ToolMissing(RuntimeError):
    """A tool that a gate needs is not on PATH: the gate fails."""


def require(name: str) -> str:
    """Full path of tool `name` on PATH, or ToolMissing (tests hide a tool by narrowing PATH)."""
    path = shutil.which(name)
    if not path:
        raise ToolMissing(f"{name} not found on PATH: the gate that needs it cannot run and fails")
    return path

"""Run names in tests: the last commit of a cell's design files, read from git here (not through
yokeshift.cellflow, whose naming the tests check)."""
from __future__ import annotations

import re
import subprocess

from yokeshift import paths


def assert_named_by_design_commit(rid: str, mode: str, cell: str, design_files) -> None:
    """`rid` is "<mode>@<last commit of cell/<file> for each design file>", "+changes" allowed."""
    files = [f"{cell}/{f}" for f in design_files]
    head = subprocess.run(["git", "log", "-1", "--format=%h", "--", *files], cwd=paths.ROOT, check=True,
                          capture_output=True, text=True, timeout=60).stdout.strip()
    assert head, f"the design files of {cell} have no commit"
    assert re.fullmatch(rf"{mode}@{head}(\+changes)?", rid), rid

"""Apply the planted-fault patches of tests/cases/comparator to copies (never to the product).

Each patch is a unified diff of comparator/comparator_params.yaml whose first lines say it is
a deliberate test bug. It is applied with `git apply` inside a copy of the file laid out as in
the repository (out_dir/comparator/comparator_params.yaml), outside any git work tree (so git
never treats the copy as part of this repository and skips it).
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "comparator"
PATCHED_FILE = Path("comparator") / "comparator_params.yaml"
ROOT = Path(__file__).resolve().parent.parent


def patch_file(name: str) -> Path:
    """tests/cases/comparator/<name>.patch, checked to start with the deliberate-bug header."""
    p = CASES / f"{name}.patch"
    if not p.is_file():
        raise FileNotFoundError(f"planted fault patch not found: {p}")
    if not p.read_text().startswith("# DELIBERATE TEST BUG"):
        raise ValueError(f"{p}: a planted fault must say first that it is a deliberate test bug")
    return p


def git_apply(patch: Path | None, tree: Path, check: bool = False) -> None:
    """`git apply [--check] patch` in `tree`, which is kept out of any git work tree
    (GIT_CEILING_DIRECTORIES); raises CalledProcessError if the patch does not apply."""
    if patch is None:
        return
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(Path(tree).resolve().parent))
    subprocess.run(["git", "apply", *(["--check"] if check else []), str(Path(patch).resolve())],
                   cwd=tree, env=env, check=True, capture_output=True, text=True, timeout=60)


def patched_params(patch: str | None, out_dir: Path) -> Path:
    """A copy of comparator_params.yaml under out_dir, with the named patch applied (None: the
    unpatched copy, the control judged beside each fault). Returns the copy's path."""
    tree = Path(out_dir) / "tree"
    if tree.exists():
        shutil.rmtree(tree)
    (tree / PATCHED_FILE).parent.mkdir(parents=True)
    shutil.copy(ROOT / PATCHED_FILE, tree / PATCHED_FILE)
    before = (tree / PATCHED_FILE).read_text()
    git_apply(patch_file(patch) if patch else None, tree)
    if patch and (tree / PATCHED_FILE).read_text() == before:
        raise RuntimeError(f"patch {patch} applied but changed nothing")
    return tree / PATCHED_FILE

"""The flow library yokeshift/ stands below the blocks: none of its modules imports a block
package (comparator, cdac, or any top-level folder with a *_topology.yaml), by package or by a
block module's own name. The all-blocks driver is signoff.py at the root, run by `make signoff`."""
from __future__ import annotations

import ast
import re
from pathlib import Path

import pytest

from yokeshift.paths import ROOT

LIBRARY = ROOT / "yokeshift"


def blocks(root: Path = ROOT) -> set[str]:
    """Top-level folders holding a *_topology.yaml: the block packages."""
    return {p.parent.name for p in root.glob("*/*_topology.yaml")}


def block_modules(root: Path = ROOT) -> set[str]:
    """The blocks' own module names (a block folder put on sys.path makes them importable bare)."""
    return {p.stem for b in blocks(root) for p in (root / b).glob("*.py") if p.stem != "__init__"}


def imported(source: str, filename: str = "<text>") -> list[tuple[int, str]]:
    """(line, module) of every absolute import in `source`, and of every importlib.import_module /
    __import__ call with a constant name; a file that does not parse raises SyntaxError."""
    out = []
    for node in ast.walk(ast.parse(source, filename)):
        if isinstance(node, ast.Import):
            out += [(node.lineno, a.name) for a in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            out.append((node.lineno, node.module))
        elif isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant) \
                and isinstance(node.args[0].value, str):
            f = node.func
            name = f.attr if isinstance(f, ast.Attribute) else getattr(f, "id", "")
            if name in ("import_module", "__import__"):
                out.append((node.lineno, node.args[0].value))
    return out


def block_imports(source: str, filename: str = "<text>", root: Path = ROOT) -> list[str]:
    """'file:line module' for every import of a block package or a block module in `source`."""
    pkgs, mods = blocks(root), block_modules(root)
    return [f"{filename}:{line} {m}" for line, m in imported(source, filename)
            if m.split(".")[0] in pkgs or m.split(".")[0] in mods]


def test_the_blocks_are_found():
    found = blocks()
    assert {"comparator", "cdac"} <= found
    assert "yokeshift" not in found and "tests" not in found
    assert {"cdac_signoff", "comparator_signoff", "cdac_plots"} <= block_modules()


def test_no_library_module_imports_a_block():
    files = sorted(LIBRARY.rglob("*.py"))
    assert len(files) >= 10, f"too few library modules found in {LIBRARY}: {files}"
    bad = [b for f in files for b in block_imports(f.read_text(), str(f.relative_to(ROOT)))]
    assert not bad, "the flow library imports a block: " + "; ".join(bad)


@pytest.mark.parametrize("text", [
    "from cdac import cdac_signoff\n",
    "import comparator.comparator_signoff as c\n",
    "def f():\n    from cdac.cdac_sar import judge\n",
    "import comparator_layout_check\n",
    "import importlib\nm = importlib.import_module('cdac.cdac_plots')\n",
])
def test_a_block_import_is_found(text):
    # the check itself can fail: each planted import is named with its line
    bad = block_imports(text, "planted.py")
    assert len(bad) == 1 and bad[0].startswith("planted.py:")


@pytest.mark.parametrize("text", ["from . import unmet\n", "from yokeshift import spec\nimport numpy\n",
                                  "import cdacish\n"])
def test_library_imports_are_not_block_imports(text):
    assert block_imports(text, "fine.py") == []


def test_a_garbled_module_fails_the_check():
    with pytest.raises(SyntaxError):
        block_imports("from cdac import (\n", "garbled.py")


def test_a_block_found_by_its_topology_file(tmp_path):
    (tmp_path / "sar_logic").mkdir()
    (tmp_path / "sar_logic" / "sar_logic_topology.yaml").write_text("cell: sar_logic\n")
    (tmp_path / "sar_logic" / "sar_logic_signoff.py").write_text("")
    (tmp_path / "yokeshift").mkdir()
    assert blocks(tmp_path) == {"sar_logic"}
    assert block_imports("from sar_logic import sar_logic_signoff\n", "x.py", tmp_path) == \
        ["x.py:1 sar_logic"]
    assert block_imports("import sar_logic_signoff\n", "x.py", tmp_path) == ["x.py:1 sar_logic_signoff"]


def test_the_driver_is_at_the_root_and_runs_every_block_with_a_signoff():
    assert not (LIBRARY / "signoff.py").exists(), "the all-blocks driver belongs at the root, not in yokeshift/"
    import signoff
    assert Path(signoff.__file__).resolve() == ROOT / "signoff.py"
    with_signoff = {b for b in blocks() if (ROOT / b / f"{b}_signoff.py").is_file()}
    assert set(signoff.CELLS) == with_signoff
    assert list(signoff.CELLS)[0] == "comparator"      # the cdac's bench loads the comparator's netlist
    assert {n: m.__name__ for n, m in signoff.CELLS.items()} == {n: f"{n}.{n}_signoff" for n in signoff.CELLS}


def test_make_signoff_runs_the_root_driver():
    make = (ROOT / "Makefile").read_text()
    target = re.search(r"^signoff:.*\n((?:\t.*\n)+)", make, re.M)
    assert target, "the Makefile has no signoff target"
    assert target.group(1).split() == ["$(PY)", "signoff.py"]
    assert "yokeshift.signoff" not in make
    assert "yokeshift.signoff" not in (ROOT / "README.md").read_text()

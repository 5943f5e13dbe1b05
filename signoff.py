"""`make signoff`: every built cell through its sign-off flow, then the unmet list.

    python signoff.py        (from the repo root; `make signoff` runs it)

Each cell folder has <cell>_signoff.py with main(argv); this driver runs them in order. It stands
above the blocks, beside the Makefile: the flow library yokeshift/ imports no block
(tests/test_flow_library.py).
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))  # run as a script from anywhere

from cdac import cdac_signoff  # noqa: E402
from comparator import comparator_signoff  # noqa: E402
from yokeshift import unmet  # noqa: E402

# in order: the cdac's weights bench loads the top plate with the comparator's extracted netlist
CELLS = {"comparator": comparator_signoff, "cdac": cdac_signoff}


def main() -> int:
    for name, mod in CELLS.items():
        print(f"== sign-off: {name}: started", flush=True)
        mod.main(["--mode", "signoff"])
        print(f"== sign-off: {name}: ended", flush=True)
    return unmet.main([])


if __name__ == "__main__":
    sys.exit(main())

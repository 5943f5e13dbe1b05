"""`make signoff`: every built cell through its sign-off flow, then the unmet list.

Each cell folder has <cell>_signoff.py with run(mode); this module runs them in order.
"""
from __future__ import annotations

import sys

from cdac import cdac_signoff
from comparator import comparator_signoff
from . import unmet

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

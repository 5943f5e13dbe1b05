"""`make signoff`: every built cell through its sign-off flow, then the unmet list.

Each cell folder has <cell>_signoff.py with run(mode); this module runs them in order.
"""
from __future__ import annotations

import sys

from comparator import comparator_signoff
from . import unmet

CELLS = {"comparator": comparator_signoff}


def main() -> int:
    for name, mod in CELLS.items():
        print(f"== sign-off: {name}", flush=True)
        mod.main(["--mode", "signoff"])
    return unmet.main([])


if __name__ == "__main__":
    sys.exit(main())

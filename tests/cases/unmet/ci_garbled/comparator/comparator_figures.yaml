# test case: committed figures that load (nothing measured); CI's figures, in ci_runs/, are garbled
block: comparator
kit: sky130A

* Bench-only stand-in for the comparator in the cdac weights tests: its input is a linear 30 fF
* to vssa (no transistor), so the known DUTs' weights have an exact analytic value
* (tests/cases/cdac/known_duts.spice). The ibias and out pins have a resistor to vssa so that
* the bench's current source and the output have a path; the clock pins are driven by the bench.
.subckt comparator vdda vssa inp inn ibias rst rst_b eq eq_b out
Cin inp vssa 30f
Rb ibias vssa 1e6
Rout out vssa 1e6
.ends

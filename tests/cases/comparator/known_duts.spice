* Known-answer DUTs for the comparator benches (tests/test_comparator_benches.py).
* Bench-only and behavioural: ideal elements, never part of the product. Each has the
* comparator's ports; a test instances one inside a `.subckt comparator` wrapper.
* known_dead and known_band are deliberate test bugs: comparators that must fail.
* Every ibias pin has a resistor to vssa, so the bench's reference source has a path.

* Ideal comparator with a known input offset: out is high when v(inp) - v(inn) > vos.
* sense=-1 inverts it (output falls as the input rises).
.subckt known_offset vdda vssa inp inn ibias pre pre_b rst rst_b out params: vos=0 sense=1
Bout out vssa V = 0.5*v(vdda,vssa)*(1 + tanh(sense*(v(inp,inn) - vos)/1e-6))
Rb ibias vssa 1e6
.ends

* Dead comparator: output stuck low, whatever the inputs.
.subckt known_dead vdda vssa inp inn ibias pre pre_b rst rst_b out
Rout out vssa 1
Rb ibias vssa 1e6
.ends

* Output high only for lo < v(inp) - v(inn) < hi: two crossings in a level sweep.
.subckt known_band vdda vssa inp inn ibias pre pre_b rst rst_b out params: lo=-1.5e-3 hi=1.5e-3
Bout out vssa V = 0.25*v(vdda,vssa)*(1 + tanh((v(inp,inn) - lo)/1e-6))*(1 - tanh((v(inp,inn) - hi)/1e-6))
Rb ibias vssa 1e6
.ends

* A resistor across the supply: the supply current is vdda/r, plus the bench's reference
* current once (its source hangs on vdda and returns through Rb).
.subckt known_load vdda vssa inp inn ibias pre pre_b rst rst_b out params: r=1e6
Rload vdda vssa {r}
Rb ibias vssa 1e6
Rout out vssa 1e6
.ends

* Ideal decision (d = 1 for v(inp) > v(inn)) into an asymmetric slew-limited output:
* out reaches vdda/2 t_rise after a rising decision from 0 and t_fall after a falling one
* from vdda, then stops at the rail (within 1 mV). A constant-current ramp rather than an RC:
* the ramp reaches the rail in 2 t_rise or 2 t_fall (4 us at most, inside one bit cycle),
* so each decision starts from a settled rail and its delay does not depend on the cycle before.
.subckt known_delay vdda vssa inp inn ibias pre pre_b rst rst_b out params: t_rise=1e-6 t_fall=2e-6
Bd d vssa V = 0.5*(1 + tanh(v(inp,inn)/1e-6))
Cout out vssa 1e-12
Bslew vssa out I = 1e-12*0.5*v(vdda,vssa)*(v(d,vssa)/t_rise*min(1, max(0, (v(vdda,vssa) - v(out,vssa))/1e-3))
+ - (1 - v(d,vssa))/t_fall*min(1, max(0, v(out,vssa)/1e-3)))
Rb ibias vssa 1e6
.ends

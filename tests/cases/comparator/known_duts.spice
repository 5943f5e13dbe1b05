* Known-answer DUTs for the comparator benches (tests/test_comparator_benches.py).
* Bench-only and behavioural: ideal elements, never part of the product. Each has the
* comparator's ports (vdda vssa inp inn ibias rst rst_b eq eq_b out); a test instances one
* inside a `.subckt comparator` wrapper.
* known_dead, known_band and known_stuck_high are deliberate test bugs: comparators that must fail.
* known_early and known_continuous answer before the release: the decision bench's judged reading
* counts their answers as held, its strict reading tells them apart (see each).
* Every ibias pin has a resistor to vssa, so the bench's reference source has a path.

* Ideal comparator with a known input offset: out is high when v(inp) - v(inn) > vos.
* sense=-1 inverts it (output falls as the input rises). Continuous-time: the bench's
* previous-decision input (+-2 LSB) leaves no trace, so both signs give vos.
.subckt known_offset vdda vssa inp inn ibias rst rst_b eq eq_b out params: vos=0 sense=1
Bout out vssa V = 0.5*v(vdda,vssa)*(1 + tanh(sense*(v(inp,inn) - vos)/1e-6))
Rb ibias vssa 1e6
.ends

* Ideal comparator whose offset depends on the previous decision's input: the trip is at
* vos + gain * (the input of the previous decision half), so after prev = +-2 LSB the offsets
* are vos +- gain * 2 LSB. Node h tracks v(inp,inn) through 1 ns while eq is low (below 2 % of
* vdda: it stops as soon as eq starts to rise, before the input that steps with it has moved)
* and holds while eq is high; node hc copies h while eq is high and holds from eq's fall
* (at half of vdda, before h tracks again): the decision half sees the previous one's input.
.subckt known_memory vdda vssa inp inn ibias rst rst_b eq eq_b out params: vos=0 gain=0.1
Bh vssa h I = (v(inp,inn) - v(h,vssa)) * (v(eq,vssa) < 0.02*v(vdda,vssa) ? 1e-3 : 1e-18)
Ch h vssa 1e-12
Bhc vssa hc I = (v(h,vssa) - v(hc,vssa)) * (v(eq,vssa) > 0.5*v(vdda,vssa) ? 1e-3 : 1e-18)
Chc hc vssa 1e-12
Bout out vssa V = 0.5*v(vdda,vssa)*(1 + tanh((v(inp,inn) - vos - gain*v(hc,vssa))/1e-6))
Rb ibias vssa 1e6
.ends

* Dead comparator: output stuck low, whatever the inputs.
.subckt known_dead vdda vssa inp inn ibias rst rst_b eq eq_b out
Rout out vssa 1
Rb ibias vssa 1e6
.ends

* Output high only for lo < v(inp) - v(inn) < hi: two crossings in a level sweep.
.subckt known_band vdda vssa inp inn ibias rst rst_b eq eq_b out params: lo=-1.5e-3 hi=1.5e-3
Bout out vssa V = 0.25*v(vdda,vssa)*(1 + tanh((v(inp,inn) - lo)/1e-6))*(1 - tanh((v(inp,inn) - hi)/1e-6))
Rb ibias vssa 1e6
.ends

* A resistor across the supply: the supply current is vdda/r, plus the bench's reference
* current once (its source hangs on vdda and returns through Rb).
.subckt known_load vdda vssa inp inn ibias rst rst_b eq eq_b out params: r=1e6
Rload vdda vssa {r}
Rb ibias vssa 1e6
Rout out vssa 1e6
.ends

* Clocked ideal decision (d = 1 for v(inp) > v(inn)) into an asymmetric slew-limited output:
* the output holds while eq is high and moves only while eq is low, so out reaches vdda/2
* t_rise after the release of the equalizer (eq falling) for a rising decision from 0 and
* t_fall after it for a falling one from vdda, then stops at the rail (within 1 mV). A
* constant-current ramp: the rail is reached in 2 t_rise or 2 t_fall, inside the half clock
* (T/2 = 2.27 us) for t_rise, t_fall up to 1.1 us, so each decision starts from a settled rail.
* The gate g is eq low, smoothed over 1 mV of eq (the frame's eq edges take 10 ns).
.subckt known_delay vdda vssa inp inn ibias rst rst_b eq eq_b out params: t_rise=0.5e-6 t_fall=1e-6
Bd d vssa V = 0.5*(1 + tanh(v(inp,inn)/1e-6))
Bg g vssa V = 0.5*(1 - tanh((v(eq,vssa) - 0.5*v(vdda,vssa))/1e-3))
Cout out vssa 1e-12
Bslew vssa out I = v(g,vssa)*1e-12*0.5*v(vdda,vssa)*(v(d,vssa)/t_rise*min(1, max(0, (v(vdda,vssa) - v(out,vssa))/1e-3))
+ - (1 - v(d,vssa))/t_fall*min(1, max(0, v(out,vssa)/1e-3)))
Rb ibias vssa 1e6
.ends

* The same output clocked on the swapped edge: it moves only while eq is high (the equalize
* half) and holds while eq is low, so its answer is made before the release and held after it.
* On the judged decision bench (the input settles during eq) that answer is right at the release
* and its control run (input kept at the previous sign) gives the other answer: counted as held
* (time 0.0, held flagged), not as a decision. On the strict bench (the input moves only at the
* release) it holds the previous answer through the decision half: no decision by the read
* instant, on both edges.
.subckt known_early vdda vssa inp inn ibias rst rst_b eq eq_b out params: t_rise=0.5e-6 t_fall=1e-6
Bd d vssa V = 0.5*(1 + tanh(v(inp,inn)/1e-6))
Bg g vssa V = 0.5*(1 + tanh((v(eq,vssa) - 0.5*v(vdda,vssa))/1e-3))
Cout out vssa 1e-12
Bslew vssa out I = v(g,vssa)*1e-12*0.5*v(vdda,vssa)*(v(d,vssa)/t_rise*min(1, max(0, (v(vdda,vssa) - v(out,vssa))/1e-3))
+ - (1 - v(d,vssa))/t_fall*min(1, max(0, v(out,vssa)/1e-3)))
Rb ibias vssa 1e6
.ends

* A continuous comparator that ignores the clocks: the same ideal decision and slew-limited
* output as known_delay, never gated, so out reaches vdda/2 t_rise after the input crosses zero
* upward (t_fall downward), from a settled rail, whatever eq does. Its decision-bench answers:
* judged: held (the settling input crosses zero 1.17 us before the release, out is at the rail
* by then, and the control run gives the other answer); strict: t_rise and t_fall from the
* release, where the input steps.
.subckt known_continuous vdda vssa inp inn ibias rst rst_b eq eq_b out params: t_rise=0.5e-6 t_fall=0.3e-6
Bd d vssa V = 0.5*(1 + tanh(v(inp,inn)/1e-6))
Cout out vssa 1e-12
Bslew vssa out I = 1e-12*0.5*v(vdda,vssa)*(v(d,vssa)/t_rise*min(1, max(0, (v(vdda,vssa) - v(out,vssa))/1e-3))
+ - (1 - v(d,vssa))/t_fall*min(1, max(0, v(out,vssa)/1e-3)))
Rb ibias vssa 1e6
.ends

* Output stuck high (at vdda) whatever the inputs and clocks: its level during eq is one answer
* and it never moves. Decision bench: no decision on the falling edge (high at the read
* instant); the rising edge's answer would be held, but the control run is high too (and the
* previous decision was not low): no decision.
.subckt known_stuck_high vdda vssa inp inn ibias rst rst_b eq eq_b out
Bout out vssa V = v(vdda,vssa)
Rb ibias vssa 1e6
.ends

* A latch whose output is precharged high while eq is high (time constant 100 ns: a tighter one
* costs the simulator 80 times the time) and which, after the release, falls for a negative
* input (vdda/2 t_fall after the release, constant current) and stays high for a positive one:
* its eq level is the rising answer. Decision bench: the rising answer is held, and counts (its
* control run falls); the falling one is decided, t_fall.
.subckt known_precharge vdda vssa inp inn ibias rst rst_b eq eq_b out params: t_fall=0.5e-6
Bd d vssa V = 0.5*(1 + tanh(v(inp,inn)/1e-6))
Bg g vssa V = 0.5*(1 - tanh((v(eq,vssa) - 0.5*v(vdda,vssa))/1e-3))
Cout out vssa 1e-12
Bslew vssa out I = 1e-12*((1 - v(g,vssa))*(v(vdda,vssa) - v(out,vssa))/1e-7
+ - v(g,vssa)*(1 - v(d,vssa))*0.5*v(vdda,vssa)/t_fall*min(1, max(0, v(out,vssa)/1e-3)))
Rb ibias vssa 1e6
.ends

* Clocked ideal decision with a late, fast output edge (for the cases at the decision budget):
* node h samples the time (in us) while eq is high and holds it from eq's fall, so
* age = time - h counts microseconds from the release. The output holds while eq is high and
* until age reaches t_rise - t_edge (rising answer) or t_fall - t_edge (falling), then moves
* vdda/2 in t_edge: it crosses vdda/2 t_rise (t_fall) after the release and is clean 0.8 t_edge
* later. A large input (|inp - inn| > 10 mV, as in the previous decision on vref/4) is answered
* after t_big instead, so a slow edge does not spoil the other edge's previous decision.
* (known_delay's constant-current ramp is clean only at 1.8 t_rise: it cannot sit at the limit.)
.subckt known_late vdda vssa inp inn ibias rst rst_b eq eq_b out params: t_rise=1e-6 t_fall=1e-6 t_big=0.2e-6 t_edge=10e-9
Bd d vssa V = 0.5*(1 + tanh(v(inp,inn)/1e-6))
Bb b vssa V = 0.5*(1 + tanh((abs(v(inp,inn)) - 10e-3)/1e-4))
Bg g vssa V = 0.5*(1 - tanh((v(eq,vssa) - 0.5*v(vdda,vssa))/1e-3))
Bh vssa h I = (time*1e6 - v(h,vssa)) * (v(eq,vssa) > 0.5*v(vdda,vssa) ? 1e-3 : 1e-18)
Ch h vssa 1e-12
Bgr gr vssa V = 0.5*(1 + tanh((time*1e6 - v(h,vssa) - 1e6*(v(b,vssa)*t_big + (1 - v(b,vssa))*t_rise - t_edge))/1e-3))
Bgf gf vssa V = 0.5*(1 + tanh((time*1e6 - v(h,vssa) - 1e6*(v(b,vssa)*t_big + (1 - v(b,vssa))*t_fall - t_edge))/1e-3))
Cout out vssa 1e-12
Bslew vssa out I = v(g,vssa)*1e-12*0.5*v(vdda,vssa)/t_edge*(v(d,vssa)*v(gr,vssa)*min(1, max(0, (v(vdda,vssa) - v(out,vssa))/1e-3))
+ - (1 - v(d,vssa))*v(gf,vssa)*min(1, max(0, v(out,vssa)/1e-3)))
Rb ibias vssa 1e6
.ends

* Kickback of a known capacitor: an ideal comparator (draws nothing from inp) and a capacitor
* ck from inp to eq. With the comparator held in equalization (eq high) the top plate sits
* vdda * ck / (c_top + ck) above where the clocked run has it in every decision half (eq low),
* and they agree in the eq halves: the kickback bench reads that step, peak and at the read.
.subckt known_kick vdda vssa inp inn ibias rst rst_b eq eq_b out params: ck=1e-15
Bout out vssa V = 0.5*v(vdda,vssa)*(1 + tanh(v(inp,inn)/1e-6))
Ck inp eq {ck}
Rb ibias vssa 1e6
.ends

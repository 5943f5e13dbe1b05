* comparator kickback onto the DAC's floating top plate.
* Method: inp is a node holding c_top = {{ c_top }} F (the DAC top plate) from a bench node vdac:
* every bottom plate switches on a low-impedance source, so the top plate follows vdac step
* for step. In reset (clocks 0-1) an ideal switch (bench element) holds inp at vcm; it opens
* at {{ t_open }} s, in the hold clock before the first eq half, as the DAC's top-plate switch
* does, and inp floats from then on. vdac then steps through an ideal SAR's residues of one
* input, one step as eq rises before each decision (comparator_benches.conversion_input_pwl);
* inn sits on an ideal source at vcm.
* The same conversion is run twice: with the comparator clocked (eq toggling, decisions) and
* with it held in equalization from the first eq half on (eq high: no decision, no clock edge
* after 2.5T). Stage 1 and the input devices see the same inputs in both, so the comparator's
* static input capacitance (which only scales every DAC step alike and leaves each decision's
* sign as it is) cancels in the difference v(inp, clocked) - v(inp, held): that difference is
* the charge the decisions and the eq edges push back onto the top plate, over its capacitance.
* Run by yokeshift.ngspice's cases driver (the job in the .json beside this deck): one transient
* to 2.5T, where the conversions first differ (the first residue steps in; eq rises there in both
* modes), then per input and mode a copy with Vdac's PWL set to that input and, held, eq and eq_b
* set to one long high from 2.5T, run on to t_end; each writes v(inp) (wrdata, its own file).
{% include "comparator_bench.j2" %}
Vhold inn vcm 0
Vdac vdac 0 pwl({% for t, v in pwl %} {{ t }} {{ v }}{% endfor %})
Ctop inp vdac {{ c_top }}
* the top-plate switch: closed (1 ohm) to vcm until t_open, then open (1e15 ohm)
Vsw swctl 0 pwl(0 1 {{ t_open }} 1 {{ t_open + t_edge }} 0)
Ssample inp vcm swctl 0 top_switch
.model top_switch sw(vt=0.5 vh=0 ron=1 roff=1e15)
.end

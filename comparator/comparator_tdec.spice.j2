* comparator decision time, one edge (sign {{ sign }}): half an LSB of overdrive after a large
* input of the other sign, in {{ runs | length }} readings, one transient each after one load of the
* models (alterparam and reset between them: the models' load is most of a run's time).
* On the conversion's clocks: inp steps to vcm {{ -sign * big }} V at 2.5T (decided in clock 3,
* read at 3.5T - 2tr); the decision is made in clock 4 after the release of the equalizer (4T),
* read at 4.5T - 2tr; each transient ends just after that read. The readings
* (tdec_settle, tdec_step):
*   judged  (1, 0) the budget's (specification revision 3): at 3.5T the DAC switches (the eq
*           half, the DAC's half of the bit cycle) and inp moves toward vcm {{ sign * od }} V
*           exponentially with the time constant {{ tau }} s that leaves 1 % of the overdrive at the release;
*   strict  (0, 1) inp stays at vcm {{ -sign * big }} V until the release, then one edge (tr) to vcm {{ sign * od }} V;
*   control (0, 0) inp stays at vcm {{ -sign * big }} V through the decision (a held answer's control).
* Each transient writes time, out and its input (Python checks the input is the reading's, so a
* transient that failed cannot pass off another's waves); Python judges out
* (comparator_checks.judge_decision).
{% include "comparator_bench.j2" %}
.param tdec_settle={{ runs[0].settle }} tdec_step={{ runs[0].step }}
Vhold inn vcm 0
Vbig nbig vcm pwl(0 0 {2.5*T} 0 {2.5*T+tr} {{ -sign * big }})
Vexp nexp nbig exp(0 {tdec_settle*{{ sign * (big + od) }}} {3.5*T} {{ tau }} 1 1)
Vstep inp nexp pwl(0 0 {4*T} 0 {4*T+tr} {tdec_step*{{ sign * (big + od) }}})
.control
set wr_singlescale
{%- for r in runs %}
{%- if not loop.first %}
alterparam tdec_settle={{ r.settle }}
alterparam tdec_step={{ r.step }}
reset
{%- endif %}
* reading {{ r.reading }}
tran {{ t_step }} {{ t_end }}
wrdata {{ r.wave }} v(out) v(inp,inn)
echo RESULT done {{ loop.index0 }} 1
{%- endfor %}
.endc
.end

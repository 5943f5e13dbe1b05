* comparator supply current over one whole conversion of a stated input: {{ input_name }},
* {{ vin }} V differential (inp - inn as the comparator sees it at the first decision).
* Clock 0 (precharge) and clock 1 (reset) with the input at 0; clock 2 (hold) and the eight
* decisions (clocks 3..10) with the residues an ideal SAR presents (comparator_benches.sar_residues):
* stage 2 has no tail, so its current follows the input and a fixed swing would not show it.
* Which sources count: Vdd alone. The reference source Ib hangs on vdda (vdda -> ibias), so
* i(vdd) already holds the reference current: the cell's power is vdda x the mean of -i(vdd),
* with nothing added. The clock, input and vcm sources only drive gates and switch terminals
* (their charge belongs to the logic's and the DAC's supplies).
{% include "comparator_bench.j2" %}
Vhold inn vcm 0
Vin inp vcm pwl({% for t, v in pwl %} {{ t }} {{ v }}{% endfor %})
.control
tran {{ t_step }} {{ t_conv }}
meas tran iavg avg i(vdd) from=0 to={{ t_conv }}
let idd = -iavg
echo RESULT idd 0 $&idd
.endc
.end

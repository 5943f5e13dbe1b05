* comparator supply current over one whole conversion of a stated input: {{ input_name }},
* {{ vin }} V differential (inp - inn as the comparator sees it at the first decision).
* Reset (clocks 0-1) with the input at 0; from the first eq half (2.5T) the residues an ideal
* SAR presents, each stepped in as eq rises before its decision (comparator_benches.
* conversion_input_pwl, sar_residues): stage 2's current follows the input and the decisions,
* so a fixed swing would not show it.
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

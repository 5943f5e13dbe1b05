* comparator supply current over one whole conversion of each stated input ({{ input_names | join(", ") }}),
* differential (inp - inn as the comparator sees it at the first decision).
* Reset (clocks 0-1) with the input at 0; from the first eq half (2.5T) the residues an ideal
* SAR presents, each stepped in as eq rises before its decision (comparator_benches.
* conversion_input_pwl, sar_residues): stage 2's current follows the input and the decisions,
* so a fixed swing would not show it.
* Which sources count: Vdd alone. The reference source Ib hangs on vdda (vdda -> ibias), so
* i(vdd) already holds the reference current: the cell's power is vdda x the mean of -i(vdd),
* with nothing added. The clock, input and vcm sources only drive gates and switch terminals
* (their charge belongs to the logic's and the DAC's supplies).
* Run by yokeshift.ngspice's cases driver (the job in the .json beside this deck): one transient
* to 2.5T, where the inputs first differ, then per input a copy with Vin's PWL set to that input,
* run on to the conversion's end: `meas tran iavg avg i(vdd) from=0 to=t_conv`, RESULT idd <input> -iavg.
{% include "comparator_bench.j2" %}
Vhold inn vcm 0
Vin inp vcm pwl({% for t, v in pwl %} {{ t }} {{ v }}{% endfor %})
.end

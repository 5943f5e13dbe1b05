* comparator supply current over one conversion (11 clocks), the input alternating
* +-{{ swing }} each bit cycle so the output toggles; the reference current is added in Python.
{% include "comparator_bench.j2" %}
Vhold inn vcm 0
Vin inp vcm pwl(0 0 {3*T} 0 {3*T+tr} {{ swing }} {4*T} {{ swing }} {4*T+tr} -{{ swing }} {5*T} -{{ swing }} {5*T+tr} {{ swing }} {6*T} {{ swing }} {6*T+tr} -{{ swing }} {7*T} -{{ swing }} {7*T+tr} {{ swing }} {8*T} {{ swing }} {8*T+tr} -{{ swing }} {9*T} -{{ swing }} {9*T+tr} {{ swing }} {10*T} {{ swing }} {10*T+tr} -{{ swing }})
.control
tran {{ t_step }} {{ 11 * t_clk }}
meas tran iavg avg i(vdd) from=0 to={{ 11 * t_clk }}
let idd = -iavg
echo RESULT idd 0 $&idd
.endc
.end

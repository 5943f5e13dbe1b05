{#- cdac weights bench (cdac/cdac_benches.py): each bottom plate stepped alone from 0 to vref and
    back, the top-plate voltage read before, after the rise and after the fall.
    `instances` copies of the DUT, each with its own comparator on its top plate: one copy for a
    nominal run, N copies for N Monte Carlo samples under the *_mm section (each instance draws
    its own mismatch; the seed is fixed by `.option seed`, one transient, no reset).
    Ideal sources and the resting switches live in this bench only, never in the DUT. -#}
* cdac weights bench: {{ title }}
{{ lib_line }}
{%- if seed is not none %}
.option seed={{ seed }}
{%- endif %}
* tight tolerances: a weight is a difference of two node voltages of up to vref/2
.option reltol={{ reltol }} vntol={{ vntol }}
.temp {{ temp_c }}
.include {{ dut }}
.include {{ comparator }}
Vdd vdda 0 {{ vdda }}
Vss vssa 0 0
Vcm vcm 0 {{ vcm }}
* the comparator held equalizing (rst low, eq high), as in its offset-storage phase
Vrst rst 0 0
Vrstb rst_b 0 {{ vdda }}
Veq eq 0 {{ vdda }}
Veqb eq_b 0 0
* the resting switches: closed (ron) from t = 0, open (roff) from t_open, before the first reading
Vhold hold 0 pwl(0 {{ vdda }} {{ t_open }} {{ vdda }} {{ t_open + t_edge }} 0)
.model rest_switch sw vt={{ vdda / 2 }} vh=0 ron={{ r_on }} roff={{ r_off }}
* bottom plate p rises at (2p+1)T and falls at (2p+2)T, each edge taking tr
{%- for p in plates %}
V{{ p }} {{ p }} 0 pwl({{ plate_pwl[loop.index0] }})
{%- endfor %}
{%- for i in range(instances) %}
* instance {{ i }}: the DUT, its comparator (inp on top, inn at the common mode), its bias
* current, and the switches that hold top and topl at the common mode until t_open
Xd{{ i }} top{{ i }} topl{{ i }} {{ plates | join(' ') }} vssa cdac
Xc{{ i }} vdda vssa top{{ i }} vcm ibias{{ i }} rst rst_b eq eq_b out{{ i }} comparator
Ib{{ i }} vdda ibias{{ i }} {{ ibias }}
Srest{{ i }} top{{ i }} vcm hold 0 rest_switch
Srestl{{ i }} topl{{ i }} vcm hold 0 rest_switch
{%- endfor %}
{%- for i in range(instances) %}
.save v(top{{ i }})
{%- endfor %}
* A reading is v(top) on the linearized grid (step t_step; every reading instant is on it), printed
* as a coarse part (floor to 1e-4 V, exact in echo's six digits) and the rest (six digits of a
* number below 1e-4 V): `meas` and `echo` alone keep only 6 or 7 digits.
.control
tran {{ t_step }} {{ t_stop }}
linearize
{%- for j in range(readings) %}
let k = {{ read_index[j] }}
let t = time[k]
echo RESULT time {{ j }} $&t
{%- for i in range(instances) %}
let v = v(top{{ i }})[k]
let hi = floor(v * 1e4) / 1e4
let lo = v - hi
echo RESULT hi {{ i * readings + j }} $&hi
echo RESULT lo {{ i * readings + j }} $&lo
{%- endfor %}
{%- endfor %}
.endc
.end

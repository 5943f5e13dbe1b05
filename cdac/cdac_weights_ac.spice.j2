{#- cdac weights at the trip point (cdac/cdac_benches.py, trip_point_weights): the top plate held
    at the comparator's trip point (its input common mode) by the comparator's own bias, the
    comparator equalizing as while the DAC settles in a conversion (rst low, eq high), and each
    bottom plate in turn driven by a small signal (AC, one plate at a time): the top plate's
    response is dV(top)/dV(b_k) of the linearized network at that point.
    `instances` copies of the DUT, each with its own comparator: one copy for a nominal run, N for
    N Monte Carlo samples under the *_mm section (each instance draws its own mismatch; fixed seed).
    Ideal sources and the resting resistors live in this bench only, never in the DUT. -#}
* cdac weights at the trip point: {{ title }}
{{ lib_line }}
{%- if seed is not none %}
.option seed={{ seed }}
{%- endif %}
.temp {{ temp_c }}
.include {{ dut }}
.include {{ comparator }}
Vdd vdda 0 {{ vdda }}
Vss vssa 0 0
Vcm vcm 0 {{ vcm }}
* the comparator equalizing (rst low, eq high), as while the DAC switches and settles
Vrst rst 0 0
Vrstb rst_b 0 {{ vdda }}
Veq eq 0 {{ vdda }}
Veqb eq_b 0 0
* the bottom plates at their DC level (0 V), each with an AC magnitude switched on in turn below
{%- for p in plates %}
V{{ p }} {{ p }} 0 dc 0 ac 0
{%- endfor %}
{%- for i in range(instances) %}
* instance {{ i }}: the DUT, its comparator (inp on top, inn at the common mode), its bias current,
* and the resting resistors that set top's and topl's DC level at the common mode (r_rest: their
* admittance at f_ac is below 1e-6 of the plates', see cdac_benches.R_REST)
Xd{{ i }} top{{ i }} topl{{ i }} {{ plates | join(' ') }} vssa cdac
Xc{{ i }} vdda vssa top{{ i }} vcm ibias{{ i }} rst rst_b eq eq_b out{{ i }} comparator
Ib{{ i }} vdda ibias{{ i }} {{ ibias }}
Rrest{{ i }} top{{ i }} vcm {{ r_rest }}
Rrestl{{ i }} topl{{ i }} vcm {{ r_rest }}
{%- endfor %}
* A weight is real(v(top)) at f_ac with 1 V AC on one plate, printed as a coarse part (floor to
* 1e-4, exact in echo's six digits) and the rest (six digits of a number below 1e-4); the
* imaginary part is printed to show the network is capacitive there.
.control
op
{%- for i in range(instances) %}
let v = v(top{{ i }})
echo RESULT dc {{ i }} $&v
{%- endfor %}
{%- for p in plates %}
alter @V{{ p }}[acmag] = 1
ac lin 1 {{ f_ac }} {{ f_ac }}
{%- set j = loop.index0 %}
{%- for i in range(instances) %}
let w = real(v(top{{ i }}))
let wi = imag(v(top{{ i }}))
let hi = floor(w * 1e4) / 1e4
let lo = w - hi
echo RESULT hi {{ i * nplates + j }} $&hi
echo RESULT lo {{ i * nplates + j }} $&lo
echo RESULT im {{ i * nplates + j }} $&wi
{%- endfor %}
alter @V{{ p }}[acmag] = 0
{%- endfor %}
.endc
.end

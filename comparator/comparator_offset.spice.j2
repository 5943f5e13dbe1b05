* comparator corrected offset (method 1): bisection on inp, Monte Carlo, real clocks.
* Timing (the brief's offset bench, on the frame's clocks): inp = inn = vcm until 8.5T, so the
* offset is stored in reset and held through the hold clock and bit cycles 1..6; at 8.5T inp
* steps to vcm + prev (+-2 LSB: the previous decision, bit 7, is made on it in clock 9); at 9.5T
* inp steps to vcm + the searched input (the LSB decision, clock 10); out is read at t_read =
* 10.5T - 2 tr, where each transient ends. The offset is inp - inn at the trip point.
* Vprev and Vin sit in series: only Vin is altered by the search.
* The search (bisection over +-{{ bound }} V, {{ iterations }} halvings; samples: setseed {{ seeds }},
* one reset a sample) is run from Python through ngspice's shared library
* (comparator/comparator_search.py, the job in the .json beside this deck): one transient a
* sample from t = 0, paused at 8.5T and 9.5T and fork()ed there, so that each step simulates only
* what differs (from 9.5T) and each previous-decision sign only what follows 8.5T.
{%- if noise_file is defined %}
* Noise: an XSPICE filesource in series with inp plays {{ samples }} fixed-seed input-referred
* noise records (one column a sample, {{ noise_file }}); Bnoise passes sample k's column only.
{%- endif %}
{% include "comparator_bench.j2" %}
Vprev nprev vcm pulse(0 {{ prev }} {8.5*T} {tr} {tr} {T-tr} 1)
{%- if noise_file is defined %}
Vin nin nprev pulse(0 0 {9.5*T} {tr} {tr} 1 1)
Anoise %v([{% for j in range(samples) %}nz{{ j }} {% endfor %}]) noise_src
.model noise_src filesource (file="{{ noise_file }}" amploffset=[{% for j in range(samples) %}0 {% endfor %}] amplscale=[{% for j in range(samples) %}1 {% endfor %}] timeoffset=0 timescale=1 timerelative=false amplstep=false)
{%- for j in range(samples) %}
Vsel{{ j }} sel{{ j }} 0 0
{%- endfor %}
Bnoise inp nin V = {% for j in range(samples) %}{% if not loop.first %} + {% endif %}v(nz{{ j }})*v(sel{{ j }}){% endfor %}
{%- else %}
Vin inp nprev pulse(0 0 {9.5*T} {tr} {tr} 1 1)
{%- endif %}
Vhold inn vcm 0
.end

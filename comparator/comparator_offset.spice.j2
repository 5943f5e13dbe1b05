* comparator corrected offset (method 1): bisection on inp, Monte Carlo, real clocks.
* Timing (the brief's offset bench, on the frame's clocks): inp = inn = vcm until 8.5T, so the
* offset is stored in reset and held through the hold clock and bit cycles 1..6; at 8.5T inp
* steps to vcm + prev (+-2 LSB: the previous decision, bit 7, is made on it in clock 9); at 9.5T
* inp steps to vcm + the searched input (the LSB decision, clock 10); out is read at t_read =
* 10.5T - 2 tr, where each transient ends. The offset is inp - inn at the trip point.
* Vprev and Vin sit in series: only Vin is altered by the search.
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
.control
setseed {{ seed }}
let k = 0
while k < {{ samples }}
  reset
{%- if noise_file is defined %}
{%- for j in range(samples) %}
  alter vsel{{ j }} dc = 0
{%- endfor %}
{%- for j in range(samples) %}
  if k = {{ j }}
    alter vsel{{ j }} dc = 1
  end
{%- endfor %}
{%- endif %}
  let lo = -{{ bound }}
  let hi = {{ bound }}
  let it = 0
  while it < {{ iterations }}
    let mid = (lo + hi) / 2
    alter @vin[pulse] = [ 0 $&mid {{ 9.5 * t_clk }} {{ t_edge }} {{ t_edge }} 1 1 ]
    tran {{ t_step }} {{ t_read }}
    meas tran vo find v(out) at={{ t_read }}
    if vo > {{ vdda / 2 }}
      let hi = mid
    else
      let lo = mid
    end
    let it = it + 1
  end
  let off = (lo + hi) / 2
  echo RESULT offset $&k $&off
  let k = k + 1
end
.endc
.end

* comparator sizing measurements ({{ mode }}), nominal models, one condition. The device table
* is flattened to top level (the lines of yokeshift.netlist.spice_subckt, net names kept);
* ideal sources, switches and resistors are the bench's only. Written by comparator_sizing.py;
* figures are printed as `RESULT <key> <index> <value>` lines.
* Clocks (the timing of one conversion, T = 1/clock_hz): rst/rst_b high/low over [0, 2T];
* eq/eq_b high/low over [(k+1/2)T, (k+1)T] for k = 2..10.
{{ lib_line }}
.temp {{ temp_c }}
.param T={{ t_clk }} tr={{ t_edge }}
{{ body }}
Vdd vdda 0 {{ vdda }}
Vss vssa 0 0
Vcm vcm 0 {{ vcm }}
Ib vdda ibias {{ ibias }}
Vhold inn vcm 0
{% if mode == "op" -%}
* Reset configuration (the sample clock): rst on, eq off, both inputs at vcm.
Vrst rst 0 {{ vdda }}
Vrstb rst_b 0 0
Veq eq 0 0
Veqb eq_b 0 {{ vdda }}
Vin inp vcm dc 0 ac 1
* Drivers that hold the storage nodes at their reset levels in the hold configuration
* (open, 1e15 ohm, until then)
Vsa sa 0 0 ac 0
Vsb sb 0 0 ac 0
Rsa store_a sa {{ r_open }}
Rsb store_b sb {{ r_open }}
.control
op
{%- for node in op_nodes %}
let x = v({{ node }})
echo RESULT {{ node }} 0 $&x
{%- endfor %}
let idd = -i(vdd)
echo RESULT idd 0 $&idd
{%- for dev, model, par in op_params %}
let x = @m.x{{ dev | lower }}.msky130_fd_pr__{{ model }}[{{ par }}]
echo RESULT {{ dev }}_{{ par }} 0 $&x
{%- endfor %}
* the reset levels, kept as variables (a vector belongs to its plot)
let x = v(store_a)
set sa0 = $&x
let x = v(store_b)
set sb0 = $&x
* stage-1 gain at the stored operating point
ac lin 1 {{ f_low }} {{ f_low }}
let a1 = mag(v(out1))
echo RESULT a1 0 $&a1
* hold configuration: switches open, eq off, the storage nodes held at their reset levels;
* stage 2's differential gain out2a - out2b over store_a - store_b, and stage 3's gain
* out3 over out2a - out2b
alter vsa dc = $sa0
alter vsb dc = $sb0
alter rsa = 1
alter rsb = 1
alter vrst dc = 0
alter vrstb dc = {{ vdda }}
alter @vin[acmag] = 0
alter @vsa[acmag] = 0.5
alter @vsb[acmag] = 0.5
alter @vsb[acphase] = 180
op
let x = v(out2a)
echo RESULT hold_out2a 0 $&x
let x = v(out2b)
echo RESULT hold_out2b 0 $&x
ac lin 1 {{ f_low }} {{ f_low }}
let a2 = mag(v(out2a) - v(out2b))
echo RESULT a2 0 $&a2
let a3 = mag(v(out3)) / a2
echo RESULT a3 0 $&a3
.endc
{%- elif mode == "tran" %}
* Reset released at 2T, first eq half [2.5T, 3T]. Run 0: inputs at vcm (the injection step
* at store_a/store_b); run 1: inp steps by +{{ delta }} V at 2.5T (the coupling ratio of C1
* and stage 1's gain over the same window).
Vrst rst 0 pwl(0 {{ vdda }} {2*T} {{ vdda }} {2*T+tr} 0)
Vrstb rst_b 0 pwl(0 0 {2*T} 0 {2*T+tr} {{ vdda }})
Veq eq 0 pwl(0 0 {2.5*T} 0 {2.5*T+tr} {{ vdda }})
Veqb eq_b 0 pwl(0 {{ vdda }} {2.5*T} {{ vdda }} {2.5*T+tr} 0)
Vin inp vcm pwl(0 0 {2.5*T} 0 {2.5*T+tr} 0)
.control
let run = 0
while run < 2
  if run = 1
    alter @vin[pwl] = [ 0 0 {{ 2.5 * t_clk }} 0 {{ 2.5 * t_clk + t_edge }} {{ delta }} ]
  end
  tran {{ t_step }} {{ 3 * t_clk }}
  let dab = v(store_a) - v(store_b)
{%- for node in tran_nodes %}
  meas tran x0 find {{ "dab" if node == "dab" else "v(" ~ node ~ ")" }} at={{ 2 * t_clk - t_edge }}
  meas tran x1 find {{ "dab" if node == "dab" else "v(" ~ node ~ ")" }} at={{ 3 * t_clk - 2 * t_edge }}
  echo RESULT {{ node }}_before $&run $&x0
  echo RESULT {{ node }}_after $&run $&x1
{%- endfor %}
  let run = run + 1
end
.endc
{%- elif mode == "settle" %}
* Settling of the reset after a conversion: reset [0, 2T], a conversion whose DAC inputs swing
* widely (+-vref/2, -+vref/4, ... one each eq half from 2.5T, back to vcm at 10.5T), then the
* next reset from 11T; the stored levels at 13T - tr against the reset op (op deck). Run 0
* starts with +vref/2, run 1 with -vref/2. The supply current is averaged over the whole first
* conversion (11 clocks, its reset included): the power budget's conversion figure.
Vrst rst 0 pwl(0 {{ vdda }} {2*T} {{ vdda }} {2*T+tr} 0 {11*T} 0 {11*T+tr} {{ vdda }})
Vrstb rst_b 0 pwl(0 0 {2*T} 0 {2*T+tr} {{ vdda }} {11*T} {{ vdda }} {11*T+tr} 0)
Veq eq 0 pwl({{ eq_pwl }})
Veqb eq_b 0 pwl({{ eqb_pwl }})
Vin inp vcm pwl({{ in_pwl[0] }})
.control
let run = 0
while run < 2
  if run = 1
    alter @vin[pwl] = [ {{ in_pwl[1] }} ]
  end
  tran {{ t_step }} {{ 13 * t_clk }}
  let dsa = v(store_a) - v(out1)
{%- for key, vec in (("store_a_less_out1", "dsa"), ("store_b", "v(store_b)")) %}
  meas tran x find {{ vec }} at={{ 13 * t_clk - t_edge }}
  echo RESULT {{ key }} $&run $&x
{%- endfor %}
  meas tran iavg avg i(vdd) from=0 to={{ 11 * t_clk }}
  let idd = -iavg
  echo RESULT idd_conversion $&run $&idd
  let run = run + 1
end
.endc
{%- elif mode == "memory" %}
* Previous-decision memory (the offset bench's timing, nominal models): input 0 until 8.5T,
* the previous decision's input {{ prev }} V at 8.5T, the searched input at 9.5T, `out` read
* at 10.5T - 2 tr; bisection over +-{{ bound }} V.
Vrst rst 0 pwl(0 {{ vdda }} {2*T} {{ vdda }} {2*T+tr} 0)
Vrstb rst_b 0 pwl(0 0 {2*T} 0 {2*T+tr} {{ vdda }})
Veq eq 0 pulse(0 {{ vdda }} {2.5*T} {tr} {tr} {T/2-tr} {T})
Veqb eq_b 0 pulse({{ vdda }} 0 {2.5*T} {tr} {tr} {T/2-tr} {T})
Vin inp vcm pwl(0 0 {8.5*T} 0 {8.5*T+tr} {{ prev }} {9.5*T} {{ prev }} {9.5*T+tr} 0)
.control
let lo = -{{ bound }}
let hi = {{ bound }}
let it = 0
while it < {{ iterations }}
  let mid = (lo + hi) / 2
  alter @vin[pwl] = [ 0 0 {{ 8.5 * t_clk }} 0 {{ 8.5 * t_clk + t_edge }} {{ prev }} {{ 9.5 * t_clk }} {{ prev }} {{ 9.5 * t_clk + t_edge }} $&mid ]
  tran {{ t_step }} {{ 10.5 * t_clk }}
  meas tran vo find v(out) at={{ 10.5 * t_clk - 2 * t_edge }}
  if vo > {{ vdda / 2 }}
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let off = (lo + hi) / 2
echo RESULT offset 0 $&off
.endc
{%- elif mode == "decide" %}
* Decision time: -sign vref/4 at 2.5T (decided in clock 3), +sign LSB/2 at 3.5T (decided in
* clock 4 after the equalizer is released at 4T). Run 0: sign +1 (rising), run 1: sign -1.
Vrst rst 0 pwl(0 {{ vdda }} {2*T} {{ vdda }} {2*T+tr} 0)
Vrstb rst_b 0 pwl(0 0 {2*T} 0 {2*T+tr} {{ vdda }})
Veq eq 0 pulse(0 {{ vdda }} {2.5*T} {tr} {tr} {T/2-tr} {T})
Veqb eq_b 0 pulse({{ vdda }} 0 {2.5*T} {tr} {tr} {T/2-tr} {T})
Vin inp vcm pwl(0 0 {2.5*T} 0 {2.5*T+tr} {{ -big }} {3.5*T} {{ -big }} {3.5*T+tr} {{ od }})
.control
tran {{ t_step }} {{ 4.5 * t_clk }}
wrdata {{ wave_rise }} v(out)
alter @vin[pwl] = [ 0 0 {{ 2.5 * t_clk }} 0 {{ 2.5 * t_clk + t_edge }} {{ big }} {{ 3.5 * t_clk }} {{ big }} {{ 3.5 * t_clk + t_edge }} {{ -od }} ]
tran {{ t_step }} {{ 4.5 * t_clk }}
wrdata {{ wave_fall }} v(out)
echo RESULT done 0 1
.endc
{%- elif mode == "kick" %}
* Kickback: inp is a DAC top plate of {{ c_top }} F driven from the DAC node dac. An ideal
* switch (bench only) holds it at vcm while rst is high (the sample clock); then it floats.
* The DAC node steps as the decision-time bench's input (-sign vref/4 at 2.5T, +sign LSB/2
* at 3.5T). Kickback error: v(inp) - v(dac), its change from before the first step (2.5T - 2tr)
* to the read of the next decision (4.5T - 2tr), and its peak in between.
Vrst rst 0 pwl(0 {{ vdda }} {2*T} {{ vdda }} {2*T+tr} 0)
Vrstb rst_b 0 pwl(0 0 {2*T} 0 {2*T+tr} {{ vdda }})
Veq eq 0 pulse(0 {{ vdda }} {2.5*T} {tr} {tr} {T/2-tr} {T})
Veqb eq_b 0 pulse({{ vdda }} 0 {2.5*T} {tr} {tr} {T/2-tr} {T})
Vdac dac vcm pwl(0 0 {2.5*T} 0 {2.5*T+tr} {{ -big }} {3.5*T} {{ -big }} {3.5*T+tr} {{ od }})
Ctop dac inp {{ c_top }}
Stop inp vcm rst 0 swtop
.model swtop sw vt={{ vdda / 2 }} vh=0 ron=1e3 roff=1e18
.control
let run = 0
while run < 2
  if run = 1
    alter @vdac[pwl] = [ 0 0 {{ 2.5 * t_clk }} 0 {{ 2.5 * t_clk + t_edge }} {{ big }} {{ 3.5 * t_clk }} {{ big }} {{ 3.5 * t_clk + t_edge }} {{ -od }} ]
  end
  tran {{ t_step }} {{ 4.5 * t_clk }}
  let err = v(inp) - v(dac)
  meas tran e0 find err at={{ 2.5 * t_clk - 2 * t_edge }}
  meas tran e1 find err at={{ 4.5 * t_clk - 2 * t_edge }}
  meas tran emax max err from={{ 2.5 * t_clk }} to={{ 4.5 * t_clk - 2 * t_edge }}
  meas tran emin min err from={{ 2.5 * t_clk }} to={{ 4.5 * t_clk - 2 * t_edge }}
  echo RESULT kick_start $&run $&e0
  echo RESULT kick_end $&run $&e1
  echo RESULT kick_max $&run $&emax
  echo RESULT kick_min $&run $&emin
  let run = run + 1
end
.endc
{%- endif %}
.end

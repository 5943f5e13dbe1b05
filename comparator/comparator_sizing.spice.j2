* comparator sizing measurements ({{ mode }}): the device table flattened to top level (same
* lines as yokeshift.netlist.spice_subckt), ideal sources, one condition. Written by
* comparator_sizing.py; figures are printed as `RESULT <key> <index> <value>` lines.
{{ lib_line }}
.temp {{ temp_c }}
.param T={{ t_clk }} tr={{ t_edge }}
{{ body }}
Vdd vdda 0 {{ vdda }}
Vss vssa 0 0
Vcm vcm 0 {{ vcm }}
Ib vdda ibias {{ ibias }}
{% if mode == "small" -%}
* Reset configuration (clock 1 of the conversion, yokeshift ADC specification, section
* architecture): precharge off, reset switch on, both inputs at vcm.
Vpre pre 0 0
Vpreb pre_b 0 {{ vdda }}
Vrst rst 0 pwl(0 {{ vdda }} 1 {{ vdda }})
Vrstb rst_b 0 pwl(0 0 1 0)
Vin inp vcm dc 0 ac 1
Vhold inn vcm 0
Iout1 0 out1 dc 0 ac 0
Ivst 0 vstore dc 0 ac 0
* Stand-alone copies of the switches, both ends at the node they see (Ron = dV / I)
{{ switch_lines }}
.control
op
let vout1 = v(out1)
let vmir0 = v(vmir)
echo RESULT vout1 0 $&vout1
echo RESULT vmir 0 $&vmir0
let vt1 = v(tail1)
echo RESULT tail1 0 $&vt1
let gm2 = @m.xm2.msky130_fd_pr__nfet_03v3_nvt[gm]
let id2 = @m.xm2.msky130_fd_pr__nfet_03v3_nvt[id]
echo RESULT gm2 0 $&gm2
echo RESULT id2 0 $&id2
let idd = -i(vdd)
echo RESULT idd 0 $&idd
let vst0 = v(vstore)
echo RESULT vstore 0 $&vst0
* switch on-resistance at this corner's reset level of vstore (reset TG) and vmir (precharge TG)
alter vta_r dc = $&vst0
let vb = vst0 + {{ dv_ron }}
alter vtb_r dc = $&vb
let vpre0 = v({{ pre_node }})
alter vta_p dc = $&vpre0
let vb = vpre0 + {{ dv_ron }}
alter vtb_p dc = $&vb
op
let ronr = {{ dv_ron }} / abs(i(vtb_r))
let ronp = {{ dv_ron }} / abs(i(vtb_p))
echo RESULT ron_reset 0 $&ronr
echo RESULT ron_pre 0 $&ronp
* stage-1 gain and the reset-phase bandwidth (vin -> vstore, loaded by C1)
ac lin 1 {{ f_low }} {{ f_low }}
let a1 = mag(v(out1))
echo RESULT a1 0 $&a1
let ast = mag(v(vstore))
echo RESULT a_store 0 $&ast
ac dec 40 {{ f_low }} {{ f_high }}
let g = mag(v(vstore))
let g0 = g[0]
let th = 0.70711 * g0
meas ac bw when g = $&th fall=1
echo RESULT bw_reset 0 $&bw
* resistance the storage node sees with the reset switch closed (switch + what drives it)
alter @vin[acmag] = 0
alter @ivst[acmag] = 1
ac lin 1 {{ f_low }} {{ f_low }}
let zr = real(v(vstore))
echo RESULT r_store 0 $&zr
alter @ivst[acmag] = 0
alter @vin[acmag] = 1
* input-referred noise of stage 1 in the reset configuration (output at vstore)
noise v(vstore) vin dec 20 {{ f_low }} {{ f_high }}
* the current plot is the integrated noise; the spectrum is the plot before it
let ont = onoise_total
echo RESULT onoise_total 0 $&ont
setplot previous
wrdata {{ noise_file }} onoise_spectrum inoise_spectrum
* decision configuration (reset off): rout1 and C(out1) from a current into out1, C(vstore)
alter @vrst[pwl] = [ 0 0 1 0 ]
alter @vrstb[pwl] = [ 0 {{ vdda }} 1 {{ vdda }} ]
alter @vin[acmag] = 0
alter @iout1[acmag] = 1
ac lin 1 {{ f_low }} {{ f_low }}
let r = real(v(out1))
echo RESULT rout1 0 $&r
ac lin 1 {{ f_cap }} {{ f_cap }}
let y = 1 / v(out1)
let c = imag(y) / (2 * pi * {{ f_cap }})
echo RESULT c_out1 0 $&c
alter @iout1[acmag] = 0
alter @ivst[acmag] = 1
ac lin 1 {{ f_cap }} {{ f_cap }}
let y = 1 / v(vstore)
let c = imag(y) / (2 * pi * {{ f_cap }})
echo RESULT c_vstore 0 $&c
* charge injection: reset released after the op point of the reset configuration
alter @ivst[acmag] = 0
alter @vrst[pwl] = [ 0 {{ vdda }} {{ t_rel }} {{ vdda }} {{ t_rel + t_edge }} 0 ]
alter @vrstb[pwl] = [ 0 0 {{ t_rel }} 0 {{ t_rel + t_edge }} {{ vdda }} ]
tran {{ t_step }} {{ t_rel + t_after }}
let dd = v(vstore) - v(out1)
meas tran d0 find dd at={{ t_rel - t_step }}
meas tran d1 find dd at={{ t_rel + t_after - t_step }}
let dinj = d1 - d0
echo RESULT dv_inj 0 $&dinj
.endc
{%- elif mode == "mc" %}
* Raw start errors per Monte Carlo sample, inputs at vcm, reset configuration: vstore's final
* value minus {{ pre_node }} (what the precharge switch charged it to), and out1 minus vmir
* (stage 1's output offset, A1 Vos1).
Vpre pre 0 0
Vpreb pre_b 0 {{ vdda }}
Vrst rst 0 {{ vdda }}
Vrstb rst_b 0 0
Vin inp vcm 0
Vhold inn vcm 0
Ivst 0 vstore dc 0 ac 1
.control
setseed {{ seed }}
let k = 0
while k < {{ samples }}
  reset
  op
  let e = v(vstore) - v({{ pre_node }})
  echo RESULT start_error $&k $&e
  let e1 = v(out1) - v(vmir)
  echo RESULT out1_error $&k $&e1
  * this sample's storage-node resistance (the stage-2 current, hence 1/gm8, follows out1)
  ac lin 1 {{ f_low }} {{ f_low }}
  let zr = real(v(vstore))
  echo RESULT r_store $&k $&zr
  let k = k + 1
end
.endc
{%- elif mode == "kick" %}
* Kickback: inp is a floating DAC top plate of {{ c_top }} F (held at vcm through 1 Tohm);
* inn swings by +-{{ swing }} V each bit cycle, so every internal node swings fully.
Vpre pre 0 0
Vpreb pre_b 0 {{ vdda }}
Vrst rst 0 0
Vrstb rst_b 0 {{ vdda }}
Ctop inp 0 {{ c_top }}
Rtop inp vcm 1e12
Vhold inn vcm pwl(0 0 {T} 0 {T+tr} {{ swing }} {2*T} {{ swing }} {2*T+tr} {{ -swing }} {3*T} {{ -swing }} {3*T+tr} {{ swing }})
.control
tran {{ t_step }} {{ 4 * t_clk }}
meas tran v0 find v(inp) at={{ t_clk - t_step }}
meas tran vmax max v(inp) from={{ t_clk }} to={{ 4 * t_clk }}
meas tran vmin min v(inp) from={{ t_clk }} to={{ 4 * t_clk }}
meas tran vend find v(inp) at={{ 3 * t_clk - t_step }}
let pk = max(abs(vmax - v0), abs(vmin - v0))
let res = vend - v0
echo RESULT kick_peak 0 $&pk
echo RESULT kick_end 0 $&res
.endc
{%- endif %}
.end

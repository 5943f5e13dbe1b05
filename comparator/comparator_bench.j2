{#- Shared bench frame for the comparator: models, condition, DUT, supplies and the phases of
    one conversion (yokeshift ADC specification, section architecture: 11 clocks of clock_hz):
    clock 0 precharge (the previous conversion's output clock), clock 1 reset (the sample
    clock), clock 2 hold, clocks 3..10 the eight bit decisions. Ideal sources live here only. -#}
{{ lib_line }}
.temp {{ temp_c }}
.include {{ dut }}
.param T={{ t_clk }} tr={{ t_edge }}
Vdd vdda 0 {{ vdda }}
Vss vssa 0 0
Vcm vcm 0 {{ vcm }}
Ib vdda ibias {{ ibias }}
Vpre pre 0 pwl(0 {{ vdda }} {T-tr} {{ vdda }} {T} 0)
Vpreb pre_b 0 pwl(0 0 {T-tr} 0 {T} {{ vdda }})
Vrst rst 0 pwl(0 0 {T} 0 {T+tr} {{ vdda }} {2*T} {{ vdda }} {2*T+tr} 0)
Vrstb rst_b 0 pwl(0 {{ vdda }} {T} {{ vdda }} {T+tr} 0 {2*T} 0 {2*T+tr} {{ vdda }})
X1 {{ ports }} comparator

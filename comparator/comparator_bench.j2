{#- Shared bench frame for the comparator: models, condition, DUT, supplies and the clocks of
    one conversion (yokeshift ADC specification, section architecture: 11 clocks of clock_hz;
    clock k occupies [kT, (k+1)T]): clock 0 the previous conversion's output clock, clock 1 the
    sample clock, clock 2 hold, clocks 3..10 the eight bit decisions (bit b in clock b+2).
      rst/rst_b  high/low over [0, 2T] (the offset is stored), rst falls at 2T;
      eq/eq_b    high/low over the second half of every clock from clock 2 on,
                 [(k+1/2)T, (k+1)T] for k = 2..10: the DAC steps at (k+1/2)T, the comparator
                 decides in the first half of clock k+1 after eq falls, read at (k+3/2)T - 2 tr.
    Every edge starts at the stated instant and takes tr. Ideal sources live here only. -#}
{{ lib_line }}
.temp {{ temp_c }}
.include {{ dut }}
.param T={{ t_clk }} tr={{ t_edge }}
Vdd vdda 0 {{ vdda }}
Vss vssa 0 0
Vcm vcm 0 {{ vcm }}
Ib vdda ibias {{ ibias }}
Vrst rst 0 pwl(0 {{ vdda }} {2*T} {{ vdda }} {2*T+tr} 0)
Vrstb rst_b 0 pwl(0 0 {2*T} 0 {2*T+tr} {{ vdda }})
Veq eq 0 pulse(0 {{ vdda }} {2.5*T} {tr} {tr} {T/2-tr} {T})
Veqb eq_b 0 pulse({{ vdda }} 0 {2.5*T} {tr} {tr} {T/2-tr} {T})
X1 {{ ports }} comparator

* comparator input-referred noise density (.noise), for the noise-in-offset bench.
* Operating point: the reset configuration (rst = vdda, rst_b = 0, eq = 0, eq_b = vdda, inp =
* inn = vcm), the state whose noise is frozen on the storage capacitor when rst falls. The output
* is v(out1) - v(store_a), the voltage across C1 (what is stored); the input source Vin sits in
* series with inp, so inoise = that output noise over the gain inp -> out1 - store_a: stage 1's
* noise and that of the stage-2 diode and switch on store_a, referred to the input. The same
* stage-1 noise is what the decision sees at its input later (stage 2's noise during a decision,
* divided by stage 1's gain, is not in it).
* Written: frequency and the input-referred density (V/sqrt(Hz)), wrdata columns.
{{ lib_line }}
.temp {{ temp_c }}
.include {{ dut }}
Vdd vdda 0 {{ vdda }}
Vss vssa 0 0
Vcm vcm 0 {{ vcm }}
Ib vdda ibias {{ ibias }}
Vrst rst 0 {{ vdda }}
Vrstb rst_b 0 0
Veq eq 0 0
Veqb eq_b 0 {{ vdda }}
Vin inp vcm dc 0 ac 1
Vhold inn vcm 0
X1 {{ ports }} comparator
.control
noise v(x1.out1, x1.store_a) vin dec {{ points }} {{ f_low }} {{ f_high }}
setplot noise1
wrdata {{ wave }} inoise_spectrum
echo RESULT done 0 1
.endc
.end

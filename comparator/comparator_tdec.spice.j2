* comparator decision time: half an LSB of overdrive after a large input of the other sign.
* On the conversion's clocks: inp steps to vcm {{ -sign * big }} V at 2.5T (decided in clock 3,
* read at 3.5T - 2tr). At 3.5T the DAC switches (the eq half, the DAC's half of the bit cycle):
* inp moves toward vcm {{ sign * od }} V exponentially, with the time constant {{ tau }} s that
* leaves 1 % of the overdrive at the release of the equalizer (4T): a DAC that uses its whole
* half to settle. The decision is made in clock 4, read at 4.5T - 2tr. Python judges out
* (comparator_benches.judge_decision).
{% include "comparator_bench.j2" %}
Vhold inn vcm 0
Vbig nbig vcm pwl(0 0 {2.5*T} 0 {2.5*T+tr} {{ -sign * big }})
Vin inp nbig exp(0 {{ sign * (big + od) }} {3.5*T} {{ tau }} 1 1)
.control
tran {{ t_step }} {{ t_end }}
wrdata {{ wave }} v(out)
echo RESULT done 0 1
.endc
.end

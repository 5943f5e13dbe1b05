* comparator decision time: half an LSB of overdrive after a large input of the other sign.
* Bit cycle 1 holds -{{ big }} (+{{ big }}), bit cycle 2 holds +{{ od }} (-{{ od }}); the
* decision time is from the start of cycle 2 to the output crossing half the supply.
{% include "comparator_bench.j2" %}
Vhold inn vcm 0
Vin inp vcm pwl(0 0 {3*T} 0 {3*T+tr} {{ -sign * big }} {4*T} {{ -sign * big }} {4*T+tr} {{ sign * od }})
.control
tran {{ t_step }} {{ 5 * t_clk }}
wrdata {{ wave }} v(out)
echo RESULT done 0 1
.endc
.end

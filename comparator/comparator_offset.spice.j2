* comparator corrected offset (method 1): bisection on inp, Monte Carlo, real phases.
* inp steps from vcm by +-vin at the start of the 8th bit cycle (the LSB decision, after the
* stored offset has been held for seven cycles) while inn stays at vcm; the output is read at
* the cycle's end. The offset is inp - inn at the trip point.
{% include "comparator_bench.j2" %}
Vin inp vcm pulse(0 0 {10*T} {tr} {tr} 1 1)
Vhold inn vcm 0
.control
setseed {{ seed }}
let k = 0
while k < {{ samples }}
  reset
  let lo = -{{ bound }}
  let hi = {{ bound }}
  let it = 0
  while it < {{ iterations }}
    let mid = (lo + hi) / 2
    alter @vin[pulse] = [ 0 $&mid {{ 10 * t_clk }} {{ t_edge }} {{ t_edge }} 1 1 ]
    tran {{ t_step }} {{ 11 * t_clk }}
    meas tran vo find v(out) at={{ 11 * t_clk - t_edge }}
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

* comparator corrected offset, method 2: a level sweep with interpolation, Monte Carlo.
* Its own bench: the clocks of one conversion (yokeshift ADC specification, section
* architecture: 11 clocks of T) as PULSE sources: rst high over clocks 0-1 (falls at 2T), eq high
* over the second half of every clock from clock 2 on. The decision instant is method 1's:
* inp = inn = vcm until 8.5T; inp at vcm + prev ({{ prev }} V, the previous decision) from 8.5T,
* at vcm + the level from 9.5T (the LSB decision, clock 10); out read at t_read = 10.5T - 2 tr:
* each transient ends there and its last point is the reading.
* Per sample: {{ first_levels }} levels over +-{{ bound }} V; then {{ stages - 1 }} zooms, each into the
* pair of levels whose outputs straddle vdda/2, with {{ zoom_levels }} new levels between its ends.
* A stage without exactly one rising crossing ends the sample's sweep (Python flags it).
* Every reading is printed as: SWEEP <sample> <stage> <index> <level V> <v(out) V> <end s>;
* Python checks the lines and interpolates (comparator_benches.parse_sweep).
{{ lib_line }}
.temp {{ temp_c }}
.include {{ dut }}
.param T={{ t_clk }} tr={{ t_edge }}
Vdd vdda 0 {{ vdda }}
Vss vssa 0 0
Vcm vcm 0 {{ vcm }}
Ib vdda ibias {{ ibias }}
* reset until 2T (falls over tr); eq rises at (k+1/2)T and falls at (k+1)T, k = 2, 3, ...
Vrst rst 0 pulse({{ vdda }} 0 {2*T} {tr} {tr} 1 1)
Vrstb rst_b 0 pulse(0 {{ vdda }} {2*T} {tr} {tr} 1 1)
Veq eq 0 pulse(0 {{ vdda }} {2.5*T} {tr} {tr} {T/2-tr} {T})
Veqb eq_b 0 pulse({{ vdda }} 0 {2.5*T} {tr} {tr} {T/2-tr} {T})
* the previous decision's input over [8.5T, 9.5T], then the level (in series)
Vprev nprev vcm pulse(0 {{ prev }} {8.5*T} {tr} {tr} {T-tr} 1)
Vlevel inp nprev pulse(0 0 {9.5*T} {tr} {tr} 1 1)
Vinn inn vcm 0
X1 {{ ports }} comparator
.control
* every variable made here, in the constants plot, so it outlives `destroy all`; a failed
* transient then leaves no stale v(out) behind: its reading and end time stay at the -1
* sentinel, which the parser rejects
let half = {{ vdda / 2 }}
let k = 0
let stage = 0
let n = 0
let j = 0
let x = 0
let vo = 0
let tend = 0
let reuse = 0
let lo = 0
let hi = 0
let vlo = 0
let vhi = 0
let tlo = 0
let thi = 0
let xprev = 0
let vprev = 0
let tprev = 0
let crossings = 0
let falling = 0
let nlo = 0
let nhi = 0
let nvlo = 0
let nvhi = 0
let ntlo = 0
let nthi = 0
setseed {{ seed }}
while k < {{ samples }}
  reset
  let lo = -{{ bound }}
  let hi = {{ bound }}
  let stage = 0
  while stage < {{ stages }}
    let n = {{ zoom_levels + 2 }}
    if stage = 0
      let n = {{ first_levels }}
    end
    let crossings = 0
    let falling = 0
    let j = 0
    while j < n
      let x = lo + (hi - lo) * j / (n - 1)
      let vo = -1
      let tend = -1
      let reuse = 0
      if (stage > 0) & (j = 0)
        let vo = vlo
        let tend = tlo
        let reuse = 1
      end
      if (stage > 0) & (j = n - 1)
        let vo = vhi
        let tend = thi
        let reuse = 1
      end
      if reuse = 0
        alter @vlevel[pulse] = [ 0 $&x {{ 9.5 * t_clk }} {{ t_edge }} {{ t_edge }} 1 1 ]
        tran {{ t_step }} {{ t_read }}
        let vo = v(out)[length(v(out)) - 1]
        let tend = time[length(time) - 1]
        destroy all
      end
      echo SWEEP $&k $&stage $&j $&x $&vo $&tend
      if j > 0
        if (vo > half) <> (vprev > half)
          let crossings = crossings + 1
          if vo > half
            let nlo = xprev
            let nvlo = vprev
            let ntlo = tprev
            let nhi = x
            let nvhi = vo
            let nthi = tend
          else
            let falling = 1
          end
        end
      end
      let xprev = x
      let vprev = vo
      let tprev = tend
      let j = j + 1
    end
    if (crossings <> 1) | (falling = 1)
      break
    end
    let lo = nlo
    let hi = nhi
    let vlo = nvlo
    let vhi = nvhi
    let tlo = ntlo
    let thi = nthi
    let stage = stage + 1
  end
  let k = k + 1
end
.endc
.end

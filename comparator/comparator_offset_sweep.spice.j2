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
* Every reading is printed as: SWEEP_<sign> <sample> <stage> <index> <level V> <v(out) V> <end s>;
* Python checks the lines and interpolates (comparator_benches.parse_sweep).
* The sweep (samples: setseed {{ seeds }}, one reset a sample) is run from Python through ngspice's
* shared library (comparator/comparator_search.py, the job in the .json beside this deck): one
* transient a sample from t = 0, paused at 8.5T and 9.5T and fork()ed there, so that each level
* simulates only what differs (from 9.5T), each previous-decision sign only what follows 8.5T; a
* level's reading is its transient's last point, at t_read.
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
.end

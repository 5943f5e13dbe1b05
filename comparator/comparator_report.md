# comparator: sign-off report

Run: `signoff@cc07f7a` (mode signoff; the design's commit). Written by comparator/comparator_signoff.py; figures in comparator_figures.yaml. Limits from the yokeshift ADC specification: section binding_rows.comparator_offset (every sample of a 40-run fixed-seed Monte Carlo has |corrected offset| < 1.17 mV) and section cell_budgets.comparator_decision (a decision with half an LSB of overdrive within half a bit cycle, rising and falling: 2.273 us of the 4.545 us cycle).

## Corrected offset

First method: bisection on inp for the LSB decision (11 steps over +-4 mV), 40 fixed-seed samples, each searched after a previous decision on +2 LSB and on -2 LSB; the row is judged on the worse of the two per sample. Second method (its own bench): a level sweep with interpolation at the same instant, on the same samples and signs where it ran, compared sign by sign.

| view | condition | max abs, worse sign (mV) | after +2 LSB: max abs (mV) | after -2 LSB: max abs (mV) | mean (mV) | std (mV) | 2nd method: samples, max diff (mV) | verdict |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_0C | 0.143 | 0.143 | 0.123 | 0.053 | 0.060 | 40 x 2, 0.0143 | pass |
| schematic | tt_70C | 0.178 | 0.174 | 0.178 | -0.002 | 0.069 | 40 x 2, 0.0124 | pass |
| schematic | ss_0C | 0.135 | 0.135 | 0.100 | 0.047 | 0.043 | 40 x 2, 0.0131 | pass |
| schematic | ss_70C | 0.174 | 0.174 | 0.107 | 0.047 | 0.075 | 40 x 2, 0.0127 | pass |
| schematic | ff_0C | 0.127 | 0.127 | 0.096 | 0.027 | 0.058 | 40 x 2, 0.0133 | pass |
| schematic | ff_70C | 0.361 | 0.361 | 0.361 | -0.027 | 0.137 | 40 x 2, 0.0117 | pass |
| schematic | tt_27C | 0.154 | 0.154 | 0.104 | 0.048 | 0.065 | 40 x 2, 0.0125 | pass |
| extracted | tt_0C | 0.229 | 0.182 | 0.229 | 0.050 | 0.119 | 40 x 2, 0.0115 | pass |
| extracted | tt_70C | 0.443 | 0.365 | 0.443 | -0.050 | 0.213 | 40 x 2, 0.0101 | pass |
| extracted | ss_0C | 0.346 | 0.217 | 0.346 | 0.257 | 0.078 | 40 x 2, 0.0088 | pass |
| extracted | ss_70C | 0.412 | 0.404 | 0.412 | 0.006 | 0.186 | 40 x 2, 0.0108 | pass |
| extracted | ff_0C | 0.283 | 0.264 | 0.283 | -0.024 | 0.151 | 40 x 2, 0.0108 | pass |
| extracted | ff_70C | 0.689 | 0.670 | 0.689 | -0.052 | 0.285 | 40 x 2, 0.0096 | pass |
| extracted | tt_27C | 0.287 | 0.271 | 0.287 | 0.005 | 0.141 | 40 x 2, 0.0103 | pass |

Row verdict per view: schematic: met (worst -0.361328 mV at ff_70C sample 37), extracted: met (worst 0.689453 mV at ff_70C sample 32)

- Second method, judged per sample: pass: agree sample by sample within 0.0297 mV at 28 view-condition-sign(s), 1120 samples.
- Search bound, judged per sample: pass: no sample at the +-4 mV search bound.

## Decision time (half-LSB overdrive after a vref/4 input of the other sign; nominal models)

Budget 2.273 us (half a bit cycle), counted from the release of the equalizer (comparator_benches.decision_time and comparator_tdec.spice.j2 state the timing: the input of the other sign is decided in clock 3; at the start of clock 3's equalizing half, the DAC's half, the input moves exponentially toward the half-LSB input and leaves 1 % of it at the release, as from a DAC that uses its whole half to settle). An output already right at the release that holds to the read instant was decided by the release (0 us). No decision (output not at a clean level the right way at the read instant, or the previous decision not clean the other way) fails.

| view | condition | rising | falling | verdict |
|---|---|---|---|---|
| schematic | tt_0C | 0.00 us | 0.00 us | pass |
| schematic | tt_70C | 0.00 us | 0.00 us | pass |
| schematic | ss_0C | 0.00 us | 0.00 us | pass |
| schematic | ss_70C | 0.00 us | 0.00 us | pass |
| schematic | ff_0C | 0.00 us | 0.00 us | pass |
| schematic | ff_70C | 0.00 us | 0.09 us | pass |
| schematic | tt_27C | 0.00 us | 0.00 us | pass |
| extracted | tt_0C | 0.65 us | 0.00 us | pass |
| extracted | tt_70C | 0.36 us | 0.21 us | pass |
| extracted | ss_0C | 1.14 us | 0.06 us | pass |
| extracted | ss_70C | 0.56 us | 0.00 us | pass |
| extracted | ff_0C | 0.34 us | 0.00 us | pass |
| extracted | ff_70C | 0.15 us | 0.27 us | pass |
| extracted | tt_27C | 0.46 us | 0.00 us | pass |

Budget verdict: schematic rise: met, schematic fall: met, extracted rise: met, extracted fall: met

## Supply current and power (whole conversions of stated inputs; nominal models)

Power is vdda x i(vdd). The bench's sources on vdda are the DUT's supply pin and the 20 nA reference source Ib (vdda to the ibias pin), so i(vdd) holds the reference current once; the clock and input sources are not counted (they stand for the SAR logic and the DAC). Inputs (differential, at the first decision): mid_scale 0.00 mV, near_zero 1.17 mV, near_bottom -298.83 mV, near_top 298.83 mV, review_plus_37mV 37.00 mV, review_minus_123mV -123.00 mV.

| view | condition | largest i(vdd) | at input | power |
|---|---|---|---|---|
| schematic | tt_0C | 3008.5 nA | near_top | 1805.1 nW |
| schematic | tt_70C | 3824.1 nA | near_top | 2294.5 nW |
| schematic | ss_0C | 1248.0 nA | near_top | 748.8 nW |
| schematic | ss_70C | 3800.1 nA | near_top | 2280.1 nW |
| schematic | ff_0C | 5650.2 nA | near_top | 3390.1 nW |
| schematic | ff_70C | 3083.5 nA | near_bottom | 1850.1 nW |
| schematic | tt_27C | 4395.7 nA | near_top | 2637.4 nW |
| extracted | tt_0C | 3080.0 nA | near_top | 1848.0 nW |
| extracted | tt_70C | 2948.0 nA | near_top | 1768.8 nW |
| extracted | ss_0C | 1300.3 nA | near_top | 780.2 nW |
| extracted | ss_70C | 3789.7 nA | near_top | 2273.8 nW |
| extracted | ff_0C | 5614.8 nA | near_top | 3368.9 nW |
| extracted | ff_70C | 2877.2 nA | near_bottom | 1726.3 nW |
| extracted | tt_27C | 4408.9 nA | near_top | 2645.4 nW |

## Kickback onto the DAC's top plate (nominal models)

The top plate floats on an assumed 0.3 pF (comparator_sizing.KICK_TOP_PLATE_F, until the cdac exists); the comparator clocked against the same conversion held in equalization (comparator_kickback.spice.j2).

| view | condition | peak (LSB) | residual at a read instant (LSB) |
|---|---|---|---|
| schematic | ss_0C | 0.0373 | 0.0112 |
| schematic | ff_70C | 0.0443 | 0.0214 |
| schematic | tt_27C | 0.0374 | 0.0133 |
| extracted | ss_0C | 0.1162 | 0.0845 |
| extracted | ff_70C | 0.1590 | 0.0936 |
| extracted | tt_27C | 0.1277 | 0.0871 |

## Noise played in the offset bench (tt 27 C)

The comparator's input-referred noise density (.noise) drawn into fixed-seed records and played through a filesource in series with inp (comparator_benches.noise_offset_spread); the spread is the noisy offset minus the noiseless one, per sample (after +2 LSB).

| view | samples | input noise rms (mV) | spread rms (mV) | spread largest (mV) | worst noisy abs (mV) |
|---|---|---|---|---|---|
| schematic | 40 | 0.2999 | 0.0983 | 0.2148 | 0.2754 |
| extracted | 40 | 0.3138 | 0.1076 | 0.3203 | 0.3105 |

## Layout gates

- drc: pass: magic 0; klayout 0; gds runs/signoff/comparator/layout/comparator.gds; decks proven to run: magic drc(full), klayout feol beol offgrid
- lvs: pass: report runs/signoff/comparator/layout/lvs/lvs.out; layout_netlist runs/signoff/comparator/layout/extract/comparator_lvs.spice; schematic_netlist runs/signoff/comparator/layout/xschem/comparator.spice
- extraction: pass: netlist runs/signoff/comparator/layout/pex/comparator_pex.spice; parasitic_caps 146; parasitic_res 0; netlist_passed True; figures_met_again offset row met, decision budget met; clock coupling to the storage nodes (fF, store_a/store_b): rst 0.07392/0.07392, rst_b 0.09603/0.09311, eq 0/0, eq_b 0/0 (bound on the difference 0.1 fF)
- layout_check: pass: count 8 of 8 rings; rings_good 8; rings_planned 8; gates 70; shield_count 4 of 4 shields; shields_good 4; shields_planned 4; guard-ring check (yokeshift/guardring.py), rings: A ok, F ok, B1 ok, B3 ok, C ok, D ok, B2 ok, outer ok; shield check (yokeshift/shield.py), 4 of 4 shields: store_b below ok, store_b above ok, store_a below ok, store_a above ok

## What was run and what was not

- Run: every step above at the conditions listed (schematic: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C, tt_27C; extracted: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C, tt_27C).
- Not run here: conditions not listed above; kickback away from the conditions listed in its table; noise away from tt 27 C; the comparator inside the ADC (adc_top is not built).

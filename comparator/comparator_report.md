# comparator: sign-off report

Run: `signoff@200d44e` (mode signoff; the design's commit). Written by comparator/comparator_signoff.py; figures in comparator_figures.yaml. Limits from the yokeshift ADC specification: section binding_rows.comparator_offset (every sample of a 40-run fixed-seed Monte Carlo has |corrected offset| < 1.17 mV) and section cell_budgets.comparator_decision (a decision with half an LSB of overdrive within half a bit cycle, rising and falling: 2.273 us of the 4.545 us cycle).

## Corrected offset

First method: bisection on inp at the 8th bit cycle (12 steps over +-8 mV), 40 fixed-seed samples. Second method (its own bench): a level sweep with interpolation at the same instant, on the same samples where it ran.

| view | condition | max abs (mV) | mean (mV) | std (mV) | 2nd method: samples, max diff (mV) | verdict |
|---|---|---|---|---|---|---|
| schematic | tt_0C | 0.256 | 0.082 | 0.083 | 40, 0.0040 | pass |
| schematic | tt_70C | 0.217 | 0.095 | 0.066 | 40, 0.0035 | pass |
| schematic | ss_0C | 0.475 | 0.187 | 0.140 | 40, 0.0026 | pass |
| schematic | ss_70C | 0.244 | 0.085 | 0.079 | 40, 0.0036 | pass |
| schematic | ff_0C | 0.201 | 0.071 | 0.067 | 40, 0.0040 | pass |
| schematic | ff_70C | 0.357 | 0.179 | 0.107 | 40, 0.0021 | pass |
| schematic | tt_27C | 0.221 | 0.078 | 0.072 | 40, 0.0037 | pass |
| extracted | tt_0C | 1.049 | 0.581 | 0.173 | 40, 0.0020 | pass |
| extracted | tt_70C | 0.721 | 0.462 | 0.190 | 40, 0.0020 | pass |
| extracted | ss_0C | 2.400 | 1.513 | 0.414 | 40, 0.0020 | FAIL |
| extracted | ss_70C | 1.092 | 0.618 | 0.202 | 40, 0.0019 | pass |
| extracted | ff_0C | 0.670 | 0.418 | 0.161 | 40, 0.0019 | pass |
| extracted | ff_70C | 0.736 | 0.452 | 0.236 | 40, 0.0019 | pass |
| extracted | tt_27C | 0.865 | 0.515 | 0.150 | 40, 0.0020 | pass |

Row verdict per view: schematic: met (worst 0.474609 mV at ss_0C sample 2), extracted: not met (worst 2.40039 mV at ss_0C sample 25)

- Second method, judged per sample: pass: agree sample by sample within 0.0112 mV at 14 view-condition(s), 560 samples.
- Search bound, judged per sample: pass: no sample at the +-8 mV search bound.

## Decision time (half-LSB overdrive after a vref/4 input of the other sign; nominal models)

Budget 2.273 us (half a bit cycle).

| view | condition | rising | falling | verdict |
|---|---|---|---|---|
| schematic | tt_0C | 1.59 us | 2.19 us | pass |
| schematic | tt_70C | 1.61 us | 1.89 us | pass |
| schematic | ss_0C | 3.54 us | 3.19 us | FAIL |
| schematic | ss_70C | 1.39 us | 2.29 us | FAIL |
| schematic | ff_0C | 1.44 us | 1.89 us | pass |
| schematic | ff_70C | 2.04 us | 1.24 us | pass |
| schematic | tt_27C | 1.44 us | 2.09 us | pass |
| extracted | tt_0C | 3.36 us | 3.74 us | FAIL |
| extracted | tt_70C | 3.65 us | 3.14 us | FAIL |
| extracted | ss_0C | no decision | no decision | FAIL |
| extracted | ss_70C | 3.57 us | 3.84 us | FAIL |
| extracted | ff_0C | 3.09 us | 3.22 us | FAIL |
| extracted | ff_70C | 4.19 us | 2.03 us | FAIL |
| extracted | tt_27C | 3.25 us | 3.56 us | FAIL |

Budget verdict: schematic rise: not met, schematic fall: not met, extracted rise: not met, extracted fall: not met

## Supply current and power (whole conversions of stated inputs; nominal models)

Power is vdda x i(vdd). The bench's sources on vdda are the DUT's supply pin and the 20 nA reference source Ib (vdda to the ibias pin), so i(vdd) holds the reference current once; the clock and input sources are not counted (they stand for the SAR logic and the DAC). Inputs (differential, at the first decision): mid_scale 0.00 mV, near_zero 1.17 mV, near_bottom -298.83 mV, near_top 298.83 mV, review_plus_37mV 37.00 mV, review_minus_123mV -123.00 mV.

| view | condition | largest i(vdd) | at input | power |
|---|---|---|---|---|
| schematic | tt_0C | 838.4 nA | near_bottom | 503.0 nW |
| schematic | tt_70C | 1476.0 nA | near_bottom | 885.6 nW |
| schematic | ss_0C | 442.1 nA | near_bottom | 265.3 nW |
| schematic | ss_70C | 970.5 nA | near_bottom | 582.3 nW |
| schematic | ff_0C | 1399.3 nA | near_bottom | 839.6 nW |
| schematic | ff_70C | 2198.3 nA | near_bottom | 1319.0 nW |
| schematic | tt_27C | 1096.5 nA | near_bottom | 657.9 nW |
| extracted | tt_0C | 836.0 nA | near_bottom | 501.6 nW |
| extracted | tt_70C | 1472.3 nA | near_bottom | 883.4 nW |
| extracted | ss_0C | 440.3 nA | near_bottom | 264.2 nW |
| extracted | ss_70C | 967.7 nA | near_bottom | 580.6 nW |
| extracted | ff_0C | 1397.4 nA | near_bottom | 838.5 nW |
| extracted | ff_70C | 2194.4 nA | near_bottom | 1316.7 nW |
| extracted | tt_27C | 1094.0 nA | near_bottom | 656.4 nW |

## Layout gates

- drc: pass: magic 0; klayout 0; gds runs/signoff/comparator/layout/comparator.gds; decks proven to run: magic drc(full), klayout feol beol offgrid
- lvs: pass: report runs/signoff/comparator/layout/lvs/lvs.out; layout_netlist runs/signoff/comparator/layout/extract/comparator_lvs.spice; schematic_netlist runs/signoff/comparator/layout/xschem/comparator.spice
- extraction: FAIL: netlist runs/signoff/comparator/layout/pex/comparator_pex.spice; parasitic_caps 118; parasitic_res 0; netlist_passed True; figures_met_again offset row not met, decision budget not met
- layout_check: pass: count 6 of 6 rings; rings_good 6; rings_planned 6; gates 56; guard-ring check (yokeshift/guardring.py), rings: A ok, B1 ok, B2 ok, C ok, D ok, outer ok

## What was run and what was not

- Run: every step above at the conditions listed (schematic: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C, tt_27C; extracted: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C, tt_27C).
- Not run here: conditions not listed above; noise (budgeted in comparator_sizing.py); the comparator inside the ADC (adc_top is not built).

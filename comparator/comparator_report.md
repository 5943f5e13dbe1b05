# comparator: sign-off report

Run: `signoff 2026-12-17 vm` (mode signoff). Written by comparator/comparator_signoff.py; figures in comparator_figures.yaml. Limits from the yokeshift ADC specification, section binding_rows.comparator_offset (every sample of a 40-run fixed-seed Monte Carlo has |corrected offset| < 1.17 mV) and section architecture (a decision within one bit cycle, 1/clock_hz = 4.545 us).

## Corrected offset (bisection on inp at the 8th bit cycle; 40 samples, fixed seeds)

| view | condition | max abs (mV) | mean (mV) | std (mV) | 2nd method max diff (mV) | verdict |
|---|---|---|---|---|---|---|
| schematic | tt_0C | 0.256 | 0.082 | 0.083 | 0.012 | pass |
| schematic | tt_70C | 0.217 | 0.095 | 0.066 | 0.004 | pass |
| schematic | ss_0C | 0.475 | 0.187 | 0.140 | 0.043 | pass |
| schematic | ss_70C | 0.244 | 0.085 | 0.079 | 0.012 | pass |
| schematic | ff_0C | 0.201 | 0.071 | 0.067 | 0.004 | pass |
| schematic | ff_70C | 0.357 | 0.179 | 0.107 | 0.004 | pass |
| extracted | tt_0C | 1.049 | 0.581 | 0.173 | 0.059 | pass |
| extracted | tt_70C | 0.721 | 0.462 | 0.190 | 0.012 | pass |
| extracted | ss_0C | 2.400 | 1.513 | 0.414 | 0.191 | FAIL |
| extracted | ss_70C | 1.092 | 0.618 | 0.202 | 0.070 | pass |
| extracted | ff_0C | 0.670 | 0.418 | 0.161 | 0.012 | pass |
| extracted | ff_70C | 0.736 | 0.452 | 0.236 | 0.004 | pass |

Row verdict per view: schematic: met (worst 0.474609 mV at ss_0C), extracted: not met (worst 2.4003900000000002 mV at ss_0C)

## Decision time (half-LSB overdrive after a vref/4 input of the other sign; nominal models)

| view | condition | rising | falling | supply current vdda | reference | power |
|---|---|---|---|---|---|---|
| schematic | tt_0C | 1.59 us | 2.19 us | 368.1 nA | 20.0 nA | 232.9 nW |
| schematic | tt_70C | 1.61 us | 1.89 us | 452.0 nA | 20.0 nA | 283.2 nW |
| schematic | ss_0C | 3.54 us | 3.19 us | 330.0 nA | 20.0 nA | 210.0 nW |
| schematic | ss_70C | 1.39 us | 2.29 us | 378.1 nA | 20.0 nA | 238.8 nW |
| schematic | ff_0C | 1.44 us | 1.89 us | 442.7 nA | 20.0 nA | 277.6 nW |
| schematic | ff_70C | 2.04 us | 1.23 us | 624.7 nA | 20.0 nA | 386.8 nW |
| extracted | tt_0C | 3.36 us | 3.74 us | 366.8 nA | 20.0 nA | 232.1 nW |
| extracted | tt_70C | 3.65 us | 3.14 us | 449.3 nA | 20.0 nA | 281.6 nW |
| extracted | ss_0C | no decision | no decision | 331.8 nA | 20.0 nA | 211.1 nW |
| extracted | ss_70C | 3.57 us | 3.84 us | 378.6 nA | 20.0 nA | 239.2 nW |
| extracted | ff_0C | 3.09 us | 3.22 us | 435.9 nA | 20.0 nA | 273.5 nW |
| extracted | ff_70C | 4.19 us | 2.03 us | 632.9 nA | 20.0 nA | 391.7 nW |

## Layout gates

- drc: pass: magic 0; klayout 0; gds /work/main/runs/signoff/comparator/layout/comparator.gds
- lvs: pass: report /work/main/runs/signoff/comparator/layout/lvs/lvs.out; layout_netlist /work/main/runs/signoff/comparator/layout/extract/comparator_lvs.spice; schematic_netlist /work/main/runs/signoff/comparator/layout/xschem/comparator.spice
- extraction: FAIL: netlist /work/main/runs/signoff/comparator/layout/pex/comparator_pex.spice; parasitic_caps 126
- layout_check: pass: rings 6; gates 56; seconds 23.8

## What was run and what was not

- Run: every step above at the conditions listed (schematic: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C; extracted: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C).
- Not run here: conditions not listed above; the comparator inside the ADC (adc_top is not built).
- The reference current (ibias pin) is a bench source; its current is counted in the power column.

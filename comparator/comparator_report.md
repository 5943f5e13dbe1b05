# comparator: sign-off report

Run: `signoff@c8169c2` (mode signoff; the design's commit). Written by comparator/comparator_signoff.py; figures in comparator_figures.yaml. Limits from the yokeshift ADC specification: section binding_rows.comparator_offset (every sample of a 40-run fixed-seed Monte Carlo has |corrected offset| < 1.17 mV) and section cell_budgets.comparator_decision (a decision with half an LSB of overdrive within half a bit cycle, rising and falling: 2.273 us of the 4.545 us cycle).

## Corrected offset

First method: bisection on inp for the LSB decision (11 steps over +-4 mV), 40 fixed-seed samples, each searched after a previous decision on +2 LSB and on -2 LSB; the row is judged on the worse of the two per sample. Second method (its own bench): a level sweep with interpolation at the same instant, on the same samples and signs where it ran, compared sign by sign.

| view | condition | max abs, worse sign (mV) | after +2 LSB: max abs (mV) | after -2 LSB: max abs (mV) | mean (mV) | std (mV) | 2nd method: samples, max diff (mV) | verdict |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_0C | 0.115 | 0.107 | 0.115 | 0.037 | 0.032 | 40 x 2, 0.0128 | pass |
| schematic | tt_70C | 0.193 | 0.127 | 0.193 | 0.003 | 0.077 | 40 x 2, 0.0144 | pass |
| schematic | ss_0C | 0.150 | 0.150 | 0.111 | 0.032 | 0.053 | 40 x 2, 0.0123 | pass |
| schematic | ss_70C | 0.123 | 0.123 | 0.115 | 0.028 | 0.051 | 40 x 2, 0.0123 | pass |
| schematic | ff_0C | 0.115 | 0.104 | 0.115 | 0.017 | 0.053 | 40 x 2, 0.0128 | pass |
| schematic | ff_70C | 0.400 | 0.326 | 0.400 | -0.024 | 0.131 | 40 x 2, 0.0129 | pass |
| schematic | tt_27C | 0.107 | 0.107 | 0.104 | 0.025 | 0.045 | 40 x 2, 0.0127 | pass |
| extracted | tt_0C | 0.361 | 0.283 | 0.361 | 0.187 | 0.136 | 40 x 2, 0.0094 | pass |
| extracted | tt_70C | 0.549 | 0.482 | 0.549 | 0.067 | 0.225 | 40 x 2, 0.0101 | pass |
| extracted | ss_0C | 0.389 | 0.357 | 0.389 | 0.227 | 0.174 | 40 x 2, 0.0084 | pass |
| extracted | ss_70C | 0.486 | 0.326 | 0.486 | 0.154 | 0.198 | 40 x 2, 0.0104 | pass |
| extracted | ff_0C | 0.314 | 0.271 | 0.314 | 0.082 | 0.131 | 40 x 2, 0.0095 | pass |
| extracted | ff_70C | 0.768 | 0.768 | 0.674 | 0.022 | 0.307 | 40 x 2, 0.0096 | pass |
| extracted | tt_27C | 0.369 | 0.291 | 0.369 | 0.128 | 0.154 | 40 x 2, 0.0108 | pass |

Row verdict per view: schematic: met (worst -0.400391 mV at ff_70C sample 21), extracted: met (worst -0.767578 mV at ff_70C sample 30)

- Second method, judged per sample: pass: agree sample by sample within 0.0297 mV at 28 view-condition-sign(s), 1120 samples.
- Search bound, judged per sample: pass: no sample at the +-4 mV search bound.

## Decision time (half-LSB overdrive after a vref/4 input of the other sign; nominal models)

Budget 2.273 us (half a bit cycle), counted from the release of the equalizer; the logic reads the answer at 4.5T - 2tr, 2 tr before the budget's end, and it must be clean there (beyond 10 % / 90 % of vdda). comparator_benches.decision_time and comparator_tdec.spice.j2 state the timing: the input of the other sign is decided in clock 3, the half-LSB one in clock 4. Judged reading (the budget's, section cell_budgets.comparator_decision.input_settling): at the start of clock 3's equalizing half, the DAC's half, the input moves exponentially toward the half-LSB input and leaves 1 % of it at the release, as from a DAC that uses its whole half to settle. Strict reading (information, gates nothing): the input stays at the other sign until the release, then steps. Held: the output was already at the answer's side at the release and stayed there to the read instant; it counts (written 0 under budgets, held in the figures) only if a control run, the same bench with the input kept at the other sign, gives the other answer at the read instant; else no decision. No decision (not clean the right way at the read instant, the previous decision not clean the other way, or a held answer failing its control run) fails.

| view | condition | rising: judged | rising: strict | falling: judged | falling: strict | budget verdict |
|---|---|---|---|---|---|---|
| schematic | tt_0C | 0.13 us | 1.99 us | held | 1.04 us | pass |
| schematic | tt_70C | 0.27 us | 2.02 us | held | 0.84 us | pass |
| schematic | ss_0C | 0.17 us | 2.13 us | held | 1.35 us | pass |
| schematic | ss_70C | 0.23 us | no decision by the read instant | held | 1.04 us | pass |
| schematic | ff_0C | 0.17 us | no decision by the read instant | held | 0.84 us | pass |
| schematic | ff_70C | 0.27 us | 1.09 us | held | 1.05 us | pass |
| schematic | tt_27C | 0.17 us | no decision by the read instant | held | 0.99 us | pass |
| extracted | tt_0C | 1.19 us | no decision by the read instant | 0.46 us | no decision by the read instant | pass |
| extracted | tt_70C | 0.91 us | no decision by the read instant | 0.37 us | 2.03 us | pass |
| extracted | ss_0C | 1.54 us | no decision by the read instant | 0.67 us | no decision by the read instant | pass |
| extracted | ss_70C | 1.14 us | no decision by the read instant | 0.52 us | no decision by the read instant | pass |
| extracted | ff_0C | 0.89 us | no decision by the read instant | 0.33 us | 2.04 us | pass |
| extracted | ff_70C | 0.49 us | no decision by the read instant | 0.45 us | no decision by the read instant | pass |
| extracted | tt_27C | 1.01 us | no decision by the read instant | 0.42 us | no decision by the read instant | pass |

Budget verdict: schematic rise: met, schematic fall: met, extracted rise: met, extracted fall: met

## Supply current and power (whole conversions of stated inputs; nominal models)

Power is vdda x i(vdd). The bench's sources on vdda are the DUT's supply pin and the 20 nA reference source Ib (vdda to the ibias pin), so i(vdd) holds the reference current once; the clock and input sources are not counted (they stand for the SAR logic and the DAC). Inputs (differential, at the first decision): mid_scale 0.00 mV, near_zero 1.17 mV, near_bottom -298.83 mV, near_top 298.83 mV, review_plus_37mV 37.00 mV, review_minus_123mV -123.00 mV.

| view | condition | largest i(vdd) | at input | power |
|---|---|---|---|---|
| schematic | tt_0C | 549.6 nA | mid_scale | 329.7 nW |
| schematic | tt_70C | 604.3 nA | mid_scale | 362.6 nW |
| schematic | ss_0C | 511.8 nA | mid_scale | 307.1 nW |
| schematic | ss_70C | 580.7 nA | mid_scale | 348.4 nW |
| schematic | ff_0C | 576.2 nA | mid_scale | 345.7 nW |
| schematic | ff_70C | 623.1 nA | mid_scale | 373.9 nW |
| schematic | tt_27C | 573.2 nA | mid_scale | 343.9 nW |
| extracted | tt_0C | 545.5 nA | mid_scale | 327.3 nW |
| extracted | tt_70C | 598.5 nA | mid_scale | 359.1 nW |
| extracted | ss_0C | 508.5 nA | review_minus_123mV | 305.1 nW |
| extracted | ss_70C | 576.7 nA | mid_scale | 346.0 nW |
| extracted | ff_0C | 572.2 nA | mid_scale | 343.3 nW |
| extracted | ff_70C | 620.2 nA | near_zero | 372.1 nW |
| extracted | tt_27C | 569.4 nA | mid_scale | 341.6 nW |

## Power share (section cell_budgets.power_share: at most 0.45 uW at tt_37C, whole conversions, all supplies, the reference current included)

| view | condition | power per stated input (uW) | largest (uW) | verdict |
|---|---|---|---|---|
| schematic | tt_37C | 0.3485, 0.3474, 0.3389, 0.3294, 0.3370, 0.3433 | 0.3485 | pass |
| extracted | tt_37C | 0.3462, 0.3450, 0.3363, 0.3311, 0.3382, 0.3443 | 0.3462 | pass |

Branch by branch (comparator_sizing.py, nominal models, the device table in reset: each branch's current at its operating point; the ceiling is what its current source allows whatever the input, its units of the 20 nA reference). Power over whole conversions of wide swings is the sizing's `conversion` line.

| branch | ceiling (nA) | tt_0C | tt_70C | ss_0C | ss_70C | ff_0C | ff_70C | tt_27C | tt_37C |
|---|---|---|---|---|---|---|---|---|---|
| reference MB1 | 20 | 20.0 | 20.0 | 20.0 | 20.0 | 20.0 | 20.0 | 20.0 | 20.0 |
| pbias MBN/MBP | 20 | 18.9 | 19.6 | 17.8 | 19.3 | 19.3 | 19.9 | 19.2 | 19.3 |
| stage 1 tail MT1 | 240 | 218.0 | 230.0 | 206.0 | 228.0 | 224.0 | 232.0 | 225.0 | 226.0 |
| stage-1 follower MFB | 80 | 77.0 | 79.5 | 75.6 | 78.5 | 78.2 | 80.5 | 78.1 | 78.5 |
| stage 2 M7 M8 MCM | 200 | 114.0 | 123.0 | 109.0 | 117.0 | 116.0 | 154.0 | 116.0 | 117.0 |
| stage 3 tail MT3 | 80 | 57.6 | 61.8 | 53.2 | 59.1 | 60.2 | 66.7 | 59.2 | 59.8 |
| stage 4 M18 | 40 | 31.3 | 34.0 | 28.6 | 32.3 | 32.9 | 36.7 | 32.3 | 32.7 |
| stage 5 M20 | 40 | 38.3 | 40.3 | 35.8 | 39.4 | 39.4 | 41.4 | 39.2 | 39.5 |
| sum, as power (nW) | 432 | 345.0 | 365.0 | 328.0 | 356.0 | 354.0 | 391.0 | 353.0 | 356.0 |
| conversion, as power (nW) | - | 319.0 | 351.0 | 301.0 | 336.0 | 333.0 | 368.0 | 331.0 | 336.0 |

## Kickback onto the DAC's top plate (nominal models)

The top plate floats on an assumed 0.3 pF (comparator_sizing.KICK_TOP_PLATE_F, until the cdac exists); the comparator clocked against the same conversion held in equalization (comparator_kickback.spice.j2).

| view | condition | peak (LSB) | residual at a read instant (LSB) |
|---|---|---|---|
| schematic | ss_0C | 0.0429 | 0.0120 |
| schematic | ff_70C | 0.0321 | 0.0100 |
| schematic | tt_27C | 0.2295 | 0.0127 |
| extracted | ss_0C | 0.2078 | 0.0726 |
| extracted | ff_70C | 0.2148 | 0.1209 |
| extracted | tt_27C | 0.2098 | 0.1021 |

## Noise played in the offset bench (tt 27 C)

The comparator's input-referred noise density (.noise) drawn into fixed-seed records and played through a filesource in series with inp (comparator_benches.noise_offset_spread); the spread is the noisy offset minus the noiseless one, per sample (after +2 LSB).

| view | samples | input noise rms (mV) | spread rms (mV) | spread largest (mV) | worst noisy abs (mV) |
|---|---|---|---|---|---|
| schematic | 40 | 0.3025 | 0.1195 | 0.2695 | 0.2949 |
| extracted | 40 | 0.3276 | 0.1020 | 0.2188 | 0.3223 |

## Layout gates

- drc: pass: magic 0; klayout 0; gds runs/signoff/comparator/layout/comparator.gds; decks proven to run: magic drc(full), klayout feol beol offgrid
- lvs: pass: report runs/signoff/comparator/layout/lvs/lvs.out; layout_netlist runs/signoff/comparator/layout/extract/comparator_lvs.spice; schematic_netlist runs/signoff/comparator/layout/xschem/comparator.spice
- extraction: pass: netlist runs/signoff/comparator/layout/pex/comparator_pex.spice; parasitic_caps 188; parasitic_res 0; netlist_passed True; figures_met_again offset row met, decision budget met; clock coupling to the storage nodes (fF, store_a/store_b): rst 0.07392/0.07392, rst_b 0.1149/0.1111, eq 0/0, eq_b 0/0 (bound on the difference 0.1 fF)
- layout_check: pass: count 8 of 8 rings; rings_good 8; rings_planned 8; gates 80; shield_count 4 of 4 shields; shields_good 4; shields_planned 4; guard-ring check (yokeshift/guardring.py), rings: A ok, F ok, B1 ok, B3 ok, C ok, D ok, B2 ok, outer ok; shield check (yokeshift/shield.py), 4 of 4 shields: store_b below ok, store_b above ok, store_a below ok, store_a above ok; finger and unit sizes (yokeshift/device_sizes.py): pass, 80 fingers and 2 MIM units compared exactly, of 82 planned

## What was run and what was not

- Run: every step above at the conditions listed (schematic: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C, tt_27C; extracted: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C, tt_27C).
- Not run here: conditions not listed above; kickback away from the conditions listed in its table; noise away from tt 27 C; the comparator inside the ADC (adc_top is not built).

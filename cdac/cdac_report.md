# cdac: sign-off report

Run: `signoff@cc07f7a` (mode signoff; the design's commit). Written by cdac/cdac_signoff.py; figures in cdac_figures.yaml. Limits from the yokeshift ADC specification, section binding_rows: dnl (|DNL| < 1 LSB at every code) and inl (|INL| < 1 LSB at every code, end-point line), at every process corner x temperature and at the capacitor corners (section conditions, capacitor_corners).

The rows' method is the DAC's extracted weights in a behavioural SAR loop plus transistor-level conversions at the major-carry codes. This report holds the first part only; the second comes with adc_top, and the unmet list keeps both rows until then.

## Weights and linearity

Weights: each bottom plate stepped alone from 0 to vref, the top plate read, with the comparator's extracted netlist on `top` (cdac_benches.nominal_weights). DNL and INL: code-edge search in the behavioural SAR loop (cdac_sar.py), every transition 1..255. Where a Monte Carlo ran, the row's figure at that condition is, per code, the worst over the nominal weights and every sample.

| view | condition | samples | worst DNL (LSB) | worst INL (LSB) | DNL at 127, 128 (nominal) | verdict |
|---|---|---|---|---|---|---|
| schematic | tt_0C | 40 | +0.3267 | +0.1868 | +0.1839, +0.0028 | pass |
| schematic | tt_70C | 40 | +0.4327 | +0.2289 | +0.2911, +0.0013 | pass |
| schematic | ss_0C | 40 | +0.3036 | -0.1658 | +0.1276, +0.0024 | pass |
| schematic | ss_70C | 40 | +0.3523 | +0.2117 | +0.2044, +0.0017 | pass |
| schematic | ff_0C | 40 | +0.4603 | -0.2683 | +0.1853, +0.0038 | pass |
| schematic | ff_70C | 40 | +0.4986 | +0.2510 | +0.3391, +0.0002 | pass |
| schematic | tt_27C | 0 | +0.2136 | -0.1334 | +0.2136, +0.0043 | pass |
| schematic | hh_27C | 0 | -0.2058 | -0.1869 | +0.0316, +0.0135 | pass |
| schematic | ll_27C | 0 | +0.4368 | +0.2221 | +0.4368, -0.0073 | pass |
| extracted | tt_0C | 40 | -0.5284 | -0.3164 | -0.2154, +0.0075 | pass |
| extracted | tt_70C | 40 | -0.3654 | -0.2648 | -0.0935, +0.0057 | pass |
| extracted | ss_0C | 40 | -0.6421 | -0.3462 | -0.2865, +0.0071 | pass |
| extracted | ss_70C | 40 | -0.4652 | -0.3025 | -0.1830, +0.0062 | pass |
| extracted | ff_0C | 40 | -0.3884 | -0.2949 | -0.2007, +0.0082 | pass |
| extracted | ff_70C | 40 | -0.3419 | -0.2314 | -0.0436, +0.0046 | pass |
| extracted | tt_27C | 0 | -0.3119 | -0.2370 | -0.1769, +0.0089 | pass |
| extracted | hh_27C | 0 | -0.4211 | -0.3480 | -0.3068, +0.0174 | pass |
| extracted | ll_27C | 0 | -0.2167 | +0.1691 | -0.0162, -0.0019 | pass |

- Second method (weights from the netlist's capacitances, cdac_benches.capacitance_weights), normalized weights: pass: normalized weights agree at 18 view-conditions (worst difference 6.74e-04).

## Layout gates

- drc: pass: magic 0; klayout 0; gds runs/signoff/cdac/layout/cdac.gds; decks proven to run: magic drc(full), klayout feol beol offgrid
- lvs: pass: report runs/signoff/cdac/layout/lvs/lvs.out; layout_netlist runs/signoff/cdac/layout/extract/cdac_lvs.spice; schematic_netlist runs/signoff/cdac/layout/xschem/cdac.spice
- extraction: pass: netlist runs/signoff/cdac/layout/pex/cdac_pex.spice; parasitic_caps 63; parasitic_res 0; netlist_passed True; figures_met_again dnl (DAC weights) met, inl (DAC weights) met; top plates' extracted parasitic capacitance: top 99.7127 fF in all (66.8927 fF to vssa), topl 101.3582 fF in all (67.0667 fF to vssa)
- layout_check: pass: shield_count 26 of 26 shields; shields_good 26; shields_planned 26; shield check (yokeshift/shield.py), 26 of 26 shields: c1 topl line 1 below ok, c1 topl line 1 above ok, c1 top line 3 below ok, c1 top line 3 above ok, c3 topl line 1 below ok, c3 topl line 1 above ok, c3 top line 3 below ok, c3 top line 3 above ok, c3 topl line 5 below ok, c3 topl line 5 above ok, c5 topl line 1 below ok, c5 topl line 1 above ok, c5 top line 3 below ok, c5 top line 3 above ok, top bus left ok, top bus right ok, topl bus left ok, topl bus right ok, topl met2 run y=5.45 below ok, topl met2 run y=5.45 above ok, topl met2 run y=29.65 below ok, topl met2 run y=29.65 above ok, topl met2 run y=32.85 below ok, topl met2 run y=32.85 above ok, topl met2 run y=55.45 below ok, topl met2 run y=55.45 above ok; neighbours: pass, 32 active units each with a unit on all four sides at the pitch [7.45, 12.5] um (missing: {}); centroids: pass, within 7.2859 um of the centre: b0 7.2759 um (1 units), b1 0.0 um (2 units), b2 0.0 um (4 units), b3 0.0 um (8 units), b4 7.2759 um (1 units), b5 0.0 um (2 units), b6 0.0 um (4 units), b7 0.0 um (8 units), bterm 7.2759 um (1 units), top 7.2759 um (1 units); units: pass; plates apart: pass

## What was run and what was not

- Run: every step above at the conditions listed (schematic: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C, tt_27C, hh_27C, ll_27C; extracted: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C, tt_27C, hh_27C, ll_27C).
- Not run: the second method on the mismatch samples (it reads nominal capacitances); the Monte Carlo at the capacitor corners (the kit has no mismatch sections for hh and ll); transistor-level conversions at the major-carry codes (adc_top not built).

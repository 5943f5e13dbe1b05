# cdac: sign-off report

Run: `signoff@cc07f7a` (mode signoff; the design's commit). Written by cdac/cdac_signoff.py; figures in cdac_figures.yaml. Limits from the yokeshift ADC specification, section binding_rows: dnl (|DNL| < 1 LSB at every code) and inl (|INL| < 1 LSB at every code, end-point line), at every process corner x temperature and at the capacitor corners (section conditions, capacitor_corners).

The rows' method is the DAC's extracted weights in a behavioural SAR loop plus transistor-level conversions at the major-carry codes. This report holds the first part only; the second comes with adc_top, and the unmet list keeps both rows until then.

## Weights and linearity

Weights: each bottom plate stepped alone from 0 to vref, the top plate read, with the comparator's extracted netlist on `top` (cdac_benches.nominal_weights). DNL and INL: code-edge search in the behavioural SAR loop (cdac_sar.py), every transition 1..255. Where a Monte Carlo ran, the row's figure at that condition is, per code, the worst over the nominal weights and every sample.

| view | condition | samples | worst DNL (LSB) | worst INL (LSB) | DNL at 127, 128 (nominal) | verdict |
|---|---|---|---|---|---|---|
| schematic | tt_0C | 40 | +0.4463 | +0.2237 | +0.2181, +0.0007 | pass |
| schematic | tt_70C | 40 | +0.7895 | +0.3960 | +0.5754, +0.0010 | pass |
| schematic | ss_0C | 40 | +0.3786 | +0.1898 | +0.1494, +0.0006 | pass |
| schematic | ss_70C | 40 | +0.4453 | +0.2229 | +0.3063, -0.0057 | pass |
| schematic | ff_0C | 40 | +0.5056 | +0.2535 | +0.2886, +0.0006 | pass |
| schematic | ff_70C | 40 | +0.5554 | +0.2799 | +0.3634, -0.0018 | pass |
| schematic | tt_27C | 0 | +0.2631 | -0.1323 | +0.2631, +0.0003 | pass |
| schematic | hh_27C | 0 | -0.1781 | -0.1765 | +0.0689, +0.0098 | pass |
| schematic | ll_27C | 0 | +0.5017 | +0.2697 | +0.5017, -0.0116 | pass |
| extracted | tt_0C | 40 | -0.6637 | -0.3561 | -0.1994, +0.0054 | pass |
| extracted | tt_70C | 40 | -0.3981 | -0.3292 | +0.1727, +0.0055 | pass |
| extracted | ss_0C | 40 | -0.7892 | -0.3993 | -0.2836, +0.0053 | pass |
| extracted | ss_70C | 40 | -0.4833 | -0.3187 | -0.0980, -0.0009 | pass |
| extracted | ff_0C | 40 | -0.4941 | -0.3089 | -0.1131, +0.0051 | pass |
| extracted | ff_70C | 40 | -0.3640 | -0.2556 | -0.0252, +0.0027 | pass |
| extracted | tt_27C | 0 | -0.2734 | -0.2068 | -0.1426, +0.0049 | pass |
| extracted | hh_27C | 0 | -0.3874 | -0.3219 | -0.2820, +0.0138 | pass |
| extracted | ll_27C | 0 | -0.2063 | +0.1596 | +0.0307, -0.0062 | pass |

- Second method (weights from the netlist's capacitances, cdac_benches.capacitance_weights), normalized weights: pass: normalized weights agree at 18 view-conditions (worst difference 1.14e-03).

## Layout gates

- drc: pass: magic 0; klayout 0; gds runs/signoff/cdac/layout/cdac.gds; decks proven to run: magic drc(full), klayout feol beol offgrid
- lvs: pass: report runs/signoff/cdac/layout/lvs/lvs.out; layout_netlist runs/signoff/cdac/layout/extract/cdac_lvs.spice; schematic_netlist runs/signoff/cdac/layout/xschem/cdac.spice
- extraction: pass: netlist runs/signoff/cdac/layout/pex/cdac_pex.spice; parasitic_caps 63; parasitic_res 0; netlist_passed True; figures_met_again dnl (DAC weights) met, inl (DAC weights) met; top plates' extracted parasitic capacitance: top 99.7127 fF in all (66.8927 fF to vssa), topl 101.3582 fF in all (67.0667 fF to vssa)
- layout_check: pass: shield_count 26 of 26 shields; shields_good 26; shields_planned 26; shield check (yokeshift/shield.py), 26 of 26 shields: c1 topl line 1 below ok, c1 topl line 1 above ok, c1 top line 3 below ok, c1 top line 3 above ok, c3 topl line 1 below ok, c3 topl line 1 above ok, c3 top line 3 below ok, c3 top line 3 above ok, c3 topl line 5 below ok, c3 topl line 5 above ok, c5 topl line 1 below ok, c5 topl line 1 above ok, c5 top line 3 below ok, c5 top line 3 above ok, top bus left ok, top bus right ok, topl bus left ok, topl bus right ok, topl met2 run y=5.45 below ok, topl met2 run y=5.45 above ok, topl met2 run y=29.65 below ok, topl met2 run y=29.65 above ok, topl met2 run y=32.85 below ok, topl met2 run y=32.85 above ok, topl met2 run y=55.45 below ok, topl met2 run y=55.45 above ok; neighbours: pass, 32 active units each with a unit on all four sides at the pitch [7.45, 12.5] um (missing: {}); centroids: pass, within 7.2859 um of the centre: b0 7.2759 um (1 units), b1 0.0 um (2 units), b2 0.0 um (4 units), b3 0.0 um (8 units), b4 7.2759 um (1 units), b5 0.0 um (2 units), b6 0.0 um (4 units), b7 0.0 um (8 units), bterm 7.2759 um (1 units), top 7.2759 um (1 units); units: pass; plates apart: pass

## What was run and what was not

- Run: every step above at the conditions listed (schematic: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C, tt_27C, hh_27C, ll_27C; extracted: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C, tt_27C, hh_27C, ll_27C).
- Not run: the second method on the mismatch samples (it reads nominal capacitances); the Monte Carlo at the capacitor corners (the kit has no mismatch sections for hh and ll); transistor-level conversions at the major-carry codes (adc_top not built).

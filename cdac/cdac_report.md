# cdac: sign-off report

Run: `signoff@0fcbc42` (mode signoff; the design's commit). Written by cdac/cdac_signoff.py; figures in cdac_figures.yaml. Limits from the yokeshift ADC specification, section binding_rows: dnl (|DNL| < 1 LSB at every code) and inl (|INL| < 1 LSB at every code, end-point line), at every process corner x temperature and at the capacitor corners (section conditions, capacitor_corners).

The rows' method is the DAC's extracted weights in a behavioural SAR loop plus transistor-level conversions at the major-carry codes. This report holds the first part only; the second comes with adc_top, and the unmet list keeps both rows until then.

## Weights and linearity

Weights at the trip point: the top plate held at the comparator's trip point (its input common mode) with the comparator's extracted netlist on `top`, equalizing as while the DAC settles; each bottom plate in turn driven by a small signal (AC at 10000 Hz), dV(top)/dV(b_k) read (cdac_benches.nominal_weights). The Monte Carlo draws each MIM unit's mismatch from the kit's model (the *_mm sections); the comparator, a one-port on `top`, scales each sample's weights alike and leaves DNL and INL to the capacitors. DNL and INL: code-edge search in the behavioural SAR loop (cdac_sar.py), every transition 1..255. Where a Monte Carlo ran, the row's figure at that condition is, per code, the worst over the nominal weights and every sample.

| view | condition | samples | worst DNL (LSB) | worst INL (LSB) | DNL at 127, 128 (nominal) | verdict |
|---|---|---|---|---|---|---|
| schematic | tt_0C | 40 | -0.2608 | +0.2970 | -0.0828, -0.0160 | pass |
| schematic | tt_70C | 40 | -0.2608 | +0.2970 | -0.0828, -0.0160 | pass |
| schematic | ss_0C | 40 | -0.2608 | +0.2970 | -0.0828, -0.0160 | pass |
| schematic | ss_70C | 40 | -0.2608 | +0.2970 | -0.0828, -0.0160 | pass |
| schematic | ff_0C | 40 | -0.2608 | +0.2970 | -0.0828, -0.0160 | pass |
| schematic | ff_70C | 40 | -0.2608 | +0.2970 | -0.0828, -0.0160 | pass |
| schematic | tt_27C | 0 | -0.1961 | +0.2051 | -0.0828, -0.0160 | pass |
| schematic | hh_27C | 0 | -0.1713 | +0.1800 | -0.0427, -0.0156 | pass |
| schematic | ll_27C | 0 | -0.2265 | +0.2359 | -0.1293, -0.0166 | pass |
| extracted | tt_0C | 40 | -0.2237 | +0.2722 | -0.0828, -0.0160 | pass |
| extracted | tt_70C | 40 | -0.2237 | +0.2722 | -0.0828, -0.0160 | pass |
| extracted | ss_0C | 40 | -0.2237 | +0.2722 | -0.0828, -0.0160 | pass |
| extracted | ss_70C | 40 | -0.2237 | +0.2722 | -0.0828, -0.0160 | pass |
| extracted | ff_0C | 40 | -0.2237 | +0.2722 | -0.0828, -0.0160 | pass |
| extracted | ff_70C | 40 | -0.2237 | +0.2722 | -0.0828, -0.0160 | pass |
| extracted | tt_27C | 0 | -0.1961 | +0.2051 | -0.0828, -0.0160 | pass |
| extracted | hh_27C | 0 | -0.1713 | +0.1800 | -0.0427, -0.0156 | pass |
| extracted | ll_27C | 0 | -0.2265 | +0.2359 | -0.1293, -0.0166 | pass |

- Second method (weights from the netlist's capacitance matrix, cdac_benches.capacitance_weights), normalized weights within 2e-05 (0.05 LSB at code 127 is 9.8e-5): pass: normalized weights agree at 18 view-conditions (worst difference 1.66e-10, tolerance 2e-05).
- Carry re-centred (the bridge sized on the extraction's plate couplings, cdac_sizing.derive_bridge): pass: extracted, nominal: DNL at code 127 -0.0828 LSB at tt_27C (limit +-0.1); hh_27C -0.0427, ll_27C -0.1293 (reported).

## Layout gates

- drc: pass: magic 0; klayout 0; gds runs/signoff/cdac/layout/cdac.gds; decks proven to run: magic drc(full), klayout feol beol offgrid
- lvs: pass: report runs/signoff/cdac/layout/lvs/lvs.out; layout_netlist runs/signoff/cdac/layout/extract/cdac_lvs.spice; schematic_netlist runs/signoff/cdac/layout/xschem/cdac.spice
- extraction: pass: netlist runs/signoff/cdac/layout/pex/cdac_pex.spice; parasitic_caps 63; parasitic_res 0; netlist_passed True; figures_met_again dnl (DAC weights) met, inl (DAC weights) met; top plates' extracted parasitic capacitance: top 94.8121 fF in all (58.8672 fF to vssa), topl 95.8147 fF in all (58.4072 fF to vssa)
- layout_check: pass: shield_count 24 of 24 shields; shields_good 24; shields_planned 24; shield check (yokeshift/shield.py), 24 of 24 shields: c1 topl line 1 below ok, c1 top line 3 above ok, c3 topl line 1 below ok, c3 topl line 1 above ok, c3 top line 3 below ok, c3 top line 3 above ok, c3 topl line 5 below ok, c3 topl line 5 above ok, c5 topl line 1 below ok, c5 topl line 1 above ok, c5 top line 3 below ok, c5 top line 3 above ok, top bus left ok, top bus right ok, topl bus left ok, topl bus right ok, topl met2 run y=5.325 below ok, topl met2 run y=5.325 above ok, topl met2 run y=29.025 below ok, topl met2 run y=29.025 above ok, topl met2 run y=32.225 below ok, topl met2 run y=32.225 above ok, topl met2 run y=54.325 below ok, topl met2 run y=54.325 above ok; finger and unit sizes (yokeshift/device_sizes.py): pass, 0 fingers and 60 MIM units compared exactly, of 60 planned; neighbours: pass, 32 active units each with a unit on all four sides at the pitch [7.2, 12.25] um (missing: {}); centroids: pass, plan pitch [7.2, 12.25] um (drawn [7.2, 12.25]), pairs within 0.0005 um, singles within 7.1146 um: b0 7.1046/7.1146 um (1 units), b1 0.0/0.0005 um (2 units), b2 0.0/0.0005 um (4 units), b3 0.0/0.0005 um (8 units), b4 7.1046/7.1146 um (1 units), b5 0.0/0.0005 um (2 units), b6 0.0/0.0005 um (4 units), b7 0.0/0.0005 um (8 units), bterm 7.1046/7.1146 um (1 units), top 7.1046/7.1146 um (1 units); units: pass; plates apart: pass on li, met1, met2, met3, met4, met5; shield ties: pass, 243 ties on 24 shields, worst gap 3.8 um and end 1.9 um against TIE_EVERY 4.0 um

## What was run and what was not

- Run: every step above at the conditions listed (schematic: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C, tt_27C, hh_27C, ll_27C; extracted: tt_0C, tt_70C, ss_0C, ss_70C, ff_0C, ff_70C, tt_27C, hh_27C, ll_27C).
- Not run: the second method on the mismatch samples (it reads nominal capacitances); the Monte Carlo at the capacitor corners (the kit has no mismatch sections for hh and ll); transistor-level conversions at the major-carry codes (adc_top not built).

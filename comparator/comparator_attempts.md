# comparator: recorded attempts at the offset row

The row (yokeshift ADC specification, section binding_rows.comparator_offset): every sample of
a 40-run fixed-seed Monte Carlo has |corrected offset| < 1.17 mV, at every process corner x
temperature, on the schematic and again on the extracted layout (section signoff). Figures
are the largest |offset| of the 40 samples, from `comparator_benches.offset_mc` (bisection on
the input at the 8th bit cycle). Trial runs were made under runs/ (not committed); the
committed sign-off run is in comparator_report.md.

## Attempt 1: the thesis' arrangement (reset stores out1 on C1; stage 2 compares out1 with C1)
Sizes searched over more than 20 candidates (stage-1 and stage-2 areas and currents, C1 from
3x3 to 10x10 um, switch devices and sizes). Best: 1.26 mV at tt 27 C, 4.21 mV at ss 0 C,
2.37 mV at ff 70 C (one candidate); another candidate run at all six conditions: 1.56 to
2.36 mV. Schematic only. Analysis: stage 2's own mismatch (about 4 mV for pfet_01v8_lvt pairs
small enough to settle) is divided only by the stage-1 gain A1 (at most 13, 4.4 at ss 0 C); the
out1 level moves from 0.14 V (ss 0 C) to 0.48 V (ff 70 C), so A1 * Vos1 pushes stage 1 out of
saturation; a PMOS-lvt reset switch leaks at ff 70 C. Not met.

## Attempt 2: reset closes an auto-zero loop around stage 2 (vstore -> M8 -> out2)
C1 then stores the gate voltage that balances stage 2 against out1: stage 1's and stage 2's
offsets are cancelled together; stage 3 became a PMOS replica of M8 so it trips where reset
leaves out2. Schematic at the ci_conditions: 0.26 (tt 27), 0.60 (ss 0), 0.56 (ff 70) mV
(run "ci 2026-12-17", commit 2233732). Extracted at tt 27: 1.57 mV, mean +1.07 mV: the layout
couples rst_b onto vstore (about 2.5 fF against C1 = 75 fF), and decisions were late. Not met.

## Attempt 3: precharge to out1, C1 12x12 um, tail 240 nA, vstore on quiet tracks (committed)
Schematic, all six conditions: worst 0.475 mV (ss 0 C). Extracted: tt 0 C 1.05, tt 70 C 0.72,
ss 0 C 2.40, ss 70 C 1.09, ff 0 C 0.67, ff 70 C 0.74 mV (run "signoff 2026-12-17", commit
0631411). Not met on the extracted netlist at ss 0 C; decisions there also miss the bit cycle.

Trials after attempt 3, not adopted (extracted ss 0 C / worst schematic):
- dummy MRD at a quarter of MRN, to cancel the layout's rst_b coupling: 1.58 mV / 0.48 mV, and
  the sizing module's injection budget is then violated at ss 0 C on the schematic;
- PMOS loads at L 1 um (more headroom at ss 0 C): 0.93 mV / 1.89 mV at ff 70 C;
- PMOS loads at L 1.5 um: 1.16 mV / 1.29 mV at ff 70 C.

## Where it stands
Best figure: 2.40 mV (extracted, ss 0 C); the schematic meets the row everywhere with 2.5x
margin. What limits it: at ss 0 C the PMOS-lvt load needs 0.48 V of Vsg, so out1 rests at
0.12 V, stage 1 runs with A1 about 4.4 and its input pair near the edge of saturation; every
error that reaches the storage node is divided by that gain. The extracted layout adds about
2.7 fF from rst_b to vstore inside the switch cells. Next steps worth trying: a stage-1 load
whose output level tracks the corners (e.g. a replica-biased PMOS load instead of the diode
mirror), a switch layout that keeps rst_b away from the storage plate, and a bench that moves
the decision-time figure onto the extracted netlist at every condition.

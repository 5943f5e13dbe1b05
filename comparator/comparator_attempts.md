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

## Changed arrangements (issue 6)

Trial runs of this section: the exploration harness under /tmp (not committed) on the device-table
netlist (schematic level, no extraction), nominal models for the single-sample figures, `*_mm`
sections with the fixed seeds 1101..1108 (5 samples each) for the 40-sample figures. "Worse of
both signs": each sample searched after a previous decision of +2 LSB and of -2 LSB
(yokeshift ADC specification, section binding_rows.comparator_offset; the issue's offset bench).
The read instant and clocks changed with the arrangement (attempt 6 states the final timing).

### Attempt 4: symmetric storage on both stage-2 gates; tail-less mirror stage 2, equalized
(a) C1 couples out1 onto stage 2's gate store_a, a matched C2 holds the other gate store_b; in
reset each gate is tied to its own drain (each PMOS a diode), so injection and clock coupling
reach both gates alike. (c, partly) stage 2's output shorted to its mirror node (eq) over the
second half of each bit cycle. Stage-1 load: the diode mirror, sized between the corners.
- Nominal, all seven conditions: 0.03 to 0.54 mV (ff 70 C) except ss 0 C: no decision, then
  1.9 / 0.7 mV with a stronger equalizer: the offset depends on the previous decision.
- 40 samples (tt 27 C, ss 0 C, ff 70 C): 0.42 mV, search bound (8 mV), 1.65 mV. Not met.
- Analysis: stage 2 has no tail; its current is whatever the PMOS-lvt/NMOS-lvt stack passes at
  0.6 V: a few nA at ss 0 C (its mirror node settles in about 0.5 us: memory) and 1.7 uA at
  ff 70 C. The fixed diode mirror of stage 1 puts out1 at 0.17 V (ss 0 C) to 0.48 V (ff 70 C):
  no size keeps M2 and M4 both in saturation at both ends (stage-1 gain 3 to 10).

### Attempt 5: stage 2 fully differential on current sources from ibias
Stage 2's PMOS pair on NMOS current sources (its current set by the bias at every corner),
its two outputs compared by a stage 3 (PMOS pair, NMOS mirror) and a stage 4 that is a replica
of stage 3's output branch (it trips where stage 3 balances), then the inverter.
- Without a common-mode element the outputs drift to a rail after reset (8 of 40 samples stuck
  at ff 70 C). Weak NMOS diodes hold the common mode but cut stage 2's gain at ff 70 C to about
  2: 40 samples at ff 70 C 4.5 mV. Diodes with a cross-coupled pair of the same size (their
  differential conductance cancels): 1.49 mV at ff 70 C (sd 0.49 mV), 0.27 mV at ss 0 C.
- Stage-2 pair 4x the area: 0.47 mV at ff 70 C but 8 of 40 samples fail at ss 0 C (3.5 to
  8 mV): out1 rests at 0.11 V in those samples (stage-1 offset times its gain) and stage 2's
  reset level (0.09 V) leaves its current sources in triode.
- Tried and dropped: equalizing to a replica of stage 2's half (decisions late at ss 0 C and
  tt 0 C), a capacitive common-mode feedback (no rising decision at five conditions), PMOS
  diode/cross loads (outputs stuck at ff 70 C).

### Attempt 6 (adopted): attempt 5 + a stage-1 load that keeps its headroom + clocking
(b) The stage-1 mirror's gate is level-shifted by an nfet_03v3_nvt follower (MF1, biased by
MFB): its Vgs moves with the corner and temperature the way the PMOS threshold does, so out1
rests at 0.28 V at ss 0 C and 0.47 V at ff 70 C (the fixed diode mirror spanned 0.17 to
0.48 V); the sizing module holds M2's and M4's margins above 3 VT at every condition. The
common-mode diodes and cross pair are nfet_01v8_lvt (they act at ss 0 C too). Clocking: the DAC
switches at the start of the second half of each clock while eq shorts stage 2's outputs; the
comparator decides in the first half of the next clock (the logic reads at its middle).
- Device-table netlist, stage-2 pair W 4 um: 40 samples, all six conditions and tt 27 C, worse
  of both signs: 0.107 to 0.311 mV. Its first layout, extracted: ss 0 C failed (8 of 40 samples
  at the search bound after -2 LSB; nominal 0.88 mV after -2 LSB): the parasitics slow stage 2
  at ss 0 C, so its common mode, left high by the equalizer after a decision, has not settled
  by the read. Removing parasitics by group in the extracted netlist showed no single cause
  (stage 1, stage 2 and stage 3/4 parasitics each take part); equalizing stage 1 too, a replica
  reference for the equalizer and larger common-mode devices did not help; three times stage 2's
  current did (nominal 0.88 to 0.28 mV).
- Adopted sizes: stage 2 on three unit current sources (60 nA a side), its pair and the stage-3/4
  replicas pfet_01v8_lvt W 12 um L 1 um, stage 3's mirror and stage 4 three units, the follower
  on six units, the mirror W 6 um. Sign-off run `signoff@56ff583`: the row is met on both views
  at every condition (worst 0.361 mV schematic, 0.689 mV extracted, ff 70 C), and the decision
  budget too (at most 1.14 us from the release, extracted ss 0 C).
- (c) A regenerative latch was weighed and not built: with the one 220 kHz clock its strobe can
  only fall on a half-clock edge; the equalized stage 2 gives each bit a clean start and the
  continuous stages 3 and 4 decide well within the half. Stage 3's and stage 4's offsets
  divided by the gain in front of them are in the sizing module (at most 0.30 mV, 3 sigma, at
  ff 70 C). (d) The storage nodes run on tracks of their own between vssa shields; the layout
  check confirms each shield; the extracted clock-to-storage coupling is 0.096 fF or less, with
  a store_a/store_b difference of 0.003 fF.

## Power within the share (issue 12)

The share: at most 0.45 uW over whole conversions at tt 37 C, all supplies and the reference
current, on both views (yokeshift ADC specification, section cell_budgets.power_share). The
arrangement of attempt 6 drew 1.7 to 4.7 uA at tt 37 C on the device-table netlist (0.9 to
2.8 uW): stage 3's M13/M14 and stage 4's M18 had no tail, their gates on stage 2's outputs, which
swing to the rails in a decision; stage 2's diodes and cross pair return to vssa directly, so a
residue that drives store_a far from its stored level raises stage 2's current too.

Trial runs of this section: the exploration harness under /tmp (not committed), on the
device-table netlist (schematic level), the benches of commit 73dd511 (offset: method 1, both
previous-decision signs, seeds 1101.. of comparator_seeds.yaml; current: comparator_current
bench at tt 37 C, the six stated inputs; decision: the judged reading). "Worst" is the largest
|offset| of the worse sign.

### Attempt 7: tails from ibias on stages 2 to 5 (the first candidate)
A PMOS bias (MBN copies ibias into the diode MBP: pbias); stage 3 on a PMOS tail MT3 (2 units,
40 nA); stage 4's and stage 5's loads PMOS current sources (1 unit each, M18 and M20); the
stage-2 diodes and cross pair returned through MCM (an NMOS unit from ibias) instead of vssa.
- Current sources of pfet_01v8 (regular threshold) W 2 L 4: pbias sat at 0 V (the diode needs
  more than 0.6 V of Vsg for 20 nA), the PMOS sources starved: out stuck high at every condition.
- With pfet_01v8_lvt sources (MCM 1 unit): 0.53 to 0.58 uA at tt 37 C (0.33 uW); decisions at
  every condition tried. Offset, 40 samples: ss 0 C 0.123 mV, tt 27 C 0.189 mV, but ff 70 C one
  sample at the search bound (4 mV), sd 0.98 mV. MCM 2 units: the same sample at the bound.
- Analysis, by parts (10 samples at ff 70 C each): MCM alone (stage 3/4 as before) 0.45 mV;
  the stage-3 tail alone 1.22 mV; stage 4 as the old replica of M14 on the new tail: the bound;
  M13/M14 twice as wide, or MT3 4 units: 3.35 / 2.45 mV; M18 a third device on the tail (its gate
  on out2b): the bound. In the failing sample (seed 1102, first draw) stage 2's output common mode
  sits at 0.46 to 0.50 V: M5/M6, pfet_01v8_lvt W 12 L 1, are strong at ff 70 C, so the stored
  level is high, M5 works near triode (stage 2's gain falls to about 4) and the stage-3 tail has
  40 to 60 mV left. Not adopted.

### Attempt 8 (adopted): attempt 7 with stage 2's pair weaker (W 6 L 2) and MCM 4 units
M5/M6 of the same area (the same mismatch and capacitance) but a quarter of the W/L: their Vsg
for the same current is about 50 mV higher, so stage 2's common mode moves down: out2 at reset
0.08 V (ss 0 C; M7/M8 keep 3.5 VT), 0.24 V (tt 37 C), 0.37 V (ff 70 C), and the stage-3 tail keeps
0.10 to 0.12 V. MCM 4 units (80 nA) stays out of the way at reset at every condition (it limits
only when a large residue drives stage 2 hard). W 3 L 4 (out2 0.035 V at ss 0 C: M7/M8 in triode)
and W 4 L 3 (0.055 V) were weighed on their operating points and not run further.
- Current over whole conversions at tt 37 C, the six stated inputs: 534 to 582 nA (0.35 uW at
  most); 498 to 625 nA over the six pairs and typical. Every branch is held by a current source
  from ibias: the ceilings add up to 34 units, 680 nA (0.41 uW) at the nominal ratios.
- Offset, 40 samples, worse of both signs: ff 70 C 0.471 mV, ss 0 C 0.127 mV, tt 27 C 0.111 mV;
  no sample at the bound. The sizing module (comparator_sizing.py) finds every bound met at the
  eight conditions, the power ones at tt 37 C: 0.334 uW over a conversion of wide swings, 0.344 uW
  for the branches in reset, 0.408 uW at the ceilings.
- Decision, judged reading: rising 0.17 to 0.37 us from the release, falling 0 to 0.20 us (the
  output rests low while stage 3/4 are balanced in eq: the falling answer is held).
Its first sign-off (run signoff@652f15f): the schematic met the row at every condition
(worst 0.506 mV, ff 70 C) and the decision budget; the extracted view did not: offset 1.82 mV
(tt 70 C) and 2.89 mV (ff 70 C), sd 0.63 / 0.94 mV; rising decision at ss 0 C not clean by the
read instant (1.3 to 1.6 us elsewhere, against 0.4 us on the schematic); kickback on the assumed
0.3 pF top plate 0.76 to 0.93 LSB left at a read instant (0.08 to 0.12 LSB in signoff@56ff583).
The extraction shows 17 to 22 fF on out3, out4, out and n3, driven by 20 to 40 nA, and out3's
met3 riser 0.86 um beside inp's over 28 um (2.9 fF; out4 beside inn, 1.2 fF). Not adopted.

### Attempt 9 (adopted): attempt 8 with faster stages 3 to 5, and the inputs' risers kept apart
Trials on the extracted netlist (each size set laid out, extracted, then 40 samples at tt 70 C and
ff 70 C, the decision at ss 0 C):
- MT3 4 units, M18 and M20 2 each, MFB 4 (was 6; the follower's bias), M13/M14 W 12: 0.686 /
  0.904 mV;
- the same with M13/M14 W 6 (half the load on stage 2's outputs): 0.537 / 0.783 mV; rising decision
  at ss 0 C 1.53 us, falling 0.73 us; 0.346 uW at tt 37 C;
- that with MT3 6, M18 3 and MT1 10 units (stage 1's tail lower, to stay within the share):
  0.607 / 0.924 mV: stage 1's current helps more than stage 3's; not adopted.
Layout: an input's met3 riser keeps 8 um from any other net's (INPUT_RISER_CLEAR in
comparator_layout.py; 4 um left 0.57 fF from out4 and a 0.36 LSB kickback). With it: inp to out4
0.27 fF (0.24 fF in signoff@56ff583), kickback 0.21 LSB peak and 0.10 LSB left at a read instant
(tt 27 C); offsets 0.549 mV (tt 70 C) and 0.768 mV (ff 70 C). Adopted: the ceilings add up to 36
units (720 nA, 0.432 uW) against the 0.45 uW share. The sign-off figures are in
comparator_report.md.

## Where it stands
Sign-off run `signoff@c8169c2` (comparator_report.md): the comparator_offset row is met on both
views at every condition (worst 0.400 mV schematic, 0.768 mV extracted, ff 70 C), the decision
budget under revision 3's judged reading (at most 1.54 us from the release, extracted ss 0 C), and
the power share at tt 37 C (0.349 uW schematic, 0.346 uW extracted, against 0.45 uW). Left open:
the strict reading (the input held at the other sign until the release) gives no decision by the
read instant on the extracted netlist at every condition rising and at five of seven falling;
it gates nothing and is printed in the report.

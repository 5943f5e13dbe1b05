# yokeshift

yokeshift is an open-source 8-bit successive-approximation (SAR) analog-to-digital
converter for the sky130A process, running from 0.6 V supplies at 20 kS/s. It is a
charge-redistribution SAR: a split binary MIM-capacitor DAC with a bridge capacitor, a
sub-threshold comparator whose offset is stored on a capacitor and cancelled, a
transistor-level SAR register on its own 0.6 V digital supply, and nine level shifters
that bring the output bits and end-of-conversion up to 1.8 V (yokeshift ADC
specification, sections architecture and conditions).

Every figure the project claims is measured by a script in this repository and judged
against the binding table of the yokeshift ADC specification (section binding_rows):
DNL and INL, comparator offset over a fixed-seed Monte Carlo, power, conversion and the
level shifters, at every process corner and temperature, on the schematic and again on
the extracted layout. Each cell is drawn, laid out and signed off with DRC, LVS,
extraction and a layout check (section signoff), and planted faults prove that each
check can fail (section planted_faults). What is not yet done is printed as one list,
the unmet list (section ci).

## Set-up and use

Two commands set up and check the project:

    make signoff     # run the sign-off flow; writes each cell's figures file
    make test        # run the tests

Both make the Python environment `.venv` first (`make venv`, from `requirements.txt`).
Then:

    make unmet       # print the unmet list: rows not met, cells, faults and views not built

`make signoff` and `make test` need ngspice (and its shared library `libngspice.so.0`, for the
offset searches), Magic, netgen, KLayout and xschem on `PATH`; `make apt`
checks them and installs a missing one from the Debian packages if it can (it never
builds an EDA tool). The sky130A kit is found under `PDK_ROOT`. CI runs `.ci/run`:
`make test`, then `make unmet`. The benches run as many ngspice processes at a time as the
cores the process may use (`YOKESHIFT_JOBS` overrides it).

Times: `make signoff` (run `signoff@c8169c2`: the comparator on both views at seven conditions
and its power share at tt 37 C, both offset methods after both previous-decision signs, kickback,
noise; then the cdac: layout gates, weights at nine conditions on both views with 40 mismatch
samples at six, DNL and INL) took 849 s for the comparator and 695 s for the cdac, on six cores
(`taskset -c 2-7`) beside other work. It prints each step as it starts and ends and counts runs
as they finish. The offset searches run ngspice as its shared library (`libngspice.so.0`, the
same ngspice 45 build as the executable; `comparator/comparator_search.py`): each sample's
transient runs once to the previous decision, and each sign and each search step is a fork()ed
copy of the paused simulation run on from where its input steps (a step is the very transient a
run from t = 0 would be: same time points, same state; on the committed design of 73dd511 all 480
offsets at three conditions and both views came out the same). `YOKESHIFT_JOBS` (default: the
cores the process may use) bounds the ngspice processes running at once over the whole run.
`.ci/run` on a clean clone with shared/ beside it and an empty HOME, pinned to two cores
(`taskset -c 0,1`), took 23 min 8 s for commit 2c992d0 (898 passed; pytest's own count 22 min 39
s), with a full local test run on cores 2-7 beside it for its first 9 minutes; within the
specification's 60 minutes (section ci). The run before it, of 9e1fd3c, took 21 min 57 s (897 passed,
1 failed: the dead-DUT case of the trip-point bench divided by a zero weight, corrected in 2c992d0). (For commit 7aa4253, before issue 13: 21
min 29 s.) The comparator's part of it was 16 min 31 s in a two-core measurement on a loaded
machine in issue 12; the aim of 12 minutes was not shown.

The Python packages are named as in `requirements.txt`: numpy, scipy, spicelib,
jinja2, pytest, PyYAML, matplotlib. matplotlib (Agg, no display) draws the cdac's DNL/INL plot
(SVG) and its layout picture coloured by bit (PNG), both in `cdac/cdac_plots.py`.

## Layout of the repository

    comparator/, cdac/   one folder a block (later dac_switches/, sar_logic/,
                         level_shifter/, adc_top/): its circuit, sizing, schematic, layout,
                         benches and its committed figures file <block>_figures.yaml
    signoff.py           `make signoff`'s driver: every block's sign-off in order, then the
                         unmet list (it imports the blocks, so it stands above them at the
                         root; yokeshift/ imports no block, tests/test_flow_library.py)
    yokeshift/           the flow library every block shares: spec.py (the specification),
                         checks.py (judging figures), unmet.py (the unmet list),
                         cellflow.py (run names, progress counts, figures file and report),
                         layoutflow.py (the layout gates: DRC, LVS, layout check,
                         extraction; layout pictures), drc.py, lvs.py, magic.py,
                         extraction.py, guardring.py, shield.py, xschem.py, ngspice.py,
                         netlist.py, paths.py, tools.py
    tests/               the tests (pytest)
    tests/cases/         inputs written by the project for its tests
    tests/fixtures/      files taken from elsewhere, kept as they came
    status.yaml          what is built: cells and their figures files, planted faults
                         and the tests that prove them, views
    met_rows.yaml        binding rows once met and the runs that met them; a row listed
                         there and missed now fails CI
    .ci/run              the CI script

The formats of status.yaml, the figures files and met_rows.yaml are described in
`yokeshift/unmet.py`. The specification itself is read from
`../shared/spec/yokeshift-adc-spec.yaml` and is never changed by the project.

## Comparator

`comparator/` holds the first cell, taken through every step of the flow (yokeshift ADC
specification, sections architecture, binding_rows.comparator_offset, cell_budgets, signoff).
`comparator_attempts.md` records every arrangement tried and its figures.

- **Circuit** (`comparator_topology.yaml`, sizes in `comparator_params.yaml` written by
  `comparator_sizing.py`, drawn into `comparator.sch` / `comparator.sym` by
  `comparator_schematic.py`; `comparator_schematic.svg` is the picture, written by `make signoff`).
  - Stage 1: a sub-threshold `nfet_03v3_nvt` pair (inputs at 0 V) with a `pfet_01v8_lvt` mirror
    whose gate is level-shifted by an nvt follower (MF1): the follower's Vgs moves with the
    corner and the temperature as the PMOS threshold does, so out1 keeps headroom for the input
    device at ss 0 C and for the load at ff 70 C.
  - Symmetric offset storage: stage 2's two PMOS gates sit on matched MIM capacitors with
    matched transmission-gate switches; C1 couples out1 onto store_a, C2 holds store_b. In
    reset (over the previous conversion's output clock and the sample clock, rst) each switch
    ties a gate to its own drain: stage 1's output offset is stored across C1 and stage 2's
    own offset between store_a and store_b. Injection and clock coupling reach both alike.
  - Stage 2 is fully differential on NMOS current sources from ibias (its current is the bias's
    at every corner), with weak NMOS diodes that hold its common mode and a cross-coupled pair
    of the same size that cancels their differential conductance; the diodes and the cross pair
    return through MCM, a current source from ibias, so a large residue that drives store_a far
    from its stored level can add MCM's current at most. An equalizer (eq) shorts its outputs
    over the second half of every clock, while the DAC settles; the comparator decides in the
    first half of the next clock.
  - A PMOS bias (MBN copies ibias into the diode MBP, gate pbias) feeds stage 3 (the PMOS pair
    M13/M14 on its tail MT3, an NMOS mirror) and the current-source loads of stage 4 (M18, half of MT3's units: stage 4 trips where stage 3
    balances) and stage 5 (M20, against M19), which gives 0.6 V logic. Every branch between the
    supplies is held by a current source from the 20 nA reference: at most 34 units (680 nA,
    0.41 uW) whatever the input. `ibias` is a reference-current pin driven by the bench (20 nA);
    the power figure counts it once.
- **Sizing** (`comparator_sizing.py`, `make sizing`): at every condition the operating points
  and margins, the stage gains, and the offset budget by mechanism (injection, injection
  mismatch, clock coupling from the extracted capacitances, kT/C, settling, stage-2 and
  stage-3 offsets divided by the gain in front of them, previous-decision memory), each share
  bounded; the split of the bit cycle (the equalizing half for the DAC and the logic, the
  deciding half for the comparator: section cell_budgets.comparator_decision); kickback onto
  an assumed 0.3 pF top plate (until the cdac exists); power branch by branch (each branch's
  current in reset, the ceiling its current source sets, the average over whole conversions of
  wide swings), bounded by the comparator's share at tt 37 C (section cell_budgets.power_share).
  A bound missed is listed and fails.
- **Benches** (`comparator_*.spice.j2`, run by `comparator_benches.py`; the clock timing is in
  `comparator_bench.j2`), each in run folders of its own, one thread a ngspice run, every run
  ended by a fixed time-out:
  - corrected offset, first method (the row is judged on it): bisection on inp for the LSB
    decision (clock 10), after a previous decision on +2 LSB and, separately, on -2 LSB;
    11 steps over +-4 mV (3.9 uV); 40 fixed-seed Monte Carlo samples (`comparator_seeds.yaml`,
    `*_mm` model sections); each sample is judged on the worse of its two signs;
  - corrected offset, second method (`comparator_offset_sweep.spice.j2`, its own template,
    sources and parser): a level sweep with interpolation at the same read instant, on the same
    samples and signs; judged against the first sign by sign (`comparator_checks.py`); a sample
    either method cannot measure never agrees;
  - decision time: half an LSB of overdrive after a vref/4 input of the other sign, rising and
    falling; the DAC's step settles exponentially over the equalizing half (1 % of the overdrive
    left at the release); the time is counted from the release and must end with a clean level
    at the read instant (`judge_decision`);
  - kickback onto a floating top plate of the DAC's capacitance (peak, and what is left at a
    read instant, in LSB); noise: the `.noise` spectrum drawn into fixed-seed records and played
    through an XSPICE filesource in the offset bench at tt 27 C (ngspice's trnoise does not
    repeat here), reported as the spread of the noisy offsets from the noiseless ones;
  - supply current over whole conversions of six stated inputs (the residues an ideal SAR
    presents); power is vdda x i(vdd), the reference source counted once.
  Each bench also runs on a DUT whose answer is known (`tests/cases/comparator/known_duts.spice`,
  behavioural, bench-only): offsets of +0.40 and -0.70 mV, an offset that depends on the previous
  decision, a dead comparator (both methods fail, never agree), a resistor, known delays, a
  known kickback capacitor.
- **Layout** (`comparator_devices.tcl`: Magic's device generators, one finger a cell;
  `comparator_layout.py`: klayout.db placement and wiring; the input pair interdigitated with
  dummies, every row in its own guard ring, one ring around the cell; C1/C2 and the storage
  switches mirrored about one axis; store_a and store_b each on a track of its own between vssa
  shields; `comparator_layout.png` is the picture). `comparator_layout_check.py` runs both DRC
  decks (each report must prove its deck ran), netgen LVS against the xschem netlist (strict,
  with the port order), the guard-ring check (`yokeshift/guardring.py`, each ring by name), the
  shield check (`yokeshift/shield.py`: each shield present alongside its storage track and tied
  to vssa), the extraction (judged by `yokeshift/extraction.py`) and the clock coupling onto the
  storage nodes from the extracted netlist (store_a and store_b alike within 0.1 fF a clock).
- **Sign-off** (`comparator_signoff.py`): `make signoff` runs the six corner x temperature pairs
  and typical on the schematic and the extracted netlist, prints each step as it starts and
  ends, and writes `comparator_figures.yaml`, `comparator_report.md` and the two pictures
  (each figure with the run that made it; a run is named by the design's commit). `make test`
  runs the ci_conditions on both views (the second method and the noise bench on 10 samples at
  typical on the schematic), writes CI's figures under `runs/ci/comparator/`, checks that they
  reproduce the committed sign-off and judges them (the unmet list prints CI's misses).
- **Planted faults**: patches in `tests/cases/comparator/*.patch` (each applies with `git apply`),
  applied to a copy of the sizes and judged beside the unpatched copy the same way on both views
  (typical, 40 samples, worse of both signs): C1 shrunk to 2 x 2 um (offset_capacitor_shrunk) and
  the stage-1 load M4 3x wide (key_device_mis_sized; its LVS term is a test of its own).

Figures of the sign-off run `signoff@c8169c2` (`comparator_report.md`; the arrangement of
attempt 9 in `comparator_attempts.md`):
- corrected offset, worst of 40 samples, each the worse of the searches after +2 LSB and after
  -2 LSB: 0.107 to 0.400 mV on the schematic and 0.314 to 0.768 mV on the extracted layout over
  the six corner x temperature pairs and typical (worst: extracted ff 70 C): the
  comparator_offset row (1.17 mV) is **met** on both views. The second method agrees with the
  first on all 1120 sample-signs within 29.7 uV; no sample at the search bound.
- power share (section cell_budgets.power_share, 0.45 uW at tt 37 C, whole conversions of the six
  stated inputs, the reference current included): 0.349 uW on the schematic, 0.346 uW on the
  extracted netlist: **met** (in `met_rows.yaml`). Every branch's current at its operating point
  is tabled in the report at the eight conditions of the sizing; the current sources' ceilings add
  up to 0.432 uW. Power over whole conversions at the six pairs and typical: 0.307 to 0.374 uW.
- decision time (section cell_budgets.comparator_decision, 2.273 us), revision 3's judged reading
  (the input settles exponentially and leaves 1 % of the overdrive at the release): rising 0.13 to
  0.27 us on the schematic, 0.49 to 1.54 us extracted (ss 0 C); falling held (the output rests low
  during eq; each held answer passed its control run) on the schematic, 0.33 to 0.67 us extracted:
  **met**. The strict reading (input at the other sign until the release, then a step; gates
  nothing) is printed beside it: on the extracted netlist there is no decision by the read instant
  at every condition rising and at five of seven falling; on the schematic the rising decision
  misses at three conditions. This is written down, not met.
- kickback onto an assumed 0.3 pF top plate: at most 0.23 LSB peak and 0.12 LSB left at a read
  instant (extracted ff 70 C). Noise at tt 27 C: 0.30 / 0.33 mV rms at the input; offsets move by
  0.12 / 0.10 mV rms (schematic / extracted).
- DRC (Magic and KLayout) 0 and 0, LVS match with the schematic's port order, 8 of 8 guard
  rings, 4 of 4 storage-node shields, clock coupling onto store_a/store_b at most 0.115 fF with a
  difference of 0.004 fF.

## Capacitor DAC

`cdac/` holds the second cell (yokeshift ADC specification, sections architecture, cells: cdac;
binding_rows dnl and inl; conditions, capacitor_corners; planted_faults).

- **Circuit** (`cdac_topology.yaml`, sizes in `cdac_params.yaml` written by `cdac_sizing.py`,
  drawn into `cdac.sch` / `cdac.sym` by `cdac_schematic.py`; `cdac_schematic.svg` is the picture).
  A binary MIM array (`sky130_fd_pr__cap_mim_m3_1`) split 4 + 4 by a bridge capacitor: `top` (the
  comparator's side) holds bits 7..4 (8, 4, 2, 1 units), `topl` holds bits 3..0 and one
  termination unit (its bottom plate is the pin `bterm`), the bridge CBR joins them (its capm on
  `topl`, its heavier met3 plate on `top`). The schematic draws topl's parasitic C_P as a dashed note
  (not a device: in neither netlist), since it sets the bridge. The DAC's top plates are the MIMs' capm plates; each
  bit has its own bottom-plate pin. 28 dummy units (both plates on vssa) ring the array. Ports:
  top topl b7 b6 b5 b4 b3 b2 b1 b0 bterm vssa. `topl` has no DC path of its own: the switches
  (dac_switches, not built) must reset it beside `top`.
- **Sizing** (`cdac_sizing.py`, `make sizing`; `--extracted PEX` reads the parasitics from an
  extracted netlist: topl's and top's to fixed nodes, the coupling across the bridge, and each bottom
  plate's coupling to `top` and to `topl`). Unit 4 x 4 um (34.45 fF; 29.27 fF at ll, 40.18 fF at hh):
  kT/C of the array 0.04 LSB rms against a 0.1 LSB share; mismatch under the specification's models
  (0.47 %/sqrt(um2)) at least 12 sigma from 1 LSB against the 5.03 required (at most a 1 % chance that
  one of 40 samples misses at one of 509 codes); the kit's older libs.ref model (2.8 %/sqrt(um2)) is
  stated, not signed off on. Split 4 + 4 (fewest units: 31). The network holds each plate's
  couplings as extracted: a topl bit's coupling to `top` weighs about 16 times its coupling to
  `topl` (0.55 fF of b1..b3 wiring to `top` cost about -0.24 LSB at every wrap before the model held
  it). No bridge then makes every weight binary, so the bridge is chosen on the 0.01 um grid (W and
  L, so half a step is reachable): first the mid-code carry within +-0.1 LSB at typical, then the
  smallest systematic |DNL| or |INL| over every condition, hh and ll included. Result: CBR 4.12 x 4.13
  um (36.5 fF), carry DNL -0.081 LSB at typical, systematic worst 0.235 LSB (ll 27 C) against the
  0.25 LSB share. Capacitance seen from `top`: written to `cdac_params.yaml` for the sampling switch.
- **Layout** (`cdac_layout.py`: the MIM units from Magic's generator, placed and wired by klayout.db;
  `cdac_layout.png`, units coloured and labelled by bit): 89.0 x 68.0 um; a 4 x 8 active grid in a
  ring of dummies; the four centre slots hold the single units (b4, b0, bterm, the bridge), every
  other bit sits in point-symmetric pairs; top-plate tracks on met4 between vssa shields in channels
  of their own, bottom-plate tracks on met2 in the other channels. In channel c1 the shield between
  the topl and the top track is left out: the two run side by side for about 57 um, 3 fF across the
  bridge that is metal like C_P and so follows it where the MIM's capacitance per area moves (at hh
  and ll), and 6 fF less of C_P; with the shield, no grid bridge kept both the carry within 0.1 LSB
  and ll within the 0.25 LSB share (0.256 at best). `cdac_layout_check.py` checks from the geometry:
  every active unit has a unit on all four sides; each bit's centroid (the bit found by tracing the
  plate to the pin labels) within 0.0005 um of the centre for bits of two or more units (pairs,
  point-symmetric on the 5 nm grid) and within half the plan's pitch diagonal for single units, the
  pitch taken from the plan (a swap that stretches the rows cannot stretch the bound); no
  bottom-plate shape over or under top-plate routing on li or met1 to met5; every MIM unit's W and
  L exact to the grid against the table (`yokeshift/device_sizes.py`, which checks the
  comparator's every finger the same way); every planned shield present and tied, ties at most
  TIE_EVERY (4 um) apart, and a plan that leaves out any shield side but c1's shared pair refused;
  then both DRC decks, strict LVS with the port order and the extraction (`yokeshift/layoutflow.py`).
- **Benches** (`cdac_benches.py`, `cdac_weights_ac.spice.j2`): the weights at the trip point, where
  a conversion reads them: the top plate held at the comparator's input common mode, the
  comparator's extracted netlist on `top` equalizing as while the DAC settles, each bottom plate in
  turn driven by a small AC signal (10 kHz), dV(top)/dV(b_k) read, at every condition, at hh and ll,
  and for 40 fixed-seed mismatch samples (`cdac_seeds.yaml`, decks of five instances) whose MIM
  units draw their mismatch from the kit's model. The comparator is a one-port on `top`: it scales
  each instance's weights alike, so its mismatch (the offset row's) does not enter DNL or INL. The
  schematic view's bench adds, as bench-only capacitors, the parasitics and plate couplings the
  bridge was sized for. Second method, written apart: the weights solved from the netlist's
  capacitance matrix (kit's ca and dw per corner), compared on normalized weights within 2e-5 (0.05
  LSB at code 127 is 9.8e-5). A known DUT (ideal capacitors with a junction's capacitance on `top`,
  `tests/cases/cdac/known_duts.spice`) is read exactly at the trip point and misread by the former
  full-step bench (`full_step_weights`, kept for that case and not judged), by about 1 LSB at code
  127. `cdac_sar.py` is a behavioural SAR loop (a model: ideal comparator with a 0.69 mV offset, ideal
  switches) that finds every code edge by bisection (40 halvings) and gives DNL and INL (end-point
  line) at every code.
- **Sign-off** (`cdac_signoff.py`, after the comparator in `make signoff`): writes
  `cdac_figures.yaml`, `cdac_report.md`, `cdac_linearity.svg` (DNL and INL against code, one panel a
  view and row, the worst marked, mismatch conditions solid and nominal ones dashed) and the two
  pictures; it also checks the carry re-centred (|DNL| at code 127, extracted, typical, within 0.1
  LSB; hh and ll reported). `make test` runs the ci_conditions and the capacitor corners on both views and five
  mismatch samples at ss 0 C (the sign-off's first five), checks them against the committed figures.
- **Planted faults**: `tests/cases/cdac/bridge_capacitor_mis_sized.patch` (the bridge drawn as two
  units instead of one) fails dnl at code 127 while the unpatched copy passes;
  `tests/cases/cdac/dac_bottom_plates_shorted.patch` (a strap across the b1 and b0 risers) fails LVS.

Figures of the sign-off run `signoff@0fcbc42` (`cdac_report.md`), weights at the trip point:
- DNL, worst over the nominal weights and 40 mismatch samples at each of the six corner x temperature
  pairs, and nominal at typical, hh and ll: -0.23 LSB on the extracted netlist (ll 27 C, nominal),
  -0.26 LSB on the schematic with the sized parasitics (tt 0 C, code 127, a mismatch sample); INL
  +0.27 LSB (extracted) and +0.30 LSB (schematic). With the comparator out of the weights, the six
  pairs' Monte Carlo figures are the same at every pair (the same seeds draw the same MIM errors;
  the MIM model has no temperature term). Both rows pass on the DAC's figures at every condition
  of the specification; they stay on the unmet list because their method also needs
  transistor-level conversions at the major-carry codes, which come with adc_top.
- Carry re-centred: DNL at code 127, extracted, nominal: -0.083 LSB at typical (limit +-0.1);
  -0.043 at hh and -0.129 at ll (reported). The sizing's network gives -0.0828 at typical too
  (tests/test_cdac_signoff.py holds the two together). The former full-step weights read -0.177
  where the trip point gave -0.384 on the design before this one (signoff@c8169c2's extraction).
- Second method: the normalized weights agree at all 18 view-conditions within 1.7e-10 (tolerance
  2e-5).
- DRC (Magic and KLayout) 0 and 0, LVS match with the port order; layout check: 32 of 32 active
  units with four neighbours; paired bits' centroids at 0.000 um (bound 0.0005 um), single units at
  7.1046 um (bound 7.1146 um); 60 of 60 MIM units exact to the grid; plates apart on li and met1 to
  met5; 24 of 24 shields, 243 ties, worst gap 3.8 um against 4.0 um; extracted parasitic of `top`
  94.8 fF and of `topl` 95.8 fF in all (58.9 and 58.4 fF to vssa).
- The cdac's part of `make signoff` took 277 s (on six cores), against 695 s with the full-step
  bench.

## Documents cited

- yokeshift ADC specification, sections process, architecture, conditions,
  binding_rows, stretch_rows, cells, signoff, planted_faults, ci, views, later_releases.
- Two 8-bit sub-threshold SAR ADCs in 0.13 um CMOS (thesis), section 4.3 (Comparator
  Architecture), 4.3.3 (Offset Correction Circuitry), 4.3.4 (Comparator Operation).
- sky130A toolchain facts (shared notes): model bins, mismatch seeds, netgen's tolerance.

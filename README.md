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

`make signoff` needs ngspice, Magic, netgen, KLayout and xschem on `PATH`; `make apt`
checks them and installs a missing one from the Debian packages if it can (it never
builds an EDA tool). The sky130A kit is found under `PDK_ROOT`. CI runs `.ci/run`:
`make test`, then `make unmet`. The benches run as many ngspice processes at a time as the
cores the process may use (`YOKESHIFT_JOBS` overrides it).

Times: the comparator's full sign-off (`make signoff`, run `signoff@200d44e`) took 24 min 32 s
on 8 cores. `.ci/run` on a clean clone with shared/ beside it and an empty HOME,
pinned to two cores (`taskset -c 0,1`, so the benches run two ngspice processes at a time),
took 27 min 56 s for commit fe01337 (339 passed, then the unmet list), within the
specification's 60 minutes (section ci). An earlier run of commit 47e0ae1, with a sign-off on
the other six cores at the same time, took 35 min 54 s.

The Python packages are named as in `requirements.txt`: numpy, scipy, spicelib,
jinja2, pytest, PyYAML.

## Layout of the repository

    comparator/          one folder a block (later cdac/, dac_switches/, sar_logic/,
                         level_shifter/, adc_top/): its schematic, layout, benches and
                         its committed figures file <block>_figures.yaml
    yokeshift/           the flow library: spec.py (the specification), checks.py
                         (judging figures), unmet.py (the unmet list), paths.py, tools.py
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
specification, sections architecture, binding_rows.comparator_offset, signoff):

- **Circuit** (`comparator_topology.yaml`, sizes in `comparator_params.yaml`, drawn into
  `comparator.sch` / `comparator.sym` by `comparator_schematic.py`). Stage 1 is a
  sub-threshold `nfet_03v3_nvt` pair (L 0.9 um: the model bin ends at 0.908 um) with a
  `pfet_01v8_lvt` mirror load; the native device lets the input common mode sit at 0 V,
  which is what gives stage 1 headroom at ss 0 C. The stage-1 output offset is stored on the
  MIM capacitor C1 and cancelled by a second, tail-less PMOS differential stage whose devices
  are replicas of the stage-1 load (so it works at every corner's out1 level). Phases, as in
  the thesis *Two 8-bit sub-threshold SAR ADCs in 0.13 um CMOS*, section 4.3.4: precharge
  (C1 to the mirror node vmir), reset (during the sample clock; the reset switch closes the
  loop vstore -> M8 -> out2, so C1 stores the gate voltage that balances stage 2 against
  stage 1's output: stage 1's and stage 2's offsets are cancelled together), compare.
  Stage 3 is a PMOS replica of M8 with an NMOS current source, then an inverter gives
  0.6 V logic. `ibias` is a reference-current pin driven by the bench (20 nA); the
  comparator's power figure counts it.
- **Benches** (`comparator_*.spice.j2`, run by `comparator_benches.py`), each in run folders of
  its own, one thread a ngspice run, every run ended by a fixed time-out:
  - corrected offset, first method (the row is judged on it): bisection on inp at the 8th bit
    cycle with the real precharge/reset/hold phases, 12 steps over +-8 mV (3.9 uV), 40
    fixed-seed Monte Carlo samples (`comparator_seeds.yaml`, `*_mm` model sections);
  - corrected offset, second method (`comparator_offset_sweep.spice.j2`, its own template,
    sources and parser): a level sweep with interpolation at the same decision instant (9
    levels over +-8 mV, then three zooms of 5 levels, 9.3 uV), on the same samples. Sign-off
    judges the two per sample within 11.2 uV (half the first method's last bracket plus the
    sweep's last spacing, `comparator_checks.py`); a sample either method cannot measure (at
    the search bound, or an output that does not cross once) never agrees;
  - decision time for half an LSB of overdrive after a vref/4 input of the other sign, rising
    and falling;
  - supply current over whole conversions of six stated inputs (mid-scale, +0.5 LSB, both
    ends, +37 mV and -123 mV at the first decision), each decision's input the residue an ideal
    SAR presents; the largest is reported. Power is vdda x i(vdd): the 20 nA reference source
    hangs on vdda, so it is counted once, in i(vdd).
  Each bench is also run on a DUT whose answer is known (`tests/cases/comparator/known_duts.spice`,
  behavioural, bench-only): a comparator with +0.40 or -0.70 mV offset (both methods return
  it), a dead one (both methods fail, never agree), a resistor (the current within 1 %), and
  one with 1.0 us rising and 2.0 us falling delay (a swapped edge fails).
- **Layout** (`comparator_devices.tcl`: Magic's device generators, one finger a cell;
  `comparator_layout.py`: klayout.db placement and wiring; input pair interdigitated in a
  common-centroid row with dummies, every row in its own guard ring, one ring around the
  whole cell). `comparator_layout_check.py` runs both DRC decks (each report must prove its
  deck ran: Magic's drc(full) style, KLayout's FEOL, BEOL and offgrid categories), netgen LVS
  against the xschem netlist (strict: no property error, no device that is not a kit device)
  plus the port-order compare, the guard-ring check (`yokeshift/guardring.py check_rings`:
  each ring of the row plan closed on all four sides in tap under its implant, with licon,
  a closed li loop and a tie to its supply, holding its own row's gates; it names each ring)
  and the parasitic extraction (judged by `yokeshift/extraction.py`).
- **Sign-off** (`comparator_signoff.py`): `make signoff` runs all six corner x temperature
  pairs and the typical condition on the schematic and the extracted netlist, prints each
  step as it starts, and writes `comparator_figures.yaml` and `comparator_report.md` (each
  figure with the run that made it; a run is named by the design's commit, e.g.
  `signoff@200d44e`; figures are written rounded, so a second sign-off of the same design
  writes the same file). The tests (`make test`) run the specification's ci_conditions on
  both views (the second method on a 10-sample Monte Carlo at typical on the schematic),
  write CI's own figures file under `runs/ci/comparator/`, check that they reproduce the
  committed sign-off figures (offsets within one search step), and judge them: the unmet
  list prints CI's misses with their run.
- **Planted faults**: patches in `tests/cases/comparator/*.patch` (each applies with `git
  apply`; a test checks it), applied to a copy of the sizes, and judged beside the
  unpatched copy the same way on both views (typical condition, 40 samples). The shrunk
  offset capacitor and the 4x reset switch are each caught only on the extracted view; on
  the schematic both still meet the row (0.42 and 1.135 mV), and those misses are listed
  (status.yaml, printed on the unmet list). The reset switch's LVS term is caught.
- **Sizing** (`comparator_sizing.py`): the sizing equations and the committed sizes.

Figures of the sign-off run `signoff@200d44e` (`comparator_report.md`, design of commit
200d44e): corrected offset, worst of 40 samples, 0.475 mV on the schematic over all seven
conditions; on the extracted layout 0.67 to 1.09 mV at six of them and 2.40 mV at ss 0 C, so
the comparator_offset row is **not met** and stands on the unmet list with that figure. The
second method agrees with the first on every one of the 560 samples (14 view-conditions)
within 11.2 uV; no sample at the search bound. The decision budget (specification, section
cell_budgets.comparator_decision: 2.273 us, half the 4.545 us bit cycle) is **not met**: on the
schematic 1.24 to 3.54 us (ss 0 C and ss 70 C miss it), on the extracted netlist 2.03 to 4.19
us at six conditions and no decision at ss 0 C. Supply current over whole conversions: largest
442 nA (ss 0 C) to 2198 nA (ff 70 C) on the schematic, always for the input near the bottom
end (inp about 0.3 V below vssa), so 265 nW to 1.32 uW; 1097 nA (658 nW) at tt 27 C. (The
earlier figures, 330 to 625 nA plus the reference counted a second time, came from a +-10 mV
input.) DRC (Magic and KLayout) 0 and 0, LVS match with the schematic's port order, 6 of 6
guard rings. The attempts and what limits the extracted figures are in
`comparator_attempts.md`; issue 6 changes the arrangement.

## Documents cited

- yokeshift ADC specification, sections process, architecture, conditions,
  binding_rows, stretch_rows, cells, signoff, planted_faults, ci, views, later_releases.
- Two 8-bit sub-threshold SAR ADCs in 0.13 um CMOS (thesis), section 4.3 (Comparator
  Architecture), 4.3.3 (Offset Correction Circuitry), 4.3.4 (Comparator Operation).
- sky130A toolchain facts (shared notes): model bins, mismatch seeds, netgen's tolerance.

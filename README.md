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
`make test`, then `make unmet`.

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
- **Benches** (`comparator_*.spice.j2`, run by `comparator_benches.py`): corrected offset by
  bisection on the input at the 8th bit cycle with the real precharge/reset/hold phases,
  40 fixed-seed Monte Carlo samples (`comparator_seeds.yaml`, `*_mm` model sections); the
  same search on the other input as the second method; decision time for half an LSB of
  overdrive after a vref/4 input of the other sign; supply current over one conversion.
- **Layout** (`comparator_devices.tcl`: Magic's device generators, one finger a cell;
  `comparator_layout.py`: klayout.db placement and wiring; input pair interdigitated in a
  common-centroid row with dummies in its own guard ring, every row in its own ring, one
  ring around the whole cell). `comparator_layout_check.py` runs both DRC decks, netgen LVS
  against the xschem netlist plus the port-order compare, the guard-ring check and the
  parasitic extraction.
- **Sign-off** (`comparator_signoff.py`): `make signoff` runs all six corner x temperature
  pairs on the schematic and the extracted netlist and writes `comparator_figures.yaml`
  and `comparator_report.md` (each figure with the run that made it); the tests run the
  specification's ci_conditions on the schematic and tt on the extracted netlist.
- **Sizing** (`comparator_sizing.py`): the sizing equations and the committed sizes.

Figures of the sign-off run "signoff 2026-12-17" (`comparator_report.md`): corrected offset,
worst of 40 samples, 0.475 mV on the schematic over all six corner x temperature pairs; on the
extracted layout 0.67 to 1.09 mV at five of them and 2.40 mV at ss 0 C, so the
comparator_offset row is **not met** and stands on the unmet list with that figure; decisions
with half an LSB of overdrive take 1.2 to 3.6 us on the schematic and 2.0 to 4.2 us on the
extracted netlist at five conditions (bit cycle 4.545 us); at ss 0 C on the extracted netlist
no decision comes within the cycle; supply 330 to 625 nA plus
the 20 nA reference. DRC (Magic and KLayout) 0 and 0, LVS match with the schematic's port
order, guard rings present. The attempts and what limits the extracted figure are in
`comparator_attempts.md`.

## Documents cited

- yokeshift ADC specification, sections process, architecture, conditions,
  binding_rows, stretch_rows, cells, signoff, planted_faults, ci, views, later_releases.
- Two 8-bit sub-threshold SAR ADCs in 0.13 um CMOS (thesis), section 4.3 (Comparator
  Architecture), 4.3.3 (Offset Correction Circuitry), 4.3.4 (Comparator Operation).
- sky130A toolchain facts (shared notes): model bins, mismatch seeds, netgen's tolerance.

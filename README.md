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

(placeholder: the lead fills in the comparator's design and its figures)

## Documents cited

- yokeshift ADC specification, sections process, architecture, conditions,
  binding_rows, stretch_rows, cells, signoff, planted_faults, ci, views, later_releases.

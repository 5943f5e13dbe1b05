# toy_cell: a tiny hand-wired cell for the layout sign-off flow tests

- `devices.tcl`: three devices from Magic's sky130 generators (run by `yokeshift.magic.generate_devices_from_tcl`).
- `place.py`: klayout.db script (run with `$PYTHON_EXE`) that places them and wires li/met1-met4, pins and labels; writes `toy` to a GDS under runs/.
- `damage.py`: klayout.db script that makes one damaged copy of the GDS (spacing cut, short, open, guard ring removed).
- `toy.spice`: the hand-written schematic netlist (`.subckt toy IN OUT VDD VSS`).

Nothing generated here is committed; tests/test_layout_flow.py builds it under runs/.

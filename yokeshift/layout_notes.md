# Layout sign-off flow: notes

The modules and what each gate judges:

| module | gate | fails when |
| --- | --- | --- |
| `magic.py` | Magic in batch, device generation, extraction | exit != 0, a Tcl error (the script runs in `catch`, `exit 2`), a promised output missing or empty |
| `drc.py` | Magic `drc(full)` and KLayout `sky130A_mr.drc` (feol, beol, offgrid) | count != 0 on either deck; a missing/garbled report raises |
| `lvs.py` | netgen with `sky130A_setup.tcl`, `-json`, plus a port name+order compare | anything but "Final result: Circuits match uniquely." with no property, pin, net or device problem in the report and the JSON; a port list that differs in name or order |
| `guardring.py` | `check_rings`: every ring of the layout's plan (each row's own ring and the outer ring) closed on all four sides in tap under its implant (and nwell for an n-tap), licon on each side, a closed li loop, tied through mcon/via1/via2 to its supply's labelled met3, holding its own row's gates and no other; `check`: every gate inside some ring of the right kind | a ring missing, open (side named), without implant or well, without licon or li, untied, or holding another row's gates |

A missing tool raises `ToolMissing` (tools.require); a missing layout raises `FileNotFoundError`.
`guardring.py` needs klayout.db: the project venv has none, so it runs itself in `$PYTHON_EXE`.

## Learnings from the toy cell (tests/cases/toy_cell)

Measured with Magic 8.3.629, KLayout 0.30.8, netgen 1.5.321 on sky130A. The toy is an
nfet_03v3_nvt (W 4, L 0.5) and a pfet_01v8_lvt (W 2, L 0.35), each from the generator with
`guard 1 full_metal 1`, and a cap_mim_m3_1 4x4, placed and wired by klayout.db. It is clean
in both decks (0 and 0) and matches in LVS with its hand-written schematic.

What bit:
- **Stale cells.** `load NAME` on a folder that already holds NAME.mag draws the new device
  over the old geometry (a garbled device with a dozen DRC errors). Generate into a clean
  folder; `ys_device` refuses a stale .mag.
- **met1.6 on a generator cell.** pfet_01v8_lvt W 2 L 0.35 with full_metal: the gate-contact
  met1 pad is 0.31 x 0.23 = 0.071 um^2 < 0.083. Left unconnected, it fails both decks
  (Magic met1.6, KLayout m1.6), even in the generator's own cell. Use `botc 0` (or `topc 0`) and
  wire the other pad, or widen it. The nvt W 4 L 0.5 pad (0.46 x 0.23) is fine.
- **MIM keep-out.** Any met3 not part of the MIM's bottom plate must stay 1.34 um from capm
  (Magic capm.11, KLayout capm.2b_a). A via stack to the top plate 1.0 um away failed. Land the
  stack at least 1.34 um away and reach the top plate on met4. A met3 wire drawn onto the bottom
  plate counts as part of it: that is how to reach the bottom plate from below (via2).
- **Port order.** Magic numbers ports in GDS read order, which is by layer (all met1 labels,
  then met2): the toy came out `IN VDD VSS OUT` against a schematic `IN OUT VDD VSS`.
  `extract_lvs(..., port_order=[...])` sets `port NAME index N` after `select top cell`.
  Without the select, the command did nothing and gave no error. An unknown name is a Tcl
  error, so the run fails.
- **PEX with ports.** Magic `flatten` into a new cell loses the ports (the netlist has no
  `.subckt`). Hierarchical `extract all` with capacitance/coupling, then `ext2spice hierarchy
  off` and `subcircuit top on`, gives one flat `.subckt toy IN OUT VDD VSS` with C lines
  (`C3 OUT VSS 3.79f`). Devices come out as `X1 OUT IN VSS VSS sky130_fd_pr__nfet_03v3_nvt
  ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5` and `X2 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=4
  w=4` (sizes in um). These simulate as they are after `.lib .../combined/sky130.lib.spice tt`
  (hsa). An ngspice op takes about 10 s here, almost all of it loading the library.
- **Hierarchy in LVS.** The GDS keeps the generator cells as subcells. netgen flattens them
  itself ("Flattening unmatched subcell"), so neither the GDS nor the extracted netlist needs
  flattening.
- **A planted short.** Magic warns `Ports "VDD" and "IN" are electrically shorted` and drops
  VDD from the `.subckt`. netgen ends with "Top level cell failed pin matching." An open gives
  "Netlists do not match." with one net more. A met1 gap of 0.13 um gives Magic met1.2 (2
  tiles) and KLayout m1.2 (1 item).

Conventions that worked (all coordinates on the 5 nm grid, um, device origin at its centre):
- **Vias.** via1 is a 0.15 cut with 0.35 x 0.35 pads on met1 and met2. via2 and via3 are 0.2
  cuts with 0.5 x 0.5 pads (met3/met4 minimum area is 0.24 um^2). An mcon is 0.17 on a 0.17 li
  strip, with a 0.29 met1 pad. Stacked via1+via2 on one 0.5 met2 pad is clean.
- **Source/drain strips.** The generator's S/D met1 strips are 0.23 wide, too narrow for a
  via1 (it needs 0.055 enclosure, 0.085 on two adjacent sides). Add a 0.35 pad in the middle of
  the strip. Do not leave a strip end-on past a gate pad: there is only 0.05 um to the gate
  contact met1. Leave on met2 from the mid-strip via, or sideways on met1.
- **Guard rings.** A generator ring has tap + li + licon and no met1, so met1/met2 cross it
  freely. Tie a ring to its rail with one mcon on the ring's li side and a met1 strap to the
  source strip. The nvt ring is a 0.29 wide tap under psdm; the pfet ring is a 0.17 tap under
  nsdm in the device's nwell.
- **Spacing.** The nvt cell carries hvi (75/20) over its whole bbox. With 2.45 um from that hvi
  to the pfet's nwell, both decks were clean; the smallest clean gap was not measured.
- **Ports.** Each port is a pin box on xx/16 inside the drawn metal plus a label on xx/5 at
  its centre. Using met1 and met2 pins together works.
- **Magic DRC coordinates.** `drc listall why` boxes are in internal units of 0.005 um (with
  the kit's magicrc).

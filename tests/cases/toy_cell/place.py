"""Place and wire the toy cell from Magic-generated device GDS files (klayout.db).

Usage: python place.py DEVICE_DIR OUT.gds
DEVICE_DIR holds toy_mn.gds, toy_mp.gds, toy_cc.gds written by devices.tcl.
Coordinates are in um on the 5 nm grid; device origins are their centres.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

TOP = "toy"
# (drawing, pin, label) layers of the routing stack
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4 = (71, 20)
PIN = {MET1: (68, 16), MET2: (69, 16)}
LABEL = {MET1: (68, 5), MET2: (69, 5)}

MN_AT, MP_AT, CC_AT = (0.0, 0.0), (5.0, 0.0), (13.0, 0.0)


def main(device_dir: Path, out: Path) -> None:
    """Place the three device cells in TOP, wire them, add pins and write `out`."""
    ly = db.Layout()
    ly.dbu = 0.001
    for name in ("toy_mn", "toy_mp", "toy_cc"):
        ly.read(str(device_dir / f"{name}.gds"))  # cells merge by name
    top = ly.create_cell(TOP)
    for name, (x, y) in (("toy_mn", MN_AT), ("toy_mp", MP_AT), ("toy_cc", CC_AT)):
        top.insert(db.DCellInstArray(ly.cell(name).cell_index(), db.DTrans(x, y)))

    def box(layer, x1, y1, x2, y2):
        top.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def square(layer, x, y, size):
        box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(x, y):  # met1-met2: 0.15 cut, 0.35 pads (>= 0.085 enclosure all round)
        square(MET1, x, y, 0.35); square(VIA1, x, y, 0.15); square(MET2, x, y, 0.35)

    def via2(x, y):  # met2-met3: 0.2 cut; met3 pad 0.5 keeps met3 min area
        square(MET2, x, y, 0.5); square(VIA2, x, y, 0.2); square(MET3, x, y, 0.5)

    def via3(x, y):  # met3-met4
        square(MET3, x, y, 0.5); square(VIA3, x, y, 0.2); square(MET4, x, y, 0.5)

    def mcon(x, y):  # li-met1 on a 0.17 li strip; met1 0.29 pad
        square(MCON, x, y, 0.17); square(MET1, x, y, 0.29)

    def pin(layer, name, x1, y1, x2, y2):
        top.shapes(ly.layer(*PIN[layer])).insert(db.DBox(x1, y1, x2, y2))
        top.shapes(ly.layer(*LABEL[layer])).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    mx, mpx, cx = MN_AT[0], MP_AT[0], CC_AT[0]
    # IN: both gates (top poly contacts, met1) joined by met2 above the devices
    box(MET1, mx - 0.23, 2.16, mx + 0.23, 4.175)
    box(MET1, mpx - 0.155, 1.205, mpx + 0.155, 4.175)
    via1(mx, 4.0); via1(mpx, 4.0)
    box(MET2, mx, 3.84, mpx, 4.16)
    # OUT: both drains up to met2, then met3/met4 to the MIM top plate
    via1(mx + 0.395, 0.0); via1(mpx + 0.32, 0.0)
    box(MET2, mx + 0.395, -0.16, 8.4, 0.16)
    via2(8.4, 0.0); via3(8.4, 0.0)  # met3 keeps 1.34 um from the capm (capm.11)
    box(MET4, 8.4, -0.25, cx - 2.035, 0.25)
    # VSS: nfet source + p-tap ring, down to a met1 rail, up to the MIM bottom plate (met3)
    mcon(mx - 1.065, 0.0)
    box(MET1, mx - 1.215, -0.175, mx - 0.28, 0.175)
    box(MET1, mx - 1.215, -4.9, mx - 0.915, 0.175)
    box(MET1, mx - 1.215, -4.9, 11.0, -4.55)
    via1(10.75, -4.725); via2(10.75, -4.725)
    box(MET3, 10.5, -4.975, 11.0, -2.1)
    # VDD: pfet source + n-tap ring, up to a met1 stub
    mcon(mpx - 0.89, 0.0)
    box(MET1, mpx - 1.04, -0.175, mpx - 0.205, 0.175)
    box(MET1, mpx - 1.04, -0.175, mpx - 0.74, 5.2)
    # ports, labels in schematic port order
    pin(MET1, "IN", mx - 0.23, 3.0, mx + 0.23, 3.4)
    pin(MET2, "OUT", 2.5, -0.16, 3.0, 0.16)
    pin(MET1, "VDD", mpx - 1.04, 4.6, mpx - 0.74, 5.2)
    pin(MET1, "VSS", 2.0, -4.9, 2.5, -4.55)
    ly.write(str(out))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(Path(sys.argv[1]), Path(sys.argv[2]))

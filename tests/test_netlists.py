"""Bench netlists of MIM capacitors draw their mismatch per unit: mult equals m."""
from __future__ import annotations

from yokeshift import netlist, xschem


def test_xschem_bench_netlist_gets_mult_on_mim_lines_only():
    text = ("XC1 a b sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=8 m=8\n"
            "XM1 a b c d sky130_fd_pr__nfet_01v8 L=1 W=1 m=2\n"
            "XC2 a b sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=3 mult=3\n")
    got = xschem.mim_mult(text).splitlines()
    assert got[0].endswith("m=8 mult=8")
    assert got[1] == "XM1 a b c d sky130_fd_pr__nfet_01v8 L=1 W=1 m=2"
    assert got[2].count("mult=") == 1


def test_device_table_writes_mult_equal_to_m_for_each_mim():
    cell = netlist.load_cell("cdac")
    lines = {l.split()[0]: l for l in netlist.spice_subckt(cell).splitlines() if l.startswith("X")}
    for d in cell.devices:
        assert f" m={d.m} mult={d.m}" in lines[f"X{d.name}"], lines[f"X{d.name}"]

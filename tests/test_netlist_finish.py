"""Netlist finishing of a cell that places a subcell"""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("netlist", Path(__file__).resolve().parents[1] / "cells" / "netlist.py")
netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(netlist)

XSCHEM = """** sch_path: cells/top.sch
.subckt top t1 t2 out vdd
*.PININFO t1,t2:I out:B vdd:B
xu[1] t1 out vdd unit r=84k
xu[2] t2 out vdd unit r=84k
M5[1] out g vdd vdd pmos_lvt l=40n nfin=4
.ends

* expanding   symbol:  unit.sym # of pins=3
** sym_path: cells/units/unit.sym
.subckt unit a y vdd  r=84k
*.PININFO a:I y:B vdd:B
M1 y a mid vdd pmos_lvt l=1u nfin=1
R1 mid vdd r
.ends
"""


def test_each_subcircuit_gets_its_own_wire_load_and_names():
    print("a cell with two unit instances and a device array")
    text = netlist.finish(XSCHEM)
    top, unit = text.split(".ends top")
    assert "xu_1 t1 out vdd unit r=84k" in top
    assert "M5_1 out g vdd vdd pmos_lvt l=40n nfin=4" in top
    assert "Cwire0 g 0 {cwire*wire}" in top
    assert "mid" not in top
    assert "R1 mid vdd {r*rspread}" in unit
    assert "Cwire0 mid 0 {cwire*wire}" in unit
    assert " g 0 " not in unit
    assert unit.strip().endswith(".ends unit")


def test_netlist_without_a_subcircuit_fails():
    with pytest.raises(SystemExit):
        netlist.finish("* nothing here\n")


def test_unknown_element_fails():
    with pytest.raises(SystemExit):
        netlist.finish(".subckt top a\nV1 a 0 1\n.ends\n")

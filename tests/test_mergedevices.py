"""Parallel device merging tests"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mergedevices  # noqa: E402
import simlib  # noqa: E402

PAIR = """.subckt pair vdd vss inp inn outp outn tail
M10 outp inp tail vss nmos_lvt l=20n nfin=1
M20 outn inn tail vss nmos_lvt l=20n nfin=1
M11 outp inp tail vss nmos_lvt l=20n nfin=1
M21 outn inn tail vss nmos_lvt l=20n nfin=1
M12 outp inp tail vss nmos_lvt l=2e-8 nfin=2 $X=0.071 $Y=0.027
M30 tail bias vss vss nmos_lvt l=100n nfin=4
C1 outp vss {0.5f*cspread}
.ends pair
"""

MERGED = """.subckt pair vdd vss inp inn outp outn tail
M10 outp inp tail vss nmos_lvt l=20n nfin=4
M20 outn inn tail vss nmos_lvt l=20n nfin=2
M30 tail bias vss vss nmos_lvt l=100n nfin=4
C1 outp vss {0.5f*cspread}
.ends pair
"""

BASE = "N1 d g s b nmos_lvt l=20n nfin=2"


def test_known_netlist_merges_to_known_one():
    print("merging a differential pair drawn as single fins")
    text, before, after = mergedevices.merge(PAIR)
    assert text == MERGED
    assert (before, after) == (6, 3)


@pytest.mark.parametrize("other", [
    "N2 x g s b nmos_lvt l=20n nfin=2",
    "N2 d x s b nmos_lvt l=20n nfin=2",
    "N2 d g x b nmos_lvt l=20n nfin=2",
    "N2 d g s x nmos_lvt l=20n nfin=2",
    "N2 s g d b nmos_lvt l=20n nfin=2",
    "N2 d g s b nmos_slvt l=20n nfin=2",
    "N2 d g s b nmos_lvt l=40n nfin=2",
    "N2 d g s b nmos_lvt l=20n nfin=2 m=2",
    "N2 d g s b nmos_lvt l={2*lmin} nfin=2",
])
def test_devices_that_differ_stay_apart(other):
    print(f"keeping apart: {other}")
    text, before, after = mergedevices.merge(f"{BASE}\n{other}\n")
    assert (before, after) == (2, 2)
    assert text == f"{BASE}\n{other}\n"


def test_same_devices_in_two_subcircuits_stay_apart():
    text = f".subckt a d g s b\n{BASE}\n.ends a\n.subckt b d g s b\n{BASE}\n.ends b\n"
    assert mergedevices.merge(text)[1:] == (2, 2)


def test_continuation_line_is_read():
    text, before, after = mergedevices.merge(f"{BASE}\nN2 d g s b nmos_lvt\n+ l=20n nfin=3\n")
    assert (before, after) == (2, 1)
    assert text == "N1 d g s b nmos_lvt l=20n nfin=5\n"


def test_nodes_compare_without_case():
    text, _, after = mergedevices.merge(f"{BASE}\nN2 D G S B NMOS_LVT L=20n nfin=1\n")
    assert after == 1
    assert "nfin=3" in text


@pytest.mark.parametrize("garbled", [
    "N2 d g s nmos_lvt l=20n nfin=2",
    "N2 d g s b nmos_lvt l=20n nfin=2 extra",
    "N2 d g s b nmos_lvt l= nfin=2",
    "N2 d g s b nmos_lvt l=20n nfin=two",
    "N2 d g s b nmos_lvt l=20n nfin=1.5",
    "N2 d g s b nmos_lvt l=20n nfin=2 nfin=3",
])
def test_garbled_line_fails(garbled):
    print(f"garbled: {garbled}")
    with pytest.raises(mergedevices.MergeError):
        mergedevices.merge(f"{BASE}\n{garbled}\n")


def test_drawn_offset_is_refused():
    with pytest.raises(mergedevices.MergeError, match="offset"):
        mergedevices.merge(f"{BASE}\nN2 d g s b nmos_lvt l=20n nfin=2 delvtrand=0.01\n")


def test_stray_ends_fails():
    with pytest.raises(mergedevices.MergeError):
        mergedevices.merge(f"{BASE}\n.ends a\n")


def test_file_round_trip(tmp_path):
    source, target = tmp_path / "cells.spice", tmp_path / "merged.spice"
    source.write_text(PAIR)
    assert mergedevices.merge_file(source, target) == (6, 3, 0, 0)
    assert target.read_text() == MERGED


def corner_in(tmp_path, netlist):
    (tmp_path / "cells.spice").write_text(netlist)
    environ = {"SIGNOFF_CORNER": "tt_0p70v_25c", "SIGNOFF_PROCESS": "tt",
               "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path / "run")}
    environ.update({f"SIGNOFF_{key.upper()}": "1" for key in simlib.PARAMS})
    return environ


def test_corner_includes_merged_cells_when_asked(tmp_path):
    environ = corner_in(tmp_path, PAIR)
    assert str(tmp_path / "cells.spice") in simlib.Corner(environ).includes()
    corner = simlib.Corner(environ, merged=True)
    print(f"merged netlist: {corner.merged}")
    assert corner.devices == (6, 3, 0, 0)
    assert str(corner.merged) in corner.includes()
    assert corner.merged.read_text() == MERGED


def test_corner_with_garbled_netlist_fails(tmp_path):
    with pytest.raises(simlib.SimulationError):
        simlib.Corner(corner_in(tmp_path, f"{BASE}\nN2 d g s b nmos_lvt l=20n nfin=\n"), merged=True)


def test_offsets_on_merged_cells_are_refused(tmp_path):
    corner = simlib.Corner(corner_in(tmp_path, PAIR), merged=True)
    deck = f"* offsets\n{corner.includes()}alter @n.x1.m10[delvtrand] = 0.01\n.end\n"
    with pytest.raises(simlib.SimulationError, match="offsets"):
        simlib.run(corner.folder, "offsets", deck)


UNITS = """.subckt units vdd out t1 t2 t3
M1 g1 t1 vdd vdd pmos_lvt l=100n nfin=1
M2 out g1 vdd vdd pmos_lvt l=3u nfin=1
M3 out g1 vdd vdd pmos_lvt l=3u nfin=1
C1 g1 0 {cwire*wire}
M4 g2 t2 vdd vdd pmos_lvt l=100n nfin=1
M5 out g2 vdd vdd pmos_lvt l=3u nfin=1
M6 out g2 vdd vdd pmos_lvt l=3u nfin=1
C2 g2 0 {cwire*wire}
M7 g3 t3 vdd vdd pmos_lvt l=100n nfin=1
M8 out g3 vdd vdd pmos_lvt l=8u nfin=1
C3 g3 0 {cwire*wire}
.ends units
"""


def devices_of(text):
    return [line for line in text.splitlines() if line[:1] in "MN"]


def test_units_on_one_code_net_become_one_unit():
    print("tying t1 and t2 of two units and a longer third")
    subckt, nets = mergedevices.specialise(UNITS, "units", ["vdd", "ring", "code", "code", "code"], "units_tied")
    assert subckt.splitlines()[0] == ".subckt units_tied vdd out t1"
    assert nets == ["vdd", "ring", "code"]
    assert devices_of(subckt) == ["M1 g1 t1 vdd vdd pmos_lvt l=100n nfin=2",
                                  "M2 out g1 vdd vdd pmos_lvt l=3u nfin=4",
                                  "M7 g3 t1 vdd vdd pmos_lvt l=100n nfin=1",
                                  "M8 out g3 vdd vdd pmos_lvt l=8u nfin=1"]
    assert subckt.count(" g1 0 ") == 1
    assert " g1 0 {(cwire*wire)*2}" in subckt


def test_units_on_own_code_nets_stay_apart():
    subckt, nets = mergedevices.specialise(UNITS, "units", ["vdd", "ring", "a", "b", "c"], "units_own")
    assert nets == ["vdd", "ring", "a", "b", "c"]
    assert len(devices_of(subckt)) == 6


STEERED = """.subckt cell top out dump code vdd vss r=84k
R1 top mid {r*rspread}
N1 out codeb mid vdd pmos_lvt l=20n nfin=4
N2 dump code mid vdd pmos_lvt l=20n nfin=4
N3 codeb code vdd vdd pmos_lvt l=20n nfin=1
N4 codeb code vss vss nmos_lvt l=20n nfin=1
Cwire0 mid 0 {cwire*wire}
.ends cell
.subckt dac vdd vss out t1 t2 t3 b0
N1 top gate vdd vdd pmos_lvt l=40n nfin=16
xunit_1 top out dump t1 vdd vss cell r=84k
xunit_2 top out dump t2 vdd vss cell r=84k
xunit_3 top out dump t3 vdd vss cell r=84k
xbin0 top out dump b0 vdd vss cell r=1389k
.ends dac
"""


def test_cells_on_one_code_net_flatten_into_one_cell():
    print("three unit cells on one net, a binary cell on its own")
    subckt, nets = mergedevices.specialise(STEERED, "dac", ["vdd", "0", "ring", "on", "on", "on", "off"], "dac_tied")
    assert nets == ["vdd", "0", "ring", "on", "off"]
    devices = devices_of(subckt)
    assert len(devices) == 9
    assert "N1_xunit_1 out xunit_1.codeb xunit_1.mid vdd pmos_lvt l=20n nfin=12" in devices
    assert "N1_xbin0 out xbin0.codeb xbin0.mid vdd pmos_lvt l=20n nfin=4" in devices
    assert "R1_xunit_1 top xunit_1.mid {(84k*rspread)/3}" in subckt
    assert "R1_xbin0 top xbin0.mid {1389k*rspread}" in subckt
    assert "Cwire0_xunit_1 xunit_1.mid 0 {(cwire*wire)*3}" in subckt


def test_cells_on_own_code_nets_flatten_apart():
    subckt, _ = mergedevices.specialise(STEERED, "dac", ["vdd", "0", "ring", "a", "b", "c", "d"], "dac_own")
    assert len(devices_of(subckt)) == 17
    assert subckt.count("{84k*rspread}") == 3


def test_flattening_fails_on_a_port_count_mismatch():
    broken = STEERED.replace("xbin0 top out dump b0 vdd vss cell", "xbin0 top out dump b0 vdd cell")
    with pytest.raises(mergedevices.MergeError, match="ports"):
        mergedevices.specialise(broken, "dac", ["vdd", "0", "ring", "a", "b", "c", "d"], "dac_own")


def test_cross_coupled_nets_never_join():
    latch = (".subckt latch vdd inp inn\nM1 outm inp vdd vdd pmos_lvt l=20n nfin=1\n"
             "M2 outp inn vdd vdd pmos_lvt l=20n nfin=1\nM3 outm outp 0 0 nmos_lvt l=20n nfin=1\n"
             "M4 outp outm 0 0 nmos_lvt l=20n nfin=1\n.ends latch\n")
    subckt, _ = mergedevices.specialise(latch, "latch", ["vdd", "x", "x"], "latch_tied")
    assert len(devices_of(subckt)) == 4


def test_specialise_fails_on_what_it_cannot_read():
    with pytest.raises(mergedevices.MergeError):
        mergedevices.specialise(UNITS, "units", ["vdd", "ring", "code"], "short")
    with pytest.raises(mergedevices.MergeError):
        mergedevices.specialise(UNITS, "missing", ["vdd"], "none")
    with pytest.raises(mergedevices.MergeError):
        mergedevices.specialise(".subckt s a b\nV1 a b 0\n.ends s\n", "s", ["x", "y"], "s_tied")


LADDER = """.subckt ladder a b
r1 a 1 10.0 $layer=M1
+ $X=0.1
r2 1 2 2e1
r3 2 b 0.03k
r4 a 3 5
c1 3 0 0.1f
r5 3 b 5
r6 b 4 7
N1 4 a 0 0 nmos_lvt l=20n nfin=4
.ends ladder
"""


def test_series_resistors_join_into_one():
    print("joining a three-resistor chain between two ports")
    text, joined = mergedevices.join_series(LADDER)
    assert joined == 2
    assert "r1 a b 60\n" in text
    assert "r2 " not in text and "r3 " not in text


def test_nodes_with_other_elements_stay():
    text, _ = mergedevices.join_series(LADDER)
    for kept in ("r4 a 3 5", "r5 3 b 5", "r6 b 4 7", "c1 3 0 0.1f"):
        assert kept in text
    # the fin count 4 is a parameter, not a use of node 4, and node 4 still has a device on it
    assert "N1 4 a 0 0 nmos_lvt" in text


def test_ports_and_expressions_stay():
    text, joined = mergedevices.join_series(".subckt s a b\nr1 a b 1\nr2 b c {1k*rspread}\nr3 c 0 1\n.ends s\n")
    assert joined == 0


def test_series_join_fails_on_unclosed_subcircuit():
    with pytest.raises(mergedevices.MergeError):
        mergedevices.join_series(".subckt s a b\nr1 a 1 1\nr2 1 b 1\n")
    with pytest.raises(mergedevices.MergeError):
        mergedevices.join_series("r1 a 1 1\n.ends s\n")


def test_corner_takes_series_nodes_out_of_kit_cells(tmp_path):
    corner = simlib.Corner(corner_in(tmp_path, PAIR + LADDER), merged=True)
    assert corner.devices == (7, 4, 2, 0)
    kit = tmp_path / "kit.spice"
    kit.write_text(LADDER)
    reduced = corner.kit(kit)
    assert reduced != kit and "r1 a b 60\n" in reduced.read_text()
    assert simlib.Corner(corner_in(tmp_path, PAIR)).kit(kit) == kit


# A cell as the kit's extraction writes it: devices on the nets' terminal nodes, one resistor and
# capacitor network per net, and coupling capacitors in the cell
CELL = """.subckt PM_INV%A vss 22 10 16
c1 1 vss 0.01f $X=0.07
r1 22 1 10.0 $w=1e-08
+ $layer=M1
r2 1 10 5
r3 1 16 5
c2 10 vss 0.02f
.ends
.subckt PM_INV%Y vss 9 3 4
r1 9 3 20
r2 9 4 20
c1 3 vss 0.03f
c2 4 vss 0.01f
.ends
.subckt INV VSS VDD A Y
N0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 nfin=1 $X=0.071
N1 N_M1_d N_M0_g2 VDD VDD pmos_lvt L=2e-08 nfin=1
N2 N_M1_d N_M0_g2 VDD VDD pmos_lvt L=2e-08 nfin=1
x_PM_INV%A vss A N_M0_g N_M0_g2 PM_INV%A
x_PM_INV%Y vss Y N_M0_d N_M1_d
+ PM_INV%Y
cc_1 N_M0_d N_M0_g 0.005f
.ends
"""


def test_wiring_networks_are_shorted_with_their_capacitance_kept():
    print("shorting the wiring networks of an extracted inverter")
    text, reduced, shorted = mergedevices.short_networks(CELL)
    assert (reduced, shorted) == (1, 5)
    assert "PM_INV" not in text and "r1" not in text.lower().split()
    assert "N0 y a VSS VSS nmos_lvt L=2e-08 nfin=1 $X=0.071" not in text
    assert "N0 y a vss vss nmos_lvt L=2e-08 nfin=1" in text
    assert "N1 y a vdd vdd pmos_lvt L=2e-08 nfin=1" in text
    # the net's own capacitors are summed onto the joined net, the coupling capacitor stays
    assert "cwire0 a vss 3e-17" in text
    assert "cwire1 vss y 4e-17" in text
    assert "cc_1 y a 0.005f" in text
    merged, before, after = mergedevices.merge(text)
    assert (before, after) == (3, 2)


def test_wiring_that_joins_two_ports_is_refused():
    joined = CELL.replace("x_PM_INV%Y vss Y N_M0_d N_M1_d", "x_PM_INV%Y vss Y A N_M1_d")
    with pytest.raises(mergedevices.MergeError, match="joins ports"):
        mergedevices.short_networks(joined)


def test_cells_without_networks_are_unchanged():
    assert mergedevices.short_networks(PAIR) == (PAIR, 0, 0)
    assert mergedevices.short_networks(LADDER) == (LADDER, 0, 0)

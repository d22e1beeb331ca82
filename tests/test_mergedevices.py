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
    assert mergedevices.merge_file(source, target) == (6, 3)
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
    assert corner.devices == (6, 3)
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

"""Start state tests"""
import numpy as np
import pytest

import startstate

NAMES = ["time", "v(xtop.ph0)", "div_out", "vsupply#branch"]
KINDS = ["time", "voltage", "voltage", "current"]


def raw_header(points, binary):
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(NAMES, KINDS))]
    lines.append("Binary:" if binary else "Values:")
    return ("\n".join(lines) + "\n").encode()


def values():
    time = np.array([0.0, 1e-12, 2e-12])
    return np.column_stack([time, [0.1, 0.2, 0.3], [0.0, 0.0, 0.7], [-1e-3, -2e-3, -3e-3]])


def test_read_binary_raw(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_header(3, True) + values().astype("<f8").tobytes())
    names, kinds, data = startstate.read_raw(path)
    assert names == [name.lower() for name in NAMES]
    assert data[2, 1] == pytest.approx(0.3)
    assert startstate.voltages_at(names, kinds, data, 1) == {"xtop.ph0": 0.2, "div_out": 0.0}


def test_read_ascii_raw(tmp_path):
    path = tmp_path / "run.raw"
    rows = "".join(f"{index}\t" + "\n\t".join(f"{value:.6e}" for value in row) + "\n"
                   for index, row in enumerate(values()))
    path.write_bytes(raw_header(3, False) + rows.encode())
    names, _, data = startstate.read_raw(path)
    assert startstate.column(names, data, "xtop.ph0") == pytest.approx([0.1, 0.2, 0.3])


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_header(3, True) + values().astype("<f8").tobytes()[:-8])
    with pytest.raises(ValueError):
        startstate.read_raw(path)
    path.write_bytes(b"Title: nothing\n")
    with pytest.raises(ValueError):
        startstate.read_raw(path)


def test_ic_lines_hold_every_node():
    voltages = {f"n{index}": index * 0.01 for index in range(65)}
    cards = startstate.ic_lines(voltages, per_line=30)
    assert len(cards) == 3 and all(card.startswith(".ic ") for card in cards)
    assert sum(card.count("v(") for card in cards) == 65
    assert "v(n12)=0.12" in " ".join(cards)
    with pytest.raises(ValueError):
        startstate.ic_lines({})


def test_start_index_needs_divider_low():
    time = np.arange(10) * 1e-10
    divided = np.array([0, 0, 0.7, 0.7, 0, 0, 0, 0, 0.7, 0.7])
    assert startstate.start_index(time, divided, 0.7, 0.0, 6.5e-10) == 6
    with pytest.raises(ValueError):
        startstate.start_index(time, divided, 0.7, 0.0, 3.2e-10)
    with pytest.raises(ValueError):
        startstate.start_index(time, divided, 0.7, 9.5e-10, 9.9e-10)


def test_compare_signs_and_limits():
    rows = startstate.compare({"vbn": 0.300, "vp": 0.290}, {"vbn": 0.3004, "vp": 0.284}, {"vbn": 1e-3, "vp": 5e-3})
    assert rows[0][3] == pytest.approx(0.4e-3) and rows[0][-1]
    assert rows[1][3] == pytest.approx(-6e-3) and not rows[1][-1]
    assert "NO" in startstate.table(rows, "check")
    with pytest.raises(ValueError):
        startstate.compare({"vbn": 0.3}, {}, {"vbn": 1e-3})


def test_gate_names_map_onto_the_loop_run():
    import loop
    values = {"ph90": 0.1, "xring.xstage1.tail": 0.2, "xbuf_ph45.mid": 0.3, "out_ph180": 0.4, "out_ph135": 0.5,
              "vsource": 0.43, "qib": 0.6, "xdrive_en.n_a_3": 0.7, "n.xdac.nm1#di": 0.8, "dac_on": 0.7}
    renamed = loop.rename(values, loop.GATE_NETS, loop.GATE_BLOCKS)
    assert renamed == {"xtop.ph90": 0.1, "xtop.xring.xstage1.tail": 0.2, "xtop.xbuf45.mid": 0.3, "clk180": 0.4,
                       "xtop.dum135": 0.5, "vring": 0.43, "xtop.i_bitb": 0.6}


CELLS = """.subckt wire vss a b
r1 a 1 10
c1 1 vss 0.1f
r2 1 b 10
.ends wire
.subckt gate vss vdd a y
N0 n_d n_g vss vss nmos_lvt l=20n nfin=2
x1 vss a n_g wire
x2 vss y n_d wire
c1 n_g 0 0.2f
cc n_d n_float 0.1f
.ends gate
.subckt top vdd vss in out
xinv vss vdd in mid gate
r1 mid out 5
c1 out vss 1f
.ends top
"""


def test_passive_nodes_are_those_of_resistors_and_capacitors():
    print("finding the nodes that only resistors and capacitors touch")
    names = startstate.passive_nodes([CELLS], "top", "xtop.")
    # mid reaches the drain only through resistors
    assert names == {"xtop.xinv.x1.1", "xtop.xinv.x2.1", "xtop.mid"}


def test_device_terminals_ports_and_capacitor_only_nodes_stay_held():
    names = startstate.passive_nodes([CELLS], "top", "xtop.")
    for held in ("xtop.xinv.n_d", "xtop.xinv.n_g", "xtop.xinv.n_float", "xtop.out", "xtop.in"):
        assert held not in names


def test_first_definition_wins():
    other = ".subckt wire vss a b\nN1 a b vss vss nmos_lvt l=20n nfin=1\nr1 a 1 1\nr2 1 b 1\n.ends wire\n"
    assert "mid" in startstate.passive_nodes([CELLS, other], "top", "")
    assert startstate.passive_nodes([other, CELLS], "top", "") == {"xinv.x1.1", "xinv.x2.1"}


def test_passive_nodes_fail_on_missing_or_unclosed_cells():
    with pytest.raises(ValueError):
        startstate.passive_nodes([CELLS], "missing", "")
    with pytest.raises(ValueError):
        startstate.passive_nodes([CELLS.replace(".ends gate\n", "")], "top", "")
    with pytest.raises(ValueError):
        startstate.passive_nodes([CELLS.replace("mid gate\n", "mid gates\n")], "top", "")


def pulses(starts, width=50e-12, step=1e-12, stop=2e-9, high=0.7):
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = high
    return time, value


def test_pulse_rises_after_each_edge():
    time, value = pulses([0.3205e-9, 0.8195e-9, 1.5205e-9])
    delays = startstate.pulse_rises(time, value, 0.35, [0.2e-9, 0.7e-9, 1.4e-9], 0.3e-9)
    assert delays * 1e12 == pytest.approx([121.0, 120.0, 121.0], abs=0.6)


def test_pulse_rises_take_the_first_rise_only():
    time, value = pulses([0.25e-9, 0.45e-9])
    delays = startstate.pulse_rises(time, value, 0.35, [0.2e-9], 0.4e-9)
    assert delays[0] * 1e12 == pytest.approx(50.0, abs=0.6)


def test_missing_or_garbled_pulse_fails():
    time, value = pulses([0.3e-9])
    with pytest.raises(ValueError):
        startstate.pulse_rises(time, value, 0.35, [0.2e-9, 1.0e-9], 0.3e-9)
    value[5] = np.nan
    with pytest.raises(ValueError):
        startstate.pulse_rises(time, value, 0.35, [0.2e-9], 0.3e-9)
    with pytest.raises(ValueError):
        startstate.pulse_rises(time[:-1], value, 0.35, [0.2e-9], 0.3e-9)


@pytest.mark.parametrize("delays, expected", [([102.2, 119.4, 119.7, 119.5], -17.5),
                                              ([119.7, 119.4, 102.2], 17.5),
                                              ([120.0, 119.0, 121.5], -1.5)])
def test_first_cycle_offset_is_the_worst_in_either_order(delays, expected):
    assert startstate.first_cycle_offset(np.asarray(delays) * 1e-12) * 1e12 == pytest.approx(expected)


def test_first_cycle_offset_needs_two_delays():
    with pytest.raises(ValueError):
        startstate.first_cycle_offset([1e-10])
    with pytest.raises(ValueError):
        startstate.first_cycle_offset([1e-10, float("nan")])

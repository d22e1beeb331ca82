"""Port order of the logic co-simulation netlist"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ["clk", "i_bit", "q_bit", "w_bit", "early", "div_clk"]
OUTPUTS = ([f"t{k}" for k in range(1, 64)] + [f"b{k}" for k in range(4)] + [f"band{k}" for k in range(5)]
           + ["coarse0", "coarse1", "ratio0", "ratio1", "bias_en", "settle", "kick", "pump_en",
              "div_en", "lock", "lol", "cal_fail"])


def logical_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def card(lines, prefix):
    found = [line for line in lines if line.lower().startswith(prefix)]
    assert len(found) == 1, f"expected one line starting with {prefix}, found {len(found)}"
    return found[0]


def vectors(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def test_subckt_ports():
    lines = logical_lines(ROOT / "spice/logic_cosim.spice")
    ports = card(lines, ".subckt qclk_logic_spice").split()[2:]
    print(f"subckt has {len(ports)} ports")
    assert ports == ["vdd", "vss"] + INPUTS + OUTPUTS


def test_cosim_vectors_follow_ports():
    lines = logical_lines(ROOT / "spice/logic_cosim.spice")
    inputs, outputs = vectors(card(lines, "acosim"))
    assert inputs == [f"d_{name}" for name in INPUTS]
    assert outputs == [f"d_{name}" for name in OUTPUTS]
    bridge_in, bridge_out = vectors(card(lines, "adac"))
    assert bridge_in == outputs
    assert bridge_out == [f"n_{name}" for name in OUTPUTS]


def test_every_output_has_one_kit_inverter():
    lines = logical_lines(ROOT / "spice/logic_cosim.spice")
    drivers = {}
    for line in lines:
        if line.lower().startswith("xinv_"):
            fields = line.split()
            assert fields[-1] == "INVx1_ASAP7_75t_L" and fields[1:3] == ["vss", "vdd"]
            drivers[fields[4]] = fields[3]
    assert drivers == {name: f"n_{name}" for name in OUTPUTS}


def test_wrapper_packs_84_outputs():
    text = (ROOT / "rtl/qclk_cosim.sv").read_text()
    widths = [int(high) + 1 for high in re.findall(r"output\s+logic\s+\[(\d+):0\]", text)]
    print(f"wrapper output ports: {widths}")
    assert sum(widths) == len(OUTPUTS)
    assert all(width < 32 for width in widths)

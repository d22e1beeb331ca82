"""Ring loads of the gate run against the analog top"""
import re
from pathlib import Path

import pytest

import loop
import tuning

TOP = Path(__file__).resolve().parents[1] / "spice/qclk_analog.spice"
SUPPLIES = {"vdd", "0"}


def top_instances():
    """Instance names of the analog top and the nets on each, without the loop's xtop prefix"""
    text = re.sub(r"\n\+", " ", TOP.read_text())
    instances = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            instances[fields[0].lower()] = fields[1:-1]
    return instances


def load_lines():
    # as the gate run draws them, with the partners released from a source of their own
    return [line.split() for line in tuning.ring_loads(cell_loads=True, release_partners=True) if line[:1] in "xX"]


def test_every_ring_load_maps_to_an_instance_of_the_top():
    print("gate run blocks against the analog top")
    instances = top_instances()
    for fields in load_lines():
        assert fields[0] in loop.GATE_BLOCKS, f"{fields[0]} has no name in the loop run"
        assert loop.GATE_BLOCKS[fields[0]].removeprefix("xtop.") in instances


def test_every_ring_load_net_maps_to_a_net_of_the_loop():
    print("gate run nets against the analog top")
    nets = {net.lower() for each in top_instances().values() for net in each}
    for fields in load_lines():
        for net in fields[1:-1]:
            if net in SUPPLIES:
                continue
            assert net in loop.GATE_NETS, f"{net} of {fields[0]} has no name in the loop run"
            mapped = loop.GATE_NETS[net]
            assert mapped.removeprefix("xtop.") in nets or not mapped.startswith("xtop."), mapped


def test_each_ring_pair_carries_a_sampler_on_each_clock():
    print("samplers on both clocks at every ring node pair")
    pairs = {}
    for fields in load_lines():
        if fields[-1] == "sampler":
            pairs.setdefault(tuple(fields[4:6]), []).append(fields[3])
    assert len(pairs) == 4
    assert all(sorted(clocks) == ["samplerclk", "samplerclkb"] for clocks in pairs.values())


def test_top_pairs_match_the_gate_run():
    print("antiphase samplers of the analog top")
    instances = top_instances()
    for angle, plus, minus in tuning.ANTIPHASE:
        nets = instances[f"xanti{angle}"]
        assert nets[2:5] == ["refsb", plus, minus]
    assert instances["xrefsb"][2:4] == ["refs", "refsb"]


@pytest.mark.parametrize("name", ["xsami", "xanti0", "xsamplerclkb"])
def test_unmapped_block_is_caught(name, monkeypatch):
    monkeypatch.delitem(loop.GATE_BLOCKS, name)
    with pytest.raises(AssertionError):
        test_every_ring_load_maps_to_an_instance_of_the_top()

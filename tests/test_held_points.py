"""Held operating points of the replica and the DAC, on operating points written by hand"""
import pytest

import presets
import simlib


class Corner:
    vdd = 0.7


def fake_block_run(values):
    def run(corner, name, body, analysis):
        assert analysis == "op"
        return dict(values)
    return run


def stub_current_blocks(monkeypatch, seen):
    def blocks(corner, coarse, code, vring):
        seen.append((coarse, code, vring))
        return []
    monkeypatch.setattr(presets, "current_blocks", blocks)


def test_dac_point_keeps_only_the_regulator_nodes(monkeypatch):
    print("DAC regulator nodes taken from the current blocks' operating point, the rest dropped")
    values = {f"xdac.{node}": 0.4 for node in presets.DAC_NODES}
    values.update({"xdac.xunit_1.mid": 0.43, "vbpf": 0.29, "xbias.vbp": 0.3})
    seen = []
    stub_current_blocks(monkeypatch, seen)
    monkeypatch.setattr(presets, "block_run", fake_block_run(values))
    held = presets.dac_point(Corner(), "preset_c2_b0", 2, 512, 0.43)
    assert sorted(held) == sorted(f"xdac.{node}" for node in presets.DAC_NODES)
    assert seen == [(2, 512, 0.43)]


def test_dac_point_missing_node_fails(monkeypatch):
    print("an operating point without the dump node")
    values = {f"xdac.{node}": 0.4 for node in presets.DAC_NODES if node != "dump"}
    stub_current_blocks(monkeypatch, [])
    monkeypatch.setattr(presets, "block_run", fake_block_run(values))
    with pytest.raises(simlib.SimulationError, match="dump"):
        presets.dac_point(Corner(), "gate", 1, 512, 0.43)


def test_replica_point_keeps_the_replica_top_nodes(monkeypatch):
    print("replica nodes at its top level kept, device-internal and other nodes dropped")
    values = {f"xrep.{node}": 0.4 for node in presets.REPLICA_NODES}
    values.update({"xrep.x5.n_6_1": 0.7, "xrep.nm1#di": 0.4, "ref_d": 0.7})
    monkeypatch.setattr(presets, "block_run", fake_block_run(values))
    held = presets.replica_point(Corner(), 0.43)
    assert sorted(held) == sorted(f"xrep.{node}" for node in presets.REPLICA_NODES)


def test_replica_point_missing_regulator_fails(monkeypatch):
    print("an operating point without the regulator's local supply")
    values = {f"xrep.{node}": 0.4 for node in presets.REPLICA_NODES if node != "vlocal"}
    monkeypatch.setattr(presets, "block_run", fake_block_run(values))
    with pytest.raises(simlib.SimulationError, match="vlocal"):
        presets.replica_point(Corner(), 0.43)

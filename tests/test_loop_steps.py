"""Maximum steps of the loop decks"""
import pytest

import loop
import simlib


class Corner:
    def __init__(self, process):
        self.process = process


@pytest.mark.parametrize("steps, fast, usual", [(loop.SETTLE_MAX_STEP, 1.9e-12, 3.3e-12),
                                               (loop.MAX_STEP, 3e-12, 4e-12)])
def test_step_by_process(steps, fast, usual, monkeypatch):
    print(f"steps {steps}")
    monkeypatch.delenv("QCLK_SETTLE_MAX_STEP", raising=False)
    assert loop.maximum_step(Corner("ff"), steps, "QCLK_SETTLE_MAX_STEP") == pytest.approx(fast, rel=1e-6, abs=0)
    assert loop.maximum_step(Corner("tt"), steps, "QCLK_SETTLE_MAX_STEP") == pytest.approx(usual, rel=1e-6, abs=0)
    assert loop.maximum_step(Corner("ss"), steps, "QCLK_SETTLE_MAX_STEP") == pytest.approx(usual, rel=1e-6, abs=0)


def test_step_from_environment(monkeypatch):
    monkeypatch.setenv("QCLK_SETTLE_MAX_STEP", "2.5e-12")
    assert loop.maximum_step(Corner("ff"), loop.SETTLE_MAX_STEP, "QCLK_SETTLE_MAX_STEP") == pytest.approx(
        2.5e-12, rel=1e-6, abs=0)
    assert loop.maximum_step(Corner("ff"), loop.MAX_STEP) == pytest.approx(3e-12, rel=1e-6, abs=0)


def test_pacer_only_where_the_step_needs_one():
    edges = [0.7e-9 + index / loop.REF_HZ for index in range(4)]
    print("transistor run's pacer at ff and none at tt")
    assert loop.check_pacer(Corner("tt"), edges) == []
    assert any(line.startswith("bpacer0 ") for line in loop.check_pacer(Corner("ff"), edges))


def test_unknown_process_fails():
    with pytest.raises(simlib.SimulationError):
        loop.maximum_step(Corner("sf"), loop.MAX_STEP)


def test_control_block_carries_the_step():
    lines = loop.control(["ph0"], 1e-8, supply=False, max_step=2e-12)
    assert [line for line in lines if line.startswith("tran ")] == ["tran 1p 1.000000e-08 0 2.000e-12 uic"]

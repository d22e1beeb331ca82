"""Maximum steps of the loop decks"""
import pytest

import loop
import simlib


class Corner:
    def __init__(self, process):
        self.process = process


@pytest.mark.parametrize("steps", [loop.SETTLE_MAX_STEP, loop.MAX_STEP])
def test_step_by_process(steps, monkeypatch):
    monkeypatch.delenv("QCLK_SETTLE_MAX_STEP", raising=False)
    assert loop.maximum_step(Corner("ff"), steps, "QCLK_SETTLE_MAX_STEP") == pytest.approx(2e-12)
    assert loop.maximum_step(Corner("tt"), steps, "QCLK_SETTLE_MAX_STEP") == pytest.approx(4e-12)
    assert loop.maximum_step(Corner("ss"), steps, "QCLK_SETTLE_MAX_STEP") == pytest.approx(4e-12)


def test_step_from_environment(monkeypatch):
    monkeypatch.setenv("QCLK_SETTLE_MAX_STEP", "3e-12")
    assert loop.maximum_step(Corner("ff"), loop.SETTLE_MAX_STEP, "QCLK_SETTLE_MAX_STEP") == pytest.approx(3e-12)
    assert loop.maximum_step(Corner("ff"), loop.MAX_STEP) == pytest.approx(2e-12)


def test_unknown_process_fails():
    with pytest.raises(simlib.SimulationError):
        loop.maximum_step(Corner("sf"), loop.MAX_STEP)


def test_control_block_carries_the_step():
    lines = loop.control(["ph0"], 1e-8, supply=False, max_step=2e-12)
    assert [line for line in lines if line.startswith("tran ")] == ["tran 1p 1.000000e-08 0 2.000e-12 uic"]

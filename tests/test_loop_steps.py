"""Step control of the loop decks"""
import re

import pytest

import loop
import simlib


class Corner:
    def __init__(self, process):
        self.process = process


class Fit:
    reference_delay = 18.3e-12
    tdiv = 44.6e-12


def pwl_times(lines):
    physical = "\n".join(lines).splitlines()
    text = " ".join(line.lstrip("+") for line in physical if not line.startswith("*"))
    match = re.fullmatch(r"vsteps steps 0 PWL\(([^)]*)\)", " ".join(text.split()))
    assert match, text[:200]
    values = [float(word) for word in match.group(1).split()]
    return values[0::2], values[1::2]


def test_settle_step_by_process(monkeypatch):
    monkeypatch.delenv("QCLK_SETTLE_MAX_STEP", raising=False)
    assert loop.settle_max_step(Corner("ff")) == pytest.approx(2e-12)
    assert loop.settle_max_step(Corner("tt")) == pytest.approx(4e-12)
    assert loop.settle_max_step(Corner("ss")) == pytest.approx(4e-12)


def test_settle_step_from_environment(monkeypatch):
    monkeypatch.setenv("QCLK_SETTLE_MAX_STEP", "3e-12")
    assert loop.settle_max_step(Corner("ff")) == pytest.approx(3e-12)


def test_unknown_process_fails(monkeypatch):
    monkeypatch.delenv("QCLK_SETTLE_MAX_STEP", raising=False)
    with pytest.raises(simlib.SimulationError):
        loop.settle_max_step(Corner("sf"))


def test_pfd_window_at_fast_process():
    edges = [0.708e-9, 3.208e-9]
    times, levels = pwl_times(loop.pfd_breakpoints(Corner("ff"), Fit(), edges))

    # no level to drive, and time strictly rising
    assert set(levels) == {0.0}
    assert all(later > earlier for earlier, later in zip(times, times[1:]))

    # one window per edge, 2 ps apart, from 40 ps before the divider's edge to 160 ps after
    for edge in edges:
        centre = edge + Fit.reference_delay + Fit.tdiv
        inside = [time for time in times if centre - 50e-12 < time < centre + 170e-12]
        assert inside[0] == pytest.approx(centre - 40e-12, abs=1e-15)
        assert inside[-1] == pytest.approx(centre + 160e-12, abs=1e-15)
        assert len(inside) == 101


def test_no_window_at_other_processes():
    assert loop.pfd_breakpoints(Corner("tt"), Fit(), [1e-9]) == []
    assert loop.pfd_breakpoints(Corner("ss"), Fit(), [1e-9]) == []

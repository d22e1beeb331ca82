"""Phase step of the settling run"""
import numpy as np
import pytest

import loop
import simlib

REFERENCE = 1 / loop.REF_HZ


@pytest.mark.parametrize("frequency", [3.18e9, 3.2e9, 3.23e9])
def test_shift_is_the_step_within_one_reference_period(frequency):
    print(f"step shift at {frequency / 1e9:.2f} GHz")
    shift = loop.step_shift(frequency)
    assert -REFERENCE / 2 <= shift < REFERENCE / 2
    assert (shift + loop.STEP_PERIODS / frequency) / REFERENCE == pytest.approx(0.0, abs=1e-9)


def trajectory(after, before=3.0):
    period = 312.5e-12
    ref = 1.25e-9 + 23.5e-12 + REFERENCE * np.arange(10)
    errors = np.array([6.0, before, after, 2.0, 60.0, 110.0, -150.0, -120.0, -95.0, -75.0]) * 1e-12
    return ref, errors, period


def test_step_from_the_natural_error_passes():
    print("step taken from a ring 10 ps late before it")
    ref, errors, period = trajectory(-66.0, before=10.0)
    loop.check_step(ref, errors, period, ref[loop.STEP_EDGE])


def test_step_that_ignores_the_natural_error_fails():
    ref, errors, period = trajectory(-78.1, before=12.0)
    with pytest.raises(simlib.SimulationError, match="off"):
        loop.check_step(ref, errors, period, ref[loop.STEP_EDGE])


def test_step_within_tolerance_passes():
    ref, errors, period = trajectory(-76.0)
    loop.check_step(ref, errors, period, ref[loop.STEP_EDGE] + 2e-12)


@pytest.mark.parametrize("after", [-60.0, -96.0, 78.1])
def test_step_off_fails(after):
    ref, errors, period = trajectory(after)
    with pytest.raises(simlib.SimulationError, match="off"):
        loop.check_step(ref, errors, period, ref[loop.STEP_EDGE])


def test_no_edge_near_the_moved_edge_fails():
    ref, errors, period = trajectory(-78.0)
    with pytest.raises(simlib.SimulationError, match="no sampler clock edge"):
        loop.check_step(ref, errors, period, ref[-1] + REFERENCE)


def test_no_edge_before_the_moved_edge_fails():
    ref, errors, period = trajectory(-78.0)
    with pytest.raises(simlib.SimulationError, match="before the moved"):
        loop.check_step(ref, errors, period, ref[0])

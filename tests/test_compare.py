"""Model against run comparison tests"""
import numpy as np
import pytest

import compare
from model import LoopParameters, simulate

FIELDS = dict(loop_gain=0.25, dac_gain_s=0.45e-12, latency_cycles=2, ring_period_s=312.5e-12, ratio=8,
              window_delay_s=33e-12, early_offset_s=23e-12, acquire_gear=6, track_gear=0)


def params(**changes):
    return LoopParameters(**dict(FIELDS, **changes))


def test_settling_interval():
    assert compare.settling_interval(np.array([30, 10, 3, 1.5, -1, 0.5]) * 1e-12) == 4
    assert compare.settling_interval(np.array([30, 10, 3, 1.5, -1, 2.5]) * 1e-12) == 6
    assert compare.settling_interval(np.zeros(5)) == 1


def test_settling_run_against_its_own_model_agrees():
    run = simulate(params(), -134e-12, 480.3, 481, 120)
    errors = np.concatenate(([0.0, 0.0], run.errors))
    codes = np.concatenate(([481, 481], run.codes))
    modelled, measured, rms, relative = compare.settle_comparison(params(), errors, codes, 2, 480.3)
    assert rms < 1e-15
    assert measured[0] == pytest.approx(-134e-12)


def test_settling_run_with_half_the_gain_disagrees():
    run = simulate(params(loop_gain=0.125), -134e-12, 480.3, 481, 120)
    _, _, rms, relative = compare.settle_comparison(params(), run.errors, run.codes, 0, 480.3)
    assert relative > 0.05


def test_transistor_run_against_its_own_model_agrees():
    run = simulate(params(), 25e-12, 480.0, 480, 10, locked=True, null_s=-3e-12)
    _, total, rms, gain = compare.check_comparison(params(), run.errors, 480, 480.0, -3e-12)
    assert total < 1e-6


def test_transistor_run_with_double_the_gain_or_the_wrong_null_disagrees():
    fast = simulate(params(loop_gain=0.5), 25e-12, 480.0, 480, 10, locked=True)
    _, total, _, gain = compare.check_comparison(params(), fast.errors, 480, 480.0, 0.0)
    assert gain > 40
    assert total > 40
    shifted = simulate(params(), 25e-12, 480.0, 480, 10, locked=True, null_s=-6e-12)
    _, total, rms, _ = compare.check_comparison(params(), shifted.errors, 480, 480.0, 0.0)
    assert rms > 10


def test_garbled_runs_fail():
    with pytest.raises(ValueError):
        compare.settle_comparison(params(), [1e-12, 2e-12], [480, 480], 0, 480.0)
    with pytest.raises(ValueError):
        compare.settle_comparison(params(), [1e-12] * 10, [480] * 9, 0, 480.0)
    with pytest.raises(ValueError):
        compare.check_comparison(params(), [25e-12, np.nan, 10e-12, 5e-12, 3e-12], 480, 480.0, 0.0)

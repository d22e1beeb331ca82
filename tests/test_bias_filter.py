"""Filtered bias level from two ring runs"""
import numpy as np
import pytest

import bias_filter

TIME = np.linspace(0.0, 9.5e-9, 2000)


def relax(start, level, tau):
    return level + (start - level) * np.exp(-TIME / tau)


@pytest.mark.parametrize("level, tau", [(0.2393, 360e-9), (0.2890, 300e-9), (0.3337, 250e-9)])
def test_level_and_time_constant_from_two_starts(level, tau):
    upper, lower = relax(level - 0.0002, level, tau), relax(level - 0.0012, level, tau)
    found, found_tau = bias_filter.equilibrium(TIME, upper, lower)
    print(f"level {level:.4f} V, tau {tau * 1e9:.0f} ns: found {found:.6f} V, {found_tau * 1e9:.1f} ns")
    assert found == pytest.approx(level, abs=2e-6)
    assert found_tau == pytest.approx(tau, rel=0.02)


def test_level_above_both_starts_and_below_both():
    above = bias_filter.equilibrium(TIME, relax(0.2400, 0.2450, 360e-9), relax(0.2390, 0.2450, 360e-9))
    below = bias_filter.equilibrium(TIME, relax(0.2500, 0.2450, 360e-9), relax(0.2490, 0.2450, 360e-9))
    assert above[0] == pytest.approx(0.2450, abs=2e-5) and below[0] == pytest.approx(0.2450, abs=2e-5)


def test_swapped_or_garbled_runs_fail():
    upper, lower = relax(0.2391, 0.2393, 360e-9), relax(0.2381, 0.2393, 360e-9)
    with pytest.raises(ValueError):
        bias_filter.equilibrium(TIME, lower, upper)
    garbled = upper.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        bias_filter.equilibrium(TIME, garbled, lower)
    with pytest.raises(ValueError):
        bias_filter.equilibrium(TIME, upper[:-1], lower)
    with pytest.raises(ValueError):
        bias_filter.equilibrium(TIME, upper, lower, begin=9.49e-9)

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


def test_jitter_of_a_falling_density_without_the_loop():
    print("jitter of a 1/f density with the loop's high-pass taken out")
    frequency = np.logspace(6, np.log10(200e6), 47)
    density = 1e-8 * 1e6 / frequency
    gain = 3.0
    found = bias_filter.high_passed_jitter(frequency, density, gain, 1e-9)
    scale = (gain * 1e-2 / (2 * np.pi)) ** 2
    expected = np.sqrt(scale * (1 / 1e6 ** 3 - 1 / 200e6 ** 3) / 3)
    assert abs(found / expected - 1) < 0.01


def test_jitter_falls_with_the_loop():
    print("the loop's high-pass takes most of a low-frequency density away")
    frequency = np.logspace(6, np.log10(200e6), 47)
    density = 1e-8 * 1e6 / frequency
    open_loop = bias_filter.high_passed_jitter(frequency, density, 3.0, 1e-9)
    closed = bias_filter.high_passed_jitter(frequency, density, 3.0, 0.25)
    assert closed < 0.2 * open_loop


def test_jitter_refuses_a_garbled_spectrum():
    print("a spectrum out of order or with a missing point is refused")
    with pytest.raises(ValueError):
        bias_filter.high_passed_jitter([2e6, 1e6], [1e-9, 1e-9], 1.0, 0.25)
    with pytest.raises(ValueError):
        bias_filter.high_passed_jitter([1e6, 2e6], [1e-9], 1.0, 0.25)


NOISE_LOG = """iring_dc = 0.000178
noise_table: f_hz vbpf_v vp_v
noise_row: 1e6 7.0E-09 1.0E-08
noise_row: 5e6 1.4E-09 6.5E-09
"""


def test_noise_table_read_by_its_heading():
    print("noise table read by the names of its heading")
    columns, rows = bias_filter.noise_rows(NOISE_LOG)
    assert columns == ["f_hz", "vbpf_v", "vp_v"]
    assert rows[1]["vp_v"] == 6.5e-9


def test_noise_table_with_a_short_row_fails():
    print("a noise row short of a column fails")
    with pytest.raises(ValueError):
        bias_filter.noise_rows(NOISE_LOG + "noise_row: 20e6 3.0E-10\n")
    with pytest.raises(ValueError):
        bias_filter.noise_rows("iring_dc = 0.000178\n")

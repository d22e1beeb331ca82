"""Ring frequency from the half periods of the four phase pairs"""
import numpy as np
import pytest

import tuning

FREQUENCY = 3.21e9
PERIOD = 1 / FREQUENCY


def crossings(frequency=FREQUENCY, stop=3e-9):
    """Each pair's crossings, the pairs an eighth of a period apart"""
    time = np.arange(0.0, stop, 0.2e-12)
    return [tuning.edges_of(time, np.sin(2 * np.pi * (frequency * time - pair / 8))) for pair in range(4)]


@pytest.mark.parametrize("start", [1.0e-9, 1.0e-9 + PERIOD / 3])
def test_known_frequency_in_three_quarters_of_a_period(start):
    print(f"window of 0.75 periods from {start * 1e9:.4f} ns")
    frequency, first, last = tuning.pair_frequency(crossings(), start, start + 0.75 * PERIOD)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert start < first < last < start + 0.75 * PERIOD


def test_slower_ring_reads_slower():
    slow, _, _ = tuning.pair_frequency(crossings(0.5 * FREQUENCY), 1e-9, 1e-9 + 0.75 / (0.5 * FREQUENCY))
    print(f"half the frequency reads {slow / 1e9:.4f} GHz")
    assert slow == pytest.approx(0.5 * FREQUENCY, rel=1e-4)


def test_window_without_a_half_period_fails():
    with pytest.raises(ValueError, match="half periods"):
        tuning.pair_frequency(crossings(), 1e-9, 1e-9 + 0.2 * PERIOD)


def test_window_after_the_record_fails():
    with pytest.raises(ValueError):
        tuning.pair_frequency(crossings(stop=1e-9), 2e-9, 2e-9 + PERIOD)


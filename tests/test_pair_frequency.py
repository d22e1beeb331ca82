"""Ring frequency from the crossings of the four phase pairs"""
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
def test_known_frequency_in_one_and_a_quarter_periods(start):
    print(f"window of 1.25 periods from {start * 1e9:.4f} ns")
    frequency, first, last = tuning.pair_frequency(crossings(), start, start + 1.25 * PERIOD)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert start < first < last < start + 1.25 * PERIOD


def test_slower_ring_reads_slower():
    slow, _, _ = tuning.pair_frequency(crossings(0.5 * FREQUENCY), 1e-9, 1e-9 + 1.25 / (0.5 * FREQUENCY))
    print(f"half the frequency reads {slow / 1e9:.4f} GHz")
    assert slow == pytest.approx(0.5 * FREQUENCY, rel=1e-4)


def test_window_without_a_whole_period_fails():
    with pytest.raises(ValueError, match="fewer than a whole period"):
        tuning.pair_frequency(crossings(), 1e-9, 1e-9 + 0.9 * PERIOD)


def test_unequal_half_periods_cancel():
    """Rising half periods 1% shorter than falling ones in every pair"""
    time = np.arange(0.0, 3e-9, 0.1e-12)
    phase = FREQUENCY * time
    pairs = []
    for pair in range(4):
        cycle = (phase - pair / 8) % 1.0
        pairs.append(np.where(cycle < 0.4975, 1.0, -1.0) * np.abs(np.sin(np.pi * cycle / 0.4975))
                     * np.where(cycle < 0.4975, 1.0, 0.0)
                     - np.where(cycle >= 0.4975, np.abs(np.sin(np.pi * (cycle - 0.4975) / 0.5025)), 0.0))
    edges = [tuning.edges_of(time, wave) for wave in pairs]
    print("rising half period 0.995 of the falling one")
    for start in (1.0e-9, 1.0e-9 + PERIOD / 5, 1.0e-9 + PERIOD / 2):
        frequency, _, _ = tuning.pair_frequency(edges, start, start + 1.25 * PERIOD)
        assert frequency == pytest.approx(FREQUENCY, rel=2e-4)


def test_window_after_the_record_fails():
    with pytest.raises(ValueError):
        tuning.pair_frequency(crossings(stop=1e-9), 2e-9, 2e-9 + PERIOD)


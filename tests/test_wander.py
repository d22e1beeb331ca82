"""Ring wander and period record"""
import numpy as np
import pytest

import measure

PS = 1e-12
T_RING = 312.5 * PS
T_REF = 2.5e-9


def modulated(depths):
    """Ring edges whose period is T(1 + m) for the first four periods of each reference cycle and
    T(1 - m) for the last four, one depth m per cycle, with a steady cycle before and after, and
    the reference edges 0.1 ps ahead of the ring edges where the period changes"""
    periods = np.concatenate([np.repeat([T_RING * (1 + depth), T_RING * (1 - depth)], 4) for depth in [0, *depths, 0]])
    ring = np.concatenate(([0.0], np.cumsum(periods)))
    clock = (np.arange(len(depths) + 1) + 1) * T_REF - 0.1 * PS
    return ring, clock


def test_square_modulation_gives_its_triangle():
    print("ring period 1% slow for half of each reference cycle")
    ring, clock = modulated([0.01] * 4)
    period, edges, lag, spans = measure.ring_wander(ring, clock)
    assert period == pytest.approx(T_RING, rel=1e-3)
    assert edges.size == 32 and lag.size == 32
    assert spans == pytest.approx([4 * 0.01 * T_RING] * 4, rel=0.03)


def test_twice_the_depth_gives_twice_the_wander():
    print("twice the modulation depth")
    spans = measure.ring_wander(*modulated([0.01] * 4))[3]
    doubled = measure.ring_wander(*modulated([0.02] * 4))[3]
    assert np.array(doubled) / np.array(spans) == pytest.approx([2.0] * 4, rel=0.01)


def test_late_edge_reads_as_positive_lag():
    print("one ring edge 0.8 ps late")
    ring = np.arange(41) * T_RING
    ring[20] += 0.8 * PS
    clock = np.array([1, 9, 17, 25, 33]) * T_RING + 10 * PS
    period, edges, lag, spans = measure.ring_wander(ring, clock)
    assert lag[edges == ring[20]][0] == pytest.approx(0.8 * PS, abs=0.05 * PS)
    assert max(spans) == pytest.approx(0.8 * PS, abs=0.05 * PS)


def test_steady_ring_off_the_reference_multiple_has_no_wander():
    print("steady ring at 3.21 GHz against 400 MHz")
    ring = 7 * PS + np.arange(90) / 3.21e9
    clock = 0.1e-9 + np.arange(5) * T_REF
    period, _, lag, spans = measure.ring_wander(ring, clock)
    assert period == pytest.approx(1 / 3.21e9, rel=1e-9)
    assert max(spans) < 1e-16 and abs(lag).max() < 1e-16


@pytest.mark.parametrize("depths, worst", [([0.01, 0.004, 0.004], 0), ([0.004, 0.004, 0.01], 2)])
def test_spans_follow_their_cycles_in_both_orders(depths, worst):
    print(f"cycle {worst + 1} modulated most")
    spans = measure.ring_wander(*modulated(depths))[3]
    assert int(np.argmax(spans)) == worst
    assert spans[worst] == pytest.approx(4 * 0.01 * T_RING, rel=0.1)


SKEW = np.array([0.0, 2.1, -1.3, 0.6, 3.0, -2.4, 1.1, -0.8]) * PS


def eight_phases(amplitude, skew=SKEW, cycles=4):
    """Crossings of all four phase pairs, rising and falling, with a static skew for each and a
    phase that swings by amplitude as a cosine over each reference cycle"""
    number = np.arange(8 * 8 * (cycles + 2))
    times = number * T_RING / 8
    times = times + skew[number % 8] + amplitude * np.cos(2 * np.pi * times / T_REF)
    return times, (np.arange(cycles + 1) + 1) * T_REF - 0.1 * PS


def test_static_skew_between_phases_is_not_wander():
    print("eight phase crossings with static skew only")
    period, _, lag, spans = measure.ring_wander(*eight_phases(0.0), classes=8)
    assert period == pytest.approx(T_RING, rel=1e-9)
    assert max(spans) < 1e-16
    assert min(measure.ring_wander(*eight_phases(0.0))[3]) > 4 * PS


@pytest.mark.parametrize("amplitude", [0.4 * PS, 0.8 * PS])
def test_cosine_wander_over_eight_phases(amplitude):
    print(f"eight phase crossings swinging by {amplitude / PS:.1f} ps")
    spans = measure.ring_wander(*eight_phases(amplitude), classes=8)[3]
    assert spans == pytest.approx([2 * amplitude] * 4, rel=0.03)


RING, CLOCK = modulated([0.01] * 3)
BROKEN = {
    "missing ring": (None, CLOCK),
    "missing clock": (RING, None),
    "empty ring": ([], CLOCK),
    "text": (["a"] * RING.size, CLOCK),
    "nan": (np.where(np.arange(RING.size) == 5, np.nan, RING), CLOCK),
    "unsorted": (RING[[0, 2, 1] + list(range(3, RING.size))], CLOCK),
    "ring edge dropped": (np.delete(RING, 9), CLOCK),
    "one clock edge": (RING, CLOCK[:1]),
    "clock outside the ring": (RING, CLOCK + 3e-9),
    "clock too fast": (RING, np.arange(12) * 2 * T_RING),
    "classes not a count": (RING, CLOCK, 0),
    "more classes than crossings": (RING, CLOCK, 8),
}


@pytest.mark.parametrize("case", BROKEN, ids=str)
def test_broken_input_fails(case):
    print(f"ring wander with {case}")
    with pytest.raises(ValueError):
        measure.ring_wander(*BROKEN[case])


def square_clock(high_first):
    time = np.linspace(0, 5e-9, 5001)
    clock = np.where((time % T_REF) < T_REF / 2, 0.7, 0.0)
    return time, clock if high_first else 0.7 - clock


@pytest.mark.parametrize("high_first", [True, False])
def test_period_record_levels(high_first):
    print(f"period record, clock {'high' if high_first else 'low'} first")
    time, clock = square_clock(high_first)
    ring = 0.1e-9 + np.arange(14) * T_RING
    ring[5:] += 2 * PS
    periods, levels = measure.period_record(ring, time, clock, 0.35)
    assert periods == pytest.approx(np.where(np.arange(13) == 4, T_RING + 2 * PS, T_RING), abs=1e-16)
    first, second = (1, 0) if high_first else (0, 1)
    # the clock turns every 1.25 ns, inside the 4th, 8th and 12th periods
    assert levels.tolist() == [first] * 3 + [-1] + [second] * 3 + [-1] + [first] * 3 + [-1] + [second]


@pytest.mark.parametrize("ring, time, clock", [
    (None, *square_clock(True)),
    ([1e-10], *square_clock(True)),
    (np.arange(3) * 1e-10, None, square_clock(True)[1]),
    (np.arange(3) * 1e-10, square_clock(True)[0], np.full(5001, np.nan)),
    (np.arange(3) * 1e-10 + 4.9e-9, *square_clock(True)),
])
def test_period_record_rejects_broken_input(ring, time, clock):
    with pytest.raises(ValueError):
        measure.period_record(ring, time, clock, 0.35)

"""Divider and reference delays of the preset search"""
import numpy as np
import pytest

import presets

VDD, VRING, PERIOD = 0.7, 0.43, 312.5e-12
RELEASE = presets.DIVIDER_RELEASE


def ramp(time, rises, falls, high, edge=10e-12):
    """Trapezoid wave from 0 to high, with each edge centred on its given time"""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    knots, levels = zip(*points)
    return np.interp(time, knots, levels)


def waves(release_only=False, tdiv=47e-12, twin=31e-12):
    """Ring difference, div_out and win with a glitch at the release and one count after it"""
    time = np.arange(0.0, 4.0e-9, 0.5e-12)
    difference = VRING * np.sin(2 * np.pi * (time - PERIOD / 4) / PERIOD)
    crossings = PERIOD / 4 + PERIOD * np.arange(13)
    count = crossings[(crossings > RELEASE + 2.2e-9)][0]
    divided_rises = [RELEASE + 30e-12] + ([] if release_only else [count + tdiv])
    window_rises = [RELEASE + 20e-12] + ([] if release_only else [count - PERIOD / 2 + twin])
    divided = ramp(time, divided_rises, [rise + 0.2e-9 for rise in divided_rises], VDD)
    window = ramp(time, window_rises, [rise + 0.2e-9 for rise in window_rises], VDD)
    return time, difference, divided, window


def test_known_delays():
    print("divider delays from a synthetic ring and divider")
    timing = presets.ring_divider_delays(*waves(), RELEASE, VDD)
    assert timing["tdiv"] == pytest.approx(47e-12, abs=0.05e-12)
    assert timing["twin"] == pytest.approx(31e-12, abs=0.05e-12)


def test_swapped_ring_phases_move_both_delays_by_half_a_period():
    print("ph0 and ph180 swapped")
    time, difference, divided, window = waves()
    timing = presets.ring_divider_delays(time, -difference, divided, window, RELEASE, VDD)
    assert timing["tdiv"] == pytest.approx(47e-12 + PERIOD / 2, abs=0.05e-12)
    assert timing["twin"] == pytest.approx(31e-12 + PERIOD / 2, abs=0.05e-12)


def test_release_glitch_alone_fails():
    with pytest.raises(ValueError, match="no edge after its release"):
        presets.ring_divider_delays(*waves(release_only=True), RELEASE, VDD)


def test_garbled_wave_fails():
    time, *columns = waves()
    with pytest.raises(ValueError):
        presets.ring_divider_delays(time[:-5], *columns, RELEASE, VDD)


def reference_waves(delay=23.5e-12):
    time = np.arange(0.0, 0.6e-9, 0.5e-12)
    source = ramp(time, [presets.REFERENCE_EDGE], [presets.REFERENCE_EDGE + 1.25e-9], VDD)
    refs = VDD - ramp(time, [presets.REFERENCE_EDGE + delay], [presets.REFERENCE_EDGE + delay + 1.25e-9], VDD)
    return time, source, refs


@pytest.mark.parametrize("delay", [18e-12, 36e-12])
def test_reference_delay(delay):
    print(f"reference delay of {delay * 1e12:.0f} ps")
    assert presets.reference_delays(*reference_waves(delay), VDD) == pytest.approx(delay, abs=0.05e-12)


def test_reference_without_a_sampler_edge_fails():
    time, source, refs = reference_waves()
    with pytest.raises(ValueError, match="no reference edge at the samplers"):
        presets.reference_delays(time, source, np.full_like(refs, VDD), VDD)


def test_reference_without_a_source_edge_fails():
    time, source, refs = reference_waves()
    with pytest.raises(ValueError, match="no rising edge"):
        presets.reference_delays(time, np.zeros_like(source), refs, VDD)

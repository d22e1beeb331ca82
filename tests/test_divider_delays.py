"""Divider and reference delays of the preset search"""
import numpy as np
import pytest

import presets

VDD, VRING, PERIOD = 0.7, 0.43, 312.5e-12


def ramp(time, rises, falls, high, edge=10e-12):
    """Trapezoid wave from 0 to high, with each edge centred on its given time"""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    knots, levels = zip(*points)
    return np.interp(time, knots, levels)


def waves(release_only=False, tdiv=47e-12, twin=31e-12, reference=23.5e-12):
    time = np.arange(0.0, 3.6e-9, 0.5e-12)
    clock = np.arange(PERIOD / 4, 3.6e-9, PERIOD)
    ck0 = ramp(time, clock, clock + PERIOD / 2, VRING)
    ck180 = ramp(time, clock + PERIOD / 2, clock + PERIOD, VRING)

    # release glitches, then the first count's edges
    divided_rises = [0.53e-9] + ([] if release_only else [clock[9] + tdiv])
    window_rises = [0.52e-9] + ([] if release_only else [clock[8] + PERIOD / 2 + twin])
    divided = ramp(time, divided_rises, [rise + 0.2e-9 for rise in divided_rises], VDD)
    window = ramp(time, window_rises, [rise + 0.2e-9 for rise in window_rises], VDD)
    source = ramp(time, [presets.FIRST_EDGE], [presets.FIRST_EDGE + 1.25e-9], VDD)
    refs = VDD - ramp(time, [presets.FIRST_EDGE + reference], [presets.FIRST_EDGE + reference + 1.25e-9], VDD)
    return time, ck0, ck180, divided, window, source, refs


def test_known_delays():
    print("divider delays from synthetic waves")
    timing = presets.divider_delays(*waves(), VDD)
    assert timing["tdiv"] == pytest.approx(47e-12, abs=0.05e-12)
    assert timing["twin"] == pytest.approx(31e-12, abs=0.05e-12)
    assert timing["reference"] == pytest.approx(23.5e-12, abs=0.05e-12)


def test_release_glitch_alone_fails():
    with pytest.raises(ValueError, match="no edge after its release"):
        presets.divider_delays(*waves(release_only=True), VDD)


def test_missing_reference_edge_fails():
    time, ck0, ck180, divided, window, source, refs = waves()
    with pytest.raises(ValueError):
        presets.divider_delays(time, ck0, ck180, divided, window, source, np.full_like(refs, VDD), VDD)


def test_garbled_wave_fails():
    time, *columns = waves()
    with pytest.raises(ValueError):
        presets.divider_delays(time[:-5], *columns, VDD)

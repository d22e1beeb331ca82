"""Landing of the coarse and band searches on the tuning sweep's readings"""
import math

import pytest

import tuning

MHZ = 1e6


def table(bases):
    """Band 0 at DAC zero from bases (GHz) by coarse setting, 20 MHz less a band, 200 MHz more at full scale"""
    def frequency(coarse, band, full):
        return bases[coarse] * 1e9 - 20 * MHZ * band + 200 * MHZ * full
    return frequency


@pytest.mark.parametrize("target, coarse, band, margin", [
    (3.0e9, 2, 4, math.log(3.0 / 2.92) * 100),
    (3.1e9, 2, 0, math.log(3.2 / 3.1) * 100),
    (1.5e9, 0, 29, math.log(1.5 / 1.42) * 100),
])
def test_landing_and_the_nearer_end_of_the_dac_range(target, coarse, band, margin):
    landed = tuning.search(table([2.0, 2.5, 3.0, 3.5]), target)
    print(f"{target / 1e9:.1f} GHz: coarse {landed[0]}, band {landed[1]}, {landed[2]:.3f}%")
    assert landed[:2] == (coarse, band)
    assert landed[2] == pytest.approx(margin, rel=1e-9)


def test_target_below_the_slowest_band_is_outside():
    coarse, band, margin = tuning.search(table([2.0, 2.5, 3.0, 3.5]), 1.2e9)
    print(f"1.2 GHz: coarse {coarse}, band {band}, {margin:.2f}%")
    assert (coarse, band) == (0, 31) and margin == pytest.approx(math.log(1.2 / 1.38) * 100)


def test_target_in_a_gap_between_coarse_settings_is_outside():
    coarse, band, margin = tuning.search(table([2.0, 3.0, 3.5, 4.0]), 2.5e9)
    print(f"2.5 GHz across the gap: coarse {coarse}, band {band}, {margin:.2f}%")
    assert (coarse, band) == (0, 0) and margin == pytest.approx(math.log(2.2 / 2.5) * 100)


@pytest.mark.parametrize("bad", [0.0, float("nan")])
def test_a_missing_reading_fails(bad):
    def frequency(coarse, band, full):
        return bad if (coarse, band) == (2, 4) else table([2.0, 2.5, 3.0, 3.5])(coarse, band, full)
    with pytest.raises(ValueError):
        tuning.search(frequency, 3.0e9)

"""Band and code of the preset search from one ring run"""
import math

import pytest

import presets
import simlib

SHARE, STEP, TARGET = 1.8e-4, 0.016, 3.2e9


def test_code_on_the_band_of_the_run():
    frequency = TARGET * math.exp(-100 * SHARE)
    print(f"run at code 456 reads {frequency / 1e9:.4f} GHz, 100 codes short of the target")
    assert presets.place(frequency, 11, 456, TARGET, SHARE, STEP) == (11, 556)


@pytest.mark.parametrize("codes, band, code", [(-380, 15, 488), (380, 7, 536)])
def test_band_moves_when_the_code_nears_an_end(codes, band, code):
    print(f"target {codes} codes from a run at code 512 of band 11")
    frequency = TARGET * math.exp(-codes * SHARE)
    assert presets.place(frequency, 11, 512, TARGET, SHARE, STEP) == (band, code)


def test_faster_run_needs_fewer_codes():
    slow = presets.place(TARGET * 0.999, 11, 500, TARGET, SHARE, STEP)
    fast = presets.place(TARGET * 1.001, 11, 500, TARGET, SHARE, STEP)
    print(f"codes {slow[1]} for a slow run and {fast[1]} for a fast one")
    assert slow[0] == fast[0] == 11 and slow[1] > 500 > fast[1]


def test_band_outside_the_bank_fails():
    with pytest.raises(simlib.SimulationError, match="outside the bank"):
        presets.place(TARGET * 0.7, 0, 512, TARGET, SHARE, STEP)


def test_wrong_sign_of_share_fails():
    with pytest.raises(ValueError):
        presets.place(TARGET, 11, 512, TARGET, -SHARE, STEP)

"""Band bank step measure"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bandbank  # noqa: E402


def binary(weights, unit=0.25e-15, base=7e-15):
    return [base + unit * sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)
            for code in range(1 << len(weights))]


def test_even_bank_reads_zero():
    worst, mean = bandbank.nonlinearity(binary([1, 2, 4, 8, 16]))
    assert worst == pytest.approx(0, abs=1e-9)
    assert mean == pytest.approx(0.25e-15)


def test_heavy_top_bit_reads_its_excess():
    # top bit of 20 units in place of 16: step 15 to 16 is 5 units, mean (35 / 31) units
    worst, _ = bandbank.nonlinearity(binary([1, 2, 4, 8, 20]))
    assert worst == pytest.approx(5 / (35 / 31) - 1, rel=1e-6)


def test_reversed_bits_read_far_off():
    worst, _ = bandbank.nonlinearity(binary([16, 8, 4, 2, 1]))
    assert worst > 10


def test_falling_bank_fails():
    with pytest.raises(ValueError):
        bandbank.nonlinearity(list(reversed(binary([1, 2, 4, 8, 16]))))


def test_too_few_codes_fail():
    with pytest.raises(ValueError):
        bandbank.nonlinearity([1e-15, 2e-15])

"""Settled value, loop gain and model agreement tests"""
import numpy as np
import pytest

import agreement

PS = 1e-12


def decay(settled, amplitude, ratio, cycles=10):
    return settled + amplitude * ratio ** np.arange(cycles)


def test_settled_value_of_an_exponential():
    settled, ratio, residual = agreement.settled_fit(decay(3.2 * PS, 25 * PS, 0.74))
    assert settled == pytest.approx(3.2 * PS, abs=0.01 * PS)
    assert ratio == pytest.approx(0.74, abs=1e-4)
    assert residual < 0.01 * PS


def test_settled_value_keeps_its_sign():
    settled, _, _ = agreement.settled_fit(decay(-4.0 * PS, 30 * PS, 0.7))
    assert settled == pytest.approx(-4.0 * PS, abs=0.01 * PS)


def test_settled_residual_reads_noise():
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 0.3 * PS, 10)
    _, _, residual = agreement.settled_fit(decay(0, 25 * PS, 0.75) + noise)
    assert 0.1 * PS < residual < 0.6 * PS


def test_loop_gain_of_first_order_decay():
    assert agreement.loop_gain(decay(2 * PS, 25 * PS, 0.75)) == pytest.approx(0.25, abs=1e-9)
    assert agreement.loop_gain(decay(0, 25 * PS, 0.5)) == pytest.approx(0.5, abs=1e-9)


def test_model_error_takes_the_larger_part():
    run = decay(0, 25 * PS, 0.75)
    # same gain, offset by 1 ps: the RMS part is 4% of a 25 ps step
    total, rms, gain = agreement.model_error_pct(run + 1 * PS, run, 25 * PS)
    assert rms == pytest.approx(4.0, abs=1e-6)
    assert gain == pytest.approx(0.0, abs=1e-6)
    assert total == pytest.approx(4.0, abs=1e-6)
    # gain 0.5 against 0.25 is a 100% difference, whichever trajectory is the model
    total, _, gain = agreement.model_error_pct(decay(0, 25 * PS, 0.5), run, 25 * PS)
    assert gain == pytest.approx(100.0, abs=1e-6)
    assert total == pytest.approx(100.0, abs=1e-6)
    total, _, gain = agreement.model_error_pct(run, decay(0, 25 * PS, 0.5), 25 * PS)
    assert gain == pytest.approx(50.0, abs=1e-6)


def test_model_error_of_a_swapped_sign():
    run = decay(0, 25 * PS, 0.75)
    total, rms, _ = agreement.model_error_pct(-run, run, 25 * PS)
    assert total > 50


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, np.nan, 2.0, 3.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_garbled_trajectory_fails(values):
    with pytest.raises(ValueError):
        agreement.settled_fit(values)


def test_mismatched_lengths_and_zero_step_fail():
    run = decay(0, 25 * PS, 0.75)
    with pytest.raises(ValueError):
        agreement.model_error_pct(run[:-1], run, 25 * PS)
    with pytest.raises(ValueError):
        agreement.model_error_pct(run, run, 0.0)


def test_run_that_does_not_settle_fails():
    growing = 25 * PS * 1.1 ** np.arange(10)
    with pytest.raises(ValueError):
        agreement.model_error_pct(growing, growing, 25 * PS)

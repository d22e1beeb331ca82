"""Per-cycle loop model"""
import math

import numpy as np
import pytest

from model import (LoopParameters, ParameterError, bandwidth_hz, closed_loop, integral_gain, peaking_db,
                   proportional_bandwidth_hz, sampler_bits, sigma_delta_codes, simulate, sweep)

REFERENCE_HZ = 400e6
FIELDS = dict(loop_gain=0.25, dac_gain_s=0.5e-12, latency_cycles=2, ring_period_s=312.5e-12, ratio=8,
              window_delay_s=33e-12, early_offset_s=23e-12, acquire_gear=6, track_gear=0)


def params(**changes):
    return LoopParameters(**dict(FIELDS, **changes))


@pytest.mark.parametrize("gain, expected_mhz", [(0.17, 11.9), (0.25, 18.4), (0.37, 30.0)])
def test_bandwidth_of_the_proportional_loop(gain, expected_mhz):
    # cos w = 1 - g^2 / (2 (1 - g)) for g / (z - 1 + g)
    closed_form = proportional_bandwidth_hz(gain, REFERENCE_HZ)
    sampled = bandwidth_hz(params(loop_gain=gain))
    print(f"g {gain}: {sampled / 1e6:.3f} MHz, closed form {closed_form / 1e6:.3f} MHz")
    assert sampled == pytest.approx(closed_form, rel=1e-6)
    assert closed_form / 1e6 == pytest.approx(expected_mhz, abs=0.05)
    assert abs(closed_loop(params(loop_gain=gain), closed_form)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_proportional_loop_does_not_peak_and_integral_path_does():
    assert peaking_db(params()) == 0.0
    # one whole LSB a cycle in 2 ps of noise, the first loop's coarse integral path
    coarse = integral_gain(params(), 2e-12, gear=6)
    fine = integral_gain(params(), 2e-12)
    assert fine == pytest.approx(0.5 / 64 * math.sqrt(2 / math.pi) / 2, rel=1e-9)
    assert coarse == pytest.approx(64 * fine, rel=1e-9)
    print(f"peaking {peaking_db(params(), fine):.3f} dB fine, {peaking_db(params(), coarse):.2f} dB coarse")
    assert 0.2 < peaking_db(params(), fine) < 0.5
    assert peaking_db(params(), coarse) > 3
    assert bandwidth_hz(params(), fine) > bandwidth_hz(params())


@pytest.mark.parametrize("latency", [1, 2, 3])
def test_bang_bang_limit_cycle(latency):
    # With g = 1 the error is the code one cycle late, e[n+1] = k (code[n] - code_0), and a
    # decision reaches the error latency + 1 cycles after its sample. The relay then walks the
    # code one LSB a cycle through a triangle of peak (latency + 1/2) k and period 4 latency + 2.
    dac_gain = 0.4e-12
    run = simulate(params(loop_gain=1.0, dac_gain_s=dac_gain, latency_cycles=latency), 0.0, 500.5, 500, 300,
                   gear_manual=True)
    tail = run.errors[100:]
    rising = np.nonzero((tail[:-1] < 0) & (tail[1:] > 0))[0]
    periods = set(np.diff(rising).tolist())
    print(f"latency {latency}: periods {periods}, peak {tail.max() * 1e12:.3f} ps")
    assert periods == {4 * latency + 2}
    assert tail.max() == pytest.approx((latency + 0.5) * dac_gain, rel=1e-9)
    assert tail.min() == pytest.approx(-(latency + 0.5) * dac_gain, rel=1e-9)


@pytest.mark.parametrize("fraction", [0, 1, 23, 40, 63])
def test_sigma_delta_mean_is_the_fraction(fraction):
    codes = sigma_delta_codes([500 * 64 + fraction] * 64 * 3)
    assert set(codes) <= {500, 501}
    assert np.mean(codes) == pytest.approx(500 + fraction / 64, abs=1e-12)
    assert sum(codes[:64]) == 64 * 500 + fraction


def test_sampler_bits_follow_the_wiring():
    p = params()
    early_ring = sampler_bits(10e-12, p)
    assert (early_ring.i_bit, early_ring.q_bit, early_ring.w_bit, early_ring.early) == (1, 0, 1, 0)
    assert sampler_bits(-10e-12, p).i_bit == 0
    assert sampler_bits(50e-12, p).early == 1 and sampler_bits(-50e-12, p).early == 0
    assert sampler_bits(100e-12, p).q_bit == 1 and sampler_bits(-100e-12, p).q_bit == 1
    # the window lags by d: the late strip above T/2 reads inside, its mirror below -T/2 + d outside
    assert sampler_bits(170e-12, p).w_bit == 1 and sampler_bits(170e-12, p).i_bit == 0
    assert sampler_bits(-140e-12, p).w_bit == 0
    # a whole ring period off reads aligned in i and q but outside the window
    slipped = sampler_bits(312.5e-12 + 5e-12, p)
    assert (slipped.i_bit, slipped.q_bit, slipped.w_bit) == (1, 0, 0)


def test_loop_converges_from_either_side():
    for start in (-60e-12, 60e-12):
        run = simulate(params(), start, 480.3, 480, 300)
        assert abs(run.errors[-20:]).max() < 2e-12, f"from {start * 1e12:.0f} ps"


def test_sweep_reports_descent_and_lock_rise():
    result = sweep(params(), 480.3, phases=6, offsets=(-40, 40), cycles=700)
    print(result)
    assert result.runs == 12 and result.late_lock == 0
    assert 20 < result.descent_cycles < 160
    assert result.lock_rise_mean_s < 1e-12


def test_missing_field_fails():
    values = dict(FIELDS)
    del values["latency_cycles"]
    with pytest.raises(ParameterError, match="latency_cycles"):
        LoopParameters.from_mapping(values)
    with pytest.raises(TypeError):
        LoopParameters(**values)


@pytest.mark.parametrize("name, value", [
    ("loop_gain", float("nan")), ("loop_gain", -0.2), ("loop_gain", "0.25"), ("dac_gain_s", -0.5e-12),
    ("dac_gain_s", 0.5), ("ring_period_s", 312.5), ("ring_period_s", float("inf")), ("latency_cycles", 0),
    ("latency_cycles", 2.0), ("ratio", 16), ("window_delay_s", 33.0), ("early_offset_s", -1e-12),
    ("track_gear", True), ("dnl_lsb", np.zeros(10)), ("dnl_lsb", np.full(1024, np.nan))])
def test_garbled_field_fails(name, value):
    with pytest.raises(ParameterError, match=name):
        params(**{name: value})


def test_unknown_field_fails():
    with pytest.raises(ParameterError, match="gain_db"):
        LoopParameters.from_mapping(dict(FIELDS, gain_db=3.0))


def test_dnl_moves_the_ring():
    table = np.zeros(1024)
    table[481] = 0.5
    plain = simulate(params(loop_gain=1.0), 0.0, 470.0, 481, 3, gear_manual=True)
    bent = simulate(params(loop_gain=1.0, dnl_lsb=table), 0.0, 470.0, 481, 3, gear_manual=True)
    assert bent.errors[1] - plain.errors[1] == pytest.approx(0.5 * 0.5e-12, rel=1e-9)


@pytest.mark.parametrize("order", [(30, 90), (90, 30)])
def test_sweep_keeps_the_worst_run(monkeypatch, order):
    import importlib

    from model.loop import Trajectory

    # the package's sweep function hides the module of the same name
    sweeping = importlib.import_module("model.sweep")

    # each stand-in run settles at its own cycle and locks 70 cycles later with a mean error of 1 ps per 30 cycles
    settles = iter(order)

    def stand_in(params, phase, code_zero, start, cycles, **options):
        settled = next(settles)
        errors = np.full(cycles, 5e-12)
        errors[settled:] = settled / 30 * 1e-12 / 2
        return Trajectory(errors, np.zeros(cycles, dtype=int), [], np.zeros(cycles, dtype=int),
                          np.ones(cycles, dtype=bool), np.zeros((cycles, 4), dtype=int), settled + 70, 0)

    monkeypatch.setattr(sweeping, "simulate", stand_in)
    result = sweeping.sweep(params(), 480.3, phases=2, offsets=(40,), cycles=300)
    assert result.descent_cycles == 90
    assert result.lock_rise_mean_s == pytest.approx(1.5e-12)
    assert result.descent_case[0] == pytest.approx((order.index(90) + 0.5) / 2 * 2.5e-9 - 1.25e-9)


def test_locked_start_decays_to_the_null_at_the_tracking_gear():
    # g = 0.25 from +25 ps with the pump's null at -3 ps: e[n] = -3 + 28 * 0.75^n ps, plus what
    # the code's one-LSB dither adds through k = 0.5 ps
    run = simulate(params(), 25e-12, 480.0, 480, 10, locked=True, null_s=-3e-12)
    assert run.states[0] == "LOCK"
    assert np.all(run.gears == 0)
    assert np.ptp(run.codes) <= 1
    dither = [sum(0.5e-12 * (run.codes[m] - 480) * 0.75 ** (n - 1 - m) for m in range(n)) for n in range(10)]
    expected = -3e-12 + 28e-12 * 0.75 ** np.arange(10) + np.asarray(dither)
    assert np.max(abs(run.errors - expected)) < 0.01e-12
    assert run.errors[-1] == pytest.approx(-3e-12 + 28e-12 * 0.75 ** 9, abs=2.1e-12)


def test_locked_start_with_the_null_on_the_other_side():
    run = simulate(params(), -20e-12, 480.0, 480, 10, locked=True, null_s=4e-12)
    assert run.errors[-1] == pytest.approx(4e-12 - 24e-12 * 0.75 ** 9, abs=2.1e-12)
    assert run.errors[-1] > 0


def test_settled_from_counts_the_last_excursion():
    from model import settled_from
    assert settled_from(np.array([30, -5, 1, 2.5, 1.9, -0.5]) * 1e-12) == 4
    assert settled_from(np.array([1, -1.5, 0.5]) * 1e-12) == 0
    assert settled_from(np.array([1, -1.5, 3.0]) * 1e-12) == 3

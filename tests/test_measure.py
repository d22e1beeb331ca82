"""Measurement tests"""
import math

import numpy as np
import pytest

import measure

PS = 1e-12
F_RING = 3.2e9
F_REF = 400e6
T_RING = 1 / F_RING


def sampled(stop, step=1 * PS, seed=1):
    """Sorted sample times with a jittered step, as a variable-step simulator writes them"""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step))
    return np.concatenate(([0.0], np.cumsum(steps)))


def test_crossings_rising_and_falling():
    time = sampled(3e-9)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.5, +1)
    falling = measure.crossings(time, value, 0.5, -1)
    assert rising == pytest.approx(np.arange(3) * 1e-9 + 1e-9 / 12, abs=0.01 * PS)
    assert falling == pytest.approx(np.arange(3) * 1e-9 + 5e-9 / 12, abs=0.01 * PS)


def test_edge_times_of_differential():
    time = sampled(2e-9)
    swing = 0.1 * np.sin(2 * np.pi * F_RING * (time - 10 * PS))
    plus, minus = 0.5 + swing, 0.5 - swing
    rising = measure.edge_times(time, plus, minus)
    assert rising[:3] == pytest.approx(10 * PS + np.arange(3) * T_RING, abs=0.01 * PS)
    assert measure.edge_times(time, minus, plus, -1) == pytest.approx(rising, abs=1e-18)
    assert measure.edge_times(time, plus, minus, -1)[0] == pytest.approx(10 * PS + T_RING / 2, abs=0.01 * PS)


def test_frequency():
    assert measure.frequency(np.arange(33) * T_RING + 7 * PS) == pytest.approx(F_RING, rel=1e-9)
    time = sampled(5e-9)
    edges = measure.crossings(time, np.sin(2 * np.pi * 2.4e9 * time), 0.0, +1)
    assert measure.frequency(edges) == pytest.approx(2.4e9, rel=1e-6)


@pytest.mark.parametrize("delay, expected", [(10 * PS, 10 * PS), (-10 * PS, -10 * PS), (0.6 * T_RING, -0.4 * T_RING)])
def test_phase_error_sign_and_wrap(delay, expected):
    time = sampled(12e-9)
    ring = measure.crossings(time, np.sin(2 * np.pi * F_RING * time), 0.0, +1)
    ref = measure.crossings(time, np.sin(2 * np.pi * F_REF * (time - delay)), 0.0, +1)
    ref = ref[ref > 1e-9]
    errors = measure.phase_error(ring, ref, T_RING)
    assert errors.size == ref.size
    assert errors == pytest.approx(np.full(ref.size, expected), abs=0.02 * PS)


def test_phase_error_rejects_wrong_period_and_missing_ring():
    ring = np.arange(40) * T_RING
    with pytest.raises(ValueError):
        measure.phase_error(ring, [5e-9], 1 / F_REF)
    with pytest.raises(ValueError):
        measure.phase_error(ring, [ring[-1] + 2 * T_RING], T_RING)
    with pytest.raises(ValueError):
        measure.phase_error(np.delete(ring, [20, 21]), [ring[20] + 10 * PS], T_RING)


def test_static_phase_error_uses_last_cycles():
    errors = [100 * PS] * 10 + [3 * PS] * 31 + [5 * PS]
    assert measure.static_phase_error(errors, 32) == pytest.approx((31 * 3 + 5) / 32 * PS)
    assert measure.static_phase_error(errors, 1) == pytest.approx(5 * PS)
    with pytest.raises(ValueError):
        measure.static_phase_error(errors[:31], 32)


def pulses(time, starts, width, vdd=0.7, edge=8 * PS):
    """Trapezoid pulses of the given width at half height, one at each start"""
    value = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
        value += vdd * (rise - fall)
    return value


@pytest.mark.parametrize("up_width, dn_width", [(62 * PS, 50 * PS), (50 * PS, 71 * PS), (55 * PS, 55 * PS)])
def test_pfd_error_known_widths(up_width, dn_width):
    time = sampled(40 / F_REF)
    centres = (np.arange(40) + 0.5) / F_REF
    up = pulses(time, centres + 40 * PS, up_width)
    dn = pulses(time, centres + 45 * PS, dn_width)
    error = measure.pfd_error(time, up, dn, 0.35, centres, 1 / F_REF)
    assert error == pytest.approx(up_width - dn_width, abs=0.05 * PS)


def test_pfd_error_uses_last_cycles():
    time = sampled(41 / F_REF)
    centres = (np.arange(40) + 0.5) / F_REF
    widths = np.where(np.arange(40) < 8, 90 * PS, 60 * PS)
    up = sum(pulses(time, [centre + 40 * PS], width) for centre, width in zip(centres, widths))
    dn = pulses(time, centres + 40 * PS, 50 * PS)
    assert measure.pfd_error(time, up, dn, 0.35, centres, 1 / F_REF, 32) == pytest.approx(10 * PS, abs=0.05 * PS)
    with pytest.raises(ValueError):
        measure.pfd_error(time, up, dn, 0.35, centres, 1 / F_REF, 41)


@pytest.mark.parametrize("fault", ["stuck high", "straddles", "no dn", "wrong period"])
def test_pfd_error_rejects_bad_pulses(fault):
    time = sampled(36 / F_REF)
    centres = (np.arange(36) + 0.5) / F_REF
    period = 1 / F_REF
    up = pulses(time, centres + 40 * PS, 60 * PS)
    dn = pulses(time, centres + 40 * PS, 50 * PS)
    if fault == "stuck high":
        up = np.where(time > 20 / F_REF, 0.7, up)
    elif fault == "straddles":
        up = pulses(time, centres + period / 2 - 10 * PS, 60 * PS)
    elif fault == "no dn":
        dn = dn[:-1]
    else:
        period = 0.5 / F_REF
    with pytest.raises(ValueError):
        measure.pfd_error(time, up, dn, 0.35, centres, period)


def test_locked():
    w, q, errors = [0] * 8 + [1] * 32, [1] * 8 + [0] * 32, [T_RING] * 8 + [3 * PS] * 32
    assert measure.locked(w, q, errors, T_RING) == 1
    assert measure.locked(w[:-1] + [0], q, errors, T_RING) == 0
    assert measure.locked(w, q[:-1] + [1], errors, T_RING) == 0
    assert measure.locked(w, q, [0.9 * T_RING / 8] * 40, T_RING) == 1
    assert measure.locked(w, q, [-1.1 * T_RING / 8] * 40, T_RING) == 0
    with pytest.raises(ValueError):
        measure.locked(w[:-1] + [2], q, errors, T_RING)
    with pytest.raises(ValueError):
        measure.locked(w[:31], q[:31], errors, T_RING)


def test_power():
    time = sampled(10e-9, step=10 * PS)
    current = 1e-3 * (1 + time / 10e-9)
    assert measure.power(time, current, 0.7, 2.5e-9, 7.5e-9) == pytest.approx(0.7 * 1.5e-3, rel=1e-9)
    assert measure.power(time, current, 0.7, 0.0, time[-1]) == pytest.approx(0.7e-3 * (1 + time[-1] / 20e-9), rel=1e-9)
    with pytest.raises(ValueError):
        measure.power(time, -current, 0.7, 2.5e-9, 7.5e-9)
    with pytest.raises(ValueError):
        measure.power(time, current, 0.7, 7.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        measure.power(time, current, 0.7, 2.5e-9, 20e-9)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_takes_larger_sideband(upper, lower):
    time = sampled(16 / F_REF)
    value = (np.sin(2 * np.pi * F_RING * time) + upper * np.sin(2 * np.pi * (F_RING + F_REF) * time)
             + lower * np.sin(2 * np.pi * (F_RING - F_REF) * time))
    assert measure.spur_dbc(time, value, F_RING, F_REF) == pytest.approx(-40.0, abs=0.1)


def test_spur_of_phase_modulation_off_bin():
    time = sampled(20.3 / F_REF)
    carrier = F_RING + F_REF / 40
    value = 0.3 + 0.2 * np.sin(2 * np.pi * carrier * time + 0.02 * np.sin(2 * np.pi * F_REF * time))
    assert measure.spur_dbc(time, value, F_RING, F_REF) == pytest.approx(20 * math.log10(0.01), abs=0.2)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, value, F_RING / 2, F_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(time[time < 5 / F_REF], value[time < 5 / F_REF], F_RING, F_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, np.sin(2 * np.pi * 450e6 * time), 450e6, F_REF)


def test_overlap_takes_least_pair_in_both_orders():
    tight_first = measure.overlap_pct([3.0e9, 2.8e9, 2.6e9], [3.4e9, 3.1e9, 2.95e9])
    tight_last = measure.overlap_pct([3.0e9, 2.7e9, 2.6e9], [3.4e9, 3.2e9, 2.8e9])
    assert tight_first == pytest.approx(25.0)
    assert tight_last == pytest.approx(20.0)
    assert measure.overlap_pct([3.0e9, 2.6e9], [3.4e9, 2.9e9]) == pytest.approx(-25.0)
    with pytest.raises(ValueError):
        measure.overlap_pct([3.0e9, 2.8e9], [3.4e9, 3.1e9, 2.9e9])
    with pytest.raises(ValueError):
        measure.overlap_pct([3.0e9, 2.8e9], [3.4e9, 2.8e9])


def test_duty_cycle():
    time = sampled(4e-9)
    value = np.sin(2 * np.pi * 1e9 * time)
    assert measure.duty_cycle(time, value, 0.5) == pytest.approx(100 / 3, abs=1e-3)
    assert measure.duty_cycle(time, -value, 0.5) == pytest.approx(100 / 3, abs=1e-3)
    assert measure.duty_cycle(time, value, -0.5) == pytest.approx(200 / 3, abs=1e-3)
    with pytest.raises(ValueError):
        measure.duty_cycle(time[time < 0.9e-9], value[time < 0.9e-9], 0.5)


@pytest.mark.parametrize("skew_deg", [5.0, -5.0])
def test_quadrature_error_sign(skew_deg):
    edges0 = np.arange(20) * T_RING + 3 * PS
    edges90 = edges0 + T_RING * (0.25 + skew_deg / 360)
    assert measure.quadrature_error_deg(edges0, edges90, T_RING) == pytest.approx(skew_deg, abs=1e-6)



NS = 1e-9


def test_settling_time_of_rising_exponential():
    print("settling of a 0.4 V rise with a 10 ns time constant into 1 mV")
    time = sampled(400 * NS, 0.1 * NS)
    value = 0.4 * (1 - np.exp(-time / (10 * NS)))
    moment, final = measure.settling_time(time, value, 1e-3, 50 * NS)
    assert final == pytest.approx(0.4, abs=1e-9)
    assert moment == pytest.approx(10 * NS * math.log(400), rel=1e-3)


def test_settling_time_of_falling_exponential():
    print("settling of a 0.2 V fall onto 0.3 V with a 20 ns time constant")
    time = sampled(400 * NS, 0.1 * NS)
    value = 0.3 + 0.2 * np.exp(-time / (20 * NS))
    moment, final = measure.settling_time(time, value, 1e-3, 50 * NS)
    assert final == pytest.approx(0.3, abs=1e-7)
    assert moment == pytest.approx(20 * NS * math.log(200), rel=1e-3)


def test_settling_time_of_ramp_is_its_last_exit():
    print("settling of a ramp that ends at 100 ns after an overshoot")
    time = np.linspace(0, 300 * NS, 3001)
    value = np.interp(time, [0, 50 * NS, 100 * NS, 300 * NS], [0.0, 0.52, 0.5, 0.5])
    moment, final = measure.settling_time(time, value, 1e-3, 50 * NS)
    assert final == pytest.approx(0.5, abs=1e-12)
    assert moment == pytest.approx(97.5 * NS, rel=1e-6)


def test_settling_time_within_band_from_the_start():
    print("settling of a line already within its band")
    time = sampled(100 * NS, 0.1 * NS)
    moment, final = measure.settling_time(time, 0.45 + 1e-4 * np.exp(-time / NS), 1e-3, 20 * NS)
    assert moment == time[0]
    assert final == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("shape", ["slow exponential", "ramp", "ringing"])
def test_settling_time_of_unsettled_waveform_raises(shape):
    print(f"settling of a {shape} that never settles")
    time = sampled(400 * NS, 0.1 * NS)
    value = {"slow exponential": 0.4 * (1 - np.exp(-time / (200 * NS))),
             "ramp": 1e6 * time,
             "ringing": 0.4 + 5e-3 * np.sin(2 * np.pi * time / (7 * NS))}[shape]
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(time, value, 1e-3, 50 * NS)


@pytest.mark.parametrize("tolerance, window", [(0.0, 50 * NS), (-1e-3, 50 * NS), (1e-3, 400 * NS),
                                               (1e-3, 0.0), (math.nan, 50 * NS)])
def test_settling_time_bad_scalar_raises(tolerance, window):
    time = sampled(400 * NS, 0.1 * NS)
    with pytest.raises(ValueError):
        measure.settling_time(time, np.full(time.size, 0.4), tolerance, window)


GOOD = np.linspace(0, 1e-9, 11)
GARBLED = {
    "empty": [],
    "nan": np.where(np.arange(11) == 4, np.nan, GOOD),
    "missing": None,
    "text": ["a"] * 11,
}
CALLS = {
    "crossings time": lambda bad: measure.crossings(bad, GOOD, 0.5e-9, +1),
    "crossings value": lambda bad: measure.crossings(GOOD, bad, 0.5e-9, +1),
    "edge_times minus": lambda bad: measure.edge_times(GOOD, GOOD, bad),
    "frequency": lambda bad: measure.frequency(bad),
    "phase_error ring": lambda bad: measure.phase_error(bad, GOOD[2:4], 1e-10),
    "phase_error ref": lambda bad: measure.phase_error(GOOD, bad, 1e-10),
    "static_phase_error": lambda bad: measure.static_phase_error(bad, 1),
    "locked w_bits": lambda bad: measure.locked(bad, [0] * 11, GOOD, 1e-10, 1),
    "locked errors": lambda bad: measure.locked([1] * 11, [0] * 11, bad, 1e-10, 1),
    "power time": lambda bad: measure.power(bad, GOOD, 0.7, 0, 1e-9),
    "power current": lambda bad: measure.power(GOOD, bad, 0.7, 0, 1e-9),
    "spur_dbc": lambda bad: measure.spur_dbc(bad, GOOD, F_RING, F_REF),
    "overlap_pct": lambda bad: measure.overlap_pct(bad, GOOD + 1),
    "duty_cycle": lambda bad: measure.duty_cycle(GOOD, bad, 0.5e-9),
    "quadrature_error_deg": lambda bad: measure.quadrature_error_deg(bad, GOOD, 1e-10),
    "pfd_error up": lambda bad: measure.pfd_error(GOOD, bad, GOOD * 0, 0.35, GOOD[2:4], 1e-10, 1),
    "pfd_error dn": lambda bad: measure.pfd_error(GOOD, GOOD * 0, bad, 0.35, GOOD[2:4], 1e-10, 1),
    "settling_time time": lambda bad: measure.settling_time(bad, GOOD * 0, 1e-3, 0.3e-9),
    "settling_time value": lambda bad: measure.settling_time(GOOD, bad, 1e-3, 0.3e-9),
}
UNSORTED = GOOD[[0, 2, 1, 3, 4, 5, 6, 7, 8, 9, 10]]
UNSORTED_CALLS = {name: CALLS[name] for name in
                  ("crossings time", "frequency", "phase_error ring", "phase_error ref", "power time",
                   "spur_dbc", "quadrature_error_deg", "settling_time time")}
SHORT = GOOD[:-1]
UNEQUAL_CALLS = {
    "crossings": lambda: measure.crossings(GOOD, SHORT, 0.5e-9, +1),
    "edge_times": lambda: measure.edge_times(GOOD, GOOD, SHORT),
    "locked": lambda: measure.locked([1] * 11, [0] * 10, GOOD, 1e-10, 1),
    "power": lambda: measure.power(GOOD, SHORT, 0.7, 0, 1e-9),
    "spur_dbc": lambda: measure.spur_dbc(GOOD, SHORT, F_RING, F_REF),
    "overlap_pct": lambda: measure.overlap_pct(GOOD, SHORT + 1),
    "duty_cycle": lambda: measure.duty_cycle(SHORT, GOOD, 0.5e-9),
    "settling_time": lambda: measure.settling_time(GOOD, SHORT, 1e-3, 0.3e-9),
}


@pytest.mark.parametrize("call", CALLS, ids=str)
@pytest.mark.parametrize("garble", GARBLED, ids=str)
def test_garbled_input_raises(call, garble):
    with pytest.raises(ValueError):
        CALLS[call](GARBLED[garble])


@pytest.mark.parametrize("call", UNSORTED_CALLS, ids=str)
def test_unsorted_time_raises(call):
    with pytest.raises(ValueError):
        UNSORTED_CALLS[call](UNSORTED)


@pytest.mark.parametrize("call", UNEQUAL_CALLS, ids=str)
def test_unequal_lengths_raise(call):
    with pytest.raises(ValueError):
        UNEQUAL_CALLS[call]()


@pytest.mark.parametrize("argument", [math.nan, math.inf, None, 0.0, -1e-10, "fast"])
def test_bad_scalar_raises(argument):
    with pytest.raises(ValueError):
        measure.phase_error(GOOD, GOOD[2:4], argument)
    with pytest.raises(ValueError):
        measure.power(GOOD, GOOD, argument, 0, 1e-9)


def test_spur_from_six_reference_periods():
    print("spur of a -40 dBc sideband over six reference periods, carrier off its bin")
    time = sampled(6.6 / F_REF)
    carrier = F_RING * 1.002
    value = np.sin(2 * np.pi * carrier * time) + 0.01 * np.sin(2 * np.pi * (carrier + F_REF) * time)
    assert measure.spur_dbc(time, value, F_RING, F_REF) == pytest.approx(-40.0, abs=0.5)
    with pytest.raises(ValueError, match="needs 6 periods"):
        measure.spur_dbc(time[time < 5.9 / F_REF], value[time < 5.9 / F_REF], F_RING, F_REF)

"""DAC settling, DNL and LSB share"""
import math

import numpy as np
import pytest

import dacmeasure

LSB = 45e-9
START = 1e-9


LEVEL = 20e-6


def step_record(step_lsb, tau, stop=4e-9):
    """An exponential step of step_lsb at START with time constant tau, sampled every picosecond"""
    time = np.arange(0.0, stop, 1e-12)
    rise = np.where(time >= START, 1 - np.exp(-(time - START) / tau), 0.0)
    return time, LEVEL + step_lsb * LSB * rise


def settle(step_lsb, tau, expected=None, stop=4e-9, final=None):
    time, current = step_record(step_lsb, tau, stop)
    final = LEVEL + step_lsb * LSB if final is None else final
    return dacmeasure.step_settling(time, current, START, step_lsb if expected is None else expected, LSB, final)


def test_exponential_settles_at_its_known_time():
    print("one-LSB step with a 0.3 ns time constant, 0.1 LSB band")
    moment, step = settle(1.0, 0.3e-9)
    assert moment == pytest.approx(0.3e-9 * math.log(10), abs=2e-12)
    assert step == pytest.approx(1.0, abs=1e-6)


def test_doubled_time_constant_doubles_the_settling_time():
    fast = settle(-16.0, 0.1e-9, stop=6e-9)[0]
    slow = settle(-16.0, 0.2e-9, stop=6e-9)[0]
    assert slow / fast == pytest.approx(2.0, rel=1e-2)
    assert fast == pytest.approx(0.1e-9 * math.log(160), abs=2e-12)


def test_tail_short_of_the_operating_point_counts():
    # the record levels off 0.08 LSB short of the final level, so the band is entered later
    moment = settle(1.0, 0.3e-9, final=LEVEL + 1.08 * LSB)[0]
    assert moment == pytest.approx(-0.3e-9 * math.log(0.02 / 1.0), abs=5e-12)


def test_step_of_the_wrong_sign_fails():
    with pytest.raises(ValueError, match="expected 1"):
        settle(-1.0, 0.3e-9, expected=1.0)


def test_step_twice_the_expected_size_fails():
    with pytest.raises(ValueError, match="2.000 LSB"):
        settle(2.0, 0.3e-9, expected=1.0)


def test_record_that_ends_off_the_final_level_fails():
    with pytest.raises(ValueError, match="not settled"):
        settle(1.0, 3e-9)


@pytest.mark.parametrize("garble", ["missing", "nan", "short", "outside", "no final"])
def test_missing_or_garbled_record_fails(garble):
    time, current = step_record(1.0, 0.3e-9)
    start, final = START, LEVEL + LSB
    if garble == "missing":
        current = None
    elif garble == "nan":
        current[100] = np.nan
    elif garble == "short":
        current = current[:-1]
    elif garble == "outside":
        start = 5e-9
    else:
        final = None
    with pytest.raises(ValueError):
        dacmeasure.step_settling(time, current, start, 1.0, LSB, final)


def conductances(unit_errors=None):
    """Ideal element conductances (a unit as 16, binary cells as 1 to 8), with unit errors in LSB"""
    g_on = np.array([16.0] * 63 + [1.0, 2.0, 4.0, 8.0])
    for unit, error in (unit_errors or {}).items():
        g_on[unit - 1] += error
    return g_on, g_on.copy()


def test_ideal_elements_give_no_dnl():
    print("ideal divider")
    dnl = dacmeasure.code_dnl(*conductances())
    assert dnl.shape == (1023,)
    assert np.max(np.abs(dnl)) < 1e-9


def test_large_unit_shows_at_its_own_carry():
    print("unit 32 carries half an LSB more")
    dnl = dacmeasure.code_dnl(*conductances({32: 0.5}))
    assert dnl[511] == pytest.approx(0.5, abs=0.01)
    assert int(np.argmax(np.abs(dnl))) == 511


def test_unit_that_draws_more_on_the_dump_steps_where_it_switches():
    # unit 11 draws 24 in place of 16 while on the dump, so the divider's whole changes at code 176
    g_on, g_off = conductances()
    g_off[10] = 24.0
    dnl = dacmeasure.code_dnl(g_on, g_off)
    assert dnl[175] == pytest.approx(176 - 175 * 1023 / 1031 - 1, abs=1e-9)
    assert int(np.argmax(np.abs(dnl))) == 175


@pytest.mark.parametrize("large, small", [(5, 40), (40, 5)])
def test_worst_step_is_found_in_either_order(large, small):
    print(f"unit {large} large and unit {small} small in every run")
    runs = []
    for offset in (-0.05, 0.0, 0.05, 0.02):
        runs.append(dacmeasure.code_dnl(*conductances({large: 0.8 + offset, small: -0.3 + offset})))
    worst, code = dacmeasure.dnl_3sigma(runs)
    assert code == large * 16 - 1
    assert worst == pytest.approx(0.8 + 0.005 + 3 * np.std([-0.05, 0.0, 0.05, 0.02], ddof=1), abs=0.02)


def test_spread_adds_to_the_mean():
    runs = [dacmeasure.code_dnl(*conductances({20: error})) for error in (0.2, -0.2, 0.2, -0.2)]
    worst, code = dacmeasure.dnl_3sigma(runs)
    assert code == 319
    assert worst == pytest.approx(3 * np.std([0.2, -0.2, 0.2, -0.2], ddof=1), abs=0.01)


@pytest.mark.parametrize("garble", ["short", "nan", "negative", "missing"])
def test_garbled_conductances_fail(garble):
    g_on, g_off = conductances()
    if garble == "short":
        g_on = g_on[:-1]
    elif garble == "nan":
        g_off[3] = np.nan
    elif garble == "negative":
        g_on[0] = -1.0
    else:
        g_off = None
    with pytest.raises(ValueError):
        dacmeasure.code_dnl(g_on, g_off)


@pytest.mark.parametrize("runs", [[], [[0.0] * 1023] * 2, [[0.0] * 1022] * 5, "garbled"])
def test_too_few_or_garbled_runs_fail(runs):
    with pytest.raises(ValueError):
        dacmeasure.dnl_3sigma(runs)


def test_lsb_share_from_the_ring_frequencies():
    share, span = dacmeasure.lsb_share(2.7e9, 3.24e9)
    assert share == pytest.approx(math.log(1.2) / 1023 * 100)
    assert span == pytest.approx(20.0)


@pytest.mark.parametrize("zero, full", [(3.2e9, 3.2e9), (3.3e9, 3.2e9), (None, 3.2e9), (-1.0, 3.2e9)])
def test_lsb_share_needs_full_scale_above_zero(zero, full):
    with pytest.raises(ValueError):
        dacmeasure.lsb_share(zero, full)

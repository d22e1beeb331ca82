"""Ring edges from a cycle count and the stand-in's steepness fit"""
import numpy as np
import pytest

import measure

F_RING = 3.2e9


def difference(steep, amplitude=0.42, delay=7e-12, stop=3e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.tanh(steep * np.sin(2 * np.pi * F_RING * (time - delay)))


def test_crossings_of_a_linear_count():
    print("count of 3.2 GHz from 0.3 cycles")
    time = np.arange(0.0, 2e-9, 20e-12)
    edges = measure.integer_crossings(time, F_RING * time + 0.3)
    assert edges[0] == pytest.approx(0.7 / F_RING, abs=1e-16)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1 / F_RING), abs=1e-16)


def test_crossings_follow_a_changing_rate():
    print("count that speeds up by 10% at 1 ns")
    time = np.arange(0.0, 2e-9, 10e-12)
    cycles = np.where(time < 1e-9, F_RING * time, F_RING * 1e-9 + 1.1 * F_RING * (time - 1e-9))
    edges = measure.integer_crossings(time, cycles)
    late = edges[edges > 1.01e-9]
    assert np.diff(late) == pytest.approx(np.full(late.size - 1, 1 / (1.1 * F_RING)), rel=1e-6)
    assert edges[0] == pytest.approx(1 / F_RING, rel=1e-9)


@pytest.mark.parametrize("fault", ["falls", "jumps", "nan", "flat", "missing"])
def test_crossings_reject_bad_counts(fault):
    time = np.arange(0.0, 1e-9, 20e-12)
    cycles = F_RING * time + 0.3
    if fault == "falls":
        cycles[10] = cycles[8]
    elif fault == "jumps":
        cycles[10:] += 0.6
    elif fault == "nan":
        cycles[5] = np.nan
    elif fault == "flat":
        cycles = 0.1 + 1e-3 * time / time[-1] + 1e-6 * np.arange(time.size)
    else:
        cycles = None
    with pytest.raises(ValueError):
        measure.integer_crossings(time, cycles)


@pytest.mark.parametrize("steep", [1.2, 2.4, 3.0])
def test_steepness_known_answer(steep):
    print(f"tanh waveform of steepness {steep}")
    time, value = difference(steep)
    edges = measure.edge_times(time, value, np.zeros_like(value), +1)
    fitted, amplitude = measure.fit_steepness(time, value, edges)
    assert fitted == pytest.approx(steep, rel=0.01)
    assert amplitude == pytest.approx(0.42, rel=0.01)


def test_steepness_follows_each_cycle_period():
    print("ring whose period grows by 5% over the record")
    time = np.arange(0.0, 3e-9, 2e-12)
    cycles = F_RING * time * (1 - 0.025 * time / 3e-9)
    value = 0.4 * np.tanh(2.4 * np.sin(2 * np.pi * cycles))
    edges = measure.integer_crossings(time, cycles)
    assert measure.fit_steepness(time, value, edges)[0] == pytest.approx(2.4, rel=0.01)


def test_steepness_of_an_inverted_waveform_fails():
    print("waveform of the wrong sign against its edges")
    time, value = difference(2.4)
    edges = measure.edge_times(time, value, np.zeros_like(value), +1)
    with pytest.raises(ValueError):
        measure.fit_steepness(time, value, edges + 0.5 / F_RING)


@pytest.mark.parametrize("fault", ["few edges", "sparse", "nan", "square", "missing"])
def test_steepness_rejects_bad_input(fault):
    time, value = difference(2.4)
    edges = measure.edge_times(time, value, np.zeros_like(value), +1)
    if fault == "few edges":
        edges = edges[:2]
    elif fault == "sparse":
        time, value = time[::40], value[::40]
    elif fault == "nan":
        value[100] = np.nan
    elif fault == "square":
        value = 0.42 * np.sign(np.sin(2 * np.pi * F_RING * time * 2.0))
    else:
        value = None
    with pytest.raises(ValueError):
        measure.fit_steepness(time, value, edges)


def test_pfd_null_known_answer():
    print("widths of -(error + 2.5 ps), then of -0.8 * (error - 4 ps)")
    errors = np.array([30.8, 24.4, 15.1, 7.8, 2.2, -1.9, -4.7, -6.8]) * 1e-12
    null, slope = measure.pfd_null(errors, -(errors + 2.5e-12))
    assert null == pytest.approx(-2.5e-12, abs=1e-15) and slope == pytest.approx(-1.0)
    null, slope = measure.pfd_null(errors, -0.8 * (errors - 4e-12))
    assert null == pytest.approx(4e-12, abs=1e-15) and slope == pytest.approx(-0.8)


@pytest.mark.parametrize("fault", ["swapped", "flat", "short", "unequal", "nan"])
def test_pfd_null_rejects_bad_input(fault):
    errors = np.array([30.8, 24.4, 15.1, 7.8, 2.2]) * 1e-12
    widths = -(errors + 2.5e-12)
    if fault == "swapped":
        widths = -widths
    elif fault == "flat":
        errors = np.full(5, 3e-12)
    elif fault == "short":
        errors, widths = errors[:2], widths[:2]
    elif fault == "unequal":
        widths = widths[:4]
    else:
        widths[2] = np.nan
    with pytest.raises(ValueError):
        measure.pfd_null(errors, widths)

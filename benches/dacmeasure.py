"""DAC step and linearity measurements"""
import math

import numpy as np

import measure

UNITS = 63
BINARY = 4
ELEMENTS = UNITS + BINARY
CODES = 1 << (BINARY + 6)


def _levels(name, values, count):
    """Return values as a finite, positive array of count entries"""
    array = measure._series(name, values)
    if array.size != count:
        raise ValueError(f"{name} holds {array.size} values, expected {count}")
    if np.any(array <= 0):
        raise ValueError(f"{name} holds a value that is not positive")
    return array


def step_settling(time, current, start, expected, lsb, final, tolerance=0.1, before_window=0.2e-9):
    """Settling time of one code step into a band around its final level, and the step in LSB

    The record runs from before the step at start to the end of its hold, and final is the
    current at the new code's operating point, so a tail slower than the record still counts.
    The level before the step is the mean over before_window. The settling time runs from start
    to the last moment the current lies outside tolerance LSB of final, and a record that ends
    outside the band has not settled. The step must come within half an LSB (and 2% of a large
    step) of expected, so a step of the wrong sign or size fails.
    """
    time, current = measure._waveform(time, current)
    start = measure._number("start", start)
    expected = measure._number("expected", expected)
    lsb = measure._number("lsb", lsb, positive=True)
    final = measure._number("final", final)
    tolerance = measure._number("tolerance", tolerance, positive=True)
    if not time[0] < start < time[-1]:
        raise ValueError("the step lies outside the record")
    before = current[(time >= start - before_window) & (time < start)]
    if before.size < 2:
        raise ValueError("fewer than two samples before the step")
    step = (final - float(np.mean(before))) / lsb
    if abs(step - expected) > 0.5 + 0.02 * abs(expected):
        raise ValueError(f"the step is {step:.3f} LSB, expected {expected:g} LSB")

    # Interpolate the last exit from the band
    after = time >= start
    deviation = (current[after] - final) / lsb
    moments = time[after]
    if deviation.size < 2:
        raise ValueError("fewer than two samples after the step")
    if abs(deviation[-1]) > tolerance:
        raise ValueError(f"the record ends {deviation[-1]:+.3f} LSB off the final level, it has not settled")
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return 0.0, step
    last = outside[-1]
    before_exit, after_exit = deviation[last], deviation[last + 1]
    target = math.copysign(tolerance, before_exit)
    moment = moments[last] + (target - before_exit) / (after_exit - before_exit) * (moments[last + 1] - moments[last])
    return float(moment - start), step


def transfer(g_on, g_off):
    """Output share of the divided current at every code, from each element's conductance

    g_on and g_off hold the conductance of each element (63 units, then the binary cells of 1, 2,
    4 and 8 LSB) when it is steered to the output and to the dump. The divider splits its source
    current in proportion, so the output at a code is the on-conductance share of the whole.
    """
    g_on = _levels("g_on", g_on, ELEMENTS)
    g_off = _levels("g_off", g_off, ELEMENTS)
    codes = np.arange(CODES)
    states = np.zeros((CODES, ELEMENTS), dtype=bool)
    states[:, :UNITS] = np.arange(UNITS)[None, :] < (codes // 16)[:, None]
    for bit in range(BINARY):
        states[:, UNITS + bit] = (codes >> bit) & 1
    on = states @ g_on
    off = (~states) @ g_off
    return on / (on + off)


def code_dnl(g_on, g_off):
    """DNL of every code step in LSB, with the LSB taken between the end points"""
    curve = transfer(g_on, g_off)
    lsb = (curve[-1] - curve[0]) / (CODES - 1)
    return np.diff(curve) / lsb - 1


def dnl_3sigma(runs):
    """Worst |mean| + 3 sigma over the code steps of several mismatch runs, and that step's first code

    runs holds one DNL curve per run. A step whose spread cannot be taken (fewer than three runs)
    fails.
    """
    try:
        array = np.asarray(runs, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the DNL runs are not numeric") from None
    if array.ndim != 2 or array.shape[1] != CODES - 1:
        raise ValueError(f"expected runs of {CODES - 1} code steps, got shape {array.shape}")
    if array.shape[0] < 3:
        raise ValueError(f"{array.shape[0]} runs are too few for a spread")
    if not np.all(np.isfinite(array)):
        raise ValueError("a DNL run holds a NaN or infinite value")
    bound = np.abs(array.mean(axis=0)) + 3 * array.std(axis=0, ddof=1)
    worst = int(np.argmax(bound))
    return float(bound[worst]), worst


def lsb_share(f_zero, f_full):
    """LSB as a share of the ring's frequency in %, and the span in %, from the frequencies at DAC
    zero and full scale"""
    f_zero = measure._number("f_zero", f_zero, positive=True)
    f_full = measure._number("f_full", f_full, positive=True)
    if f_full <= f_zero:
        raise ValueError(f"full scale ({f_full:.4g} Hz) is not above zero ({f_zero:.4g} Hz)")
    return math.log(f_full / f_zero) / (CODES - 1) * 100, (f_full / f_zero - 1) * 100

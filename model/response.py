"""Sampled closed-loop response"""
import math

import numpy as np

from .logic import FRACTION_BITS

GRID_POINTS = 20001


def proportional_bandwidth_hz(loop_gain, reference_hz):
    """-3 dB point of g / (z - 1 + g) in closed form

    |H|^2 = 1/2 with z = exp(jw) gives (cos w - 1 + g)^2 + sin^2 w = 2 g^2, so
    cos w = 1 - g^2 / (2 (1 - g)).
    """
    if not 0 < loop_gain < 1:
        raise ValueError(f"loop_gain must lie between 0 and 1, got {loop_gain}")
    cosine = 1 - loop_gain ** 2 / (2 * (1 - loop_gain))
    if cosine < -1:
        raise ValueError(f"g = {loop_gain} has no -3 dB point below half the reference")
    return math.acos(cosine) * reference_hz / (2 * math.pi)


def integral_gain(params, noise_s, gear=None):
    """Bang-bang step of the tracking gear linearised with Gaussian noise at the sampler

    The mean decision for an error e in noise of rms sigma is e sqrt(2/pi) / sigma, so the code
    moves 2^gear / 64 sqrt(2/pi) / sigma LSB per second of error each cycle. Returns that gain
    times k, the phase moved per cycle per unit error.
    """
    if not noise_s > 0:
        raise ValueError(f"noise_s must be positive, got {noise_s}")
    gear = params.track_gear if gear is None else gear
    step_lsb = 2.0 ** gear / 2 ** FRACTION_BITS
    return params.dac_gain_s * step_lsb * math.sqrt(2 / math.pi) / noise_s


def closed_loop(params, frequency_hz, integral=0.0):
    """Ring phase against reference phase, H = G / (1 + G)

    G = (g + integral z^(1 - L) / (z - 1)) / (z - 1): the pump acts within the cycle, and the
    integral path's code reaches the DAC L cycles after its sample.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) * params.reference_period_s)
    open_loop = (params.loop_gain + integral * z ** (1 - params.latency_cycles) / (z - 1)) / (z - 1)
    return open_loop / (1 + open_loop)


def _grid(params):
    nyquist = 0.5 / params.reference_period_s
    return np.linspace(nyquist / GRID_POINTS, nyquist, GRID_POINTS)


def bandwidth_hz(params, integral=0.0):
    """First frequency where |H| falls through -3 dB, refined by bisection"""
    grid = _grid(params)
    magnitude = np.abs(closed_loop(params, grid, integral))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the closed loop stays above -3 dB up to half the reference")
    if below[0] == 0:
        raise ValueError("the closed loop is below -3 dB at the lowest frequency")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(closed_loop(params, middle, integral)) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def peaking_db(params, integral=0.0):
    """Largest gain of the closed loop up to half the reference, in dB, at least 0"""
    magnitude = np.abs(closed_loop(params, _grid(params), integral))
    return max(0.0, 20 * math.log10(float(magnitude.max())))

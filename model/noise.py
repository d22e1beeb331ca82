"""Random jitter budget"""
import math

import numpy as np

from .response import closed_loop

LOWER_HZ, UPPER_HZ = 1e6, 200e6
GRID_POINTS = 4001


class NoiseError(ValueError):
    pass


def grid(lower=LOWER_HZ, upper=UPPER_HZ, points=GRID_POINTS):
    """Offset frequencies of the integration, spaced evenly on a log scale"""
    if not 0 < lower < upper:
        raise NoiseError(f"the band {lower} to {upper} Hz is empty")
    return np.geomspace(lower, upper, points)


def integrate(frequency_hz, density):
    """Trapezoidal integral of a one-sided density over its frequencies"""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency_hz.shape != density.shape or frequency_hz.size < 2:
        raise NoiseError("the density needs one value at each of at least two frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a density must be finite and not negative")
    if np.any(np.diff(frequency_hz) <= 0):
        raise NoiseError("the frequencies must rise")
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency_hz)))


def resample(frequency_hz, density, onto):
    """A simulated density on another frequency grid, interpolated on log scales

    The spectrum must cover the new grid, so a run that stopped short fails here.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    onto = np.asarray(onto, dtype=float)
    if frequency_hz.size < 2 or frequency_hz.shape != density.shape:
        raise NoiseError("a spectrum needs one value at each of at least two frequencies")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("a simulated density must be finite and positive")
    if onto.min() < frequency_hz.min() * (1 - 1e-9) or onto.max() > frequency_hz.max() * (1 + 1e-9):
        raise NoiseError(f"the spectrum covers {frequency_hz.min():g} to {frequency_hz.max():g} Hz, "
                         f"short of {onto.min():g} to {onto.max():g} Hz")
    return np.exp(np.interp(np.log(onto), np.log(frequency_hz), np.log(density)))


# Shaping by the loop

def ring_side(params, frequency_hz, integral):
    """|1 - H|^2: what reaches the output of noise that enters at the ring"""
    return np.abs(1 - closed_loop(params, frequency_hz, integral)) ** 2


def reference_side(params, frequency_hz, integral):
    """|H|^2: what reaches the output of timing noise at the PFD's and samplers' inputs"""
    return np.abs(closed_loop(params, frequency_hz, integral)) ** 2


def timing_from_fractional(frequency_hz, fractional_density):
    """Timing density of a fractional frequency noise y, since the timing error is the integral of y"""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    return np.asarray(fractional_density, dtype=float) / (2 * np.pi * frequency_hz) ** 2


def rms_s(frequency_hz, timing_density, shaping):
    """Rms timing error from a one-sided timing density (s^2/Hz) and the loop's shaping"""
    return math.sqrt(integrate(frequency_hz, np.asarray(timing_density) * np.asarray(shaping)))


def phase_noise_dbc(frequency_hz, timing_density, carrier_hz):
    """Single-sideband phase noise L(f) of a timing density at a carrier"""
    phase = (2 * np.pi * carrier_hz) ** 2 * np.asarray(timing_density, dtype=float)
    return 10 * np.log10(phase / 2)


# Ring impulse sensitivity

def _merged(rising, falling):
    times = np.concatenate((np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)))
    kind = np.concatenate((np.zeros(len(rising)), np.ones(len(falling))))
    order = np.argsort(times)
    times, kind = times[order], kind[order]
    if times.size < 4 or np.any(kind[1:] == kind[:-1]):
        raise NoiseError("rising and falling crossings do not alternate")
    return times, kind


def kick_steps(kicked, reference, kicks, settle_s, ramp_at=None):
    """Phase and delay step of each charge kick against an unkicked run of the same deck

    kicked and reference each hold the rising and falling zero crossings of one run. Crossing by
    crossing, the kicked run's lead over the reference is constant between kicks once a kick has
    settled, so each kick's step is the change of its mean over the crossings from settle_s after
    the kick to the next kick. With ramp_at, the kicked run alone carries a change of its period
    from ramp_at on, and the ramp is the slope of the lead against time from settle_s after it.
    Returns the phase of each kick in the reference's period (0 at a rising crossing), the steps
    (s, later crossings positive), the ramp (relative change of the period, 0 without ramp_at) and
    the largest spread of the lead within a window, which measures how well the kicks settled.
    """
    kicks = np.asarray(kicks, dtype=float)
    times, kind = _merged(*kicked)
    base, base_kind = _merged(*reference)
    count = min(times.size, base.size)
    if count < 4 or np.any(kind[:count] != base_kind[:count]):
        raise NoiseError("the kicked and reference runs do not start on the same crossing")
    times, base = times[:count], base[:count]
    lead = times - base
    period = float(np.median(np.diff(base[kind[:count] == 0])))
    if np.max(np.abs(lead)) > period / 4:
        raise NoiseError(f"the kicked run moved {np.max(np.abs(lead)) * 1e12:.1f} ps from the reference, "
                         f"more than a quarter period")
    if kicks.size < 2 or np.any(np.diff(kicks) <= settle_s):
        raise NoiseError("the kicks must be at least two, each further than settle_s from the next")
    end = ramp_at if ramp_at is not None else base[-1] + 1.0
    if end <= kicks[-1] + settle_s:
        raise NoiseError("the ramp must start after the last kick has settled")

    # Average the lead before the first kick and after each one
    bounds = [(-np.inf, kicks[0])] + [(kick + settle_s, following) for kick, following in
                                      zip(kicks, list(kicks[1:]) + [end])]
    levels, spread = [], 0.0
    for position, (low, high) in enumerate(bounds):
        inside = (base > low) & (base < high)
        if inside.sum() < 1:
            raise NoiseError(f"no settled crossing after kick {position - 1}")
        levels.append(float(np.mean(lead[inside])))
        spread = max(spread, float(np.ptp(lead[inside])))
    steps = np.diff(levels)

    ramp = 0.0
    if ramp_at is not None:
        after = base > ramp_at + settle_s
        if after.sum() < 3:
            raise NoiseError("fewer than three crossings after the ramp's start")
        ramp = float(np.polyfit(base[after] - ramp_at, lead[after], 1)[0])

    # Place each kick in the reference's period
    rising = np.asarray(reference[0], dtype=float)
    phases = np.empty(kicks.size)
    for position, kick in enumerate(kicks):
        before = rising[rising < kick]
        if before.size < 2:
            raise NoiseError(f"kick {position} has fewer than two rising crossings before it")
        phases[position] = ((kick - before[-1]) / (before[-1] - before[-2])) % 1.0
    return phases, steps, ramp, spread


def on_instants(phases, values, instants):
    """A quantity measured at scattered phases of the period, interpolated onto other phases"""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    return np.interp(np.asarray(instants, dtype=float) % 1.0, phases[order], np.asarray(values)[order], period=1.0)


def white_and_flicker(frequency_hz, density):
    """Split a simulated current density into W + K/f by least squares, each point weighted alike

    Returns W (A^2/Hz) and K (A^2). A density that this does not describe within 5% fails.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency_hz.size < 3 or frequency_hz.shape != density.shape or np.any(density <= 0):
        raise NoiseError("the split needs a positive density at three frequencies or more")
    matrix = np.column_stack((1 / density, 1 / (frequency_hz * density)))
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(density), rcond=None)
    white, flicker = max(float(white), 0.0), max(float(flicker), 0.0)
    fitted = white + flicker / frequency_hz
    worst = float(np.max(np.abs(fitted / density - 1)))
    if worst > 0.05:
        raise NoiseError(f"W + K/f misses a simulated density by {worst * 100:.1f}%")
    return white, flicker


def ring_timing_density(frequency_hz, sensitivity, white, flicker, nodes):
    """Free-running timing density (s^2/Hz) of the ring from its sensitivity and device noise

    sensitivity holds the delay of the ring's crossings per unit charge (s/C) into one node at each
    of J instants of the period. white (A^2/Hz) and flicker (A^2, the K of K/f) hold each device's
    drain current noise at that node, one row per device, at the same instants. The ring's nodes
    are alike and a period apart in phase, so the node's sum is multiplied by their number. White
    noise is cyclostationary and weighted by the mean square of its effective sensitivity, while
    each device's flicker moves slowly, so only the mean of its effective sensitivity over the
    period turns it into phase noise.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.atleast_2d(np.asarray(white, dtype=float))
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if white.shape != flicker.shape or white.shape[1] != sensitivity.size:
        raise NoiseError("white and flicker need one row per device and one column per instant")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("device noise must not be negative")
    white_rate = nodes * float(np.sum(np.mean(sensitivity ** 2 * white, axis=1)))
    flicker_rate = nodes * float(np.sum(np.mean(sensitivity * np.sqrt(flicker), axis=1) ** 2))
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    return (white_rate + flicker_rate / frequency_hz) / (2 * np.pi * frequency_hz) ** 2, white_rate, flicker_rate


def thermal_bound_density(frequency_hz, power_w, temperature_k, carrier_hz):
    """Timing density of the thermal limit for an inverter ring, L = 7.33 kT/P (f0/f)^2"""
    boltzmann = 1.380649e-23
    phase = 2 * 7.33 * boltzmann * temperature_k / power_w * (carrier_hz / np.asarray(frequency_hz)) ** 2
    return phase / (2 * np.pi * carrier_hz) ** 2


# Sources at the PFD's input

def reference_density(frequency_hz, floor_dbc, reference_hz):
    """Timing density of a reference with a white phase noise floor"""
    phase = 2 * 10 ** (floor_dbc / 10)
    return np.full(np.shape(frequency_hz), phase / (2 * np.pi * reference_hz) ** 2)


def pump_density(current_density, on_s, reference_hz, pump_a):
    """Timing density at the PFD's input of the pump's current noise while both halves conduct

    Each cycle the pump adds the noise charge of its on time, which the loop reads as a timing
    error of that charge over the pump current.
    """
    if not (on_s > 0 and pump_a > 0 and reference_hz > 0):
        raise NoiseError("the on time, pump current and reference must be positive")
    return np.asarray(current_density, dtype=float) * on_s / (reference_hz * pump_a ** 2)


def sigma_delta_density(frequency_hz, dac_gain_s, reference_hz):
    """Timing density of a first-order sigma-delta's quantisation, taken as white of LSB^2/12

    The code's quantisation is shaped by (1 - 1/z) and the ring integrates it, so the timing error
    is white with k^2/12 per cycle.
    """
    return np.full(np.shape(frequency_hz), 2 * dac_gain_s ** 2 / 12 / reference_hz)


def sequence_rms_s(errors, reference_hz, lower=LOWER_HZ, upper=UPPER_HZ):
    """Rms of a per-cycle error sequence within a band, from its periodogram"""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 64 or not np.all(np.isfinite(errors)):
        raise NoiseError("the error sequence needs 64 finite cycles or more")
    spectrum = np.abs(np.fft.rfft(errors - errors.mean())) ** 2
    frequency = np.fft.rfftfreq(errors.size, 1 / reference_hz)
    inside = (frequency >= lower) & (frequency <= upper * (1 + 1e-9))
    weight = np.where((frequency == 0) | (2 * frequency >= reference_hz), 1.0, 2.0)
    return math.sqrt(float(np.sum(spectrum[inside] * weight[inside])) / errors.size ** 2)


def combine(parts):
    """Rss of a mapping of rms figures"""
    values = list(parts.values())
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise NoiseError(f"every part must be a finite rms, got {parts}")
    return math.sqrt(sum(value ** 2 for value in values))

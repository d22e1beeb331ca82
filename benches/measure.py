"""Waveform measurements"""
import math

import numpy as np

# Hann, periodic form: main lobe of two bins each side, sidelobes falling 18 dB an octave
HANN = (0.5, 0.5)

# Bins each side of a tone, covering the Hann main lobe, so a record of six offset periods
# keeps the sidebands clear of the carrier's lobe
LOBE_BINS = 2


def _series(name, values):
    """Return values as a finite, non-empty 1-D float array"""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a NaN or infinite value")
    return array


def _increasing(name, values):
    """Return values as a strictly increasing series"""
    array = _series(name, values)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _number(name, value, positive=False):
    """Return value as a finite float"""
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _count(name, value):
    """Return value as a positive integer"""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


def _bits(name, values):
    """Return values as an array of 0 and 1"""
    array = _series(name, values)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds a value other than 0 or 1")
    return array.astype(int)


def _waveform(time, value):
    """Return a checked (time, value) pair"""
    time = _increasing("time", time)
    value = _series("value", value)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but value has {value.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    return time, value


def _wrap(delta, period):
    """Wrap delta into [-period/2, period/2)"""
    return (delta + period / 2) % period - period / 2


def _check_period(name, edges, period):
    """Reject a period that disagrees with the spacing of edges"""
    if edges.size < 2:
        return
    spacing = float(np.median(np.diff(edges)))
    if abs(spacing - period) > 0.2 * period:
        raise ValueError(f"period {period:.4g} s disagrees with the {name} spacing of {spacing:.4g} s")


def _nearest(edges, targets, period, name):
    """Return the edge nearest to each target, raising where none lies close"""
    outside = (targets < edges[0] - period / 2) | (targets > edges[-1] + period / 2)
    if np.any(outside):
        raise ValueError(f"{name} at {targets[outside][0]:.6g} s lies outside the edges")
    if edges.size == 1:
        return np.full(targets.size, edges[0])

    # Pick the closer of the two neighbours
    index = np.clip(np.searchsorted(edges, targets), 1, edges.size - 1)
    earlier, later = edges[index - 1], edges[index]
    nearest = np.where(targets - earlier <= later - targets, earlier, later)

    # A missing edge would wrap into a plausible but wrong error
    far = np.abs(targets - nearest) > 0.75 * period
    if np.any(far):
        raise ValueError(f"no edge within 0.75 periods of the {name} at {targets[far][0]:.6g} s")
    return nearest


def crossings(time, value, level, direction):
    """Times where value crosses level rising (direction +1) or falling (-1), linearly interpolated"""
    time, value = _waveform(time, value)
    level = _number("level", level)
    if isinstance(direction, bool) or direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, got {direction!r}")

    # Find sample pairs that straddle the level
    above = value >= level
    if direction == 1:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate inside each pair
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def edge_times(time, plus, minus, direction=+1):
    """Zero crossings of the differential plus - minus"""
    plus = _series("plus", plus)
    minus = _series("minus", minus)
    if plus.size != minus.size:
        raise ValueError(f"plus has {plus.size} samples but minus has {minus.size}")
    return crossings(time, plus - minus, 0.0, direction)


def frequency(edges):
    """Mean frequency in Hz from successive edge times"""
    edges = _increasing("edges", edges)
    if edges.size < 2:
        raise ValueError("frequency needs at least two edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_error(ring_edges, ref_edges, period):
    """Time from the nearest ring 0-degree rising edge to each reference edge, in s

    The error is t_ref - t_ring wrapped into [-T/2, T/2), T being the ring
    period. Positive means the ring edge came first (ring early), negative
    that the ring is late.
    """
    ring_edges = _increasing("ring_edges", ring_edges)
    ref_edges = _increasing("ref_edges", ref_edges)
    period = _number("period", period, positive=True)
    _check_period("ring edge", ring_edges, period)

    ring = _nearest(ring_edges, ref_edges, period, "reference edge")
    return _wrap(ref_edges - ring, period)


def static_phase_error(errors, cycles=32):
    """Mean of the last cycles phase errors, in s"""
    errors = _series("errors", errors)
    cycles = _count("cycles", cycles)
    if errors.size < cycles:
        raise ValueError(f"static phase error needs {cycles} errors, got {errors.size}")
    return float(np.mean(errors[-cycles:]))


def _pulse_width(time, value, level, start, stop, name):
    """Summed width of the pulses of value above level inside [start, stop]"""
    ends = np.interp([start, stop], time, value)
    if np.any(ends >= level):
        raise ValueError(f"{name} is high at an end of the window {start:.6g} to {stop:.6g} s")
    rising = crossings(time, value, level, +1)
    falling = crossings(time, value, level, -1)
    rising = rising[(rising > start) & (rising < stop)]
    falling = falling[(falling > start) & (falling < stop)]
    if rising.size != falling.size or np.any(falling <= rising):
        raise ValueError(f"{name} rises and falls out of turn between {start:.6g} and {stop:.6g} s")
    return float(np.sum(falling - rising))


def pfd_error(time, up, dn, level, centres, period, cycles=32):
    """Mean UP width less DN width per reference cycle over the last cycles, in s

    Each cycle is the reference period centred on one of centres, and both
    lines must be low at its ends. Positive means UP is wider (ref_d ahead
    of div_out).
    """
    time, up = _waveform(time, up)
    dn = _series("dn", dn)
    if dn.size != time.size:
        raise ValueError(f"time has {time.size} samples but dn has {dn.size}")
    level = _number("level", level)
    centres = _increasing("centres", centres)
    period = _number("period", period, positive=True)
    cycles = _count("cycles", cycles)
    _check_period("centre", centres, period)

    # Keep the cycles that lie wholly inside the record
    whole = centres[(centres - period / 2 >= time[0]) & (centres + period / 2 <= time[-1])]
    if whole.size < cycles:
        raise ValueError(f"PFD error needs {cycles} whole cycles, the record holds {whole.size}")

    widths = [_pulse_width(time, up, level, centre - period / 2, centre + period / 2, "up")
              - _pulse_width(time, dn, level, centre - period / 2, centre + period / 2, "dn")
              for centre in whole[-cycles:]]
    return float(np.mean(widths))


def locked(w_bits, q_bits, errors, period, cycles=32):
    """1 when W reads inside, q_bit reads 0 and the mean error is within T/8 over the last cycles, else 0"""
    w_bits = _bits("w_bits", w_bits)
    q_bits = _bits("q_bits", q_bits)
    errors = _series("errors", errors)
    period = _number("period", period, positive=True)
    cycles = _count("cycles", cycles)
    if w_bits.size != q_bits.size:
        raise ValueError(f"w_bits has {w_bits.size} cycles but q_bits has {q_bits.size}")
    if w_bits.size < cycles or errors.size < cycles:
        raise ValueError(f"lock needs {cycles} cycles of bits and errors")

    inside = np.all(w_bits[-cycles:] == 1) and np.all(q_bits[-cycles:] == 0)
    aligned = abs(np.mean(errors[-cycles:])) <= period / 8
    return int(inside and aligned)


def power(time, current, vdd, start, stop):
    """Mean supply power in W over [start, stop], trapezoidal

    current is the current flowing out of the supply's positive terminal
    (for an ngspice source that is -i(vdd)). A negative mean raises because
    it almost always means the sign was not flipped.
    """
    time, current = _waveform(time, current)
    vdd = _number("vdd", vdd, positive=True)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is empty or outside {time[0]:.4g} to {time[-1]:.4g} s")

    # Clip the waveform to the window
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.interp(window_time, time, current)

    # Integrate the charge
    charge = np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    mean = vdd * charge / (stop - start)
    if mean < 0:
        raise ValueError(f"mean supply power is negative ({mean:.4g} W): pass the current out of the supply")
    return float(mean)


def spur_dbc(time, value, carrier_hz, offset_hz):
    """Larger sideband at carrier +/- offset relative to the carrier, in dBc

    The last whole number of offset periods in the record is resampled
    uniformly and windowed (Hann). Each tone's power is summed over
    its main lobe, so a carrier off its bin loses no power to scalloping.
    """
    time, value = _waveform(time, value)
    carrier_hz = _number("carrier_hz", carrier_hz, positive=True)
    offset_hz = _number("offset_hz", offset_hz, positive=True)

    # Take whole offset periods from the end of the record
    offset_period = 1.0 / offset_hz
    periods = int((time[-1] - time[0]) / offset_period * (1 + 1e-9))
    if periods < 2 * LOBE_BINS + 2:
        raise ValueError(f"spur needs {2 * LOBE_BINS + 2} periods of {offset_hz:.4g} Hz, the record holds {periods}")
    span = periods * offset_period

    # Resample at 64 points per carrier period or the record's own median step, whichever is finer
    median_step = float(np.median(np.diff(time)))
    per_period = max(64 * math.ceil(carrier_hz / offset_hz + 1), round(offset_period / median_step))
    points = periods * per_period
    uniform = time[-1] - span + np.arange(points) * (span / points)
    samples = np.interp(uniform, time, value)
    samples = samples - samples.mean()

    # Window and transform
    phase = 2 * np.pi * np.arange(points) / points
    window = sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(HANN))
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2

    # Locate the carrier, which must be the strongest tone
    bin_hz = 1.0 / span
    nominal = int(round(carrier_hz / bin_hz))
    if nominal - periods - LOBE_BINS < 1 or nominal + periods + LOBE_BINS >= spectrum.size:
        raise ValueError("a sideband of the carrier falls outside the resampled band")
    strongest = int(np.argmax(spectrum[1:])) + 1
    if abs(strongest - nominal) > LOBE_BINS:
        raise ValueError(f"strongest tone is at {strongest * bin_hz:.4g} Hz, not near the carrier {carrier_hz:.4g} Hz")

    # Sum each tone over its main lobe
    def tone(centre):
        return float(np.sum(spectrum[centre - LOBE_BINS:centre + LOBE_BINS + 1]))

    carrier = tone(strongest)
    sideband = max(tone(strongest - periods), tone(strongest + periods))
    if carrier <= 0 or sideband <= 0:
        raise ValueError("carrier or sideband has no power")
    return 10 * math.log10(sideband / carrier)


def overlap_pct(f_zero, f_full):
    """Least overlap of adjacent bands in percent of the faster band's span

    f_zero[b] and f_full[b] are band b's frequencies at DAC zero and full
    scale, and band b + 1 is slower than band b. A gap gives a negative figure.
    """
    f_zero = _series("f_zero", f_zero)
    f_full = _series("f_full", f_full)
    if f_zero.size != f_full.size:
        raise ValueError(f"f_zero has {f_zero.size} bands but f_full has {f_full.size}")
    if f_zero.size < 2:
        raise ValueError("overlap needs at least two bands")
    spans = f_full - f_zero
    if np.any(spans <= 0):
        raise ValueError(f"band {int(np.argmax(spans <= 0))} has a span that is not positive")

    overlaps = (f_full[1:] - f_zero[:-1]) / spans[:-1] * 100
    return float(np.min(overlaps))


def duty_cycle(time, value, level):
    """Share of each whole cycle that value spends above level, in percent"""
    time, value = _waveform(time, value)
    rising = crossings(time, value, level, +1)
    falling = crossings(time, value, level, -1)
    if rising.size < 2:
        raise ValueError("duty cycle needs at least one whole cycle")

    # Pair each cycle with the first falling edge inside it
    first, last = rising[0], rising[-1]
    falling = falling[(falling > first) & (falling < last)]
    if falling.size != rising.size - 1 or np.any(np.searchsorted(rising, falling) != np.arange(1, rising.size)):
        raise ValueError("rising and falling edges do not alternate")

    return float(np.sum(falling - rising[:-1]) / (last - first) * 100)


def quadrature_error_deg(edges0, edges90, period):
    """Mean deviation of the 0-to-90-degree edge spacing from a quarter period, in degrees

    Positive means the 90-degree edge comes later than a quarter period
    after its 0-degree edge.
    """
    edges0 = _increasing("edges0", edges0)
    edges90 = _increasing("edges90", edges90)
    period = _number("period", period, positive=True)
    _check_period("0-degree edge", edges0, period)
    _check_period("90-degree edge", edges90, period)

    # Keep 0-degree edges whose 90-degree partner lies inside the record
    targets = edges0 + period / 4
    targets = targets[(targets >= edges90[0] - period / 2) & (targets <= edges90[-1] + period / 2)]
    if targets.size == 0:
        raise ValueError("no 0-degree edge has a 90-degree edge beside it")

    partner = _nearest(edges90, targets, period, "quarter-period target")
    error = _wrap(partner - targets, period)
    return float(np.mean(error) / period * 360)


def settling_time(time, value, tolerance, final_window):
    """Time after which value stays within tolerance of its final value, and that final value

    The final value is the mean over the last final_window seconds, and a waveform that still
    moves by more than a quarter of the tolerance there has not settled.
    """
    time, value = _waveform(time, value)
    tolerance = _number("tolerance", tolerance, positive=True)
    final_window = _number("final_window", final_window, positive=True)
    if final_window >= time[-1] - time[0]:
        raise ValueError("the final window covers the whole waveform")

    # Take the final value from the tail
    tail = value[time >= time[-1] - final_window]
    if tail.size < 2:
        raise ValueError("the final window holds fewer than two samples")
    final = float(np.mean(tail))
    if np.ptp(tail) > tolerance / 4:
        raise ValueError(f"the waveform still moves by {np.ptp(tail):.3g} in its final window, it has not settled")

    # Interpolate the last entry into the band
    deviation = value - final
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return float(time[0]), final
    last = outside[-1]
    before, after = deviation[last], deviation[last + 1]
    target = math.copysign(tolerance, before)
    moment = time[last] + (target - before) / (after - before) * (time[last + 1] - time[last])
    return float(moment), final


def _steady(name, edges):
    """Return edges as a strictly increasing series whose spacings lie within 20% of their median"""
    edges = _increasing(name, edges)
    spacing = np.diff(edges)
    if spacing.size < 2:
        return edges
    median = float(np.median(spacing))
    odd = np.flatnonzero(np.abs(spacing - median) > 0.2 * median)
    if odd.size:
        raise ValueError(f"{name} spacing of {spacing[odd[0]]:.4g} s after {edges[odd[0]]:.6g} s is off the "
                         f"median {median:.4g} s, an edge is missing or extra")
    return edges


def ring_wander(edges, clock_edges, classes=1):
    """Ring phase against an ideal clock at the ring's mean frequency over whole clock cycles

    edges holds the ring's crossings in time order, classes of them to a ring period, such as
    the rising and falling crossings of all four phase pairs (8). The ideal clock is the
    least-squares fit through the crossings inside the whole cycles, with a fixed offset for each
    class, so static skew between the phases is not counted. Returns the ring's period, those
    crossings, their lag behind the ideal clock in s (positive when the crossing comes late) and,
    for every whole cycle, the peak to peak of the lag of its crossings.
    """
    edges = _steady("edges", edges)
    clock_edges = _steady("clock_edges", clock_edges)
    classes = _count("classes", classes)
    if clock_edges.size < 2:
        raise ValueError("ring wander needs at least one whole clock cycle")
    if clock_edges[0] < edges[0] or clock_edges[-1] > edges[-1]:
        raise ValueError("the clock edges must lie inside the ring's record")

    # Number the crossings inside the whole cycles, each cycle holding at least three periods
    inside = (edges >= clock_edges[0]) & (edges < clock_edges[-1])
    cycle = np.searchsorted(clock_edges, edges[inside], side="right") - 1
    counts = np.bincount(cycle, minlength=clock_edges.size - 1)
    if counts.min() < 3 * classes:
        raise ValueError(f"clock cycle {int(np.argmin(counts)) + 1} holds {counts.min()} crossings, fewer than "
                         f"three ring periods")
    number = np.flatnonzero(inside)
    times = edges[inside]

    # Fit the ideal clock with an offset for each class, and take the lag's spread in each cycle
    columns = [np.ones(number.size), number.astype(float)]
    columns += [(number % classes == index).astype(float) for index in range(1, classes)]
    fit = np.linalg.lstsq(np.column_stack(columns), times, rcond=None)[0]
    lag = times - np.column_stack(columns) @ fit
    spans = [float(np.ptp(lag[cycle == index])) for index in range(clock_edges.size - 1)]
    return float(fit[1] * classes), times, lag, spans


def period_record(ring_edges, time, clock, level):
    """Every ring period with the clock's level during it

    Returns the periods in s and, for each, 1 when the clock stays above level for the whole
    period, 0 when it stays below and -1 when it crosses level inside the period.
    """
    ring_edges = _increasing("ring_edges", ring_edges)
    if ring_edges.size < 2:
        raise ValueError("a period record needs at least two ring edges")
    time, clock = _waveform(time, clock)
    level = _number("level", level)
    if ring_edges[0] < time[0] or ring_edges[-1] > time[-1]:
        raise ValueError("the ring edges lie outside the clock's record")

    # Classify each period by the clock at its ends and any crossing inside
    turns = np.sort(np.concatenate((crossings(time, clock, level, +1), crossings(time, clock, level, -1))))
    high = np.interp(ring_edges, time, clock) >= level
    levels = []
    for begin, end, above_begin, above_end in zip(ring_edges[:-1], ring_edges[1:], high[:-1], high[1:]):
        crossed = np.any((turns > begin) & (turns < end)) or above_begin != above_end
        levels.append(-1 if crossed else int(above_begin))
    return np.diff(ring_edges), np.array(levels, dtype=int)


def integer_crossings(time, cycles):
    """Times where a rising cycle count passes each whole number, linearly interpolated

    The count is a ring's phase in cycles, such as a behavioural ring's f0 * time plus its phase
    node. Between two samples it moves by far less than a cycle, so a linear interpolation holds
    where one of the ring's voltages would need a dense record.
    """
    time, cycles = _waveform(time, cycles)
    if np.any(np.diff(cycles) <= 0):
        raise ValueError("the cycle count does not rise at every sample")
    if np.any(np.diff(cycles) >= 0.5):
        raise ValueError("the cycle count moves by half a cycle or more between samples")
    wholes = np.arange(math.floor(cycles[0]) + 1, math.ceil(cycles[-1]))
    if wholes.size == 0:
        raise ValueError("the cycle count passes no whole number")
    return np.interp(wholes, cycles, time)


def fit_steepness(time, difference, edges, steps=(0.5, 8.0)):
    """Steepness and amplitude of a ring's differential waveform, A * tanh(steep * sin(2 pi x))

    x runs from 0 to 1 between successive rising zero crossings in edges, so each ring cycle
    keeps its own period. Returns (steep, amplitude) of the least-squares fit over the cycles
    between the first and last edge.
    """
    time, difference = _waveform(time, difference)
    edges = _increasing("edges", edges)
    if edges.size < 3:
        raise ValueError("a steepness fit needs at least three ring edges")
    low, high = (_number("steps", value, positive=True) for value in steps)
    inside = (time >= edges[0]) & (time <= edges[-1])
    if inside.sum() < 20 * (edges.size - 1):
        raise ValueError("fewer than 20 samples a ring cycle for the steepness fit")
    cycle = np.interp(time[inside], edges, np.arange(edges.size))
    sine = np.sin(2 * np.pi * cycle)
    value = difference[inside]

    # amplitude in closed form at each steepness, then a finer scan around the best
    def residual(steep):
        shape = np.tanh(steep * sine)
        amplitude = float(np.dot(shape, value) / np.dot(shape, shape))
        return float(np.sum((value - amplitude * shape) ** 2)), amplitude

    grid = np.linspace(low, high, 151)
    best = grid[int(np.argmin([residual(steep)[0] for steep in grid]))]
    step = grid[1] - grid[0]
    fine = np.linspace(max(low, best - step), min(high, best + step), 201)
    steep = float(fine[int(np.argmin([residual(value)[0] for value in fine]))])
    if steep in (low, high):
        raise ValueError(f"the steepness fit reached the end of its range at {steep:g}")
    error, amplitude = residual(steep)
    if amplitude <= 0:
        raise ValueError("the waveform falls where its edges say it rises")
    if error > 0.05 * float(np.sum(value ** 2)):
        raise ValueError("the waveform is not a tanh of a sine: more than 5% of its energy is left")
    return steep, amplitude


def pfd_null(errors, widths):
    """Sampler error at which the PFD's UP and DN widths balance, and the slope of the widths

    errors are the phase errors at the in-phase sampler and widths the UP less DN widths of the
    same reference cycles. A straight line is fitted to the pairs, and the error where it crosses
    zero is the PFD's null against the sampler's, so a run that still moves from its start offset
    gives it as well as a settled one.
    """
    errors = _series("errors", errors)
    widths = _series("widths", widths)
    if errors.size != widths.size:
        raise ValueError(f"errors has {errors.size} cycles but widths has {widths.size}")
    if errors.size < 3:
        raise ValueError("the PFD null needs at least three cycles")
    if np.ptp(errors) < 1e-12:
        raise ValueError("the errors span less than 1 ps, too little to fit the PFD's null")
    slope, offset = np.polyfit(errors, widths, 1)
    # ring early (positive error) means div_out first, so DN is the wider pulse
    if slope >= 0:
        raise ValueError(f"UP less DN rises with the sampler error (slope {slope:.3g}), so a sign is swapped")
    return float(-offset / slope), float(slope)

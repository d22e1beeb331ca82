"""Settled value, loop gain and model agreement of phase-error trajectories"""
import numpy as np


def _trajectory(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name} needs at least {least} cycles, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def settled_fit(errors):
    """Settled value of e[n] = settled + amplitude * ratio**n, fitted by least squares

    Returns (settled, ratio, rms residual). The ratio is searched over (0, 1), and for each ratio
    the settled value and amplitude follow by linear least squares.
    """
    errors = _trajectory("errors", errors, 4)
    cycles = np.arange(errors.size)

    def solve(ratio):
        basis = np.column_stack([np.ones_like(errors), ratio ** cycles])
        coefficients, *_ = np.linalg.lstsq(basis, errors, rcond=None)
        residual = errors - basis @ coefficients
        return float(np.sqrt(np.mean(residual ** 2))), coefficients

    # coarse grid, then golden-section search around its best point
    grid = np.linspace(0.005, 0.995, 199)
    best = grid[int(np.argmin([solve(ratio)[0] for ratio in grid]))]
    low, high = max(best - 0.005, 1e-6), min(best + 0.005, 1 - 1e-6)
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    ratio = (low + high) / 2
    residual, (settled, _) = solve(ratio)
    return float(settled), float(ratio), residual


def loop_gain(errors):
    """Per-cycle loop gain g of e[n+1] - e[n] = -g * e[n] + c, by least squares"""
    errors = _trajectory("errors", errors, 3)
    basis = np.column_stack([errors[:-1], np.ones(errors.size - 1)])
    (slope, _), *_ = np.linalg.lstsq(basis, np.diff(errors), rcond=None)
    return float(-slope)


def rms_difference(model, measured):
    """RMS of model less measured over their common cycles"""
    model = _trajectory("model", model, 1)
    measured = _trajectory("measured", measured, 1)
    if model.size != measured.size:
        raise ValueError(f"model has {model.size} cycles but the run has {measured.size}")
    return float(np.sqrt(np.mean((model - measured) ** 2)))


def model_error_pct(model, measured, step):
    """Larger of the RMS difference relative to the step and the relative difference of the
    fitted loop gains, in percent, with both parts"""
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"step must be finite and non-zero, got {step}")
    rms = rms_difference(model, measured) / abs(step)
    gain_model, gain_run = loop_gain(model), loop_gain(measured)
    if gain_run <= 0:
        raise ValueError(f"the run's fitted loop gain is {gain_run:.4g}, so it does not settle")
    gain = abs(gain_model - gain_run) / gain_run
    return 100 * max(rms, gain), 100 * rms, 100 * gain

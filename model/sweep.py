"""Descent and lock-rise sweep over start phases and code offsets"""
from dataclasses import dataclass

import numpy as np

from .loop import simulate

SETTLED_S = 2e-12
LOCK_ERROR_S = 6e-12
MEAN_CYCLES = 32


@dataclass
class SweepResult:
    descent_cycles: int
    descent_case: tuple
    lock_rise_mean_s: float
    lock_rise_error_s: float
    lock_rise_case: tuple
    late_lock: int
    runs: int


def settled_from(errors, settled=SETTLED_S):
    """First cycle from which |e| stays under settled, or the length of errors if it never does"""
    outside = np.nonzero(np.abs(np.asarray(errors)) >= settled)[0]
    return int(outside[-1]) + 1 if outside.size else 0


def descent(trajectory):
    """Cycles from the first aligned edge to the cycle from which |e| stays under 2 ps, or None"""
    settled = settled_from(trajectory.errors)
    if trajectory.first_aligned is None or settled == trajectory.errors.size:
        return None
    return max(settled - trajectory.first_aligned, 0)


def sweep(params, code_zero, phases=64, offsets=(-40, 40), cycles=1200, noise_s=0.0, seed=1,
          schedule="armed"):
    """Worst descent and lock rise over start phases across the reference period and code offsets

    Runs that never settle or never lock count as cycles + 1, so a sweep with any such run
    cannot pass a budget below its length.
    """
    if phases < 1 or not offsets:
        raise ValueError("the sweep needs at least one phase and one offset")
    reference = params.reference_period_s
    worst_descent, descent_case = -1, None
    worst_mean, worst_error, lock_case, late = -1.0, 0.0, None, 0
    runs = 0
    for offset in offsets:
        for index in range(phases):
            phase = (index + 0.5) / phases * reference - reference / 2
            start = int(round(code_zero)) + offset
            run = simulate(params, phase, code_zero, start, cycles, schedule=schedule, noise_s=noise_s,
                           seed=None if seed is None else seed + runs)
            runs += 1
            cycles_to = descent(run)
            cycles_to = cycles + 1 if cycles_to is None else cycles_to
            if cycles_to > worst_descent:
                worst_descent, descent_case = cycles_to, (phase, offset)
            if run.lock_cycle is None:
                late += 1
                continue
            before = run.errors[max(run.lock_cycle - MEAN_CYCLES, 0):run.lock_cycle]
            mean = abs(float(np.mean(before)))
            if mean > worst_mean:
                worst_mean, lock_case = mean, (phase, offset)
            worst_error = max(worst_error, abs(float(run.errors[min(run.lock_cycle, cycles - 1)])))
    return SweepResult(worst_descent, descent_case, worst_mean, worst_error, lock_case, late, runs)

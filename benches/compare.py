"""Loop model against the loop bench's runs"""
import numpy as np

import agreement
from model import settled_from, simulate


def settle_model(params, errors, codes, step_index, code_zero):
    """Model trajectory from the settling run's step edge, started in acquisition at the run's code
    there, one entry per reference edge from the step on"""
    errors, codes = np.asarray(errors, dtype=float), np.asarray(codes, dtype=float)
    if errors.size != codes.size:
        raise ValueError(f"{errors.size} errors but {codes.size} codes")
    if not 0 <= step_index < errors.size - 3:
        raise ValueError(f"step edge {step_index} leaves too few cycles in a run of {errors.size}")
    cycles = errors.size - step_index
    run = simulate(params, errors[step_index], code_zero, int(round(codes[step_index])), cycles)
    return run.errors


def settling_interval(errors):
    """Cycles up to the first one from which |e| stays under 2 ps, or the whole run"""
    return max(min(settled_from(errors) + 1, len(errors)), 1)


def settle_comparison(params, errors, codes, step_index, code_zero):
    """Model beside the settling run: both trajectories from the step, and their RMS difference
    over the run's settling interval relative to the step"""
    modelled = settle_model(params, errors, codes, step_index, code_zero)
    measured = np.asarray(errors, dtype=float)[step_index:]
    step = measured[0]
    if step == 0:
        raise ValueError("the settling run's error at the step edge is zero")
    interval = settling_interval(measured)
    rms = agreement.rms_difference(modelled[:interval], measured[:interval])
    return modelled, measured, rms, rms / abs(step)


def check_comparison(params, errors, code, code_zero, null_s):
    """Model of the transistor run, started in lock at its code from its first error, and the
    agreement figure (the larger of the RMS difference over the settling interval relative to the
    start offset, and the relative difference of the fitted per-cycle gains), in percent"""
    measured = np.asarray(errors, dtype=float)
    run = simulate(params, measured[0], code_zero, int(code), measured.size, locked=True, null_s=null_s)
    interval = max(settling_interval(measured - null_s), 4)
    total, rms, gain = agreement.model_error_pct(run.errors[:interval], measured[:interval], measured[0] - null_s)
    return run.errors, total, rms, gain

"""Loop model against the loop bench's runs"""
import numpy as np

import agreement
from model import LoopLogic, settled_from, simulate
from model.logic import LOCK, Bits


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


def replay(logic, bits, first_step, start_code):
    """Codes that the logic registers at each reference edge of a run, fed with the run's own bits

    bits holds (i, q, w, early) for each edge. Up to first_step the logic is held in reset at
    start_code; from there each edge takes the samplers' bits of the edge before and the early
    bit of its own. The logic is left in its state after the last edge.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 2 or bits.shape[1] != 4:
        raise ValueError(f"bits must hold four columns, got shape {bits.shape}")
    if not 1 <= first_step < len(bits):
        raise ValueError(f"first step {first_step} outside a run of {len(bits)} edges")
    codes = [int(start_code)] * first_step
    for edge in range(first_step, len(bits)):
        i_bit, q_bit, w_bit, _ = bits[edge - 1]
        codes.append(logic.clock(Bits(int(i_bit), int(q_bit), int(w_bit), int(bits[edge][3]))))
    return np.asarray(codes)


def matched_replay(logic, bits, codes, first_step):
    """replay() checked against the codes read from the run, which must agree at every edge"""
    replayed = replay(logic, bits, first_step, codes[0])
    wrong = np.flatnonzero(replayed != np.asarray(codes))
    if wrong.size:
        edge = int(wrong[0])
        raise ValueError(f"the logic replayed from the run's bits gives code {replayed[edge]} at edge {edge}, "
                         f"the run {codes[edge]} ({wrong.size} edges differ)")
    return logic


def lock_state(params, start_code, bits, codes, first_step):
    """Accumulator (with its fraction) and sigma-delta state at the end of a run from acquisition"""
    logic = matched_replay(LoopLogic(params.acquire_gear, params.track_gear, int(start_code)), bits, codes,
                           first_step)
    return logic.acc, logic.sd_acc


def locked_replay(params, acc, sigma, bits, codes, first_step):
    """Check the codes of a run started in lock from the given accumulator and sigma-delta state"""
    logic = LoopLogic(params.acquire_gear, params.track_gear, acc >> 6)
    logic.state, logic.gear_now = LOCK, params.track_gear
    logic.acc, logic.sd_acc = int(acc), int(sigma)
    matched_replay(logic, bits, codes, first_step)


def check_comparison(params, errors, acc, sigma, code_zero, null_s, hold_cycles):
    """Model of the transistor run, started in lock at its accumulator and sigma-delta state from
    its first counted error, and the agreement figure (the larger of the RMS difference over the
    settling interval relative to the start offset, and the relative difference of the fitted
    per-cycle gains), in percent"""
    measured = np.asarray(errors, dtype=float)
    run = simulate(params, measured[0], code_zero, int(acc) >> 6, measured.size, locked=True, null_s=null_s,
                   fraction=int(acc) & 63, sigma=int(sigma), hold_cycles=hold_cycles)
    interval = max(settling_interval(measured - null_s), 4)
    total, rms, gain = agreement.model_error_pct(run.errors[:interval], measured[:interval], measured[0] - null_s)
    return run.errors, total, rms, gain

"""Phase error per reference cycle"""
from collections import deque
from dataclasses import dataclass

import numpy as np

from .logic import LOCK, Bits, LoopLogic


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def sampler_bits(error, params):
    """Sampler and early bits for a phase error e at the in-phase sampler

    e > 0 means that the ring's 0 degree edge came first (ring early). i_bit reads ph0 against
    ph180, so it is 1 for 0 < e < T/2 in the ring period. q_bit reads ph90 against ph270, high
    for T/4 < e < 3T/4, which is |e| > T/4. W is the divider's window, one ring period wide
    around the terminal count and retimed on ph180, so it reads inside for -T/2 + d < e < T/2 + d
    in the reference period. The early flop reads DN delayed by its offset on UP's edge.
    """
    period = params.ring_period_s
    ring = wrap(error, period)
    divided = wrap(error, params.reference_period_s)
    half = period / 2
    return Bits(i_bit=int(ring > 0), q_bit=int(abs(ring) > period / 4),
                w_bit=int(-half + params.window_delay_s < divided < half + params.window_delay_s),
                early=int(divided > params.early_offset_s))


@dataclass
class Trajectory:
    errors: np.ndarray
    codes: np.ndarray
    states: list
    gears: np.ndarray
    aligned: np.ndarray
    bits: np.ndarray
    lock_cycle: int | None
    first_aligned: int | None


def simulate(params, start_error_s, code_zero, start_code, cycles, schedule="armed", gear_manual=False,
             noise_s=0.0, seed=None, locked=False, null_s=0.0, fraction=0, sigma=0, hold_cycles=0):
    """Run the loop from acquisition for a number of reference cycles

    e[n+1] = e[n] - g e[n] + k (code[n] + INL[code[n]] - code_zero), wrapped into the reference
    period. The code applied over cycle n holds the decisions up to sample n - latency: the RTL
    takes the samplers on the falling edge, steps the accumulator on the next rising edge and
    registers the code on the one after, which is two cycles. lock_cycle is the first cycle whose
    sample sees lock asserted in the sequencer. noise_s adds a Gaussian draw to the
    error that each sampler and the early flop see. locked starts the logic in lock at the
    tracking gear, as the logic's PRESET_LOCKED build does. null_s moves the proportional
    path's null away from the sampler's, so the pump acts on e - null_s. fraction and sigma start
    the accumulator's fraction and the sigma-delta's state, and the logic is not clocked over the
    first hold_cycles cycles, as while the RTL's reset is released.
    """
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    if noise_s < 0:
        raise ValueError(f"noise_s must not be negative, got {noise_s}")
    if not 0 <= start_code <= 1023:
        raise ValueError(f"start_code {start_code} lies outside the DAC")
    if not (0 <= fraction < 64 and 0 <= sigma < 64 and hold_cycles >= 0):
        raise ValueError(f"fraction {fraction} and sigma {sigma} must lie in 0 to 63, hold_cycles "
                         f"{hold_cycles} must not be negative")
    random = np.random.default_rng(seed)
    logic = LoopLogic(params.acquire_gear, params.track_gear, int(start_code), schedule, gear_manual)
    if locked:
        logic.state, logic.gear_now = LOCK, params.track_gear
    logic.acc, logic.sd_acc = (int(start_code) << 6) + int(fraction), int(sigma)
    inl = params.inl_lsb
    gain, dac_gain = params.loop_gain, params.dac_gain_s
    reference = params.reference_period_s

    # codes registered and still waiting for the DAC, oldest first
    pending = deque([int(start_code)] * max(params.latency_cycles - 2, 0))
    applied = int(start_code)

    errors = np.empty(cycles)
    codes = np.empty(cycles, dtype=int)
    gears = np.empty(cycles, dtype=int)
    aligned = np.zeros(cycles, dtype=bool)
    taken = np.zeros((cycles, 4), dtype=int)
    states = []
    lock_cycle = first_aligned = None
    error = wrap(float(start_error_s), reference)
    for cycle in range(cycles):
        errors[cycle], codes[cycle] = error, applied
        states.append(logic.state)
        seen = error + noise_s * random.standard_normal(4) if noise_s else [error] * 4
        bits = Bits(sampler_bits(seen[0], params).i_bit, sampler_bits(seen[1], params).q_bit,
                    sampler_bits(seen[2], params).w_bit, sampler_bits(seen[3], params).early)
        aligned[cycle] = bits.w_bit and not bits.q_bit
        taken[cycle] = bits.i_bit, bits.q_bit, bits.w_bit, bits.early
        if aligned[cycle] and first_aligned is None:
            first_aligned = cycle
        gears[cycle] = logic.gear(bits.q_bit)
        before = logic.state
        registered = logic.clock(bits) if cycle >= hold_cycles else applied
        if before != LOCK and logic.state == LOCK and lock_cycle is None:
            lock_cycle = cycle + 1
        error = wrap(error - gain * (error - null_s) + dac_gain * (applied + inl[applied] - code_zero), reference)

        # one cycle of latency drives the DAC from the accumulator itself
        if params.latency_cycles == 1:
            applied = logic.code() if cycle >= hold_cycles else applied
        else:
            pending.append(registered)
            applied = pending.popleft()
    return Trajectory(errors, codes, states, gears, aligned, taken, lock_cycle, first_aligned)

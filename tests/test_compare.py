"""Model against run comparison tests"""
import numpy as np
import pytest

import compare
from model import LoopParameters, simulate

FIELDS = dict(loop_gain=0.25, dac_gain_s=0.45e-12, latency_cycles=2, ring_period_s=312.5e-12, ratio=8,
              window_delay_s=33e-12, early_offset_s=23e-12, acquire_gear=6, track_gear=0)


def params(**changes):
    return LoopParameters(**dict(FIELDS, **changes))


def test_settling_interval():
    assert compare.settling_interval(np.array([30, 10, 3, 1.5, -1, 0.5]) * 1e-12) == 4
    assert compare.settling_interval(np.array([30, 10, 3, 1.5, -1, 2.5]) * 1e-12) == 6
    assert compare.settling_interval(np.zeros(5)) == 1


def test_settling_run_against_its_own_model_agrees():
    run = simulate(params(), -134e-12, 480.3, 481, 120)
    errors = np.concatenate(([0.0, 0.0], run.errors))
    codes = np.concatenate(([481, 481], run.codes))
    modelled, measured, rms, relative = compare.settle_comparison(params(), errors, codes, 2, 480.3)
    assert rms < 1e-15
    assert measured[0] == pytest.approx(-134e-12)


def test_settling_run_with_half_the_gain_disagrees():
    run = simulate(params(loop_gain=0.125), -134e-12, 480.3, 481, 120)
    _, _, rms, relative = compare.settle_comparison(params(), run.errors, run.codes, 0, 480.3)
    assert relative > 0.05


ACC = (480 << 6) + 37


def test_transistor_run_against_its_own_model_agrees():
    run = simulate(params(), 25e-12, 480.0, 480, 10, locked=True, null_s=-3e-12, fraction=37, sigma=50,
                   hold_cycles=1)
    _, total, rms, gain = compare.check_comparison(params(), run.errors, ACC, 50, 480.0, -3e-12, 1)
    assert total < 1e-6


def test_fraction_moves_the_locked_run():
    whole = simulate(params(), 25e-12, 480.0, 480, 10, locked=True)
    fraction = simulate(params(), 25e-12, 480.0, 480, 10, locked=True, fraction=48, hold_cycles=1)
    print(f"settled without the fraction {whole.errors[-1] * 1e12:.2f} ps, with 48/64 {fraction.errors[-1] * 1e12:.2f} ps")
    assert fraction.errors[-1] - whole.errors[-1] > 0.3 * 0.75 * 0.45e-12 / 0.25
    assert list(fraction.codes[:2]) == [480, 480] and 481 in fraction.codes[2:]


def test_transistor_run_with_double_the_gain_or_the_wrong_null_disagrees():
    fast = simulate(params(loop_gain=0.5), 25e-12, 480.0, 480, 10, locked=True)
    _, total, _, gain = compare.check_comparison(params(), fast.errors, 480 << 6, 0, 480.0, 0.0, 0)
    assert gain > 40
    assert total > 40
    shifted = simulate(params(), 25e-12, 480.0, 480, 10, locked=True, null_s=-6e-12)
    _, total, rms, _ = compare.check_comparison(params(), shifted.errors, 480 << 6, 0, 480.0, 0.0, 0)
    assert rms > 10


def test_garbled_runs_fail():
    with pytest.raises(ValueError):
        compare.settle_comparison(params(), [1e-12, 2e-12], [480, 480], 0, 480.0)
    with pytest.raises(ValueError):
        compare.settle_comparison(params(), [1e-12] * 10, [480] * 9, 0, 480.0)
    with pytest.raises(ValueError):
        compare.check_comparison(params(), [25e-12, np.nan, 10e-12, 5e-12, 3e-12], 480 << 6, 0, 480.0, 0.0, 0)


def settling_record(first_step=7):
    """Bits and codes of a model run from acquisition, as the settling run records them"""
    run = simulate(params(), -134e-12, 480.3, 481, 80)
    bits = np.vstack([[[0, 0, 0, 0]] * first_step, run.bits])
    logic = compare.LoopLogic(6, 0, 481)
    codes = compare.replay(logic, bits, first_step, 481)
    return bits, codes, logic


def test_lock_state_replays_the_settling_run():
    bits, codes, logic = settling_record()
    acc, sigma = compare.lock_state(params(), 481, bits, codes, 7)
    assert (acc, sigma) == (logic.acc, logic.sd_acc)
    assert codes[-1] in (acc >> 6, (acc >> 6) + 1)


def test_lock_state_fails_on_a_wrong_code_or_alignment():
    bits, codes, _ = settling_record()
    wrong = codes.copy()
    wrong[40] += 1
    with pytest.raises(ValueError, match="edge 40"):
        compare.lock_state(params(), 481, bits, wrong, 7)
    with pytest.raises(ValueError):
        compare.lock_state(params(), 481, bits, codes, 6)
    with pytest.raises(ValueError):
        compare.lock_state(params(), 481, bits[:, :3], codes, 7)


def test_locked_replay_follows_the_fraction():
    bits = np.array([[index % 2, 0, 1, 0] for index in range(12)])
    logic = compare.LoopLogic(6, 0, 480)
    logic.state, logic.gear_now = "LOCK", 0
    logic.acc, logic.sd_acc = ACC, 50
    codes = compare.replay(logic, bits, 3, 480)
    print(f"codes {codes.tolist()}")
    assert list(codes[:4]) == [480, 480, 480, 481]
    compare.locked_replay(params(), ACC, 50, bits, codes, 3)
    with pytest.raises(ValueError):
        compare.locked_replay(params(), ACC, 0, bits, codes, 3)

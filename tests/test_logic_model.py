"""The model's integral path against the RTL in Icarus"""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import LoopParameters, simulate
from model.logic import Bits, LoopLogic

ROOT = Path(__file__).resolve().parents[1]
STATES = {"ACQUIRE": 5, "TRACK": 6, "LOCK": 7}
START_CODE = 480


def run_rtl(folder, bits, locked=0, fraction=0, sigma=0):
    """Codes, state and lock after every rising edge of the RTL fed with the bits"""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    lines = [str(len(bits))] + [" ".join(str(int(value)) for value in row) for row in bits]
    (folder / "bits.txt").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-g2012", f"-Pgear_tb.LOCKED={locked}",
                    f"-Pgear_tb.FRACTION={fraction}", f"-Pgear_tb.SIGMA={sigma}", "-o", "tb", str(ROOT / "rtl/qclk_logic.sv"),
                    str(ROOT / "tests/rtl/gear_tb.sv")], cwd=folder, check=True, capture_output=True)
    subprocess.run(["vvp", "-n", "tb"], cwd=folder, check=True, capture_output=True)
    rows = np.loadtxt(folder / "codes.txt", dtype=int, ndmin=2)
    assert rows.shape == (len(bits), 3), f"the RTL wrote {rows.shape[0]} of {len(bits)} cycles"
    return rows


def run_model(bits):
    logic = LoopLogic(6, 0, START_CODE)
    rows = []
    for i_bit, q_bit, w_bit, early in bits:
        # the lock output is registered from the state before the edge
        locked = int(logic.state == "LOCK")
        code = logic.clock(Bits(i_bit, q_bit, w_bit, early))
        rows.append((code, STATES[logic.state], locked))
    return np.asarray(rows)


def compare(folder, bits):
    rtl, model = run_rtl(folder, bits), run_model(bits)
    wrong = np.nonzero(np.any(rtl != model, axis=1))[0]
    print(f"{len(bits)} cycles, {len(set(model[:, 0]))} codes, states {sorted(set(model[:, 1]))}")
    assert wrong.size == 0, f"first difference at cycle {wrong[0]}: RTL {rtl[wrong[0]]}, model {model[wrong[0]]}"
    return model


def test_closed_loop_bits_give_the_rtl_codes(tmp_path):
    params = LoopParameters(loop_gain=0.25, dac_gain_s=0.45e-12, latency_cycles=2, ring_period_s=312.5e-12,
                            ratio=8, window_delay_s=33e-12, early_offset_s=23e-12, acquire_gear=6, track_gear=0)
    run = simulate(params, -900e-12, START_CODE - 30.4, START_CODE, 400, noise_s=2e-12, seed=3)
    model = compare(tmp_path, run.bits)
    assert {5, 6, 7} <= set(model[:, 1])


def test_random_bits_give_the_rtl_codes(tmp_path):
    random = np.random.default_rng(11)
    bits = (random.random((600, 4)) < [0.5, 0.08, 0.9, 0.5]).astype(int)
    compare(tmp_path, bits)


def test_a_wrong_step_is_caught(tmp_path):
    bits = np.array([[1, 0, 1, 0]] * 4)
    rtl = run_rtl(tmp_path, bits)
    assert list(rtl[:, 0]) == [480, 479, 478, 477]
    flipped = run_model(np.array([[0, 0, 1, 0]] * 4))
    assert np.any(flipped[:, 0] != rtl[:, 0])


def test_preset_locked_starts_in_lock_at_the_tracking_gear(tmp_path):
    # 64 aligned cycles, late then early: one fraction LSB a cycle moves the code by one LSB
    bits = np.array([[0, 0, 1, 0]] * 64 + [[1, 0, 1, 0]] * 128)
    rtl = run_rtl(tmp_path, bits, locked=1)
    print(f"codes {rtl[0, 0]} .. {rtl[64, 0]} .. {rtl[-1, 0]}")
    assert np.all(rtl[:, 1] == 7) and np.all(rtl[:, 2] == 1)
    assert rtl[0, 0] == 480 and rtl[65, 0] == 481 and rtl[-1, 0] == 479


@pytest.mark.parametrize("fraction, sigma", [(37, 50), (50, 37), (1, 0)])
def test_preset_fraction_and_sigma_delta_state_follow_the_model(tmp_path, fraction, sigma):
    # i_bit alternates, so the fraction stays within one LSB of its preset
    bits = np.column_stack([np.arange(128) % 2, np.zeros(128), np.ones(128), np.zeros(128)]).astype(int)
    rtl = run_rtl(tmp_path, bits, locked=1, fraction=fraction, sigma=sigma)
    logic = LoopLogic(6, 0, START_CODE)
    logic.state, logic.gear_now = "LOCK", 0
    logic.acc, logic.sd_acc = (START_CODE << 6) + fraction, sigma
    model = [logic.clock(Bits(*row)) for row in bits]
    print(f"fraction {fraction}, sigma {sigma}: codes {list(rtl[:8, 0])}, mean {rtl[:, 0].mean():.3f}")
    assert list(rtl[:, 0]) == model
    assert rtl[:, 0].mean() == pytest.approx(START_CODE + fraction / 64, abs=0.06)

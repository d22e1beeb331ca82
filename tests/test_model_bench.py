"""Step fit and loop parameters of the model bench"""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

import simlib

# Loaded by path, because "model" is the loop model package
SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SEGMENTS = [(2.1e-9, 3.0e-9), (4.1e-9, 5.0e-9)]


def ring_periods(vp_step, code_step, drift=0.004e9, curve=0.0005e18):
    """Whole-period samples of a ring at 3.1 GHz drifting upward, with two stepped segments"""
    times = np.arange(0.95e-9, 5.95e-9, 160e-12)
    values = np.log(3.1e9) + drift * (times - 3e-9) - curve * (times - 3e-9) ** 2
    for (begin, end), step in zip(SEGMENTS, (vp_step, code_step)):
        values += step * ((times > begin) & (times < end))
    return times, np.exp(values)


@pytest.mark.parametrize("vp_step, code_step", [(0.012, 0.0116), (0.0056, 0.0098), (-0.003, 0.02)])
def test_step_fit_recovers_both_steps(vp_step, code_step):
    steps, residual = bench.step_fit(*ring_periods(vp_step, code_step), SEGMENTS)
    print(f"steps {steps}, residual {residual:.2e}")
    assert steps[0] == pytest.approx(vp_step, abs=1e-9)
    assert steps[1] == pytest.approx(code_step, abs=1e-9)
    assert residual < 1e-9


def test_step_fit_needs_periods_in_every_segment():
    times, frequencies = ring_periods(0.01, 0.01)
    keep = (times < SEGMENTS[1][0]) | (times > SEGMENTS[1][1])
    with pytest.raises(simlib.SimulationError, match="periods inside"):
        bench.step_fit(times[keep], frequencies[keep], SEGMENTS)
    with pytest.raises(simlib.SimulationError, match="too few"):
        bench.step_fit(times[:5], frequencies[:5], SEGMENTS)


PUMP = {"icp_up_ref": 50e-6, "icp_dn_ref": 48e-6, "reff": 4.0e3, "r_series": 1.7e3}
# vp_step and code_step are the changes of ln f when vp falls by 10 mV and the code rises by 64
RING = {"frequency": 3.15e9, "vp_step": 0.012, "code_step": 64 * 0.00018, "vring": 0.42}


def test_loop_parameters_from_the_blocks():
    found = bench.loop_parameters(PUMP, RING)
    # g = I_cp R_eff |d ln f / d vp| with the mean of the two halves, k = share x 2.5 ns
    assert found.params.loop_gain == pytest.approx(49e-6 * 4.0e3 * 1.2, rel=1e-12)
    assert found.params.dac_gain_s == pytest.approx(0.00018 * 2.5e-9, rel=1e-12)
    assert found.params.latency_cycles == 2 and found.params.ratio == 8
    assert found.params.ring_period_s == pytest.approx(312.5e-12)
    doubled = bench.loop_parameters(dict(PUMP, reff=8.0e3), RING)
    assert doubled.params.loop_gain == pytest.approx(2 * found.params.loop_gain, rel=1e-12)


@pytest.mark.parametrize("currents, frequencies, message", [
    ({key: value for key, value in PUMP.items() if key != "reff"}, RING, "reff"),
    (PUMP, {key: value for key, value in RING.items() if key != "code_step"}, "code_step"),
    (PUMP, dict(RING, vp_step=-0.012), "wrong sign"),
    (PUMP, dict(RING, code_step=-0.01), "wrong sign"),
    (PUMP, dict(RING, frequency=2.9e9), "off 3.2 GHz"),
    (PUMP, dict(RING, vp_step=math.nan), "loop_gain")])
def test_loop_parameters_refuse_bad_figures(currents, frequencies, message):
    with pytest.raises((simlib.SimulationError, ValueError), match=message):
        bench.loop_parameters(currents, frequencies)

"""Wander bench analysis on written waveforms"""
import numpy as np
import pytest

import simlib
import wander

VDD = 0.7
PS = 1e-12
FREQUENCY = 3.2015e9
LEVEL = 0.43


def write_run(folder, swing, clock_delay=26 * PS, drop=None, supply_ramp=0.0):
    """Write wander.txt for four phase pairs whose crossings lag by swing * cos over each reference cycle,
    with the ring supply at LEVEL rising by supply_ramp over the run"""
    edges = [wander.FIRST_EDGE + cycle / wander.REF_HZ for cycle in range(wander.CYCLES + 1)]
    stop = edges[-1] + wander.HOLD_SETTLE + wander.HOLD_COUNT + wander.STOP_OFFSET
    time = np.arange(0.0, stop, 0.5 * PS)
    lag = swing * np.cos(2 * np.pi * wander.REF_HZ * (time - edges[0])) * (time > edges[0]) * (time < edges[-1])
    phase = FREQUENCY * (time - lag)
    columns = [0.2 * np.sin(2 * np.pi * (phase - pair / 8)) for pair in range(4)]

    # samplers' clock high until the first edge, then low for half of each cycle, held low after the last
    since = (time - edges[0] - clock_delay) % (1 / wander.REF_HZ)
    low = (time >= edges[0] + clock_delay) & ((since < 0.5 / wander.REF_HZ) | (time >= edges[-1] + clock_delay))
    columns += [np.where(low, 0.0, VDD), LEVEL + supply_ramp * time / stop]
    if drop is not None:
        columns = [column for index, column in enumerate(columns) if index != drop]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / "wander.txt", table)
    return edges, stop


@pytest.mark.parametrize("swing", [0.25 * PS, 0.5 * PS])
def test_known_swing(tmp_path, swing):
    print(f"phase pairs swinging by {swing / PS:.2f} ps over each reference cycle")
    edges, stop = write_run(tmp_path, swing)
    figures = wander.analyse(tmp_path, VDD, edges, stop, LEVEL)
    assert figures["ring_wander_ps"] == pytest.approx(2 * swing / PS, rel=0.05)
    assert figures["ring_frequency_ghz"] == pytest.approx(FREQUENCY / 1e9, rel=1e-4)
    assert figures["ring_period_clock_high_ps"] == pytest.approx(1e12 / FREQUENCY, rel=1e-5)
    assert figures["ring_period_clock_low_ps"] == pytest.approx(1e12 / FREQUENCY, rel=1e-5)


def test_missing_column_fails(tmp_path):
    print("a run with one phase pair missing")
    edges, stop = write_run(tmp_path, 0.5 * PS, drop=2)
    with pytest.raises(simlib.SimulationError):
        wander.analyse(tmp_path, VDD, edges, stop, LEVEL)


def test_missing_file_fails(tmp_path):
    print("a run that wrote nothing")
    with pytest.raises(OSError):
        wander.analyse(tmp_path, VDD, [3e-9, 5.5e-9, 8e-9], 9.8e-9, LEVEL)


def test_clock_that_never_ran_fails(tmp_path):
    print("a run whose samplers' clock never fell")
    edges, stop = write_run(tmp_path, 0.5 * PS, clock_delay=20e-9)
    with pytest.raises(simlib.SimulationError, match="clock fell"):
        wander.analyse(tmp_path, VDD, edges, stop, LEVEL)


def test_drifting_supply_fails(tmp_path):
    print("a run whose ring supply rises by 3 mV through the record")
    edges, stop = write_run(tmp_path, 0.25 * PS, supply_ramp=3e-3)
    with pytest.raises(simlib.SimulationError, match="drifted"):
        wander.analyse(tmp_path, VDD, edges, stop, LEVEL)


def test_start_off_level_fails(tmp_path):
    print("a run whose ring supply sits 2 mV below the level it was started at")
    edges, stop = write_run(tmp_path, 0.25 * PS)
    with pytest.raises(simlib.SimulationError, match="starting level"):
        wander.analyse(tmp_path, VDD, edges, stop, LEVEL + 2e-3)


def test_small_drift_passes(tmp_path):
    print("a run whose ring supply rises by 0.5 mV through the record")
    edges, stop = write_run(tmp_path, 0.25 * PS, supply_ramp=0.5e-3)
    assert wander.analyse(tmp_path, VDD, edges, stop, LEVEL)["ring_wander_ps"] == pytest.approx(0.5, rel=0.05)

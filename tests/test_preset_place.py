"""Band and code of the preset search from one ring run"""
import math

import pytest

import presets
import simlib

SHARE, STEP, TARGET = 1.8e-4, 0.016, 3.2e9


def test_code_on_the_band_of_the_run():
    frequency = TARGET * math.exp(-100 * SHARE)
    print(f"run at code 456 reads {frequency / 1e9:.4f} GHz, 100 codes short of the target")
    assert presets.place(frequency, 11, 456, TARGET, SHARE, STEP) == (11, 556)


@pytest.mark.parametrize("codes, band, code", [(-380, 15, 488), (380, 7, 536)])
def test_band_moves_when_the_code_nears_an_end(codes, band, code):
    print(f"target {codes} codes from a run at code 512 of band 11")
    frequency = TARGET * math.exp(-codes * SHARE)
    assert presets.place(frequency, 11, 512, TARGET, SHARE, STEP) == (band, code)


def test_faster_run_needs_fewer_codes():
    slow = presets.place(TARGET * 0.999, 11, 500, TARGET, SHARE, STEP)
    fast = presets.place(TARGET * 1.001, 11, 500, TARGET, SHARE, STEP)
    print(f"codes {slow[1]} for a slow run and {fast[1]} for a fast one")
    assert slow[0] == fast[0] == 11 and slow[1] > 500 > fast[1]


def test_band_outside_the_bank_fails():
    with pytest.raises(simlib.SimulationError, match="outside the bank"):
        presets.place(TARGET * 0.7, 0, 512, TARGET, SHARE, STEP)


def test_wrong_sign_of_share_fails():
    with pytest.raises(ValueError):
        presets.place(TARGET, 11, 512, TARGET, -SHARE, STEP)


class Runs:
    """Ring runs whose running level is fixed, recorded by start level and name"""

    def __init__(self, running):
        self.running, self.calls = running, []

    def __call__(self, level, name):
        self.calls.append((round(level, 6), name))
        return {"vring_probe": self.running, "f": 3.2e9}


@pytest.mark.parametrize("running", [0.4345 + 2.7e-3, 0.4345 - 2.7e-3])
def test_run_started_off_its_level_runs_again_from_it(running):
    runs = Runs(running)
    presets.from_running_level(runs, 0.4345, "preset_code643", moved_vp=False)
    print(f"started at 0.4345 V, running at {running:.4f} V: {runs.calls}")
    assert runs.calls == [(0.4345, "preset_code643"), (round(running, 6), "preset_code643_again")]


def test_run_started_near_its_level_runs_once():
    runs = Runs(0.4345 + 0.5e-3)
    presets.from_running_level(runs, 0.4345, "preset_code643", moved_vp=False)
    assert runs.calls == [(0.4345, "preset_code643")]


def test_run_with_vp_moved_runs_once():
    runs = Runs(0.4345 + 3.5e-3)
    presets.from_running_level(runs, 0.4345, "preset_vp643", moved_vp=True)
    assert runs.calls == [(0.4345, "preset_vp643")]


def test_start_level_follows_the_code_at_each_process():
    levels = {process: presets.start_level(process, presets.START[process][2] + 100, presets.START[process][2])
              for process in ("tt", "ss", "ff")}
    print(f"levels 100 codes above the usual code: {levels}")
    assert levels["ss"] - presets.START_LEVEL["ss"] == pytest.approx(3.5e-3)
    assert levels["ff"] - presets.START_LEVEL["ff"] == pytest.approx(2.4e-3)
    with pytest.raises(KeyError):
        presets.start_level("sf", 500, 504)

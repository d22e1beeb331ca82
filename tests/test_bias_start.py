"""Bias start run of the tuning bench"""
import math
from types import SimpleNamespace

import numpy as np
import pytest

import simlib
import tuning

NS = 1e-9


def fake_run(vbn, vbpf):
    """A stand-in for ngspice that writes the start deck's waveforms as wrdata does"""
    def run(folder, name, deck, stop_time=None):
        time = np.linspace(0, tuning.BIAS_START_STOP, 8001)
        rows = np.column_stack((time, vbn(time), time, vbpf(time)))
        np.savetxt(folder / f"{name}.txt", rows)
        return {"tend": stop_time}, ""
    return run


def rise(tau):
    return lambda time: np.where(time > tuning.EN_EDGE, 1 - np.exp(-(time - tuning.EN_EDGE) / tau), 0.0)


def start(monkeypatch, tmp_path, vbn, vbpf):
    monkeypatch.setattr(tuning, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(simlib, "run", fake_run(vbn, vbpf))
    return tuning.bias_start(SimpleNamespace(folder=tmp_path), None, 0.36)


def test_start_time_is_the_later_line(monkeypatch, tmp_path):
    print("bias start with vbn at 10 ns and vbpf at 20 ns time constants")
    started, finals = start(monkeypatch, tmp_path, lambda time: 0.368 * rise(10 * NS)(time),
                            lambda time: 0.7 - 0.41 * rise(20 * NS)(time))
    assert started == pytest.approx(20 * NS * math.log(410), rel=2e-3)
    assert finals["vbn"] == pytest.approx(0.368, abs=1e-6)
    assert finals["vbpf"] == pytest.approx(0.29, abs=1e-6)


def test_bias_that_stays_off_fails(monkeypatch, tmp_path):
    print("bias start with both lines left at their off levels")
    with pytest.raises(simlib.SimulationError, match="did not start"):
        start(monkeypatch, tmp_path, lambda time: 0 * time, lambda time: 0.7 + 0 * time)


def test_bias_still_moving_fails(monkeypatch, tmp_path):
    print("bias start with vbpf on a 150 ns time constant")
    with pytest.raises(simlib.SimulationError, match="not settled"):
        start(monkeypatch, tmp_path, lambda time: 0.368 * rise(10 * NS)(time),
              lambda time: 0.7 - 0.41 * rise(150 * NS)(time))


def test_garbled_output_fails(monkeypatch, tmp_path):
    print("bias start whose output has a missing column")
    monkeypatch.setattr(tuning, "deck", lambda *args, **kwargs: "")

    def run(folder, name, deck, stop_time=None):
        (folder / f"{name}.txt").write_text("0 0 0\n1e-9 0.1 1e-9\n")
        return {"tend": stop_time}, ""
    monkeypatch.setattr(simlib, "run", run)
    with pytest.raises(simlib.SimulationError, match="columns"):
        tuning.bias_start(SimpleNamespace(folder=tmp_path), None, 0.36)

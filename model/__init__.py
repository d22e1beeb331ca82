"""Per-cycle model of the qclk loop"""
from .parameters import LoopParameters, ParameterError
from .logic import LoopLogic, sigma_delta_codes
from .loop import Trajectory, simulate, sampler_bits
from .response import bandwidth_hz, closed_loop, integral_gain, peaking_db, proportional_bandwidth_hz
from .sweep import SweepResult, settled_from, sweep

__all__ = ["LoopParameters", "ParameterError", "LoopLogic", "sigma_delta_codes", "Trajectory", "simulate",
           "sampler_bits", "bandwidth_hz", "closed_loop", "integral_gain", "peaking_db",
           "proportional_bandwidth_hz", "SweepResult", "settled_from", "sweep"]

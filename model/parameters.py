"""Loop parameters"""
import math
from dataclasses import dataclass, field, fields

import numpy as np

CODES = 1024


class ParameterError(ValueError):
    pass


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} must be finite, got {value}")
    return value


def _within(name, value, low, high, unit):
    value = _finite(name, value)
    if not low <= value <= high:
        raise ParameterError(f"{name} = {value:g} {unit} lies outside {low:g} to {high:g} {unit}")
    return value


def _whole(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ParameterError(f"{name} must be a whole number, got {value!r}")
    if not low <= int(value) <= high:
        raise ParameterError(f"{name} = {value} lies outside {low} to {high}")
    return int(value)


@dataclass(frozen=True)
class LoopParameters:
    """Everything the per-cycle model needs, in SI units

    The ranges reject a figure given in the wrong unit (a period in ps, a gain in ps per LSB).
    dnl_lsb[c] is the DAC's step error from code c - 1 to c, so dnl_lsb[0] is unused.
    """

    loop_gain: float
    dac_gain_s: float
    latency_cycles: int
    ring_period_s: float
    ratio: int
    window_delay_s: float
    early_offset_s: float
    acquire_gear: int
    track_gear: int
    dnl_lsb: np.ndarray = field(default_factory=lambda: np.zeros(CODES))

    def __post_init__(self):
        set_value = object.__setattr__
        set_value(self, "loop_gain", _within("loop_gain", self.loop_gain, 0.0, 1.0, ""))
        set_value(self, "dac_gain_s", _within("dac_gain_s", self.dac_gain_s, 1e-15, 2e-11, "s"))
        set_value(self, "latency_cycles", _whole("latency_cycles", self.latency_cycles, 1, 8))
        set_value(self, "ring_period_s", _within("ring_period_s", self.ring_period_s, 1e-10, 1e-9, "s"))
        set_value(self, "ratio", _whole("ratio", self.ratio, 6, 9))
        set_value(self, "window_delay_s", _within("window_delay_s", self.window_delay_s, 0.0,
                                                  self.ring_period_s / 2, "s"))
        set_value(self, "early_offset_s", _within("early_offset_s", self.early_offset_s, 0.0,
                                                  self.ring_period_s / 4, "s"))
        set_value(self, "acquire_gear", _whole("acquire_gear", self.acquire_gear, 0, 15))
        set_value(self, "track_gear", _whole("track_gear", self.track_gear, 0, 15))
        table = np.asarray(self.dnl_lsb, dtype=float)
        if table.shape != (CODES,):
            raise ParameterError(f"dnl_lsb must hold {CODES} codes, got shape {table.shape}")
        if not np.all(np.isfinite(table)) or np.any(table[1:] <= -1):
            raise ParameterError("dnl_lsb must be finite and above -1 LSB at every step")
        set_value(self, "dnl_lsb", table)

    @property
    def reference_period_s(self):
        return self.ratio * self.ring_period_s

    @property
    def inl_lsb(self):
        table = self.dnl_lsb.copy()
        table[0] = 0.0
        return np.cumsum(table)

    @classmethod
    def from_mapping(cls, values):
        """Build from a mapping, which must name every field but dnl_lsb"""
        required = [item.name for item in fields(cls) if item.name != "dnl_lsb"]
        missing = [name for name in required if name not in values]
        if missing:
            raise ParameterError(f"missing loop parameters: {', '.join(missing)}")
        unknown = set(values) - {item.name for item in fields(cls)}
        if unknown:
            raise ParameterError(f"unknown loop parameters: {', '.join(sorted(unknown))}")
        return cls(**values)

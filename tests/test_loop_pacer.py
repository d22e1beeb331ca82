"""Settling run's pacer, length and code column, and the transistor run's logic start"""
import math
import re

import numpy as np
import pytest

import loop
import pacer
import simlib

PERIOD = 1 / loop.REF_HZ
WIDEST = loop.REFERENCE_WINDOWS["ss"]


class Fit:
    frequency = 3.2e9
    ratio = 8
    tdiv = 45e-12
    band = 10
    coarse = 1


class Corner:
    def __init__(self, process, wire):
        self.process, self.wire = process, wire


@pytest.mark.parametrize("half", [0.2, 0.5, 1.0])
def test_window_is_one_inside_and_zero_outside(half):
    print(f"window of half width {half} rad")
    functions = {"cos": math.cos, "tanh": math.tanh}
    inside = eval(pacer.window("cos(0.0)", half), functions)
    edge = eval(pacer.window(f"cos({half})", half), functions)
    outside = eval(pacer.window(f"cos({2 * half})", half), functions)
    assert inside > 0.95 and edge == pytest.approx(0.5, abs=1e-6) and outside < 1e-3


def test_pacer_covers_the_edges_after_the_step():
    edges = loop.reference_edges(6, loop.step_shift(Fit.frequency))
    lines = loop.pacer_lines(Fit, edges, 3.3e-12, WIDEST)
    window = next(line for line in lines if line.startswith(".func pacer_window()"))
    expression = window[window.index("{") + 1:window.rindex("}")]
    rising = edges[4]
    print(f"pacer window around the rising edge at {rising * 1e9:.3f} ns")

    # inside the windows of a rising reference edge and far from every edge
    assert pacer_value(expression, rising + 20e-12) > 0.8
    assert pacer_value(expression, rising + 150e-12) > 0.95
    assert pacer_value(expression, rising + 1.25e-9 + 100e-12) > 0.95
    assert pacer_value(expression, rising + 0.8e-9) < 1e-3
    assert pacer_value(expression, rising - 0.6e-9) < 1e-3


def pacer_value(expression, time, phase=0.5):
    """The pacer's window at one time, at the stand-in's phase"""
    text = expression.replace("v(xosc.phase)", repr(phase)).replace("(time < ", "select(time < ")
    text = text.replace(" ? ", ", ").replace(" : ", ", ").replace("time", repr(time))
    return eval(text, {"cos": math.cos, "tanh": math.tanh, "select": lambda test, yes, no: yes if test else no})


def test_pacer_rejects_edges_that_are_not_periodic():
    edges = loop.reference_edges(6, loop.step_shift(Fit.frequency))
    edges[4] += 1e-12
    with pytest.raises(simlib.SimulationError, match="not periodic"):
        loop.pacer_lines(Fit, edges, 3.3e-12, WIDEST)


class StandIn:
    frequency = 3.2e9
    dac = 480
    kdac = 1.8e-4


def loop_parameters(gain):
    from model import LoopParameters
    return LoopParameters(loop_gain=gain, dac_gain_s=0.45e-12, latency_cycles=2, ring_period_s=312.5e-12, ratio=8,
                          window_delay_s=30e-12, early_offset_s=35e-12, acquire_gear=6, track_gear=0)


def test_settling_length_follows_the_model(monkeypatch):
    monkeypatch.delenv("QCLK_SETTLE_CYCLES", raising=False)
    slow, fast = loop.settle_cycles(loop_parameters(0.15), StandIn), loop.settle_cycles(loop_parameters(0.30), StandIn)
    print(f"settling run of {slow} cycles at g 0.15 and {fast} at g 0.30")
    assert slow > fast >= loop.STEP_EDGE + 40
    monkeypatch.setenv("QCLK_SETTLE_CYCLES", "12")
    assert loop.settle_cycles(loop_parameters(0.25), StandIn) == 12


def code_record(codes):
    """Code line stepping 1 ps after each edge, with a 1 ps ramp"""
    ref = 1.3e-9 + PERIOD * np.arange(len(codes))
    time = [0.0]
    value = [float(codes[0])]
    for edge, before, after in zip(ref, [codes[0]] + list(codes[:-1]), codes):
        time += [edge + 1e-12, edge + 2e-12]
        value += [float(before), float(after)]
    time.append(ref[-1] + 0.6 * PERIOD)
    value.append(float(codes[-1]))
    return np.asarray(time), np.asarray(value), ref


def test_codes_after_each_edge():
    codes = [479, 480, 481, 480, 478]
    time, value, ref = code_record(codes)
    print(f"codes {codes}")
    assert loop.edge_codes(time, value, ref).tolist() == codes


def test_code_record_ending_too_soon_fails():
    time, value, ref = code_record([479, 480, 481])
    keep = time < ref[-1] + 0.1 * PERIOD
    with pytest.raises(simlib.SimulationError, match="ends before"):
        loop.edge_codes(time[keep], value[keep], ref)


def test_code_between_codes_fails():
    time, value, ref = code_record([479, 480, 481])
    value = value + 0.3
    with pytest.raises(simlib.SimulationError, match="between codes"):
        loop.edge_codes(time, value, ref)


def test_whole_periods_in_a_record():
    time = np.linspace(0.0, 10 * PERIOD, 1001)
    centres = 0.7e-9 + PERIOD * np.arange(10)
    print("ten reference edges from 0.7 ns in a record of ten periods")
    assert loop.whole_periods(time, centres, PERIOD) == 9
    with pytest.raises(ValueError):
        loop.whole_periods(time[:100], centres, PERIOD)


def test_logic_start_holds_only_the_high_lines():
    levels = loop.line_levels(Fit, 454)
    levels["lock"] = 1
    text = loop.logic_start(levels, 0.7)
    bridge = text[text.index("adac ["):text.index("] [", text.index("adac ["))]
    print("lock code 454: 28 thermometer lines, b1, b2 and the enables high")
    words = set(bridge.split())
    assert {"s_t28", "d_t29", "s_bias_en", "s_pump_en", "d_settle", "s_lock", "d_lol"} <= words
    assert "s_t29" not in words and "d_t28" not in words
    assert "astart_t28 [d_t28 d_start] s_t28 qclk_start_or" in text
    assert "astart_lock [d_lock d_start] s_lock qclk_start_or" in text
    assert text.index("vstart start vss PWL(") < text.index(".ends qclk_logic_spice")


def test_logic_start_with_an_unknown_line_fails():
    with pytest.raises(simlib.SimulationError, match="no single bridge input"):
        loop.logic_start({"t1": 1, "nosuchline": 1}, 0.7)


def pacer_expression(lines):
    window = next(line for line in lines if line.startswith(".func pacer_window()"))
    return window[window.index("{") + 1:window.rindex("}")]


def run_edges(offset, cycles=10):
    """Reference edges of the transistor run: the uncounted first edge, then periodic ones late by offset"""
    first = 0.7e-9
    return [first] + [first + offset + index * PERIOD for index in range(1, cycles + 2)]


def test_transistor_pacer_covers_every_reference_edge():
    edges = [0.7e-9 + index * PERIOD for index in range(11)]
    expression = pacer_expression(loop.reference_pacer_lines(edges, 1.8e-12, 7.0, WIDEST))
    print("transistor run's pacer around the edges from 0.7 ns")
    for edge in (edges[0], edges[6]):
        assert pacer_value(expression, edge + 20e-12) > 0.8
        assert pacer_value(expression, edge + 150e-12) > 0.95
        assert pacer_value(expression, edge + PERIOD / 2 + 100e-12) > 0.95
        assert pacer_value(expression, edge + 0.8e-9) < 1e-3


@pytest.mark.parametrize("offset", [25e-12, -25e-12])
def test_transistor_pacer_follows_the_uncounted_edge_and_the_counted_ones(offset):
    edges = run_edges(offset)
    expression = pacer_expression(loop.reference_pacer_lines(edges, 1.8e-12, 7.0, WIDEST))
    print(f"uncounted edge at 0.7 ns, counted edges {offset * 1e12:+.0f} ps off its period")
    for edge in (edges[0], edges[1], edges[7]):
        assert pacer_value(expression, edge - 10e-12) > 0.5
        assert pacer_value(expression, edge + 150e-12) > 0.95
        assert pacer_value(expression, edge + 320e-12) > 0.5
        assert pacer_value(expression, edge + PERIOD / 2 + 100e-12) > 0.95
        assert pacer_value(expression, edge + PERIOD / 2 + 230e-12) > 0.5
        assert pacer_value(expression, edge + 0.8e-9) < 1e-3
        assert pacer_value(expression, edge - 0.6e-9) < 1e-3


def test_transistor_pacer_rejects_a_first_edge_too_close_to_the_second():
    edges = run_edges(-1.1e-9)
    with pytest.raises(simlib.SimulationError, match="too close"):
        loop.reference_pacer_lines(edges, 1.8e-12, 7.0, WIDEST)


def test_pacer_at_a_larger_tolerance_is_faster_and_larger():
    edges = [0.7e-9 + index * PERIOD for index in range(4)]
    plain = loop.reference_pacer_lines(edges, 1.8e-12, 1.0, WIDEST)
    usual = loop.reference_pacer_lines(edges, 1.8e-12, 7.0, WIDEST)

    def sine(lines):
        line = next(line for line in lines if line.startswith("bpacer0 "))
        amplitude, rate = re.search(r"V=\{(\S+) \* pacer_window\(\) \* sin\((\S+) \* time", line).groups()
        return float(amplitude), float(rate)

    (low_amplitude, low_rate), (high_amplitude, high_rate) = sine(plain), sine(usual)
    print(f"trtol 1: {low_amplitude} V at {low_rate:.3e} rad/s, trtol 7: {high_amplitude} V at {high_rate:.3e} rad/s")
    assert high_amplitude == pytest.approx(3 * low_amplitude)
    assert high_rate == pytest.approx(low_rate * (7 / 3) ** (1 / 3))
    assert low_amplitude * pacer.FARADS < 1e-15 and high_amplitude * pacer.FARADS < 1e-15


def test_transistor_pacer_rejects_edges_that_are_not_periodic():
    edges = [0.7e-9 + index * PERIOD for index in range(5)]
    edges[3] += 2e-12
    with pytest.raises(simlib.SimulationError, match="not periodic"):
        loop.reference_pacer_lines(edges, 1.8e-12, 7.0, WIDEST)


@pytest.mark.parametrize("process, rising, falling", [("tt", 300e-12, 240e-12), ("ss", 340e-12, 240e-12),
                                                      ("ff", 260e-12, 200e-12)])
def test_transistor_pacer_windows_end_by_process(process, rising, falling):
    edges = run_edges(25e-12)
    windows = loop.process_windows(Corner(process, 1))
    expression = pacer_expression(loop.reference_pacer_lines(edges, 1.8e-12, 7.0, windows))
    print(f"{process}: rising window to {rising * 1e12:.0f} ps, falling to {falling * 1e12:.0f} ps")
    for edge in (edges[0], edges[4]):
        assert pacer_value(expression, edge + rising - 60e-12) > 0.85
        assert pacer_value(expression, edge + rising + 40e-12) < 0.2
        assert pacer_value(expression, edge + PERIOD / 2 + falling - 60e-12) > 0.85
        assert pacer_value(expression, edge + PERIOD / 2 + falling + 40e-12) < 0.2


def test_settling_pacer_takes_the_windows_given():
    edges = loop.reference_edges(6, loop.step_shift(Fit.frequency))
    short = pacer_expression(loop.pacer_lines(Fit, edges, 3.3e-12, loop.REFERENCE_WINDOWS["ff"]))
    long = pacer_expression(loop.pacer_lines(Fit, edges, 3.3e-12, WIDEST))
    late = edges[4] + 310e-12
    # the stand-in's phase two ring cycles past a divided cycle's start, far from the divider's windows
    phase = (2.0 - Fit.frequency * late) % Fit.ratio
    values = [pacer_value(expression, late, phase) for expression in (short, long)]
    print(f"310 ps after a rising edge: {values[0]:.3f} (ff), {values[1]:.3f} (ss)")
    assert values[0] < 0.05 < 0.5 < values[1]


def test_unknown_process_has_no_windows():
    with pytest.raises(simlib.SimulationError, match="no pacer windows"):
        loop.process_windows(Corner("sf", 1))

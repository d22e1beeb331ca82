"""Step pacer's window and sources"""
import math

import pytest

import pacer


def test_sources_carry_the_terms_and_the_step():
    lines = pacer.sources([pacer.window("cos(time)", 0.5)], 2e-12)
    print("\n".join(lines))
    assert lines[1].startswith(".func pacer_window() {1 - (1 - (1 + tanh(")
    rate = float(lines[2].split("sin(")[1].split(" ")[0])
    assert rate == pytest.approx(2 * math.pi * pacer.CYCLES_PER_STEP / 2e-12)
    assert sum(line.startswith("cpacer") for line in lines) == pacer.PHASES


def test_span_is_one_inside_and_zero_outside():
    expression = pacer.span(1e-9, 2e-9, 5e-12)
    print(expression)
    functions = {"tanh": math.tanh}
    values = [eval(expression, dict(functions, time=moment)) for moment in (0.9e-9, 1e-9, 1.5e-9, 2e-9, 2.1e-9)]
    print(values)
    assert values[0] < 1e-6 and values[-1] < 1e-6
    assert values[1] == pytest.approx(0.5, abs=1e-6) and values[3] == pytest.approx(0.5, abs=1e-6)
    assert values[2] == pytest.approx(1.0, abs=1e-6)


def test_capacitors_follow_the_deck_chgtol():
    default = pacer.sources([pacer.span(0.0, 1e-9, 1e-12)], 2e-12)
    scaled = pacer.sources([pacer.span(0.0, 1e-9, 1e-12)], 2e-12, chgtol=1e-14)
    farads = [float(line.split()[-1]) for line in default if line.startswith("cpacer")]
    tenfold = [float(line.split()[-1]) for line in scaled if line.startswith("cpacer")]
    print(farads, tenfold)
    assert farads == [pacer.FARADS] * pacer.PHASES
    assert tenfold == pytest.approx([10 * pacer.FARADS] * pacer.PHASES)
    assert [line for line in default if line.startswith("bpacer")] == [line for line in scaled if line.startswith("bpacer")]

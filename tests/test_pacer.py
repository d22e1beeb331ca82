"""Step pacer's window and step functions"""
import math

import pytest

import pacer


def value(expression, time):
    return eval(expression.replace("time", repr(time)), {"tanh": math.tanh, "cos": math.cos})


@pytest.mark.parametrize("start", [2.6e-9, 5.0e-9])
def test_step_turns_on_at_its_start(start):
    print(f"step at {start * 1e9:.1f} ns")
    expression = pacer.after(start, 20e-12)
    assert value(expression, start - 30e-12) < 1e-2
    assert value(expression, start) == pytest.approx(0.5, abs=1e-9)
    assert value(expression, start + 30e-12) > 0.99


def test_sources_carry_the_terms_and_the_step():
    lines = pacer.sources([pacer.after(1e-9, 20e-12)], 2e-12)
    print("\n".join(lines))
    assert lines[1].startswith(".func pacer_window() {1 - (1 - (1 + tanh(")
    rate = float(lines[2].split("sin(")[1].split(" ")[0])
    assert rate == pytest.approx(2 * math.pi * pacer.CYCLES_PER_STEP / 2e-12)
    assert sum(line.startswith("cpacer") for line in lines) == pacer.PHASES

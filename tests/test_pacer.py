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

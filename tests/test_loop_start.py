"""Start of the behavioural ring in the settling run"""
import math

import pytest

import loop


class Fit:
    def __init__(self, frequency, ratio=8, reference_delay=23.6e-12):
        self.frequency, self.ratio, self.reference_delay = frequency, ratio, reference_delay


@pytest.mark.parametrize("frequency", [3.18e9, 3.2e9, 3.23e9])
def test_aligned_edge_on_first_reference_edge(frequency):
    fit = Fit(frequency)
    edges = loop.reference_edges(4, 0.0)
    lead, release = loop.start_phase(fit, edges)

    # ring cycles at the samplers' first reference edge land on a whole divided cycle
    cycles = frequency * (edges[0] + fit.reference_delay) + lead
    assert cycles / fit.ratio == pytest.approx(round(cycles / fit.ratio), abs=1e-9)
    assert abs(lead) <= fit.ratio / 2

    # the divider starts in the low half before that edge, past the falling edge of div_out
    assert cycles - fit.ratio / 2 < release < cycles
    assert release > lead


def test_late_reference_moves_the_lead_not_the_sign():
    fit = Fit(3.2e9)
    early, _ = loop.start_phase(fit, loop.reference_edges(4, 0.0))
    fit.reference_delay += 0.25 / fit.frequency
    late, _ = loop.start_phase(fit, loop.reference_edges(4, 0.0))
    assert math.remainder(early - late, fit.ratio) == pytest.approx(0.25, abs=1e-9)


def test_garbled_fit_fails():
    with pytest.raises(AttributeError):
        loop.start_phase(object(), loop.reference_edges(4, 0.0))

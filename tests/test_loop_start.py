"""Start of the behavioural ring in the settling run"""
import math
import re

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


def test_loop_run_solves_its_start(tmp_path, monkeypatch):
    print("writing the transistor loop deck for a two-node start")
    (tmp_path / "cells.spice").write_text(".subckt pm a b\nr1 a 1 2\nr2 1 b 3\n.ends pm\n")
    (tmp_path / "build/netlists").mkdir(parents=True)
    (tmp_path / "build/netlists/kit.spice").write_text(".subckt pk a b\nr1 a 1 2\nr2 1 b 3\n.ends pk\n")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    environ = {"SIGNOFF_CORNER": "tt_0p70v_25c", "SIGNOFF_PROCESS": "tt",
               "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path / "run")}
    environ.update({f"SIGNOFF_{key.upper()}": "0.7" for key in loop.simlib.PARAMS})
    corner = loop.simlib.Corner(environ, merged=True)
    deck = loop.check_deck(corner, [1e-9, 3.5e-9], 4e-9, ["xtop.ph0"], {"xtop.ph0": 0.3, "vdd": 0.7}).splitlines()
    assert ".options klu noopiter" in deck
    control, tran = deck.index(".control"), next(i for i, line in enumerate(deck) if line.startswith("tran "))
    assert control < tran
    assert not deck[tran].endswith("uic")
    assert any(line.startswith(".include") and "kit_merged.spice" in line for line in deck)
    assert "r1 a b 5" in (tmp_path / "run/kit_merged.spice").read_text()
    # the code source weighs each line's bit at half the supply
    start = next(index for index, line in enumerate(deck) if line.startswith("bcode code 0 V="))
    source = " ".join(line.lstrip("+ ") for line in deck[start:start + 40] if line.startswith(("bcode", "+")))
    terms = re.findall(r"(\d+) \* u\(v\((\w+)\) - ([0-9.]+)\)", source)
    print(f"code source: {len(terms)} terms, first {terms[0]}, last {terms[-1]}")
    assert len(terms) == 67 and all(float(level) == pytest.approx(0.35) for _, _, level in terms)
    assert sum(int(weight) for weight, _, _ in terms) == 1023
    assert ("16", "t63", "0.3500") in terms and ("8", "b3", "0.3500") in terms

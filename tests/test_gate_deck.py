"""Gate run's deck: samplers clocked, then held"""
from types import SimpleNamespace

import pytest

import loop

HELD_DECK = "\n".join(["* ring", "vdivider_en divider_en 0 0", "vsamplerclk samplerclk 0 {vdd}",
                       "vpartnerclk partnerclk 0 pwl(0 0 1e-11 0 2e-11 {vdd})",
                       ".control", f"tran 4p {loop.GATE_STOP:.6g} 0 4p", "wrdata gate.txt v(ph0)", ".endc", ""])


def deck(monkeypatch, text=HELD_DECK):
    monkeypatch.setattr(loop.presets, "ring_start", lambda *args: {})
    monkeypatch.setattr(loop.presets, "dac_point", lambda *args: {})
    monkeypatch.setattr(loop.tuning, "deck", lambda *args, **kwargs: text)
    corner = SimpleNamespace(vdd=0.7, process="tt")
    fit = SimpleNamespace(coarse=1, band=11, dac=498, vring=0.425, vring_per_code=1e-4)
    return loop.gate_deck(corner, fit, 498, "kit.spice", {})


def test_samplers_are_clocked_then_held(monkeypatch):
    text = deck(monkeypatch)
    print(text)
    assert "vsamplerclk" not in text and "vpartnerclk" not in text
    assert "xrefs 0 vdd ref samplerclk INVx8_ASAP7_75t_L" in text
    assert "xpartners 0 vdd partnerrelease samplerclk partnerclk AND2x2_ASAP7_75t_L" in text
    source = next(line for line in text.splitlines() if line.startswith("vrefsrc"))
    points = [float(value) for value in source[source.index("(") + 1:source.index(")")].split()]
    rising = [points[index] for index in range(2, len(points) - 2, 2)
              if points[index + 1] == 0 and points[index + 3] > 0]
    assert rising == pytest.approx([1.25e-9, 3.75e-9])
    assert points[-1] == 0.0 and points[-2] == pytest.approx(5.01e-9)
    assert f"tran 4p {loop.GATE_STOP:.6g} {loop.GATE_COUNT:.6g} 4p" in text
    assert "write gate.raw" in text


def test_counts_fit_the_clock():
    # the counted cycle is the second one, the held count starts after the last clock edge, and
    # an aligned edge LEAD after the held count's start always falls inside the run
    assert loop.GATE_COUNT == pytest.approx(loop.GATE_CLOCK + 1 / loop.REF_HZ)
    last_edge = loop.GATE_CLOCK + (loop.GATE_CLOCK_CYCLES - 0.5) / loop.REF_HZ
    assert loop.GATE_HELD > last_edge + 0.2e-9
    assert loop.GATE_STOP >= loop.GATE_HELD + loop.LEAD + 1 / loop.REF_HZ


def test_changed_ring_deck_fails(monkeypatch):
    with pytest.raises(loop.simlib.SimulationError):
        deck(monkeypatch, HELD_DECK.replace("vsamplerclk samplerclk 0 {vdd}\n", ""))
    with pytest.raises(loop.simlib.SimulationError):
        deck(monkeypatch, HELD_DECK.replace("vpartnerclk", "vpartner"))

"""Wander bench: off band nodes' starting levels and the held counts"""
import numpy as np
import pytest

import simlib
import wander

PS = 1e-12
FREQUENCY = 2.62e9


def test_stages_and_outputs_from_the_ring():
    stages = wander.stage_outputs()
    print(stages)
    assert [stage for stage, _, _ in stages] == ["xstage1", "xstage2", "xstage3", "xstage4"]
    assert stages[0][1:] == ("ph0", "ph180")
    outputs = [node for _, outp, outn in stages for node in (outp, outn)]
    assert sorted(outputs) == sorted(f"ph{angle}" for angle in range(0, 360, 45))


def test_ring_without_stages_fails(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(".subckt ring a b\nr1 a b 1k\n.ends ring\n")
    with pytest.raises(simlib.SimulationError, match="no ring stages"):
        wander.stage_outputs(path)


def test_off_nodes_start_at_their_share_of_the_held_output():
    ratios = {("p", 1): 0.75, ("n", 1): 0.75, ("p", 4): 0.9, ("n", 4): 0.9}
    held = {"ph0": 0.2, "ph180": 0.2, "ph225": 0.4, "ph45": 0.0, "ph90": 0.0, "ph270": 0.4, "ph315": 0.4,
            "ph135": 0.0}
    start = wander.band_node_start(ratios, held)
    print(start)
    assert len(start) == 16
    assert start["xring.xstage2.p4"] == pytest.approx(0.36)
    assert start["xring.xstage2.n1"] == pytest.approx(0.0)
    assert start["xring.xstage1.n1"] == pytest.approx(0.15)
    assert start["xring.xstage3.n4"] == pytest.approx(0.36) and start["xring.xstage3.p4"] == pytest.approx(0.0)


def test_off_node_of_an_output_not_held_fails():
    with pytest.raises(simlib.SimulationError, match="no held level"):
        wander.band_node_start({("p", 0): 0.5}, {"ph0": 0.2})


def crossings(frequency, stop=3e-9):
    """Crossings of four phase pairs an eighth of a period apart, rising half periods 2% short"""
    edges = []
    for pair in range(4):
        cycles = np.arange(0, stop * frequency)
        rising = (cycles + pair / 8) / frequency
        edges += [rising, rising + 0.49 / frequency]
    return np.sort(np.concatenate(edges))


@pytest.mark.parametrize("frequency", [FREQUENCY, 3.51e9])
def test_held_count_takes_whole_periods(frequency):
    for start in (0.35e-9, 0.35e-9 + 0.3 / frequency):
        period, first, last = wander.held_count(crossings(frequency), start, start + 1.2 / frequency, "held high")
        print(f"{frequency / 1e9} GHz from {start * 1e9:.3f} ns: {period * 1e12:.3f} ps over {first:.3e} to {last:.3e}")
        assert period == pytest.approx(1 / frequency, rel=1e-9)
        assert (last - first) * frequency == pytest.approx(1.0)


def test_held_count_without_a_whole_period_fails():
    with pytest.raises(simlib.SimulationError, match="whole ring period"):
        wander.held_count(crossings(FREQUENCY), 0.35e-9, 0.35e-9 + 0.9 / FREQUENCY, "held low")


def test_span_mean_weights_by_time():
    time = np.array([0.0, 1.0, 1.5, 2.0, 4.0])
    value = np.array([1.0, 1.0, 3.0, 1.0, 1.0])
    print(wander.span_mean(time, value, (0.0, 4.0)))
    assert wander.span_mean(time, value, (0.0, 4.0)) == pytest.approx(1.25)
    with pytest.raises(simlib.SimulationError):
        wander.span_mean(time, value, (2.5, 3.0))


def test_edge_pacer_covers_both_edges_of_every_cycle_at_ff():
    edges = [wander.FIRST_EDGE + cycle / wander.REF_HZ for cycle in range(wander.CYCLES + 1)]
    lines = wander.edge_pacer("ff", edges)
    windows = lines[1].count("tanh") // 2
    print(f"{windows} windows at ff")
    assert windows == 2 * len(edges) - 1
    assert f"{edges[0] + wander.EDGE_WINDOW[0]:.9e}" in lines[1]
    assert f"{edges[0] + 0.5 / wander.REF_HZ + wander.EDGE_WINDOW[1]:.9e}" in lines[1]
    assert wander.edge_pacer("tt", edges) == [] and wander.edge_pacer("ss", edges) == []

"""Coarse search of the preset search"""
import pytest

import presets
import simlib

# Band 0 and band 31 ends in GHz by coarse setting, as read at three corners
FAST = {0: (4.27, 2.74), 1: (5.15, 3.33), 2: (5.86, 3.81), 3: (6.50, 4.30)}
SLOW = {0: (2.40, 1.50), 1: (3.35, 2.00), 2: (3.61, 2.25), 3: (3.90, 2.50)}
TYPICAL = {0: (3.60, 2.20), 1: (4.15, 2.57), 2: (4.70, 2.90), 3: (5.30, 3.20)}


def ends(table, visited):
    def band_end(coarse, band):
        visited.append((coarse, band))
        fast, slow = table[coarse]
        return {"f": (fast if band == 0 else slow) * 1e9}
    return band_end


@pytest.mark.parametrize("table, target, expected, path", [
    (TYPICAL, 3.2e9, 1, [(1, 31), (1, 0)]),
    (FAST, 3.2e9, 0, [(1, 31), (0, 31), (0, 0)]),
    (SLOW, 3.5e9, 2, [(1, 31), (1, 0), (2, 31), (2, 0)]),
    (SLOW, 3.8e9, 3, [(1, 31), (1, 0), (2, 31), (2, 0), (3, 31), (3, 0)]),
])
def test_steps_towards_the_target(table, target, expected, path):
    print(f"coarse search for {target / 1e9:.1f} GHz")
    visited = []
    coarse, (fast, slow) = presets.pick_coarse(ends(table, visited), target)
    assert coarse == expected and visited == path
    assert slow["f"] <= target <= fast["f"]


@pytest.mark.parametrize("target", [1.0e9, 8.0e9])
def test_out_of_range_fails(target):
    with pytest.raises(simlib.SimulationError, match="no coarse setting"):
        presets.pick_coarse(ends(TYPICAL, []), target)


def test_gap_between_settings_fails():
    gap = {0: (3.0, 2.0), 1: (3.1, 2.1), 2: (4.5, 3.3), 3: (5.0, 3.6)}
    with pytest.raises(simlib.SimulationError, match="no coarse setting"):
        presets.pick_coarse(ends(gap, []), 3.2e9)

"""Tuning sweep's schedule: settling by the flipped band bit and windows from the band ends"""
import pytest

import tuning

ENDS = tuning.ENDS["tt", 25]


@pytest.mark.parametrize("before, after, bit", [(0, 1, 0), (1, 0, 0), (1, 2, 1), (3, 4, 2), (7, 8, 3),
                                                (15, 16, 4), (16, 15, 4), (30, 31, 0), (31, 30, 0)])
def test_settle_follows_the_highest_flipped_bit(before, after, bit):
    print(f"band {before} to {after}: bit {bit}")
    assert tuning.band_settle(before, after) == tuning.SETTLE_BY_BIT[bit]


def test_settle_grows_with_the_bit():
    settles = list(tuning.SETTLE_BY_BIT)
    print(f"settling by bit (ps) {[round(value * 1e12) for value in settles]}")
    assert settles == sorted(settles) and settles[0] < settles[-1]


@pytest.mark.parametrize("before, after", [(5, 5), (0, 32), (-1, 0)])
def test_no_switch_or_a_band_outside_the_bank_fails(before, after):
    with pytest.raises(ValueError):
        tuning.band_settle(before, after)


def test_every_band_at_both_dac_ends_and_every_coarse_setting():
    steps = tuning.schedule(ENDS)
    keys = {(step["coarse"], step["band"], step["full"]) for step in steps}
    print(f"{len(steps)} windows")
    assert len(steps) == len(keys) == tuning.COARSE * tuning.BANDS * 2


def test_windows_follow_one_another_and_settle_by_their_switch():
    steps = tuning.schedule(ENDS)
    for before, after in zip(steps, steps[1:]):
        assert after["start"] >= before["stop"]
        if (before["coarse"], before["full"]) == (after["coarse"], after["full"]):
            assert after["start"] == before["stop"]
            assert after["count"] - after["start"] == pytest.approx(tuning.band_settle(before["band"], after["band"]))
        else:
            assert after["band"] == before["band"]
            assert after["start"] - before["stop"] == pytest.approx(tuning.pass_settle(after["full"]))


@pytest.mark.parametrize("coarse, full, band", [(0, 0, 31), (3, 1, 0), (1, 0, 16)])
def test_window_counts_its_periods_at_the_estimate(coarse, full, band):
    fast, slow = ENDS[coarse, full]
    period = (1 / fast + (1 / slow - 1 / fast) * band / (tuning.BANDS - 1)) * 1e-9
    for speed in (1.0, 0.8):
        step = next(step for step in tuning.schedule(ENDS, speed)
                    if (step["coarse"], step["full"], step["band"]) == (coarse, full, band))
        counted = (step["stop"] - step["count"]) * speed / period
        print(f"coarse {coarse}, DAC {'full' if full else 'zero'}, band {band}, speed {speed}: {counted:.3f} periods")
        assert counted == pytest.approx(tuning.COUNT_PERIODS)


def test_slower_ring_gets_longer_windows():
    fast = tuning.schedule(ENDS, 1.0)[-1]["stop"]
    slow = tuning.schedule(ENDS, 0.8)[-1]["stop"]
    print(f"sweep of {fast * 1e9:.1f} ns at the table's speed, {slow * 1e9:.1f} ns at 0.8 of it")
    assert slow > fast


def test_windows_hold_a_whole_period_with_margin():
    print(f"{tuning.COUNT_PERIODS} periods a window")
    assert tuning.COUNT_PERIODS > 1.125 * 1.04


def test_every_corner_and_crossing_has_its_ends():
    for key in (("tt", 25), ("ss", 125), ("ff", -40), ("ss", -40), ("ff", 125)):
        ends = tuning.ENDS[key]
        assert set(ends) == set(tuning.PASSES)
        assert all(fast > slow > 0.5 for fast, slow in ends.values())


def paced(process, speed=1.0):
    steps = tuning.schedule(tuning.ENDS[process, {"tt": 25, "ss": 125, "ff": -40}[process]], speed)
    passes = [[step for step in steps if (step["coarse"], step["full"]) == key] for key in tuning.PASSES]
    switches = [0.0] + [each[0]["start"] - tuning.pass_settle(each[0]["full"]) for each in passes[1:]]
    return tuning.pass_pacer(passes, switches), passes


def test_only_the_fast_pass_at_ff_is_paced():
    (lines, held), passes = paced("ff")
    fastest = min(step["period"] for step in passes[-1])
    print(f"ff: step held at {held * 1e12:.2f} ps, {len(lines)} pacer lines")
    assert held == pytest.approx(fastest / tuning.STEPS_PER_PERIOD)
    assert lines[1].count("tanh") == 2
    (lines, held), _ = paced("tt")
    print(f"tt: {len(lines)} pacer lines")
    assert lines == [] and held is None


def test_slower_ring_holds_a_longer_step():
    (_, held), _ = paced("ff")
    (_, slower), _ = paced("ff", 0.98)
    print(f"{held * 1e12:.2f} ps at the table's speed, {slower * 1e12:.2f} ps at 0.98 of it")
    assert slower == pytest.approx(held / 0.98)


class Crossing:
    def __init__(self, process, temp):
        self.process, self.temp = process, temp


def test_ends_follow_the_temperature_of_the_process():
    hot, cold = tuning.process_ends(Crossing("ff", 125.0)), tuning.process_ends(Crossing("ff", -40.0))
    print(f"ff band 31 at coarse 0, DAC zero: {hot[0, 0][1]} GHz hot, {cold[0, 0][1]} GHz cold")
    assert hot[0, 0][1] > cold[0, 0][1]


@pytest.mark.parametrize("process, temp", [("ff", 60.0), ("nokit", 25.0)])
def test_a_corner_without_ends_fails(process, temp):
    with pytest.raises(tuning.simlib.SimulationError):
        tuning.process_ends(Crossing(process, temp))

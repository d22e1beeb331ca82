"""Quadrature and duty measurement of the phases bench"""
import numpy as np
import pytest

import phases

PS = 1e-12
PERIOD = 312.5 * PS
STEP = 0.5 * PS
VDD = 0.7
EDGE = 12 * PS


def square(time_axis, delay, duty, period):
    """Output with linear edges, crossing half the supply at delay, high for the given share of a period"""
    phase = np.mod(time_axis - delay + EDGE / 2, period)
    high = duty * period
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high) / EDGE, 0, 1)
    return VDD * (rise - fall) * (phase < high + EDGE) + 0.0


def record(delays=(0.0, 0.25, 0.5, 0.75), duties=(0.5, 0.5, 0.5, 0.5), span=3 * PERIOD, period=PERIOD):
    """Four outputs at the given delays (in periods) and duties, and the ring's four phase pairs"""
    time_axis = np.arange(0, span, STEP)
    outputs = [square(time_axis, 30 * PS + delay * period, duty, period) for delay, duty in zip(delays, duties)]
    pairs = [np.sin(2 * np.pi * (time_axis - index * period / 8) / period) for index in range(4)]
    return time_axis, outputs, pairs


def measured(time_axis, outputs, pairs, start=0.5 * PERIOD, stop=None):
    stop = time_axis[-1] if stop is None else stop
    return phases.phase_figures(time_axis, outputs, pairs, VDD / 2, start, stop)


def test_ideal_outputs_read_90_degrees_and_half():
    print("four ideal phases")
    spacing, duty, period = measured(*record())
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert spacing == pytest.approx([90, 90, 90, 90], abs=1e-3)
    assert duty == pytest.approx([50, 50, 50, 50], abs=1e-3)


def test_late_quadrature_output_widens_the_spacing_before_it():
    print("clk90 2 ps late")
    skew = 2 * PS / PERIOD
    spacing, duty, _ = measured(*record(delays=(0.0, 0.25 + skew, 0.5, 0.75)))
    assert spacing == pytest.approx([90 + 360 * skew, 90 - 360 * skew, 90, 90], abs=1e-3)
    assert duty == pytest.approx([50, 50, 50, 50], abs=1e-3)


def test_late_zero_output_shortens_the_wrap_from_270():
    print("clk0 3 ps late, read on the 270 to 0 spacing")
    skew = 3 * PS / PERIOD
    spacing, _, _ = measured(*record(delays=(skew, 0.25, 0.5, 0.75)))
    assert spacing == pytest.approx([90 - 360 * skew, 90, 90, 90 + 360 * skew], abs=1e-3)
    assert sum(spacing) == pytest.approx(360, abs=1e-6)


@pytest.mark.parametrize("index", [0, 2])
def test_short_high_time_reads_on_its_own_output(index):
    print(f"output {index} high for 47% of the period")
    duties = [0.5] * 4
    duties[index] = 0.47
    _, duty, _ = measured(*record(duties=duties))
    expected = [50.0] * 4
    expected[index] = 47.0
    assert duty == pytest.approx(expected, abs=1e-3)


def test_count_of_little_more_than_one_period_is_enough():
    print("count of 1.3 periods starting anywhere")
    time_axis, outputs, pairs = record(delays=(0.01, 0.27, 0.5, 0.74), duties=(0.49, 0.5, 0.52, 0.5))
    whole = measured(time_axis, outputs, pairs)
    for start in np.linspace(0.5, 1.5, 7) * PERIOD:
        part = measured(time_axis, outputs, pairs, start, start + 1.3 * PERIOD)
        assert part[0] == pytest.approx(whole[0], abs=1e-3)
        assert part[1] == pytest.approx(whole[1], abs=1e-3)


def test_period_follows_the_ring_not_the_nominal():
    print("ring 2% slow")
    slow = PERIOD * 1.02
    spacing, duty, period = measured(*record(period=slow, span=3 * slow), start=0.5 * slow)
    assert period == pytest.approx(slow, rel=1e-6)
    assert spacing == pytest.approx([90] * 4, abs=1e-3)
    assert duty == pytest.approx([50] * 4, abs=1e-3)


def test_count_shorter_than_a_period_fails():
    time_axis, outputs, pairs = record()
    with pytest.raises(ValueError):
        measured(time_axis, outputs, pairs, PERIOD, 1.8 * PERIOD)


def test_output_that_never_switches_fails():
    time_axis, outputs, pairs = record()
    outputs[3] = np.zeros_like(time_axis)
    with pytest.raises(ValueError):
        measured(time_axis, outputs, pairs)


def test_garbled_output_fails():
    time_axis, outputs, pairs = record()
    outputs[1][100] = np.nan
    with pytest.raises(ValueError):
        measured(time_axis, outputs, pairs)


def test_spread_takes_the_worst_seed_where_it_exceeds_three_sigma():
    print("one wide seed among narrow ones")
    values = np.full((4, 2), 90.0)
    values[:, 0] += [0.1, -0.1, 0.1, -0.1]
    values[2, 1] += 8.0
    worst, bound = phases.spread(values, 90.0)
    assert worst == pytest.approx(8.0)
    assert bound == pytest.approx(2.0 + 3 * 4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_bound_is_the_worst_column_in_both_orders(order):
    print(f"columns in order {order}")
    draws = np.random.default_rng(3).normal(0.0, 1.0, 30)
    columns = [50 + 0.2 * draws, 50.5 + 0.6 * draws][::order]
    values = np.stack(columns, axis=1)
    worst, bound = phases.spread(values, 50.0)
    wide = 0.5 + 0.6 * draws
    assert bound == pytest.approx(abs(wide.mean()) + 3 * wide.std(ddof=1))
    assert worst == pytest.approx(np.max(np.abs(wide)))


def test_spread_keeps_a_systematic_offset():
    print("every seed 1 degree high")
    values = 91.0 + np.random.default_rng(4).normal(0.0, 0.1, (30, 4))
    _, bound = phases.spread(values, 90.0)
    assert bound > 1.2


@pytest.mark.parametrize("values", [np.full((1, 4), 90.0), np.full((5, 0), 90.0), np.full(5, 90.0)])
def test_spread_needs_two_seeds_of_a_figure(values):
    with pytest.raises(ValueError):
        phases.spread(values, 90.0)


def test_spread_refuses_a_missing_figure():
    values = np.full((5, 4), 90.0)
    values[2, 1] = np.nan
    with pytest.raises(ValueError):
        phases.spread(values, 90.0)


CELL = """.subckt pair a b vss
NM1_1 a b vss vss nmos_lvt l=20n nfin=1 $ first
NM1_2 a b vss vss nmos_lvt l=20n nfin=1
C1 a vss 1f
NM2 b a vss vss nmos_lvt l=20n nfin=1
.ends pair"""


def offsets(text):
    return [float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines() if "delvtrand=" in line]


def test_drawn_cell_gives_every_device_its_own_offset():
    print("three devices drawn from seed 7")
    text = phases.drawn_cell(CELL, "pair_7", phases.Draw(7, 0.015))
    assert text.splitlines()[0] == ".subckt pair_7 a b vss" and text.splitlines()[-1] == ".ends pair_7"
    drawn = offsets(text)
    assert len(drawn) == 3 and len(set(drawn)) == 3
    assert drawn == pytest.approx(list(np.random.default_rng(7).normal(0.0, 0.015, 3)), abs=1e-9)
    assert "nfin=1 delvtrand=" in text.splitlines()[1] and text.splitlines()[1].endswith("$ first")


def test_drawn_cell_keeps_its_draws_from_run_to_run():
    first = phases.drawn_cell(CELL, "copy", phases.Draw(11, 0.015))
    again = phases.drawn_cell(CELL, "copy", phases.Draw(11, 0.015))
    other = phases.drawn_cell(CELL, "copy", phases.Draw(12, 0.015))
    assert first == again and first != other


def test_nominal_draw_is_zero_and_chosen_devices_only():
    nominal = phases.drawn_cell(CELL, "copy", phases.Draw(None, 0.015))
    assert offsets(nominal) == [0.0, 0.0, 0.0]
    chosen = phases.drawn_cell(CELL, "copy", phases.Draw(5, 0.015), lambda line: line.split()[0] == "NM2")
    assert len(offsets(chosen)) == 1


def test_clock_stage_devices_are_those_on_its_nets():
    assert phases.clock_stage_device("NM96 o0 ck180 t0 vdd pmos_lvt l=20n nfin=2")
    assert phases.clock_stage_device("NM100 clk0 r0b vss vss nmos_lvt l=20n nfin=6")
    assert not phases.clock_stage_device("NM10 f1a clk0 f1x vdd pmos_lvt l=20n nfin=1")


def ring_raw(path, span=2e-9, step=5 * PS):
    """Binary raw file of a ring's ph0 and ph180 at 3.2 GHz, with one internal node"""
    time_axis = np.arange(0, span, step)
    ph0 = 0.2 + 0.2 * np.sin(2 * np.pi * time_axis / PERIOD)
    columns = [time_axis, ph0, 0.4 - ph0, np.full(time_axis.size, 0.1)]
    names = ["time", "v(ph0)", "v(ph180)", "v(n.x1.nm1#di)"]
    kinds = ["time", "voltage", "voltage", "voltage"]
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {time_axis.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + np.column_stack(columns).astype("<f8").tobytes())
    return time_axis


def test_running_state_is_the_last_ph0_rise_before_the_end(tmp_path):
    ring_raw(tmp_path / "start.raw")
    moment, state = phases.running_state(tmp_path / "start.raw", 0.35e-9, 1.9e-9)
    rises = np.arange(0, 2e-9, PERIOD)
    assert rises[rises < 1.9e-9][-1] - 5 * PS <= moment <= rises[rises < 1.9e-9][-1]
    assert state["ph0"] <= 0.2 and abs(state["ph0"] + state["ph180"] - 0.4) < 1e-9


def test_running_state_needs_a_rise_after_the_settle(tmp_path):
    ring_raw(tmp_path / "start.raw", span=0.3e-9)
    with pytest.raises(phases.simlib.SimulationError):
        phases.running_state(tmp_path / "start.raw", 0.35e-9, 0.3e-9)


def test_seed_deck_holds_the_running_state_only():
    text = "\n".join(["* t", ".options method=trap klu noopiter", ".ic v(ph0)=0.2", ".nodeset v(vp)=0.4",
                      ".control", "tran 5p 1n 0 5p", ".endc", ".end", ""])
    held = phases.hold_state(text, {"ph0": 0.31, "ph180": 0.09, "n.x1.nm1#di": 0.1})
    assert ".nodeset" not in held and "noopiter" not in held
    assert [line for line in held.splitlines() if line.startswith(".ic")] == [".ic v(ph0)=0.31 v(ph180)=0.09"]

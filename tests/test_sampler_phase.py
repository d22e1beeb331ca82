"""Static phase error at the in-phase sampler: search, readouts, netlists and combination"""
import math
import re

import numpy as np
import pytest

import sampler_phase
import simlib
from model import LoopParameters

PS = 1e-12
MV = 1e-3
VDD = 0.7
GRID = np.arange(0.0, 40e-12, 0.25e-12)


def latch(value, boundary, positive_above=True, unit=MV, settle=5e-12):
    """Decision and readout of an ideal latch that regenerates from the distance to its boundary"""
    distance = (value - boundary) if positive_above else (boundary - value)
    readout = VDD * np.tanh(4e-3 * distance / unit * np.exp(GRID / settle))
    final = readout[-1]
    return (0 if abs(final) < VDD / 2 else int(np.sign(final))), readout


def run_search(boundaries, positive_above=True, start=0.0, reach=12 * MV, tolerance=2 * MV, limit=80 * MV,
               unit=MV):
    boundaries = np.asarray(boundaries, dtype=float)
    search = sampler_phase.Boundary(len(boundaries), start, reach, limit, tolerance, positive_above,
                                    linear=0.4 * VDD)
    runs = 0
    while not search.all_done():
        assert runs < 12, "the search did not close"
        values = search.next_values()
        results = [latch(value, boundary, positive_above, unit) for value, boundary in zip(values, boundaries)]
        search.record(values, [result[0] for result in results], [result[1] for result in results])
        runs += 1
    return np.array([search.estimate(item) for item in range(len(boundaries))]), runs, search


@pytest.mark.parametrize("positive_above", [True, False])
def test_search_finds_known_boundaries(positive_above):
    boundaries = [0.37 * MV, -5.2 * MV, 11.9 * MV, -27.5 * MV, 41.0 * MV]
    estimates, runs, search = run_search(boundaries, positive_above)
    print(f"positive above {positive_above}: estimates {np.round(estimates / MV, 3)} mV after {runs} runs")
    for item, boundary in enumerate(boundaries):
        low, high = search.bracket(item)
        if low is not None and high is not None:
            assert low <= boundary <= high and high - low <= 2 * MV
    assert estimates == pytest.approx(boundaries, abs=0.3 * MV)


def test_search_in_picoseconds_from_a_guess():
    estimates, runs, _ = run_search([3.08 * PS], positive_above=False, start=2.5 * PS, reach=1.5 * PS,
                                    tolerance=0.25 * PS, limit=20 * PS, unit=0.05 * PS)
    print(f"lag boundary {estimates[0] / PS:.3f} ps after {runs} runs")
    assert estimates[0] == pytest.approx(3.08 * PS, abs=0.05 * PS)
    assert runs <= 6


def test_search_takes_an_unresolved_latch_as_the_boundary():
    search = sampler_phase.Boundary(1, 0.0, 1.0, 10.0, 0.1, True, linear=0.3)
    search.record([2.5], [0], [np.zeros(4)])
    assert search.done(0) and search.estimate(0) == 2.5


def test_search_rejects_a_decision_that_is_not_monotonic():
    search = sampler_phase.Boundary(1, 0.0, 1.0, 10.0, 0.1, True, linear=0.3)
    search.record([1.0], [-1], [np.zeros(4)])
    with pytest.raises(ValueError, match="not monotonic"):
        search.record([0.5], [+1], [np.zeros(4)])


def test_search_gives_up_beyond_its_limit():
    search = sampler_phase.Boundary(1, 0.0, 10.0, 25.0, 0.1, True, linear=0.3)
    tried = []
    for _ in range(3):
        tried.append(float(search.next_values()[0]))
        search.record(tried[-1:], [-1], [np.zeros(4)])
    assert tried == [0.0, 10.0, 25.0]
    with pytest.raises(ValueError, match="within"):
        search.next_values()


@pytest.mark.parametrize("decisions, readouts", [([1, 2], [np.zeros(4)] * 2), ([1], [np.zeros(4)] * 2)])
def test_search_rejects_a_garbled_run(decisions, readouts):
    search = sampler_phase.Boundary(2, 0.0, 1.0, 10.0, 0.1, True, linear=0.3)
    with pytest.raises(ValueError):
        search.record([0.0, 0.0], decisions, readouts)


def test_interpolation_of_linear_readouts_and_its_fallback():
    low = (1.0, -1, np.array([-0.01, -0.02, -0.04, -0.5]))
    high = (3.0, +1, np.array([0.03, 0.06, 0.12, 0.6]))
    # latest usable instant is the third: zero at 1 + 0.04 / 0.16 * 2
    assert sampler_phase.interpolate(low, high, 0.3) == pytest.approx(1.5)
    assert sampler_phase.interpolate(high, low, 0.3) == pytest.approx(sampler_phase.interpolate(low, high, 0.3))
    saturated = (1.0, -1, np.array([-0.6, -0.7])), (3.0, +1, np.array([0.6, 0.7]))
    assert sampler_phase.interpolate(*saturated, 0.3) == pytest.approx(2.0)


NETLIST = """* cells
.subckt sampler vdd vss clk inp inn q qb
NM1 tail clk vdd vdd pmos_lvt l=20n nfin=36
NM10 dinp inp tail vdd pmos_lvt l=20n nfin=1
NM20 dinn inn tail vdd pmos_lvt l=20n nfin=1
x2 vss vdd outm qb q NOR2xp33_ASAP7_75t_L
x3 vss vdd outp q qb NOR2xp33_ASAP7_75t_L
NM72 dinp clk vss vss nmos_lvt l=20n nfin=1
.ends sampler
.subckt NOR2xp33_ASAP7_75t_L VSS VDD A B Y
N0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 nfin=1 $X=0.071 $Y=0.027
N2 N_M2_d N_M2_g VDD VDD pmos_lvt L=2e-08 nfin=2 $X=0.071 $Y=0.189
.ends
"""


def test_seeded_sampler_draws_every_device_from_its_seed():
    text, offsets_drawn = sampler_phase.seeded_sampler(NETLIST, "", 3, 0.015, "seeded3")
    count = len(offsets_drawn)
    print(text)
    assert count == 4 + 2 * 2
    offsets = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    assert len(offsets) == count
    assert offsets == pytest.approx(np.random.default_rng(3).normal(0.0, 0.015, count).tolist())
    # the offset goes ahead of the kit's $ comment, and each gate copy is called by name
    assert re.search(r"nfin=1 delvtrand=\S+ \$X=0.071", text)
    assert "x2 vss vdd outm qb q seeded3_x2" in text and ".subckt seeded3_x3 VSS VDD A B Y" in text
    again, _ = sampler_phase.seeded_sampler(NETLIST, "", 3, 0.015, "seeded3")
    other, _ = sampler_phase.seeded_sampler(NETLIST, "", 4, 0.015, "seeded3")
    assert again == text and other != text


def test_nominal_sampler_draws_nothing():
    text, _ = sampler_phase.seeded_sampler(NETLIST, "", None, 0.015, "seeded0")
    assert set(re.findall(r"delvtrand=(\S+)", text)) == {"0.000000e+00"}


def test_seeded_sampler_fails_without_its_cells():
    with pytest.raises(simlib.SimulationError):
        sampler_phase.seeded_sampler(NETLIST.replace("sampler", "other"), "", 1, 0.015, "seeded1")
    with pytest.raises(simlib.SimulationError):
        sampler_phase.seeded_sampler(NETLIST.replace(".subckt NOR2xp33", ".subckt NOR3"), "", 1, 0.015, "seeded1")
    with pytest.raises(ValueError, match="devices"):
        sampler_phase.seeded_cell(NETLIST, "copy", [0.0])


def clock_and_latch(edge, sign, settle=6e-12, stop=None):
    time_axis = np.arange(0.0, stop or edge + 60e-12, 0.2e-12)
    clock = VDD / 2 * (1 - np.tanh((time_axis - edge) / 3e-12))
    grow = np.clip(1e-3 * np.exp((time_axis - edge) / settle), 0, 1) * (time_axis > edge)
    outp = VDD * np.clip(0.5 * grow * (1 + sign), 0, 1) if sign else 0.1 * grow
    outm = VDD * np.clip(0.5 * grow * (1 - sign), 0, 1) if sign else 0.1 * grow
    return time_axis, clock, outp, outm


@pytest.mark.parametrize("sign", [+1, -1])
def test_latch_readout_reads_the_edge_and_the_decision(sign):
    time_axis, clock, outp, outm = clock_and_latch(100e-12, sign)
    edge, readout, decision = sampler_phase.latch_readout(time_axis, clock, outp, outm, VDD, 150e-12)
    print(f"edge {edge / PS:.3f} ps, decision {decision}")
    assert edge == pytest.approx(100e-12, abs=0.01 * PS)
    assert decision == sign and np.sign(readout[-1]) == sign
    assert len(readout) == len(np.arange(0.0, sampler_phase.READ_SPAN + sampler_phase.READ_STEP / 2,
                                         sampler_phase.READ_STEP))


def test_latch_readout_of_an_unresolved_latch_and_bad_records():
    time_axis, clock, outp, outm = clock_and_latch(100e-12, 0)
    assert sampler_phase.latch_readout(time_axis, clock, outp, outm, VDD, 150e-12)[2] == 0
    with pytest.raises(ValueError, match="clock edge"):
        sampler_phase.latch_readout(time_axis, clock, outp, outm, VDD, 50e-12)
    short = clock_and_latch(100e-12, 1, stop=120e-12)
    with pytest.raises(ValueError, match="record ends"):
        sampler_phase.latch_readout(*short, VDD, 150e-12)


def ring(time_axis, crossing, frequency=3.2e9, swing=0.43):
    phase = 2 * np.pi * frequency * (time_axis - crossing)
    return swing / 2 * (1 + np.tanh(2.5 * np.sin(phase))), swing / 2 * (1 - np.tanh(2.5 * np.sin(phase)))


def test_ring_crossing_reads_time_slope_and_level():
    time_axis = np.arange(0.0, 1e-9, 0.25e-12)
    plus, minus = ring(time_axis, 503.0e-12)
    crossing, slope, level = sampler_phase.ring_crossing(time_axis, plus, minus, 500e-12)
    expected = 0.43 * 2.5 * 2 * np.pi * 3.2e9
    print(f"crossing {crossing / PS:.3f} ps, slope {slope * 1e-9:.2f} mV/ps")
    assert crossing == pytest.approx(503.0e-12, abs=0.01 * PS)
    assert slope == pytest.approx(expected, rel=0.02)
    assert level == pytest.approx(0.215, abs=1e-4)

    # swapped nodes cross falling there, so the rising crossing is half a period away
    crossing, _, _ = sampler_phase.ring_crossing(time_axis, minus, plus, 500e-12)
    assert abs(crossing - 503.0e-12) == pytest.approx(0.5 / 3.2e9, abs=0.01 * PS)
    with pytest.raises(ValueError, match="never cross"):
        sampler_phase.ring_crossing(time_axis, plus + 1.0, minus, 500e-12)


def test_offset_spread_is_taken_about_the_nominal_sampler():
    offsets = [1.0 * MV, 4.0 * MV, -2.0 * MV, 1.0 * MV]
    assert sampler_phase.offset_spread(offsets) == pytest.approx(math.sqrt((9 + 9 + 0) / 3) * MV)
    for bad in ([1.0 * MV, 2.0 * MV], [0.0, float("nan"), 1.0], [[0.0, 1.0, 2.0]]):
        with pytest.raises(ValueError):
            sampler_phase.offset_spread(bad)


@pytest.mark.parametrize("delay, model, expected_mean", [(3.0 * PS, -0.05 * PS, -3.05 * PS),
                                                          (-1.2 * PS, 0.3 * PS, 1.5 * PS)])
def test_static_phase_error_adds_the_spread_in_the_worse_direction(delay, model, expected_mean):
    mean, bound = sampler_phase.static_phase_error(delay, 2.0 * PS, model)
    print(f"delay {delay / PS} ps, model {model / PS} ps: mean {mean / PS:.3f} ps, bound {bound / PS:.3f} ps")
    assert mean == pytest.approx(expected_mean)
    assert bound == pytest.approx(abs(expected_mean) + 2.0 * PS)


def test_static_phase_error_rejects_bad_parts():
    with pytest.raises(ValueError):
        sampler_phase.static_phase_error(float("nan"), 1.0 * PS, 0.0)
    with pytest.raises(ValueError):
        sampler_phase.static_phase_error(3.0 * PS, -1.0 * PS, 0.0)


def params():
    return LoopParameters(loop_gain=0.268, dac_gain_s=0.468e-12, latency_cycles=2, ring_period_s=312.5e-12, ratio=8,
                          window_delay_s=30e-12, early_offset_s=35e-12, acquire_gear=6, track_gear=0)


def test_model_mean_in_lock_sits_on_the_decision():
    quiet = sampler_phase.model_lock_mean(params(), 512.37, 0.0, noise_s=0.0, cycles=2048, skip=256)
    noisy = sampler_phase.model_lock_mean(params(), 512.37, -1.5 * PS, cycles=2048, skip=256)
    again = sampler_phase.model_lock_mean(params(), 512.37, -1.5 * PS, cycles=2048, skip=256)
    print(f"model mean in lock: {quiet / PS:+.3f} ps quiet, {noisy / PS:+.3f} ps with noise and a PFD null")
    assert abs(quiet) < 0.2 * PS and abs(noisy) < 0.3 * PS
    assert noisy == again
    with pytest.raises(ValueError):
        sampler_phase.model_lock_mean(params(), 512.37, 0.0, cycles=100, skip=100)


def test_pacer_windows_cover_only_their_spans():
    lines = sampler_phase.pacer_lines([(100 * PS, 150 * PS, 0.5 * PS)], 5 * PS)
    windows = [line for line in lines if line.startswith(".func")]
    stairs = sampler_phase.staircase([(100 * PS, 150 * PS, 0.5 * PS)], 5 * PS)
    assert len(windows) == len(stairs)
    for line, (start, stop, step) in zip(windows, stairs):
        expression = line[line.index("{") + 1:line.rindex("}")]

        def value(time):
            return eval(expression.replace("time", repr(time)), {"tanh": math.tanh})

        print(f"window {start / PS:.1f} to {stop / PS:.1f} ps at {step / PS} ps")
        assert value((start + stop) / 2) > (0.99 if step == 0.5 * PS else 0.8)
        assert value(start - 20 * step) < 1e-4 and value(stop + 20 * step) < 1e-4
    rates = [float(rate) for rate in re.findall(r"sin\((\S+) \* time \+ 0.000000\)", lines[len(windows) + 1])]
    assert rates == pytest.approx([2 * math.pi * 0.2 / step for _, _, step in stairs])


def test_staircase_brings_the_step_down_in_stages():
    stairs = sampler_phase.staircase([(100 * PS, 150 * PS, 0.5 * PS)], 5 * PS)
    steps = [step for _, _, step in stairs]
    print(f"stairs {[round(step / PS, 2) for step in steps]} ps")
    assert steps == pytest.approx([0.5 * PS, 1 * PS, 2 * PS, 4 * PS, 8 * PS])
    # each stage's sine lasts five of its steps, longer than the step of the stage before it
    for finer, coarser in zip(stairs, stairs[1:]):
        assert 5 * finer[2] > coarser[2] and coarser[1] >= finer[0] and coarser[0] < finer[0]
    assert 5 * steps[-1] > 5 * PS


class Corner:
    name = "tt_0p70v_25c"
    process = "tt"
    vdd = VDD
    header = "header.spice"
    netlist = "cells.spice"


class Fit:
    vring = 0.43
    band = 13
    rsource = 7000.0
    csource = 4e-15


def test_decision_deck_places_the_drive_and_the_clock():
    deck, stop = sampler_phase.decision_deck(Corner, Fit, 100e-12)
    assert stop == pytest.approx(sampler_phase.EVALUATE_AT + sampler_phase.AFTER_DECISION)
    assert "pulse(0 0.7 1.000000e-10" in deck
    # band 13 is bits 0, 2 and 3
    assert [re.search(rf"^vband{bit} band{bit} 0 (\S+)", deck, re.M).group(1) for bit in range(5)] == \
        ["0.7", "0", "0.7", "0.7", "0"]
    assert "xanti0 vdd 0 refsb ph0 ph180" in deck and "xsami vdd 0 refs ph0 ph180" in deck
    assert "cpins refs 0 9.7e-15" in deck and "cpinsb refsb 0 6.9e-15" in deck
    assert "delvtrand" not in deck


def test_offset_deck_clocks_each_sampler_in_groups_of_five():
    inputs = np.linspace(-10 * MV, 10 * MV, 7)
    deck = sampler_phase.offset_deck(Corner, Fit, 0.22, inputs, ["* cells"])
    assert len(re.findall(r"^xs\d+ ", deck, re.M)) == 7
    assert "xs6 vdd 0 refs1 inp6 inn6 q6 qb6 seeded6" in deck
    # the second group has two samplers, so three clock pins stand in as capacitors
    assert re.search(r"^cpins1 refs1 0 (\S+)", deck, re.M).group(1) == "7.4e-15"
    assert "vplus0 sourcep0 0 0.2150000" in deck and "vminus0 sourcen0 0 0.2250000" in deck


def test_mirror_pairs_match_each_device_group_with_its_image():
    sampler = sampler_phase.cell_text(NETLIST, "sampler")
    pairs = sampler_phase.mirror_pairs(sampler)
    print(f"mirror pairs {pairs}")
    # NM10 (dinp inp) mirrors NM20 (dinn inn); the tail NM1 and the lone NM72 have no image
    assert [sorted((left, right)) for left, right in pairs] == [[[1], [2]]]
    text = NETLIST.replace("NM72 dinp clk vss vss nmos_lvt l=20n nfin=1",
                           "NM72 dinp clk vss vss nmos_lvt l=20n nfin=1\nNM73 dinn clk vss vss nmos_lvt l=20n nfin=1")
    pairs = sampler_phase.mirror_pairs(sampler_phase.cell_text(text, "sampler"))
    assert sorted(sorted((left, right)) for left, right in pairs) == [[[1], [2]], [[3], [4]]]


def test_predicted_offsets_follow_a_linear_sampler():
    rng = np.random.default_rng(11)
    draws = rng.normal(0.0, 0.015, (31, 4))
    draws[0] = 0.0
    truth = 0.125 * (draws[:, 0] - draws[:, 1]) - 0.06 * (draws[:, 2] - draws[:, 3])
    search = sampler_phase.Boundary(31, 0.0, 12 * MV, 80 * MV, 2 * MV, True, linear=0.4 * VDD)
    assert sampler_phase.predicted_offsets(search, draws, [([0], [1]), ([2], [3])]) is None

    # bracket every sampler within 4 mV of its offset, unevenly
    for item in range(31):
        for value in (truth[item] - 3 * MV, truth[item] + 1 * MV):
            search.points[item].append((value, 1 if value > truth[item] else -1, np.zeros(4)))
    predicted = sampler_phase.predicted_offsets(search, draws, [([0], [1]), ([2], [3])])
    error = np.sqrt(np.mean((predicted - truth) ** 2))
    print(f"prediction error {error / MV:.3f} mV rms against offsets of {np.sqrt(np.mean(truth ** 2)) / MV:.2f} mV")
    assert error < 1.5 * MV


def test_step_check_fails_a_step_the_pacer_did_not_hold():
    print("median step against the pacer's 0.5 ps")
    sampler_phase.check_step(np.arange(0.0, 100e-12, 0.55e-12), 10e-12, 90e-12, 0.5 * PS, "run")
    with pytest.raises(simlib.SimulationError, match="time step"):
        sampler_phase.check_step(np.arange(0.0, 100e-12, 1e-12), 10e-12, 90e-12, 0.5 * PS, "run")
    with pytest.raises(simlib.SimulationError):
        sampler_phase.check_step(np.array([0.0, 50e-12]), 10e-12, 90e-12, 0.5 * PS, "run")


def test_reference_source_puts_the_edges_of_refs_where_asked():
    line = sampler_phase.reference_source(0.7, 550e-12, 1.8e-9, 33.5e-12)
    times = [float(value) for value in line[line.index("(") + 1:-1].split()[0::2]]
    levels = [float(value) for value in line[line.index("(") + 1:-1].split()[1::2]]
    print(line)
    # the source falls a reference delay before refs rises, and rises a delay before refs falls
    assert times[1] == pytest.approx(550e-12 - 33.5e-12) and levels[1:3] == [0.7, 0.0]
    assert times[3] == pytest.approx(1.8e-9 - 33.5e-12) and levels[3:5] == [0.0, 0.7]


def raw_file(path, times, columns):
    """Binary raw file of a transient with the given node voltages"""
    names = ["time", *[f"v({name})" for name in columns], "vsupply#branch"]
    kinds = ["time", *["voltage"] * len(columns), "current"]
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(times)}", "Variables:",
              *[f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))], "Binary:"]
    data = np.column_stack([times, *columns.values(), np.zeros(len(times))])
    path.write_bytes(("\n".join(header) + "\n").encode() + data.astype("<f8").tobytes())


def test_first_point_is_the_operating_point(tmp_path):
    raw_file(tmp_path / "decision.raw", [0.0, 1e-12], {"ph0": [0.10, 0.20], "xsami.outm": [0.7, 0.6],
                                                       "xsami.nm1#di": [0.3, 0.3]})
    point = sampler_phase.first_point(tmp_path / "decision.raw")
    print(f"first point {point}")
    assert point["ph0"] == pytest.approx(0.10) and point["xsami.outm"] == pytest.approx(0.7)


def test_record_not_starting_at_zero_fails(tmp_path):
    raw_file(tmp_path / "decision.raw", [1e-12, 2e-12], {"ph0": [0.10, 0.20]})
    with pytest.raises(ValueError, match="time zero"):
        sampler_phase.first_point(tmp_path / "decision.raw")


def test_nodeset_leaves_out_internal_nodes_and_wraps():
    voltages = {f"n{index:02d}": index / 100 for index in range(35)}
    voltages["xsami.nm1#di"] = 0.3
    lines = sampler_phase.nodeset_lines(voltages)
    print(lines[1])
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    assert "v(n34)=0.34" in lines[1] and "#" not in "".join(lines)
    with pytest.raises(ValueError):
        sampler_phase.nodeset_lines({"xsami.nm1#di": 0.3})


def test_later_decision_runs_start_from_the_first_runs_point():
    first, _ = sampler_phase.decision_deck(Corner, Fit, 100e-12)
    later, _ = sampler_phase.decision_deck(Corner, Fit, 120e-12, start_point={"ph0": 0.1, "xsami.outm": 0.7})
    print("the first run writes its record and sets the latches; a later one takes the whole point")
    assert "write decision.raw" in first and "v(xsami.outp)=0" in first
    assert "write decision.raw" not in later and ".nodeset v(ph0)=0.1 v(xsami.outm)=0.7" in later
    assert "v(anti0b)=0" not in later

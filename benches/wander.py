#!/usr/bin/env python3
"""Ring phase wander bench"""
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import presets  # noqa: E402
import simlib  # noqa: E402
import tuning  # noqa: E402

# Codes that put the ring near 3.2 GHz at tt with the samplers as drawn
COARSE = 1
BAND = 13
CODE = 505

REF_HZ = 400e6
EDGE = 10e-12

# The run starts with the samplers' clock high and counts its period from HIGH_COUNT. The
# reference then clocks the samplers for CYCLES whole cycles from FIRST_EDGE and stops high, so
# that their clock is held low from the last edge, where the last period count starts HOLD_SETTLE
# later and runs for HOLD_COUNT.
HIGH_COUNT = (1.2e-9, 2.6e-9)
FIRST_EDGE = 2.7e-9
CYCLES = 2
HOLD_SETTLE = 0.3e-9
HOLD_COUNT = 1.2e-9
DIVIDER_RELEASE = 1.0e-9

# End the run off the output grid. With the stop on a whole number of 4 ps steps, runs ending at
# 9.3, 9.4 and 9.5 ns took a last step below the smallest step and stopped there with "timestep
# too small", while 9.5004 ns ran to its end.
STOP_OFFSET = 0.4e-12

# Maximum step by process, as in the loop's gate run. At the fast process a longer step across
# the samplers' latch edges lets Newton reach NaN.
MAX_STEP = {"tt": 4e-12, "ss": 4e-12, "ff": 2e-12}

# Ring supply at these codes by process, from earlier runs of this deck, as the run's starting level.
# vring settles over several nanoseconds on its decoupling, so a run started 30 mV off (the tuning
# deck's guess of 0.61 vdd at ff) drifts through the whole record and its period changes by 3%.
START_LEVEL = {"tt": 0.425, "ss": 0.432, "ff": 0.413}
# The run is void if the ring's supply sits further than this from its starting level in the count
# with the clock held high (a start 2 mV off at ff still moved the period by 0.2% through the run),
# or moves further than this between the two held counts
DRIFT_LIMIT = 1e-3

PAIRS = ["v(ph0)-v(ph180)", "v(ph45)-v(ph225)", "v(ph90)-v(ph270)", "v(ph135)-v(ph315)"]
PROBES = PAIRS + ["v(samplerclk)", "v(vring)"]
REFERENCE_CELLS = ("INVx2_ASAP7_75t_L",)


def reference_source(vdd, edges):
    """Reference source with a rising edge at each given time, high for half a period, held high after the last"""
    half = 0.5 / REF_HZ
    points = [(0.0, 0.0)]
    for index, start in enumerate(edges):
        points += [(start, 0.0), (start + EDGE, vdd)]
        if index < len(edges) - 1:
            points += [(start + half, vdd), (start + half + EDGE, 0.0)]
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)


def deck(corner, kit, bias, edges, stop):
    """Ring with its sources, DAC, buffers, samplers, divider and replica, the samplers clocked from the reference"""
    lines = {"en": tuning.static(1), "settle": tuning.static(0), "kick": tuning.static(0),
             "coarse0": tuning.static(COARSE & 1), "coarse1": tuning.static(COARSE >> 1),
             "dac_on": tuning.static(1), "dac_off": tuning.static(0)}
    for bit in range(5):
        lines[f"band{bit}"] = tuning.static((BAND >> bit) & 1)
    code_nets = ["dac_on" if level else "dac_off" for level in presets.code_lines(CODE)]
    if corner.process not in MAX_STEP:
        raise simlib.SimulationError(f"no maximum step for process {corner.process}")
    step = f"{MAX_STEP[corner.process] * 1e12:g}p"

    if corner.process not in START_LEVEL:
        raise simlib.SimulationError(f"no starting ring level for process {corner.process}")
    initial = presets.ring_start(bias, START_LEVEL[corner.process], corner.vdd)
    # At ff_0p735v_m40c the deck's operating point failed every gmin and source stepping with the
    # replica's nodes free (its copy of the divider's input stages, its supply regulator and its
    # output flop, whose output floats while its clock is low), and converged with them held.
    initial.update(presets.replica_point(corner, START_LEVEL[corner.process]))
    text = tuning.deck(corner, kit, f"ring wander at coarse {COARSE}, band {BAND}, DAC code {CODE}", lines, stop,
                       "wander.txt", initial=initial, code_nets=code_nets, probes=PROBES, max_step=step,
                       cell_loads=True, direct=False)

    # Clock the samplers through the analog top's reference buffers, and release the divider
    held_clock = "vsamplerclk samplerclk 0 {vdd}\n"
    held_divider = "vdivider_en divider_en 0 0\n"
    if text.count(held_clock) != 1 or text.count(held_divider) != 1:
        raise simlib.SimulationError("the ring deck's sampler clock or divider enable line has changed")
    reference = "\n".join([
        f"vrefsrc refsrc 0 pwl({reference_source(corner.vdd, edges)})",
        "xrefin1 0 vdd refsrc refn INVx1_ASAP7_75t_L",
        "xrefin2 0 vdd refn ref INVx2_ASAP7_75t_L",
        "xrefs 0 vdd ref samplerclk INVx8_ASAP7_75t_L",
        "xsamw vdd 0 samplerclk win winb w_bit w_bitb sampler",
        "xrep vdd 0 samplerclk vring ref_d replica",
        *[f"cw_{net} {net} 0 {{cwire*wire}}" for net in ("samplerclk", "win", "winb", "w_bitb", "ref_d")], ""])
    text = text.replace(held_clock, reference)
    return text.replace(held_divider, tuning.driver("divider_en", lambda index: index, [0.0, DIVIDER_RELEASE],
                                                    corner.vdd))


def mean_period(edges, start, stop, label):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise simlib.SimulationError(f"fewer than three ring edges with the samplers' clock {label}")
    return 1 / measure.frequency(inside)


def analyse(folder, vdd, edges, stop, start_level):
    """Wander, mean period and held periods of a finished run, printing the lag of every cycle"""
    time_axis, columns = tuning.read(Path(folder) / "wander.txt", len(PROBES))
    pairs, clock, vring = columns[:len(PAIRS)], columns[-2], columns[-1]

    # Every crossing of the four phase pairs, eight a ring period, and the samplers' clock edges
    zero = numpy.zeros_like(time_axis)
    ring = measure.edge_times(time_axis, pairs[0], zero, +1)
    crossings = numpy.sort(numpy.concatenate([measure.edge_times(time_axis, pair, zero, direction)
                                              for pair in pairs for direction in (+1, -1)]))
    falling = measure.crossings(time_axis, clock, vdd / 2, -1)
    falling = falling[falling > edges[0]]
    if falling.size != CYCLES + 1:
        raise simlib.SimulationError(f"the samplers' clock fell {falling.size} times, not {CYCLES + 1}")

    # Phase against the ideal clock, cycle by cycle
    try:
        period, inside, lag, spans = measure.ring_wander(crossings, falling, classes=2 * len(PAIRS))
    except ValueError as error:
        raise simlib.SimulationError(f"wander: {error}") from None
    cycle = numpy.searchsorted(falling, inside, side="right")
    for index, span in enumerate(spans):
        print(f"wander: cycle {index + 1}, lag behind the ideal clock (ps) "
              f"{numpy.round(lag[cycle == index + 1] * 1e12, 2).tolist()}, {span * 1e12:.2f} ps peak to peak",
              flush=True)
    print(f"wander: ring periods at ph0 (ps) {numpy.round(numpy.diff(ring) * 1e12, 2).tolist()}", flush=True)
    print(f"wander: vring {numpy.mean(vring[time_axis > HIGH_COUNT[0]]):.4f} V", flush=True)

    # The supply's drift between the count with the clock held high and the count held low
    early = vring[(time_axis >= HIGH_COUNT[0]) & (time_axis <= HIGH_COUNT[1])]
    late = vring[time_axis >= falling[-1] + HOLD_SETTLE]
    if early.size == 0 or late.size == 0:
        raise simlib.SimulationError("no ring supply samples in a held count")
    drift = float(numpy.mean(late) - numpy.mean(early))
    offset = float(numpy.mean(early) - start_level)
    print(f"wander: ring supply {offset * 1e3:+.2f} mV from its starting level, drift {drift * 1e3:+.2f} mV",
          flush=True)
    if abs(offset) > DRIFT_LIMIT:
        raise simlib.SimulationError(f"the ring supply sat {offset * 1e3:+.2f} mV from its starting level of "
                                     f"{start_level:.3f} V, more than {DRIFT_LIMIT * 1e3:g} mV")
    if abs(drift) > DRIFT_LIMIT:
        raise simlib.SimulationError(f"the ring supply drifted {drift * 1e3:+.2f} mV through the run, more than "
                                     f"{DRIFT_LIMIT * 1e3:g} mV, so the run did not start at its level")

    # Periods with the clock held, before and after the clocked cycles
    return {"ring_frequency_ghz": 1 / period / 1e9, "ring_period_ps": period * 1e12,
            "ring_period_clock_low_ps": mean_period(ring, falling[-1] + HOLD_SETTLE, stop, "held low") * 1e12,
            "ring_period_clock_high_ps": mean_period(ring, *HIGH_COUNT, "held high") * 1e12,
            "ring_wander_ps": max(spans) * 1e12}


def main():
    corner = simlib.Corner(merged=True)
    kit = tuning.kit_include(corner, REFERENCE_CELLS)
    bias = presets.bias_point(corner)
    edges = [FIRST_EDGE + cycle / REF_HZ for cycle in range(CYCLES + 1)]
    stop = edges[-1] + HOLD_SETTLE + HOLD_COUNT + STOP_OFFSET
    print(f"wander: {corner.name}, wire {corner.wire:g}: coarse {COARSE}, band {BAND}, DAC {CODE}, "
          f"{CYCLES} reference cycles, run to {stop * 1e9:.2f} ns", flush=True)
    simlib.run(corner.folder, "wander", deck(corner, kit, bias, edges, stop), stop_time=stop)
    for name, value in analyse(corner.folder, corner.vdd, edges, stop, START_LEVEL[corner.process]).items():
        print(f"{name} = {value:.4f}" if name == "ring_frequency_ghz" else f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimulationError, ValueError) as error:
        print(f"wander: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        simlib.report_cpu()

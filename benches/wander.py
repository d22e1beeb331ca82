#!/usr/bin/env python3
"""Ring phase wander bench"""
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pacer  # noqa: E402
import presets  # noqa: E402
import simlib  # noqa: E402
import tuning  # noqa: E402

# Codes that put the ring near 3.2 GHz at tt with the samplers as drawn
COARSE = 2
BAND = 13
CODE = 505

REF_HZ = 400e6
EDGE = 10e-12

# The run starts with the ring running and the samplers' clock high, releases the divider at
# DIVIDER_RELEASE and counts the ring's period over HIGH_COUNT. The reference then clocks the
# samplers for CYCLES whole cycles from FIRST_EDGE and stops high, so that their clock is held low
# from the last edge, where the last period count starts HOLD_SETTLE later and runs for
# HOLD_COUNT. Each count takes whole periods of the four phase pairs' crossings, so it must hold
# 1.125 periods, 0.45 ns at ss with the wire doubled, and the held-low count starts from the
# samplers' clock, 26 ps after the reference edge. Started at its running state, the ring's period
# at tt moves by 0.003% a nanosecond from 0.3 ns on, where it moved 0.02% a nanosecond over the
# first 2 ns of a run started from the operating point's band bank.
DIVIDER_RELEASE = 0.15e-9
HIGH_COUNT = (0.3e-9, 0.85e-9)
FIRST_EDGE = 0.85e-9
CYCLES = 2
HOLD_SETTLE = 0.2e-9
HOLD_COUNT = 0.55e-9

# End the run off the output grid. With the stop on a whole number of 4 ps steps, runs ending at
# 9.3, 9.4 and 9.5 ns took a last step below the smallest step and stopped there with "timestep
# too small", while 9.5004 ns ran to its end.
STOP_OFFSET = 0.4e-12

# Maximum step by process. At the fast process the samplers' latches need a step of 2 ps or less
# as they resolve: at 4 ps the run stopped with NaN at the first clock edge, and at 3 ps once in
# two runs. There a step pacer holds EDGE_STEP over EDGE_WINDOW after every edge of the reference
# source, both rising and falling, and MAX_STEP holds the rest. The pacer lands about 3% above
# its target.
MAX_STEP = {"tt": 4e-12, "ss": 4e-12, "ff": 3e-12}
EDGE_STEP = {"ff": 1.8e-12}
EDGE_WINDOW = (-10e-12, 110e-12)
PACER_EDGE = 3e-12
TRTOL = 7.0
CHGTOL = 1e-14

# Ring supply at these codes by process, from runs of this deck with the drawn wire, as the run's
# starting level.
# vring settles over several nanoseconds on its decoupling, so a run started 30 mV off (the tuning
# deck's guess of 0.61 vdd at ff) drifts through the whole record and its period changes by 3%.
START_LEVEL = {"tt": 0.4255, "ss": 0.4325, "ff": 0.4127}
# The run is void if the ring's supply sits further than this from its starting level in the count
# with the clock held high (a start 2 mV off at ff still moved the period by 0.2% through the run),
# or moves further than this between the two held counts
DRIFT_LIMIT = 1e-3

# Band bank nodes behind an off switch float on their capacitor and follow their stage output by
# a ratio below 1. The operating point leaves them near 0 V whatever the output's held level, while
# a running ring keeps each one's lowest point near 0 V. An output held high at the operating point
# so drives its off nodes about 0.1 V negative when it first falls, and they recharge through the
# off switch over tens of nanoseconds. At tt that moved them 50 mV over 10 ns and the ring's period
# by 0.03% over its first 2 ns. The run therefore starts every off node at its ratio times the held
# output, with the ratios from a ramp of one stage's outputs at the run's band. At ss the nodes
# still sink by about 3 mV a nanosecond from there, which the leakage at 125 C allows, and the
# period moved 0.005% over the run.
RING = Path(__file__).resolve().parents[1] / "spice/ring.spice"
RATIO_RAMP = (50e-12, 100e-12)
RATIO_STOP = 200e-12
BITS = 5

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


def stage_outputs(path=RING):
    """Each ring stage's instance name with its two outputs, from the ring's netlist"""
    stages = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"xstage\d+", fields[0], re.I):
            if len(fields) < 5:
                raise simlib.SimulationError(f"ring stage line too short: {line}")
            stages.append((fields[0].lower(), fields[3], fields[4]))
    if not stages:
        raise simlib.SimulationError(f"{path}: no ring stages")
    return stages


def band_ratios(corner, band, supply):
    """Share of a stage output's rise that each off band node follows, by band bit

    One stage with its outputs ramped from 0 V to the ring supply by sources, its band lines at
    the band and the off nodes starting where the operating point puts them.
    """
    off = [bit for bit in range(BITS) if not (band >> bit) & 1]
    lines = [f"* band node ratios, band {band}", corner.includes().rstrip(), "vsupply vdd 0 {vdd}",
             f"vvring vring 0 {supply:.5f}", f"vin in 0 {supply / 2:.5f}",
             f"vout outp 0 pwl(0 0 {RATIO_RAMP[0]:g} 0 {RATIO_RAMP[1]:g} {supply:.5f})",
             f"vbar outn 0 pwl(0 0 {RATIO_RAMP[0]:g} 0 {RATIO_RAMP[1]:g} {supply:.5f})",
             *[f"vband{bit} band{bit} 0 {0 if bit in off else corner.vdd}" for bit in range(BITS)],
             "xstage in in outp outn vring 0 " + " ".join(f"band{bit}" for bit in range(BITS)) + " 0 ring_stage",
             ".options method=trap", ".control", f"tran 1p {RATIO_STOP:g}",
             "let tend = time[length(time) - 1]", 'echo "tend = $&tend"']
    for bit in off:
        for side in "pn":
            lines += [f"meas tran {side}{bit}_low find v(xstage.{side}{bit}) at={RATIO_RAMP[0]:g}",
                      f"meas tran {side}{bit}_high find v(xstage.{side}{bit}) at={RATIO_STOP:g}"]
    lines += [".endc", ".end", ""]
    measures, _ = simlib.run(corner.folder, "band_ratios", "\n".join(lines), stop_time=RATIO_STOP)
    ratios = {}
    for bit in off:
        for side in "pn":
            try:
                ratio = (measures[f"{side}{bit}_high"] - measures[f"{side}{bit}_low"]) / supply
            except KeyError as missing:
                raise simlib.SimulationError(f"band_ratios: no measure {missing}") from None
            if not 0.2 < ratio < 1.0:
                raise simlib.SimulationError(f"band_ratios: off node {side}{bit} follows {ratio:.3f} of its output")
            ratios[side, bit] = ratio
    print("wander: off band nodes follow " + ", ".join(f"{side}{bit} {ratio:.3f}"
                                                      for (side, bit), ratio in sorted(ratios.items())), flush=True)
    return ratios


def band_node_start(ratios, held):
    """Starting levels of the off band nodes of every stage, from the held stage outputs"""
    start = {}
    for stage, outp, outn in stage_outputs():
        for (side, bit), ratio in ratios.items():
            output = outp if side == "p" else outn
            if output not in held:
                raise simlib.SimulationError(f"no held level for the ring node {output}")
            start[f"xring.{stage}.{side}{bit}"] = ratio * held[output]
    return start


def edge_pacer(process, edges):
    """Step pacer over the window after every rising and falling edge of the reference source, at the
    processes that need one"""
    if process not in EDGE_STEP:
        return []
    half = 0.5 / REF_HZ
    moments = [moment for edge in edges for moment in (edge, edge + half)][:2 * len(edges) - 1]
    terms = [pacer.span(moment + EDGE_WINDOW[0], moment + EDGE_WINDOW[1], PACER_EDGE) for moment in moments]
    return pacer.sources(terms, EDGE_STEP[process], trtol=TRTOL, chgtol=CHGTOL)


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
    initial.update(band_node_start(band_ratios(corner, BAND, START_LEVEL[corner.process]), initial))
    # At ff_0p735v_m40c the deck's operating point failed every gmin and source stepping with the
    # replica's nodes free (its copy of the divider's input stages, its supply regulator and its
    # output flop, whose output floats while its clock is low), and converged with them held.
    initial.update(presets.replica_point(corner, START_LEVEL[corner.process]))
    text = tuning.deck(corner, kit, f"ring wander at coarse {COARSE}, band {BAND}, DAC code {CODE}", lines, stop,
                       "wander.txt", initial=initial, code_nets=code_nets, probes=PROBES, max_step=step,
                       cell_loads=True, direct=False, extra=edge_pacer(corner.process, edges), saved=True, klu=True,
                       options=tuning.COLD_SHUNT)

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


def held_count(crossings, start, stop, label):
    """Period over the whole periods of the phase pairs' crossings inside a count, and their span"""
    classes = 2 * len(PAIRS)
    inside = crossings[(crossings > start) & (crossings < stop)]
    whole = (inside.size - 1) // classes * classes
    if whole < classes:
        raise simlib.SimulationError(f"fewer than one whole ring period with the samplers' clock {label}")
    return (inside[whole] - inside[0]) * classes / whole, float(inside[0]), float(inside[whole])


def span_mean(time_axis, value, span):
    """Time average of a waveform over a span"""
    inside = (time_axis >= span[0]) & (time_axis <= span[1])
    if numpy.count_nonzero(inside) < 2:
        raise simlib.SimulationError("too few samples in a held count")
    return float(numpy.trapezoid(value[inside], time_axis[inside]) / numpy.ptp(time_axis[inside]))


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

    # Held counts before and after the clocked cycles, over whole ring periods
    high_period, *high = held_count(crossings, *HIGH_COUNT, "held high")
    low_period, *low = held_count(crossings, falling[-1] + HOLD_SETTLE, stop, "held low")

    # The supply's drift between the held counts, and its offset from the starting level
    early, late = span_mean(time_axis, vring, high), span_mean(time_axis, vring, low)
    drift = late - early
    offset = early - start_level
    print(f"wander: ring supply {offset * 1e3:+.2f} mV from its starting level, drift {drift * 1e3:+.2f} mV",
          flush=True)
    if abs(offset) > DRIFT_LIMIT:
        raise simlib.SimulationError(f"the ring supply sat {offset * 1e3:+.2f} mV from its starting level of "
                                     f"{start_level:.3f} V, more than {DRIFT_LIMIT * 1e3:g} mV")
    if abs(drift) > DRIFT_LIMIT:
        raise simlib.SimulationError(f"the ring supply drifted {drift * 1e3:+.2f} mV through the run, more than "
                                     f"{DRIFT_LIMIT * 1e3:g} mV, so the run did not start at its level")

    return {"ring_frequency_ghz": 1 / period / 1e9, "ring_period_ps": period * 1e12,
            "ring_period_clock_low_ps": low_period * 1e12, "ring_period_clock_high_ps": high_period * 1e12,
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

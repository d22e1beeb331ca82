#!/usr/bin/env python3
"""Filtered bias lines: level, ring sensitivity and noise"""
import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.response import closed_loop  # noqa: E402
import presets  # noqa: E402
import simlib  # noqa: E402
import tuning  # noqa: E402
import wander  # noqa: E402

# The second run starts this far below the first, which gives the filter's time constant
START_STEP = 1e-3
# Slopes are fitted from here to the end of the record, after the ring's own start
FIT_FROM = 1.0e-9
# Step of a bias line for the ring's sensitivity, and the bias cell's line as the step's deck names it
LINE_STEP = 1e-3
BIAS_LINE = "xbias vdd 0 en settle vbp vbpf vbn bias"

# Loop gain per reference cycle by process, from the model bench (clean-clone CI run at 3298fa0,
# wire 1), which sets the loop's high-pass on the ring's own noise
LOOP_GAIN = {"tt": 0.274, "ss": 0.200, "ff": 0.311}
REF_HZ = 400e6
NOISE_DECK = Path(__file__).resolve().parent / "blocks/bias_noise.sp"


def equilibrium(time, upper, lower, begin=FIT_FROM):
    """Level that vbpf settles to and the filter's time constant, from two runs started a step apart

    Each run follows dv/dt = (v_eq - v) / tau, so over the fitted span the run that starts lower
    rises faster by its distance below the other over tau. Returns (v_eq, tau).
    """
    time = numpy.asarray(time, dtype=float)
    fits = []
    for name, values in (("upper", upper), ("lower", lower)):
        values = numpy.asarray(values, dtype=float)
        if values.shape != time.shape or not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"the {name} run's record is garbled")
        inside = time >= begin
        if inside.sum() < 10:
            raise ValueError(f"too few points of the {name} run after {begin:.3e} s")
        slope, _ = numpy.polyfit(time[inside], values[inside], 1)
        fits.append((float(numpy.mean(values[inside])), float(slope)))
    (level_upper, slope_upper), (level_lower, slope_lower) = fits
    if level_upper <= level_lower or slope_lower <= slope_upper:
        raise ValueError("the run started lower does not rise faster than the upper one")
    tau = (level_upper - level_lower) / (slope_lower - slope_upper)
    return level_upper + tau * slope_upper, tau


def point(corner, settle):
    """Operating point of the current blocks at the wander bench's codes, bypass closed or open"""
    body = presets.current_blocks(corner, wander.COARSE, wander.CODE, wander.START_LEVEL[corner.process])
    held = "vsettle settle 0 {vdd}"
    if body.count(held) != 1:
        raise simlib.SimulationError("the current blocks' settle line has changed")
    body[body.index(held)] = f"vsettle settle 0 {corner.vdd if settle else 0}"
    return presets.block_run(corner, f"filter_point_s{int(settle)}", body, "op")


def ring_run(corner, kit, bias, name, edges, stop):
    """The wander bench's deck, ring running and samplers clocked, recording vbpf"""
    text = wander.deck(corner, kit, bias, edges, stop)
    lines = [line for line in text.splitlines() if line.startswith("wrdata wander.txt")]
    if len(lines) != 1:
        raise simlib.SimulationError("the wander deck has no single wrdata line")
    text = text.replace(lines[0], f"wrdata {name}.txt v(vbpf)")
    # the deck saves only the vectors that it reads
    saves = [line for line in text.splitlines() if line.startswith("save ")]
    if len(saves) != 1:
        raise simlib.SimulationError("the wander deck has no single save line")
    text = text.replace(saves[0], f"{saves[0]} v(vbpf)")
    simlib.run(corner.folder, name, text, stop_time=stop)
    time_axis, (vbpf,) = tuning.read(corner.folder / f"{name}.txt", 1)
    return numpy.asarray(time_axis), numpy.asarray(vbpf)


def stepped(lines, line, shift):
    """A deck's lines with the consumers of one bias line moved by shift from the bias cell's output"""
    ports = {"vbpf": "vbpf_cell", "vbn": "vbn_cell"}
    if lines.count(BIAS_LINE) != 1:
        raise simlib.SimulationError("the deck has no single bias instance")
    cell = BIAS_LINE.replace(f" {line} ", f" {ports[line]} ")
    lines = list(lines)
    lines[lines.index(BIAS_LINE)] = f"{cell}\nvstep_{line} {line} {ports[line]} {shift:.6g}"
    return lines


def sensitivity(corner):
    """d ln f / dV of the ring for a step of vbpf and of vbn, static runs at the preset's first codes"""
    coarse, band, code = presets.START[corner.process]
    level = presets.START_LEVEL[corner.process]
    kit = tuning.kit_include(corner)
    bias = presets.bias_point(corner)
    deck, blocks = tuning.deck, presets.current_blocks
    frequencies = {}

    # step the line in both decks that a static run builds, the DAC's operating point and the ring's
    try:
        for line, shift in (("none", 0.0), ("vbpf", LINE_STEP), ("vbn", LINE_STEP)):
            held = dict(bias)
            if line != "none":
                held[line] += shift
                presets.current_blocks = lambda *args: stepped(blocks(*args), line, shift)
                tuning.deck = lambda *args, **kwargs: "\n".join(stepped(deck(*args, **kwargs).split("\n"), line,
                                                                          shift))
            result = presets.static_run(corner, kit, held, f"sense_{line}", coarse, band, code, supply=level)
            frequencies[line] = result["f"]
            presets.current_blocks, tuning.deck = blocks, deck
    finally:
        presets.current_blocks, tuning.deck = blocks, deck
    gains = {}
    for line in ("vbpf", "vbn"):
        gain = (frequencies[line] / frequencies["none"] - 1) / LINE_STEP
        print(f"bias_filter: {corner.name}, coarse {coarse}, band {band}, code {code}: "
              f"{frequencies['none'] / 1e9:.5f} GHz, {frequencies[line] / 1e9:.5f} GHz with {line} 1 mV up",
              flush=True)
        print(f"dlnf_d{line} = {gain:.4f}")
        gains[line] = gain
    return gains


def high_passed_jitter(frequency, density, gain, loop_gain):
    """rms timing jitter in seconds of a ring whose ln f moves by gain per unit of a line, from the
    line's single-sided noise density, after the loop's high-pass 1 - H"""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("the noise spectrum is garbled")
    params = SimpleNamespace(loop_gain=loop_gain, reference_period_s=1 / REF_HZ, latency_cycles=2)
    high_pass = numpy.abs(1 - closed_loop(params, frequency)) ** 2
    timing = (gain * density / (2 * math.pi * frequency)) ** 2 * high_pass
    return math.sqrt(numpy.trapezoid(timing * frequency, numpy.log(frequency)))


def noise_rows(log):
    """The noise deck's table at its named frequencies, one dict a row, keyed by its heading's names"""
    headings = re.findall(r"^noise_table:(.*)$", log, re.M)
    if len(headings) != 1:
        raise ValueError("the noise deck printed no single table heading")
    columns = headings[0].split()
    rows = []
    for line in re.findall(r"^noise_row:(.*)$", log, re.M):
        fields = line.split()
        if len(fields) != len(columns):
            raise ValueError(f"noise row with {len(fields)} fields against {len(columns)} columns: {line.strip()}")
        rows.append(dict(zip(columns, map(float, fields))))
    if not rows:
        raise ValueError("the noise deck printed no rows")
    return columns, rows


def noise(corner, gains):
    """The bias noise deck at the corner, its table, and the jitter of each line after the loop's high-pass"""
    folder = corner.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f".include {corner.header}\n")
    (folder / "cells.spice").write_text(f".include {corner.netlist}\n")
    measures, log = simlib.run(folder, "bias_noise", NOISE_DECK.read_text())
    columns, rows = noise_rows(log)
    for key in ("iring_dc", "gain_vbpf", "gain_vp"):
        if key not in measures:
            raise ValueError(f"the noise deck printed no {key}")
    print("bias_filter: noise densities, V/rtHz on the lines and A/rtHz into vring", flush=True)
    print("  " + " ".join(f"{name:>13}" for name in columns), flush=True)
    for row in rows:
        print("  " + " ".join(f"{row[name]:13.4e}" for name in columns), flush=True)

    # ring gains of the vp line and of the ring current, scaled from the vbpf line's, since every
    # line acts through the current into vring
    per_amp = gains["vbpf"] / measures["gain_vbpf"]
    line_gains = {"vbpf": gains["vbpf"], "vbpf_filter": gains["vbpf"], "vbn": gains["vbn"],
                  "vbn_filter": gains["vbn"], "vp": per_amp * measures["gain_vp"],
                  "iring": -per_amp}
    print(f"dlnf_dvp = {line_gains['vp']:.4f}")
    loop_gain = LOOP_GAIN[corner.process]
    spectra = {}
    for name, count in (("vbpf", 2), ("vbn", 2), ("vp", 1), ("iring", 1)):
        time_axis, values = simlib.read_table(folder / f"bias_noise_{name}.txt", count)
        spectra[name] = (numpy.asarray(time_axis), numpy.asarray(values[0]))
        if count == 2:
            spectra[f"{name}_filter"] = (numpy.asarray(time_axis), numpy.asarray(values[1]))
    for name, (frequency, density) in spectra.items():
        jitter = high_passed_jitter(frequency, density, abs(line_gains[name]), loop_gain)
        print(f"jitter_{name}_ps = {jitter * 1e12:.4f}")


def main():
    corner = simlib.Corner(merged=True)
    if sys.argv[1:2] in (["sensitivity"], ["noise"]):
        gains = sensitivity(corner)
        if sys.argv[1] == "noise":
            noise(corner, gains)
        return
    kit = tuning.kit_include(corner, wander.REFERENCE_CELLS)
    bypassed, filtered = point(corner, True), point(corner, False)
    print(f"bias_filter: {corner.name}, wire {corner.wire:g}, coarse {wander.COARSE}, DAC {wander.CODE}: vbp "
          f"{bypassed['vbp']:.5f} V, vbn {bypassed['vbn']:.5f} V, vbpf {bypassed['vbpf']:.5f} V with the bypass "
          f"closed and {filtered['vbpf']:.5f} V through the filter", flush=True)
    print(f"leakage_offset_mv = {(filtered['vbpf'] - bypassed['vbpf']) * 1e3:.4f}")
    print(f"leakage_offset_vbn_mv = {(filtered['vbn'] - bypassed['vbn']) * 1e3:.4f}")

    # two ring runs started at the filter's own operating point and a step below it
    edges = [wander.FIRST_EDGE + cycle / wander.REF_HZ for cycle in range(wander.CYCLES + 1)]
    stop = edges[-1] + wander.HOLD_SETTLE + wander.HOLD_COUNT + wander.STOP_OFFSET
    bias = presets.bias_point(corner)
    records = []
    for name, start in (("filter_upper", filtered["vbpf"]), ("filter_lower", filtered["vbpf"] - START_STEP)):
        bias["vbpf"] = start
        records.append(ring_run(corner, kit, dict(bias), name, edges, stop))
        print(f"bias_filter: {name} started at {start:.5f} V, ends at {records[-1][1][-1]:.5f} V", flush=True)
    time_axis, upper = records[0]
    lower = numpy.interp(time_axis, *records[1])
    level, tau = equilibrium(time_axis, upper, lower)
    print(f"bias_filter: with the ring running vbpf settles at {level:.5f} V, time constant {tau * 1e9:.0f} ns",
          flush=True)
    print(f"ring_offset_mv = {(level - filtered['vbpf']) * 1e3:.4f}")
    print(f"filter_tau_ns = {tau * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimulationError, ValueError) as error:
        print(f"bias_filter: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        simlib.report_cpu()

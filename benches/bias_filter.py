#!/usr/bin/env python3
"""Filtered bias with the ring running"""
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import presets  # noqa: E402
import simlib  # noqa: E402
import tuning  # noqa: E402
import wander  # noqa: E402

# The second run starts this far below the first, which gives the filter's time constant
START_STEP = 1e-3
# Slopes are fitted from here to the end of the record, after the ring's own start
FIT_FROM = 1.0e-9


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
    simlib.run(corner.folder, name, text, stop_time=stop)
    time_axis, (vbpf,) = tuning.read(corner.folder / f"{name}.txt", 1)
    return numpy.asarray(time_axis), numpy.asarray(vbpf)


def main():
    corner = simlib.Corner(merged=True)
    kit = tuning.kit_include(corner, wander.REFERENCE_CELLS)
    bypassed, filtered = point(corner, True), point(corner, False)
    print(f"bias_filter: {corner.name}, wire {corner.wire:g}, coarse {wander.COARSE}, DAC {wander.CODE}: vbp "
          f"{bypassed['vbp']:.5f} V, vbn {bypassed['vbn']:.5f} V, vbpf {bypassed['vbpf']:.5f} V with the bypass "
          f"closed and {filtered['vbpf']:.5f} V through the filter", flush=True)
    print(f"leakage_offset_mv = {(filtered['vbpf'] - bypassed['vbpf']) * 1e3:.4f}")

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

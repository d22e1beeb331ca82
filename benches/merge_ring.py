#!/usr/bin/env python3
"""Ring with and without merged devices"""
# Takes its corner from the environment like any bench (tools/devcorner.py writes an env.sh).
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import presets  # noqa: E402
import simlib  # noqa: E402
import tuning  # noqa: E402

COARSE, BAND, CODE = 2, 16, 464


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    # Run the loop's preset deck at one code on the cells as drawn, then merged
    results = {}
    for merged in (False, True):
        corner = simlib.Corner(merged=merged)
        label = "merged" if merged else "drawn"
        kit = tuning.kit_include(corner)
        bias = presets.bias_point(corner)
        start = cpu()
        result = presets.static_run(corner, kit, bias, f"ring_{label}", COARSE, BAND, CODE)
        results[label] = dict(result, cpu=cpu() - start)
        print(f"merge_ring: {label}: {result['f'] / 1e9:.5f} GHz, {result['i'] * 1e6:.2f} uA, "
              f"{results[label]['cpu']:.1f} CPU s", flush=True)

    drawn, merged = results["drawn"], results["merged"]
    print(f"merge_ring_drawn_ghz = {drawn['f'] / 1e9:.5f}")
    print(f"merge_ring_merged_ghz = {merged['f'] / 1e9:.5f}")
    print(f"merge_ring_drawn_ua = {drawn['i'] * 1e6:.3f}")
    print(f"merge_ring_merged_ua = {merged['i'] * 1e6:.3f}")
    print(f"merge_ring_drawn_cpu_s = {drawn['cpu']:.1f}")
    print(f"merge_ring_merged_cpu_s = {merged['cpu']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimulationError, ValueError) as error:
        print(f"merge_ring: {error}", file=sys.stderr)
        sys.exit(1)

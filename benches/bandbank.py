#!/usr/bin/env python3
"""Band bank bench"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simlib  # noqa: E402

BITS = 5
CODES = 1 << BITS
FREQUENCY = 3.2e9
# Ring level near its value at 3.2 GHz, outputs at half of it
VRING_OF_VDD = 0.62


def deck(corner):
    """One ring stage per band code, each output driven by an AC source at mid-swing"""
    vring = VRING_OF_VDD * corner.vdd
    lines = [f"* band bank capacitance, {corner.name}",
             corner.includes().rstrip(),
             "",
             f"vvring vring 0 {vring:.4f}",
             f"vin in 0 {vring / 2:.4f}",
             "vkick kick 0 0",
             "vhigh high 0 {vdd}",
             ""]
    for code in range(CODES):
        bits = " ".join("high" if (code >> bit) & 1 else "0" for bit in range(BITS))
        lines += [f"vp{code} p{code} 0 dc {vring / 2:.4f} ac 1",
                  f"vn{code} n{code} 0 dc {vring / 2:.4f}",
                  f"xstage{code} in in p{code} n{code} vring 0 {bits} kick ring_stage"]
    lines += ["",
              ".control",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              *[f"let c{code} = -imag(i(vp{code})) / (2 * pi * {FREQUENCY:g})" for code in range(CODES)],
              *[f"print c{code}" for code in range(CODES)],
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def nonlinearity(capacitances):
    """Largest step between adjacent codes off the mean step, in mean steps, and the mean step"""
    if len(capacitances) < 3:
        raise ValueError("too few codes for a step")
    mean = (capacitances[-1] - capacitances[0]) / (len(capacitances) - 1)
    if not mean > 0:
        raise ValueError(f"the bank's capacitance does not rise with its code (mean step {mean:.3g} F)")
    steps = [after - before for before, after in zip(capacitances, capacitances[1:])]
    return max(abs(step / mean - 1) for step in steps), mean


def main():
    corner = simlib.Corner()
    print(f"bandbank: {corner.name}, wire {corner.wire:g}: {CODES} band codes at {FREQUENCY / 1e9:g} GHz", flush=True)
    measures, _ = simlib.run(corner.folder, "bandbank", deck(corner))
    try:
        capacitances = [measures[f"c{code}"] for code in range(CODES)]
    except KeyError as missing:
        raise simlib.SimulationError(f"bandbank: no capacitance {missing} in the log") from None
    if not all(math.isfinite(value) for value in capacitances):
        raise simlib.SimulationError("bandbank: a capacitance is not a number")
    worst, mean = nonlinearity(capacitances)
    print("bandbank: capacitance (fF) by code " + " ".join(f"{value * 1e15:.3f}" for value in capacitances))
    print(f"band_step_ff = {mean * 1e15:.4f}")
    print(f"band_dnl_lsb = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimulationError, ValueError) as error:
        print(f"bandbank: {error}")
        sys.exit(1)
    finally:
        simlib.report_cpu()

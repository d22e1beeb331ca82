#!/usr/bin/env python3
"""Ring tuning bench"""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import kitcells  # noqa: E402
import measure  # noqa: E402
import simlib  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_L.sp"
INVERTER = "INVx1_ASAP7_75t_L"
CELLS = ("bias", "ring_stage", "ring_source", "idac", "outbuf")

BANDS = 32
COARSE = 4

# Sweep timing in s: the kick is released once the bias has started, then every band gets
# SETTLE to recover from the capacitor switching and the rest of its step to be counted.
# The bias core needs about 150 ns to start at tt, so the ring waits with the kick held.
KICK_RELEASE = float(os.environ.get("TUNING_BIAS_WAIT", "200e-9"))
FIRST_BAND = KICK_RELEASE + 0.5e-9
STEP = 0.7e-9
SLOW_STEP = 1.0e-9
SETTLE = 0.15e-9
EDGE = 10e-12
MAX_STEP = os.environ.get("TUNING_MAX_STEP", "4p")

# Phase nodes, and the stage outputs set by the latched run: 1 0 1 0 on both rails
PHASES = ["ph0", "ph45", "ph90", "ph135", "ph180", "ph225", "ph270", "ph315"]
LATCHED = {"ph0": 1, "ph180": 1, "ph225": 0, "ph45": 0, "ph90": 1, "ph270": 1, "ph315": 0, "ph135": 0}


def kit_include(corner):
    """Write the kit cells that the netlist calls and does not define, plus the bench inverter"""
    text = corner.netlist.read_text()
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise simlib.SimulationError(f"the netlist defines no {', '.join(missing)}")
    names = kitcells.called([corner.netlist]) | {INVERTER}
    names = {name for name in names if name.lower() not in defined}
    path = corner.folder / "kit.spice"
    # The OSDI BSIM-CMG takes no W, so drop the kit's drawn width and keep nfin
    text = re.sub(r"^(N\S*\s.*?)\s+W=\S+", r"\1", kitcells.extract(KIT.read_text(), names), flags=re.M | re.I)
    path.write_text(text)
    return path


def driver(name, level_of, times, vdd):
    """A logic line driven by a kit inverter from a PWL source; level_of(i) is the line at times[i]"""
    points = [(0.0, 1 - level_of(0))]
    for index in range(1, len(times)):
        before, after = 1 - level_of(index - 1), 1 - level_of(index)
        if before != after:
            points += [(times[index], before), (times[index] + EDGE, after)]
    pwl = " ".join(f"{time:.6g} {level * vdd:.4g}" for time, level in points)
    return f"vdrive_{name} {name}_src 0 pwl({pwl})\nxdrive_{name} 0 vdd {name}_src {name} {INVERTER}\n"


def dac_ports(corner):
    """Nets on the DAC's ports, by port name, so a supply port added to the cell is still met"""
    text = re.sub(r"\n\+", " ", corner.netlist.read_text())
    match = re.search(r"^\s*\.subckt\s+idac\s+(.*)$", text, re.M | re.I)
    nets = {"vdd": "vdd", "vss": "0", "vring": "vsource", "vbpf": "vbpf"}
    return " ".join(nets.get(port.lower(), "dac") for port in match.group(1).split())


def deck(corner, kit, title, lines, stop, data, initial=None):
    """Bench around the ring: bias, sources, DAC, proportional reference, buffers and loads"""
    vdd = corner.vdd
    text = [f"* {title}", corner.includes().rstrip(), f".include {kit}", f".include {ROOT / 'spice/ring.spice'}",
            ".options method=trap", f"vdd vdd 0 {vdd}"]

    # Drive the logic lines
    for name, (level_of, times) in lines.items():
        text.append(driver(name, level_of, times, vdd).rstrip())

    # Bias, ring currents and ring
    text += ["xbias vdd 0 en settle vbp vbpf vbn bias",
             "xsource vdd vsource vbpf vp coarse0 coarse1 ring_source",
             f"xdac {dac_ports(corner)} idac",
             "vring vsource vring 0",
             "xring " + " ".join(PHASES) + " vring 0 band0 band1 band2 band3 band4 kick ring"]

    # Hold vp where the pump's reference device holds it: 4 units carrying 40 uA
    for index in range(4):
        text.append(f"nref{index} vp vp vdd vdd pmos_lvt l=40n nfin=2")
        text.append(f"nsink{index} vp vbn 0 0 nmos_lvt l=40n nfin=2")
    text.append("cvp vp 0 1p")

    # Load every ring node with buffers into 20 fF, as the top level does
    for index, phase in enumerate(PHASES):
        partner = PHASES[(index + 4) % 8]
        text.append(f"xbuf_{phase} vdd vring 0 {phase} {partner} out_{phase} outbuf")
        text.append(f"cload_{phase} out_{phase} 0 20f")

    if initial:
        text.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in initial.items()))
    text += [".control", f"tran {MAX_STEP} {stop:.6g} 0 {MAX_STEP}",
             "let tend = time[length(time) - 1]", 'echo "tend = $&tend"',
             f"wrdata {data} v(ph0)-v(ph180) i(vring) v(vring)", ".endc", ".end", ""]
    return "\n".join(text)


def read(path):
    """Waveforms of a run, with the repeated time points of breakpoints dropped"""
    time, columns = simlib.read_table(path, 3)
    time = np.array(time)
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], [np.array(column)[keep] for column in columns]


def edges_of(time, difference):
    """Rising and falling zero crossings of a differential pair, merged in time order"""
    zero = np.zeros_like(difference)
    return np.sort(np.concatenate((measure.edge_times(time, difference, zero, +1),
                                   measure.edge_times(time, difference, zero, -1))))


def static(level):
    return (lambda index: level), [0.0]


def schedule():
    """Band steps of one sweep, each with its counting window"""
    steps, time = [], FIRST_BAND
    for band in range(BANDS):
        count = STEP if band < BANDS // 2 else SLOW_STEP
        steps.append({"band": band, "start": time, "count": time + SETTLE, "stop": time + count})
        time += count
    return steps


def sweep(corner, kit, coarse, full):
    """One transient from the enable ramp through every band at one coarse setting and DAC end

    The coarse setting and the DAC stay put during the run. Switching either dumps the parked
    unit gates onto vbpf, and the bias core then needs about as long as its start to recover.
    """
    name = f"sweep_c{coarse}_{'full' if full else 'zero'}"
    steps = schedule()
    times = [0.0] + [step["start"] for step in steps]
    lines = {"en": ((lambda index: index), [0.0, 0.2e-9]),
             "settle": static(1),
             "kick": ((lambda index: 1 - index), [0.0, KICK_RELEASE]),
             "coarse0": static(coarse & 1),
             "coarse1": static(coarse >> 1),
             "dac": static(full)}
    for bit in range(5):
        lines[f"band{bit}"] = ((lambda index, bit=bit: steps[index - 1]["band"] >> bit & 1 if index else 0), times)
    stop = steps[-1]["stop"]
    data = f"{name}.txt"
    print(f"tuning: running {name} to {stop * 1e9:.0f} ns", flush=True)
    simlib.run(corner.folder, name, deck(corner, kit, f"tuning {name}", lines, stop, data), stop_time=stop)
    time, (difference, current, vring) = read(corner.folder / data)

    # Count half periods, since a window near 2 GHz holds only one or two of them
    all_edges = edges_of(time, difference)
    results = {}
    for step in steps:
        edges = all_edges[(all_edges > step["count"]) & (all_edges < step["stop"])]
        if edges.size < 2:
            raise simlib.SimulationError(f"{name}: band {step['band']} gave {edges.size} edges, the ring does not run")
        inside = (time > edges[0]) & (time < edges[-1])
        results[coarse, step["band"], full] = {"f": measure.frequency(edges) / 2, "i": float(np.mean(current[inside])),
                                               "vring": float(np.mean(vring[inside]))}
    print(f"tuning: {name} band 0 {results[coarse, 0, full]['f'] / 1e9:.3f} GHz, "
          f"band {BANDS - 1} {results[coarse, BANDS - 1, full]['f'] / 1e9:.3f} GHz", flush=True)
    return results


def latch(corner, kit):
    """Start in the latched common-mode state, then kick: 1 when the ring runs afterwards"""
    name = "latch"
    high = 0.5
    initial = {node: high * level for node, level in LATCHED.items()}
    initial["vring"] = high
    lines = {"en": static(1), "settle": static(1), "coarse0": static(1), "coarse1": static(0), "dac": static(0),
             "kick": ((lambda index: index % 2), [0.0, 1.0e-9, 1.5e-9])}
    for bit in range(5):
        lines[f"band{bit}"] = static(0)
    stop = 4.0e-9
    data = f"{name}.txt"
    print("tuning: running latch", flush=True)
    simlib.run(corner.folder, name, deck(corner, kit, "tuning latch", lines, stop, data, initial), stop_time=stop)
    time, (difference, _, _) = read(corner.folder / data)
    edges = edges_of(time, difference)
    before = int(np.sum(edges < 1.0e-9))
    after = edges[edges > 2.5e-9]
    print(f"tuning: latch run, {before} edges before the kick, {after.size} in the last 1.5 ns", flush=True)
    return before, after


def main():
    corner = simlib.Corner()
    kit = kit_include(corner)

    # Run the sweeps and the latched start, up to four at a time
    jobs = int(os.environ.get("TUNING_JOBS", "4"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        latched = pool.submit(latch, corner, kit)
        sweeps = [pool.submit(sweep, corner, kit, coarse, full) for coarse in range(COARSE) for full in (0, 1)]
        results = {}
        for future in sweeps:
            results.update(future.result())
        before, after = latched.result()

    def column(coarse, full):
        return [results[coarse, band, full]["f"] for band in range(BANDS)]

    # Range and overlap
    fmin = results[0, BANDS - 1, 0]["f"]
    fmax = results[COARSE - 1, 0, 1]["f"]
    overlaps = []
    for coarse in range(COARSE):
        zero, full = column(coarse, 0), column(coarse, 1)
        overlaps.append(measure.overlap_pct(zero, full))
        print(f"tuning: coarse {coarse} covers {zero[-1] / 1e9:.3f} to {full[0] / 1e9:.3f} GHz, "
              f"least overlap {overlaps[-1]:.1f}%", flush=True)

    # Gain near 3.2 GHz at coarse 1
    band = min(range(BANDS), key=lambda b: abs(math.sqrt(results[1, b, 0]["f"] * results[1, b, 1]["f"]) - 3.2e9))
    low, high = results[1, band, 0], results[1, band, 1]
    alpha = math.log(high["f"] / low["f"]) / math.log(high["i"] / low["i"])
    middle = math.sqrt(low["f"] * high["f"])
    headroom = min(corner.vdd - point["vring"] for point in results.values())

    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps):.2f}")
    print(f"alpha = {alpha:.4f}")
    print(f"dac_gain_pct = {(high['f'] - low['f']) / middle * 100:.3f}")
    print(f"alpha_band = {band}")
    print(f"iring_ua = {(low['i'] + high['i']) / 2 * 1e6:.2f}")
    print(f"vring_v = {(low['vring'] + high['vring']) / 2:.4f}")
    print(f"headroom_mv = {headroom * 1e3:.1f}")
    print(f"latch_free = {1 if after.size >= 4 else 0}")
    print(f"latch_edges_before_kick = {before}")


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimulationError, ValueError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)

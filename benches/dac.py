#!/usr/bin/env python3
"""Integral DAC bench"""
import random
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import dacmeasure  # noqa: E402
import measure  # noqa: E402
import mergedevices  # noqa: E402
import simlib  # noqa: E402
import tuning  # noqa: E402

TARGET_HZ = 3.2e9

# Coarse setting and band whose DAC range holds 3.2 GHz at each process, with both wire loads;
# the run fails if the ring does not reach the target there
SETTINGS = {"tt": (2, 12), "ss": (3, 12), "ff": (1, 2)}

# Ring run: kick released at 0.5 ns, DAC at zero, then at full scale from 2.6 ns. Each window
# holds about four periods. A 15 ps step reads the share 2.2% low against a 5 ps step at tt, and
# costs a third of it.
KICK_RELEASE = 0.5e-9
ZERO_WINDOW = (1.4e-9, 2.6e-9)
FULL_WINDOW = (3.5e-9, 4.7e-9)
RING_STEP = "15p"

# Code steps of the settling run: start time, code from then on, and the step in LSB, which the
# bench checks. The run starts at code 511 from its operating point, and code 0 before the
# full-scale step only sets up the next one.
SEQUENCE = [(0.0, 511, None), (0.3e-9, 512, 1), (3.1e-9, 513, 1), (5.9e-9, 512, -1), (8.7e-9, 511, -1),
            (11.5e-9, 0, None), (12.5e-9, 1023, 1023), (14.5e-9, 0, -1023)]
SETTLE_STOP = 16.5e-9
SETTLE_STEP = "40p"
EDGE = 10e-12
KINDS = {1: "lsb", -1: "lsb", 1023: "full", -1023: "full"}

# Tolerances of the settling and mismatch decks: 0.1 LSB is 2e-4 of the current at mid-scale,
# so the corner's reltol of 1e-3 would hide it. Gear, because trapezoidal integration rings on
# the current into the held vring after every switching edge.
TIGHT = ".options method=gear maxord=2 reltol=1e-5 abstol=1e-13 vntol=1e-8"

SEED_BASE = 7100


def code_lines(code):
    """Levels of the 63 unit lines and the 4 binary lines for a code"""
    units, low = divmod(code, 16)
    return ([1 if index < units else 0 for index in range(dacmeasure.UNITS)]
            + [(low >> bit) & 1 for bit in range(dacmeasure.BINARY)])


def dac_line(corner, vring="vring"):
    """The DAC on the bench's nets: its own code nets, vring, and the coarse lines"""
    fixed = dict(tuning.DAC_FIXED, vring=vring)
    ports = tuning.dac_port_names(corner)
    codes = [port for port in ports if port.lower() not in fixed]
    if len(codes) != dacmeasure.ELEMENTS:
        raise simlib.SimulationError(f"the DAC has {len(codes)} code ports, expected {dacmeasure.ELEMENTS}")
    return " ".join(fixed.get(port.lower(), port) for port in ports), codes


def supplies(corner, vring, coarse):
    """Supply, enabled bias with its filter bypassed, vring held and the coarse lines"""
    return ["vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vsettle settle 0 {vdd}",
            "xbias vdd 0 en settle vbp vbpf vbn bias", f"vring vring 0 {vring:.5f}",
            f"vcoarse0 coarse0 0 {corner.vdd if coarse & 1 else 0}",
            f"vcoarse1 coarse1 0 {corner.vdd if coarse & 2 else 0}"]


def ring_run(corner, kit, coarse, band):
    """Ring with its loads at DAC zero, then full scale: frequencies and vring levels"""
    name = "ring"
    lines = {"en": tuning.static(1), "settle": tuning.static(1),
             "kick": ((lambda index: 1 - index), [0.0, KICK_RELEASE]),
             "coarse0": tuning.static(coarse & 1), "coarse1": tuning.static(coarse >> 1)}
    for bit in range(5):
        lines[f"band{bit}"] = tuning.static((band >> bit) & 1)
    ports = len(tuning.dac_code_ports(corner))
    code_nets = [f"dac{index * tuning.DAC_GROUPS // ports}" for index in range(ports)]
    for group in range(tuning.DAC_GROUPS):
        lines[f"dac{group}"] = ((lambda index: index), [0.0, ZERO_WINDOW[1]])
    probes = ["v(ph0)-v(ph180)", "v(vring)"]
    stop = FULL_WINDOW[1]
    print(f"dac: ring run at coarse {coarse}, band {band}, DAC zero then full scale", flush=True)
    text = tuning.deck(corner, kit, "dac ring run", lines, stop, f"{name}.txt", code_nets=code_nets, probes=probes,
                       max_step=RING_STEP, held=True, saved=True, options=tuning.COLD_SHUNT)
    simlib.run(corner.folder, name, text, stop_time=stop)
    time, (difference, vring) = tuning.read(corner.folder / f"{name}.txt", len(probes))
    edges = tuning.edges_of(time, difference)
    result = {}
    for label, (begin, end) in (("zero", ZERO_WINDOW), ("full", FULL_WINDOW)):
        inside = edges[(edges > begin) & (edges < end)]
        if inside.size < 4:
            raise simlib.SimulationError(f"ring: {inside.size} edges at DAC {label}, the ring does not run")
        result[label] = measure.frequency(inside) / 2
        result[f"vring_{label}"] = float(np.mean(vring[(time > begin) & (time < end)]))
    print(f"dac: ring at {result['zero'] / 1e9:.4f} GHz at DAC zero, {result['full'] / 1e9:.4f} GHz at full scale",
          flush=True)
    return result


def settle_deck(corner, kit, vring, coarse):
    """DAC alone with vring held, every code line driven by its own kit inverter through the sequence"""
    nets, codes = dac_line(corner)
    text = [f"* dac settling, {corner.name}", corner.includes().rstrip(), f".include {kit}",
            *supplies(corner, vring, coarse)]

    # Drive each code line through a kit inverter, its input the complement of the line
    for index, line in enumerate(codes):
        levels = [1 - code_lines(code)[index] for _, code, _ in SEQUENCE]
        points = [(0.0, levels[0])]
        for (moment, _, _), before, after in zip(SEQUENCE[1:], levels, levels[1:]):
            if before != after:
                points += [(moment, before), (moment + EDGE, after)]
        pwl = " ".join(f"{moment:.6g} {level * corner.vdd:.4g}" for moment, level in points)
        text += [f"vs_{line} s_{line} 0 pwl({pwl})", f"xd_{line} 0 vdd s_{line} {line} {tuning.INVERTER}"]

    text += [f"xdac {nets} idac", TIGHT, ".control", f"tran {SETTLE_STEP} {SETTLE_STOP:.6g} 0 {SETTLE_STEP}",
             "let tend = time[length(time) - 1]", 'echo "tend = $&tend"',
             "wrdata settle.txt i(vring) v(xdac.gate) v(xdac.dump)", ".endc", ".end", ""]
    return "\n".join(text)


def element_names():
    """The DAC's cells in the order of its code lines"""
    return ([f"xunit_{unit}" for unit in range(1, dacmeasure.UNITS + 1)]
            + [f"xbin{bit}" for bit in range(dacmeasure.BINARY)])


def nodeset_for(nominal, levels, vdd, prefix="xdac"):
    """Node voltages of the nominal operating point with each cell's inverter output set for the given
    line levels, the DAC's nodes named under prefix"""
    flip = {f"xdac.{cell}.codeb": 0.0 if level else vdd for cell, level in zip(element_names(), levels)}
    values = {}
    for node, value in nominal.items():
        value = flip.get(node, value)
        if node.startswith("xdac."):
            node = f"{prefix}.{node[5:]}"
        values[node] = value
    return values


def nodeset_lines(values):
    """.nodeset cards holding the given node voltages"""
    items = [f"v({node})={value:.6g}" for node, value in sorted(values.items())]
    return [".nodeset " + " ".join(items[start:start + 40]) for start in range(0, len(items), 40)]


def nominal_point(corner, vring, coarse):
    """Node voltages of the DAC at its operating point with every even cell on"""
    nets, codes = dac_line(corner)
    text = [f"* dac operating point, {corner.name}", corner.includes().rstrip(), *supplies(corner, vring, coarse)]
    text += [f"v{line} {line} 0 {corner.vdd if index % 2 == 0 else 0}" for index, line in enumerate(codes)]
    text += [f"xdac {nets} idac", TIGHT, ".control", "op", "print all", ".endc", ".end", ""]
    _, log = simlib.run(corner.folder, "nominal", "\n".join(text))
    values = {}
    for name, value in re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        if "#" not in name and not name.startswith(("n.", "@")):
            values[name] = float(value)
    if "xdac.gate" not in values:
        raise simlib.SimulationError("nominal: no operating point for the gate line")
    return values


def dc_levels(corner, vring, coarse, codes, nominal):
    """Output current at the operating point of each code, each solved from the nominal point"""
    nets, lines = dac_line(corner)
    levels = {}
    for code in codes:
        text = [f"* dac operating point at code {code}, {corner.name}", corner.includes().rstrip(),
                *supplies(corner, vring, coarse)]
        text += [f"v{line} {line} 0 {corner.vdd if level else 0}" for line, level in zip(lines, code_lines(code))]
        text += [f"xdac {nets} idac", *nodeset_lines(nodeset_for(nominal, code_lines(code), corner.vdd)), TIGHT,
                 ".control", "op", "print i(vring)", ".endc", ".end", ""]
        _, log = simlib.run(corner.folder, f"level{code}", "\n".join(text))
        match = re.search(r"^i\(vring\)\s*=\s*(\S+)", log, re.M)
        if not match:
            raise simlib.SimulationError(f"level{code}: no output current")
        levels[code] = float(match.group(1))
    return levels


def settling(corner, kit, vring, coarse, levels):
    """Settling times in ns of the one-LSB steps, the carries and the full-scale steps, and the LSB

    levels holds the output current at the operating point of every code of the sequence.
    """
    print(f"dac: settling run with vring held at {vring:.4f} V", flush=True)
    lsb = (levels[1023] - levels[0]) / 1023
    if lsb <= 0:
        raise simlib.SimulationError(f"levels: full scale gives {levels[1023] * 1e6:.3f} uA against "
                                     f"{levels[0] * 1e6:.3f} uA at zero")
    simlib.run(corner.folder, "settle", settle_deck(corner, kit, vring, coarse), stop_time=SETTLE_STOP)
    time, (current, gate, dump) = tuning.read(corner.folder / "settle.txt", 3)

    times = {"lsb": [], "carry": [], "full": []}
    for index, (start, code, expected) in enumerate(SEQUENCE):
        if expected is None:
            continue
        stop = SEQUENCE[index + 1][0] if index + 1 < len(SEQUENCE) else SETTLE_STOP
        inside = (time >= start - 0.3e-9) & (time <= stop)
        try:
            moment, step = dacmeasure.step_settling(time[inside], current[inside], start, expected, lsb,
                                                    levels[code])
        except ValueError as error:
            raise simlib.SimulationError(f"settle: step to code {code}: {error}") from None
        kind = "carry" if {code, code - expected} == {511, 512} else KINDS[expected]
        times[kind].append(moment)
        print(f"dac: step to code {code} ({step:+.3f} LSB) within 0.1 LSB after {moment * 1e9:.3f} ns", flush=True)
    print(f"dac: gate line moved {np.ptp(gate) * 1e3:.3f} mV and dump {np.ptp(dump) * 1e3:.2f} mV over the run",
          flush=True)
    return {kind: max(values) for kind, values in times.items()}, lsb


def dac_elements(text):
    """The DAC's elements flattened, and the names of its cells' resistors in the flattened DAC"""
    cells = mergedevices.definitions(text)
    if "idac" not in cells:
        raise simlib.SimulationError("the netlist defines no idac")
    records = mergedevices.flatten(mergedevices.elements(cells["idac"][2]), cells, copies=False)
    names = {record[1].lower() for record in records}
    resistors = [f"r1_xunit_{unit}" for unit in range(1, dacmeasure.UNITS + 1)]
    resistors += [f"r1_xbin{bit}" for bit in range(dacmeasure.BINARY)]
    missing = [resistor for resistor in resistors if resistor not in names]
    if missing:
        raise simlib.SimulationError(f"the DAC has no cell resistor {', '.join(missing[:3])}")
    return records, resistors


def drawn_copy(records, name, ports, draw, sigma):
    """One copy of the flattened DAC as a subcircuit, every device with its own drawn offset"""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for kind, element, nodes, value in records:
        if kind in ("m", "n"):
            params = " ".join(f"{key}={setting}" for key, setting in value[1:])
            offset = sigma * draw.gauss(0.0, 1.0)
            lines.append(f"{element} {' '.join(nodes)} {value[0]} {params} delvtrand={offset:.6g}")
        elif kind == "x":
            lines.append(" ".join([element, *nodes, *value]))
        else:
            lines.append(f"{element} {' '.join(nodes)} {value[0]}")
    return lines + [f".ends {name}"]


def mismatch_deck(corner, vring, coarse, state, copy, resistors, nominal):
    """One drawn copy of the DAC with its odd or even cells steered to vring"""
    nets, codes = dac_line(corner)
    levels = [1 if index % 2 == state else 0 for index in range(len(codes))]
    text = [f"* dac mismatch run, state {state}, {corner.name}", corner.includes().rstrip(),
            *supplies(corner, vring, coarse)]
    text += [f"v{line} {line} 0 {corner.vdd if level else 0}" for line, level in zip(codes, levels)]

    # Start from the nominal operating point, since a solve from nothing goes through gmin
    # stepping and costs forty times as many iterations
    text += copy + [f"xrun {nets} {copy[0].split()[1]}"]
    text += nodeset_lines(nodeset_for(nominal, levels, corner.vdd, "xrun"))
    text += [TIGHT, ".control", "op", "print v(xrun.top) v(xrun.dump)"]
    text += [f"print @r.xrun.{resistor}[i]" for resistor in resistors]
    return "\n".join(text + [".endc", ".end", ""])


def state_runs(corner, vring, coarse, state, copies, resistors, nominal):
    """Element currents, top and dump of every mismatch run in one state"""
    print(f"dac: mismatch runs with the {'odd' if state else 'even'} cells on vring", flush=True)
    runs = []
    for run, copy in enumerate(copies):
        name = f"mismatch{state}_{run}"
        _, log = simlib.run(corner.folder, name, mismatch_deck(corner, vring, coarse, state, copy, resistors,
                                                               nominal))
        values = dict(re.findall(r"^(\S+) = (\S+)$", log, re.M))
        try:
            top, dump = float(values["v(xrun.top)"]), float(values["v(xrun.dump)"])
            currents = np.array([float(values[f"@r.xrun.{resistor}[i]"]) for resistor in resistors])
        except (KeyError, ValueError):
            raise simlib.SimulationError(f"{name}: no element currents") from None
        runs.append((top, dump, currents))
    return runs


def mismatch(corner, vring, coarse, nominal):
    """3-sigma DNL over every code step and at the mid-scale carry, and the spread of the LSB"""
    records, resistors = dac_elements(corner.netlist.read_text())
    ports = tuning.dac_port_names(corner)
    runs = int(corner.mismatch_runs)
    devices = sum(1 for record in records if record[0] in ("m", "n"))
    copies = [drawn_copy(records, "idac_drawn", ports, random.Random(SEED_BASE + run), corner.vt_sigma)
              for run in range(runs)]
    print(f"dac: {runs} mismatch runs of {devices} devices, each with its own offset", flush=True)
    even, odd = (state_runs(corner, vring, coarse, state, copies, resistors, nominal) for state in (0, 1))

    # Each cell is on in one state and on the dump in the other; its conductance is its current
    # over the drop from top to the node it is steered to
    curves, lsbs = [], []
    parity = np.arange(dacmeasure.ELEMENTS) % 2
    for (top0, dump0, current0), (top1, dump1, current1) in zip(even, odd):
        g_on = np.where(parity == 0, current0 / (top0 - vring), current1 / (top1 - vring))
        g_off = np.where(parity == 0, current1 / (top1 - dump1), current0 / (top0 - dump0))
        curves.append(dacmeasure.code_dnl(g_on, g_off))
        lsbs.append((current0.sum() + current1.sum()) / 2 / 1023)
    worst, code = dacmeasure.dnl_3sigma(curves)
    mid = np.asarray(curves)[:, 511]
    return {"dnl": worst, "code": code, "mid": abs(mid.mean()) + 3 * mid.std(ddof=1),
            "lsb_sigma": float(np.std(lsbs, ddof=1) / np.mean(lsbs)), "devices": devices}


def merged_devices(corner):
    """Device count of the DAC as the merged loop decks carry it"""
    cells = mergedevices.definitions(Path(corner.merged).read_text())
    records = mergedevices.flatten(mergedevices.elements(cells["idac"][2]), cells, copies=False)
    return sum(1 for record in records if record[0] in ("m", "n"))


def main():
    corner = simlib.Corner()
    merged = simlib.Corner(merged=True)
    coarse, band = SETTINGS[corner.process]
    kit = tuning.kit_include(merged)

    ring = ring_run(merged, kit, coarse, band)
    share, span = dacmeasure.lsb_share(ring["zero"], ring["full"])
    vring = (ring["vring_zero"] + ring["vring_full"]) / 2
    nominal = nominal_point(corner, vring, coarse)
    levels = dc_levels(corner, vring, coarse, sorted({code for _, code, _ in SEQUENCE}), nominal)
    settle, lsb = settling(merged, kit, vring, coarse, levels)
    print(f"dac: {simlib.cpu_minutes():.2f} CPU minutes so far", flush=True)
    spread = mismatch(corner, vring, coarse, nominal)

    print(f"coarse = {coarse}")
    print(f"band = {band}")
    print(f"f_zero_ghz = {ring['zero'] / 1e9:.4f}")
    print(f"f_full_ghz = {ring['full'] / 1e9:.4f}")
    print(f"lsb_pct = {share:.5f}")
    print(f"span_pct = {span:.2f}")
    print(f"vring_v = {vring:.4f}")
    print(f"lsb_na = {lsb * 1e9:.3f}")
    print(f"settle_lsb_ns = {settle['lsb'] * 1e9:.3f}")
    print(f"settle_carry_ns = {settle['carry'] * 1e9:.3f}")
    print(f"settle_full_ns = {settle['full'] * 1e9:.3f}")
    print(f"dnl_lsb = {spread['dnl']:.3f}")
    print(f"dnl_code = {spread['code']}")
    print(f"dnl_mid_lsb = {spread['mid']:.3f}")
    print(f"lsb_sigma_pct = {spread['lsb_sigma'] * 100:.2f}")
    print(f"gate_v = {nominal['xdac.gate']:.4f}")
    print(f"dump_offset_mv = {(nominal['xdac.dump'] - vring) * 1e3:.3f}")
    print(f"devices = {spread['devices']}")
    print(f"devices_merged = {merged_devices(merged)}")

    # The figures above hold only where the ring reaches the target at this setting
    if not ring["zero"] <= TARGET_HZ <= ring["full"]:
        raise simlib.SimulationError(f"coarse {coarse}, band {band} spans {ring['zero'] / 1e9:.3f} to "
                                     f"{ring['full'] / 1e9:.3f} GHz, which misses {TARGET_HZ / 1e9:.1f} GHz")


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimulationError, ValueError) as error:
        print(f"dac: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        simlib.report_cpu()

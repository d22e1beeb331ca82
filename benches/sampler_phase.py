#!/usr/bin/env python3
"""Static phase error at the in-phase sampler"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
# The loop model package first, since benches/ holds the model bench under the same name
sys.path.insert(0, str(ROOT))
from model import LoopParameters, simulate  # noqa: E402

sys.path.insert(1, str(Path(__file__).resolve().parent))
import simlib  # noqa: E402
import startstate  # noqa: E402

REF_HZ = 400e6
RING_HZ = 3.2e9
HALF_PERIOD = 0.5 / REF_HZ
KIT = ROOT / "build/netlists/kit.spice"

# Decision run: the sampler under test evaluates from the operating point, resets at RESET_AT
# while its partner evaluates the running ring, and evaluates again half a reference period later.
# RESET_AT leaves the chain running for 80 ps at the latest drive start.
RESET_AT = 0.55e-9
EVALUATE_AT = RESET_AT + HALF_PERIOD
DRIVE_EDGE = 30e-12
DRIVE_EARLIEST = 20e-12
# Drive to 0 degree crossing: three stages of 45 degrees, the drive inverter and half its edge
CHAIN_GUESS = 3 / 8 / RING_HZ + 18.5e-12
REFERENCE_DELAY_GUESS = 38e-12
AFTER_DECISION = 50e-12

# Offset run: the seeded samplers start evaluating, reset at OFFSET_RESET_AT and
# evaluate again half a reference period later
OFFSET_RESET_AT = 60e-12
OFFSET_EVALUATE_AT = OFFSET_RESET_AT + HALF_PERIOD
OFFSET_STOP = OFFSET_EVALUATE_AT + 45e-12
GROUP = 5
CLOCK_PIN = 2.3e-15
REPLICA_PIN = 0.5e-15
PARTNERS = 4

# Time step inside the windows around each decision, and elsewhere
DECISION_STEP = 0.5e-12
OFFSET_STEP = 1e-12
# Longest step outside the windows by process: at ff a 10 ps step across the drive's edges let
# Newton fail in the decision run
COARSE_STEP = {"tt": 10e-12, "ss": 10e-12, "ff": 5e-12}
OFFSET_COARSE_STEP = 25e-12
# The partner's decision needs a short step only for Newton to follow its regeneration: with
# 2 ps the run stopped there at ff_0p735v_m40c
DECISION_WINDOWS = ((RESET_AT - 10e-12, RESET_AT + 60e-12, 1e-12),
                    (EVALUATE_AT - 8e-12, EVALUATE_AT + 40e-12, DECISION_STEP),
                    (EVALUATE_AT + 40e-12, EVALUATE_AT + AFTER_DECISION + 10e-12, 1e-12))
OFFSET_WINDOWS = ((OFFSET_RESET_AT - 10e-12, OFFSET_RESET_AT + 50e-12, 4e-12),
                  (OFFSET_EVALUATE_AT - 8e-12, OFFSET_STOP + 5e-12, OFFSET_STEP))

# Searches, lag in seconds and offset in volts
LAG_GUESS = 3e-12
LAG_REACH = 1.5e-12
LAG_LIMIT = 20e-12
LAG_TOLERANCE = 0.25e-12
OFFSET_REACH = 12e-3
OFFSET_LIMIT = 80e-3
OFFSET_TOLERANCE = 3e-3
MAX_RUNS = 8

# Latch readout from the clock edge on, and the share of vdd up to which it is taken as linear
READ_SPAN = 40e-12
READ_STEP = 0.25e-12
LINEAR_SHARE = 0.4

# Loop model in lock
MODEL_NOISE = 2e-12
MODEL_SEED = 5
MODEL_CYCLES = 4096
MODEL_SKIP = 512


class Boundary:
    """Bracketing search for the value at which a latch's decision flips, for several items at once

    Each run records, per item, the value tried, the decision (+1, -1, or 0 when the latch had not
    resolved by the run's end) and the latch's difference from the clock edge on. A decision of
    +1 lies above the boundary when positive_above is set. Once an item is bracketed, the next
    value interpolates the two bracketing readouts where both are still linear and lands just
    past that estimate, away from the nearer end, so the bracket closes in about two runs. Hints,
    where set, are predictions of each boundary that steer the values tried; every boundary is
    still bracketed by decisions.
    """

    def __init__(self, count, start, reach, limit, tolerance, positive_above, linear):
        self.count, self.reach, self.limit, self.tolerance = count, reach, limit, tolerance
        self.positive_above, self.linear = positive_above, linear
        self.start = numpy.broadcast_to(numpy.asarray(start, dtype=float), (count,)).copy()
        self.points = [[] for _ in range(count)]
        self.expansions = numpy.zeros(count, dtype=int)
        self.hints = None

    def record(self, values, decisions, readouts):
        """Take one run's results; items already done keep their points"""
        values = numpy.asarray(values, dtype=float)
        if values.shape != (self.count,) or len(decisions) != self.count or len(readouts) != self.count:
            raise ValueError(f"a run must give {self.count} values, decisions and readouts")
        for item in range(self.count):
            if decisions[item] not in (-1, 0, 1):
                raise ValueError(f"item {item}: decision {decisions[item]!r} is not -1, 0 or +1")
            if self.done(item):
                continue
            self.points[item].append((float(values[item]), int(decisions[item]), numpy.asarray(readouts[item])))
            low, high = self._ends(item)
            if low is not None and high is not None and low[0] >= high[0]:
                raise ValueError(f"item {item}: the decision is not monotonic ({low[0]:.4g} lies below the "
                                 f"boundary and {high[0]:.4g} above it)")

    def _ends(self, item):
        sign = 1 if self.positive_above else -1
        below = [point for point in self.points[item] if point[1] * sign < 0]
        above = [point for point in self.points[item] if point[1] * sign > 0]
        low = max(below, key=lambda point: point[0]) if below else None
        high = min(above, key=lambda point: point[0]) if above else None
        return low, high

    def _undecided(self, item):
        return next((point for point in self.points[item] if point[1] == 0), None)

    def done(self, item):
        if self._undecided(item) is not None:
            return True
        low, high = self._ends(item)
        return low is not None and high is not None and high[0] - low[0] <= self.tolerance

    def all_done(self):
        return all(self.done(item) for item in range(self.count))

    def bracket(self, item):
        low, high = self._ends(item)
        return (None if low is None else low[0]), (None if high is None else high[0])

    def estimate(self, item):
        """The value that left the latch unresolved, else the bracket's interpolation"""
        undecided = self._undecided(item)
        if undecided is not None:
            return undecided[0]
        low, high = self._ends(item)
        if low is None or high is None:
            raise ValueError(f"item {item}: no value on one side of the boundary yet")
        return min(max(interpolate(low, high, self.linear), low[0]), high[0])

    def next_values(self):
        return numpy.array([self._next(item) for item in range(self.count)])

    def _next(self, item):
        if not self.points[item]:
            return self.start[item]
        shift = 0.3 * self.tolerance

        # keep a finished item well clear of its boundary, where its latch resolves at once
        if self.done(item):
            return self.estimate(item) + 6 * shift
        low, high = self._ends(item)
        hint = None if self.hints is None else float(self.hints[item])

        # Step outward from the nearest value, twice as far each time, or towards a hint: just
        # past it where it lies on the unexplored side, a short step where it lies near the
        # nearest value on the other side
        if low is None or high is None:
            nearest = high[0] if low is None else low[0]
            outward = -1 if low is None else 1
            if abs(nearest) >= self.limit:
                raise ValueError(f"item {item}: no decision of the other sign within {self.limit:.4g}")
            if hint is not None and (hint - nearest) * outward > -self.tolerance:
                value = nearest + outward * max((hint - nearest) * outward + shift, 2 * shift)
            else:
                value = nearest + outward * self.reach * 2 ** self.expansions[item]
                self.expansions[item] += 1
            return min(max(value, -self.limit), self.limit)

        # Land just past the estimate, on the side of the farther end. A wide bracket takes the
        # hint, held inside it, since its interpolation can be several tolerances off.
        guess = interpolate(low, high, self.linear)
        if hint is not None and high[0] - low[0] > 3 * self.tolerance:
            guess = min(max(hint, low[0] + shift), high[0] - shift)
        aim = guess + shift if guess - low[0] < high[0] - guess else guess - shift
        margin = self.tolerance / 10
        return min(max(aim, low[0] + margin), high[0] - margin)


def interpolate(low, high, linear):
    """Zero of the line through two bracketing readouts at the latest instant where both have
    opposite signs and neither exceeds linear, else the bracket's midpoint"""
    (value_low, _, readout_low), (value_high, _, readout_high) = low, high
    count = min(len(readout_low), len(readout_high))
    a, b = numpy.asarray(readout_low[:count]), numpy.asarray(readout_high[:count])
    usable = (a * b < 0) & (numpy.abs(a) <= linear) & (numpy.abs(b) <= linear)
    if not numpy.any(usable):
        return (value_low + value_high) / 2
    index = numpy.flatnonzero(usable)[-1]
    return value_low + a[index] / (a[index] - b[index]) * (value_high - value_low)


def cell_text(netlist, name):
    """One subcircuit's text from a netlist"""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not match:
        raise simlib.SimulationError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def device_lines(text):
    return [line for line in text.splitlines() if re.match(r"^[NnMm]\S*\s", line)]


SWAP = {"inp": "inn", "inn": "inp", "dinp": "dinn", "dinn": "dinp", "outp": "outm", "outm": "outp", "q": "qb",
        "qb": "q"}


def mirror_pairs(text):
    """Groups of parallel devices of a subcircuit paired with their mirror image under the swap of
    the differential nets, as lists of device indices in netlist order"""
    groups = {}
    for index, line in enumerate(device_lines(text)):
        fields = line.split("$")[0].split()
        key = tuple(fields[1:5]) + tuple(field.lower() for field in fields[5:])
        groups.setdefault(key, []).append(index)
    pairs = []
    for key, members in groups.items():
        mirror = tuple(SWAP.get(net, net) for net in key[:4]) + key[4:]
        if mirror != key and mirror in groups and key < mirror:
            pairs.append((members, groups[mirror]))
    return pairs


def seeded_cell(text, name, offsets, calls=None):
    """A copy of a subcircuit under a new name with one threshold offset per device, in netlist
    order, and the subcircuits it calls renamed as given"""
    calls = calls or {}
    lines, count = [], 0
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            line = " ".join([fields[0], name, *fields[2:]])
        elif re.match(r"^[NnMm]\S*\s", line):
            if count >= len(offsets):
                raise ValueError(f"{name}: more devices than the {len(offsets)} offsets drawn")
            # Put the offset ahead of the kit's $ comment, which would swallow it
            device, _, comment = line.partition("$")
            line = f"{device.rstrip()} delvtrand={offsets[count]:.6e}" + (f" ${comment}" if comment else "")
            count += 1
        elif re.match(r"^[Xx]\S*\s", line) and line.split()[0] in calls:
            fields = line.split()
            line = " ".join([*fields[:-1], calls[fields[0]]])
        lines.append(line)
    if count != len(offsets):
        raise ValueError(f"{name}: {count} devices for {len(offsets)} offsets")
    return "\n".join(lines)


def seeded_sampler(netlist, kit, seed, sigma, name):
    """The sampler and its two output gates under new names, with offsets drawn from a fixed seed
    on every device (seed None draws none), and the offsets in order"""
    sampler = cell_text(netlist, "sampler")
    gates = [line.split() for line in sampler.splitlines() if re.match(r"^[Xx]\S*\s", line)]
    kinds = {fields[-1] for fields in gates}
    if len(gates) != 2 or len(kinds) != 1:
        raise simlib.SimulationError(f"the sampler calls {len(gates)} cells, where two alike output gates were expected")
    kind = kinds.pop()
    try:
        gate = cell_text(netlist, kind)
    except simlib.SimulationError:
        gate = cell_text(kit, kind)
    own, each = len(device_lines(sampler)), len(device_lines(gate))
    count = own + 2 * each
    offsets = numpy.zeros(count) if seed is None else numpy.random.default_rng(seed).normal(0.0, sigma, count)

    # the sampler's own devices first, then each output gate's in call order
    calls = {fields[0]: f"{name}_{fields[0]}" for fields in gates}
    texts = [seeded_cell(sampler, name, offsets[:own], calls)]
    for index, fields in enumerate(gates):
        start = own + index * each
        texts.append(seeded_cell(gate, calls[fields[0]], offsets[start:start + each]))
    return "\n".join(texts), offsets


def staircase(windows, coarse):
    """Each window preceded by steps of twice, four times ... its own, up to the coarse step

    The pacer's sine has a period of five of its steps. A step longer than that period can
    sample the sine at one phase and see no error, so the step must come down in stages.
    """
    stairs = []
    for start, stop, step in windows:
        stairs.append((start, stop, step))
        wider = 2 * step
        while wider < 2 * coarse:
            stairs.append((start - 4 * wider, start + wider, wider))
            start -= 4 * wider
            wider *= 2
    return stairs


def pacer_lines(windows, coarse):
    """Sources that hold the time step near the given one inside each window (start, stop, step),
    coming down in stages from the coarse step, and load nothing

    As in the settling run's pacer, four phases of a sine drive 1 fF each with a charge below
    chgtol, so their truncation error sets the step. With the benches' tolerances and the pacer
    alone the step came to a fifth of the sine's cycle, within 2% from 0.13 to 1 ps.
    """
    stairs = staircase(windows, coarse)
    lines, rates = ["* step pacer, no load on the circuit"], []
    for index, (start, stop, step) in enumerate(stairs):
        edge = 2 * step
        lines.append(f".func pacer_window{index}() {{(tanh((time - {start:.6e}) / {edge:.3e}) - "
                     f"tanh((time - {stop:.6e}) / {edge:.3e})) / 2}}")
        rates.append(2 * math.pi * 0.2 / step)
    for phase in range(4):
        wave = " + ".join(f"pacer_window{index}() * sin({rate:.9e} * time + {math.pi * phase / 4:.6f})"
                          for index, rate in enumerate(rates))
        lines.append(f"bpacer{phase} pacer{phase} 0 V={{0.29 * ({wave})}}")
    return lines + [f"cpacer{phase} pacer{phase} 0 1f" for phase in range(4)]


def wrap(items, first):
    lines, line = [], first
    for item in items:
        if len(line) + len(item) > 100:
            lines.append(line)
            line = "+"
        line += " " + item
    return "\n".join(lines + [line])


def includes(corner):
    """Header and cells without merged devices, so that every device can carry its own offset"""
    return [f".include {corner.header}", f".include {corner.netlist}", f".include {KIT}"]


def control(stop, probes, data, step, uic=False, record=None):
    """Control block; with record named, every vector of the run is also written there"""
    return [".control",
            f"tran 0.1p {stop:.6e} 0 {step:.3e}" + (" uic" if uic else ""),
            "let tend = time[length(time) - 1]",
            'echo "tend = $&tend"',
            f"wrdata {data} {' '.join(probes)}",
            *([f"write {record}"] if record else []),
            ".endc", ".end", ""]


def coarse_step(corner):
    if corner.process not in COARSE_STEP:
        raise simlib.SimulationError(f"no coarse step for process {corner.process}")
    return COARSE_STEP[corner.process]


def reference_source(vdd, falling, rising, delay):
    """PWL reference that puts refs's rising edge at falling and its falling edge at rising, given
    the delay from the source to refs"""
    high = f"{vdd:.4g}"
    return (f"vrefsrc refsrc 0 PWL(0 {high} {falling - delay:.6e} {high} {falling - delay + 10e-12:.6e} 0 "
            f"{rising - delay:.6e} 0 {rising - delay + 10e-12:.6e} {high})")


def decision_deck(corner, fit, start, delay=REFERENCE_DELAY_GUESS, divider=False, start_point=None):
    """The in-phase sampler and its partner on ring nodes driven by ring stages at the lock band

    Without start_point the run writes every vector to decision.raw, and its first point is the
    operating point. Every run has the same one, because the drive and the reference sit at their
    first levels at time zero, so later runs take it as their nodeset.
    """
    period = 1 / RING_HZ
    high = f"{corner.vdd:.4g}"
    stop = EVALUATE_AT + AFTER_DECISION
    pulse = f"{start:.6e} {DRIVE_EDGE:.3e} {DRIVE_EDGE:.3e} {period / 2 - DRIVE_EDGE:.6e} {period:.6e}"
    lines = [f"* sampler decision run, {corner.name}", *includes(corner),
             "vsupply vdd 0 {vdd}", f"vringsupply vring 0 {fit.vring:.5f}",
             *[f"vband{bit} band{bit} 0 {high if (fit.band >> bit) & 1 else 0}" for bit in range(5)],
             "",
             "* ring nodes from three ring stages at the lock band, driven by kit inverters on vring",
             f"vdrive0 drive0 0 pulse(0 {high} {pulse})", f"vdrive180 drive180 0 pulse({high} 0 {pulse})",
             "xdrive0 0 vring drive0 p0 INVx2_ASAP7_75t_L", "xdrive180 0 vring drive180 p180 INVx2_ASAP7_75t_L",
             "xsa p0 p180 sa0 sa180 vring 0 band0 band1 band2 band3 band4 0 ring_stage",
             "xsb sa0 sa180 sb0 sb180 vring 0 band0 band1 band2 band3 band4 0 ring_stage",
             "xsc sb0 sb180 ph0 ph180 vring 0 band0 band1 band2 band3 band4 0 ring_stage",
             "xsd ph0 ph180 sd0 sd180 vring 0 band0 band1 band2 band3 band4 0 ring_stage",
             "",
             "* the ring nodes' other loads: output buffers into 20 fF and the divider",
             "xbuf0 vdd vring 0 ph0 ph180 clk0 outbuf", "xbuf180 vdd vring 0 ph180 ph0 clk180 outbuf",
             "cload0 clk0 0 20f", "cload180 clk180 0 20f"]
    if divider:
        lines += ["vratio0 ratio0 0 0", "vratio1 ratio1 0 {vdd}", "vdiven div_en 0 0",
                  "xdiv vdd 0 ph0 ph180 ratio0 ratio1 div_en div_out win winb divider"]
    else:
        # The divider's input stages as their capacitance, as in the block deck and the tuning
        # sweep: with the cell in place the decision moved 0.012 ps at tt for twice the CPU
        lines += ["cdivider0 ph0 0 0.27f", "cdivider180 ph180 0 0.27f"]
    lines += [
        "",
        "* reference through the analog top's kit inverters, refs rising at RESET_AT and falling at EVALUATE_AT",
        reference_source(corner.vdd, RESET_AT, EVALUATE_AT, delay),
        "xrefin1 0 vdd refsrc refn INVx1_ASAP7_75t_L", "xrefin2 0 vdd refn ref INVx2_ASAP7_75t_L",
        "xrefs 0 vdd ref refs INVx8_ASAP7_75t_L", "xrefsb 0 vdd refs refsb INVx8_ASAP7_75t_L",
        "",
        "* sampler under test into the logic's input, its partner, and the other clock pins as capacitors",
        "xsami vdd 0 refs ph0 ph180 i_bit i_bitb sampler",
        "xload 0 vdd i_bit i_load INVx1_ASAP7_75t_L", "xloadb 0 vdd i_bitb i_loadb INVx1_ASAP7_75t_L",
        "xanti0 vdd 0 refsb ph0 ph180 anti0 anti0b sampler",
        f"cpins refs 0 {4 * CLOCK_PIN + REPLICA_PIN:.4g}", f"cpinsb refsb 0 {(PARTNERS - 1) * CLOCK_PIN:.4g}",
        *[f"cw_{net} {net} 0 {{cwire*wire}}" for net in
          ("refs", "refsb", "p0", "p180", "sa0", "sa180", "sb0", "sb180", "ph0", "ph180", "sd0", "sd180",
           "i_bit", "i_bitb", "anti0", "anti0b")],
        "",
        # The drive holds ph0 below ph180 at the operating point, so the sampler under test
        # starts decided low; its latches start there and the partner's output latch either way
        *(nodeset_lines(start_point) if start_point else
          [".nodeset v(xsami.outm)={vdd} v(xsami.outp)=0 v(i_bitb)={vdd} v(i_bit)=0 v(anti0)={vdd} v(anti0b)=0"]),
        "",
        *pacer_lines(DECISION_WINDOWS, coarse_step(corner)),
        "",
        ".options method=trap chgtol=1e-15",
        *control(stop, ["v(ph0)", "v(ph180)", "v(refs)", "v(xsami.outp)", "v(xsami.outm)"], "decision.txt",
                 coarse_step(corner), record=None if start_point else "decision.raw")]
    return "\n".join(lines), stop


def nodeset_lines(voltages, per_line=30):
    """.nodeset cards for the given node voltages, leaving out the devices' internal nodes"""
    items = [f"v({node})={value:.7g}" for node, value in sorted(voltages.items()) if "#" not in node]
    if not items:
        raise ValueError("no node voltages for the nodeset")
    return [".nodeset " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line)]


def first_point(path):
    """Node voltages at the first point of a run's raw file, its operating point"""
    names, kinds, values = startstate.read_raw(path)
    if startstate.column(names, values, "time")[0] != 0.0:
        raise ValueError(f"{path}: the record does not start at time zero")
    return startstate.voltages_at(names, kinds, values, 0)


def offset_deck(corner, fit, level, inputs, cells, delay=REFERENCE_DELAY_GUESS):
    """Seeded samplers on static inputs behind the ring stage's source resistance and node
    capacitance, clocked in groups of five through the analog top's kit inverters"""
    count = len(inputs)
    groups = math.ceil(count / GROUP)
    lines = [f"* sampler offset run, {corner.name}", *includes(corner), *cells,
             "vsupply vdd 0 {vdd}",
             "",
             "* reference: refs rises at OFFSET_RESET_AT and falls at OFFSET_EVALUATE_AT",
             reference_source(corner.vdd, OFFSET_RESET_AT, OFFSET_EVALUATE_AT, delay)]

    # Load each group's refs as the analog top loads it: five clock pins, the replica and refsb's inverter
    for group in range(groups):
        members = min(GROUP, count - group * GROUP)
        lines += [f"xrefin1_{group} 0 vdd refsrc refn{group} INVx1_ASAP7_75t_L",
                  f"xrefin2_{group} 0 vdd refn{group} ref{group} INVx2_ASAP7_75t_L",
                  f"xrefs{group} 0 vdd ref{group} refs{group} INVx8_ASAP7_75t_L",
                  f"xrefsb{group} 0 vdd refs{group} refsb{group} INVx8_ASAP7_75t_L",
                  f"cpins{group} refs{group} 0 {(GROUP - members) * CLOCK_PIN + REPLICA_PIN:.4g}",
                  f"cpinsb{group} refsb{group} 0 {PARTNERS * CLOCK_PIN:.4g}",
                  f"cw_refs{group} refs{group} 0 {{cwire*wire}}", f"cw_refsb{group} refsb{group} 0 {{cwire*wire}}"]

    lines += ["", "* static inputs behind the ring stage's resistance and node capacitance"]
    for index, difference in enumerate(inputs):
        lines += [f"vplus{index} sourcep{index} 0 {level + difference / 2:.7f}",
                  f"vminus{index} sourcen{index} 0 {level - difference / 2:.7f}",
                  f"rplus{index} sourcep{index} inp{index} {fit.rsource:.5g}",
                  f"rminus{index} sourcen{index} inn{index} {fit.rsource:.5g}",
                  f"cplus{index} inp{index} 0 {fit.csource:.5g}", f"cminus{index} inn{index} 0 {fit.csource:.5g}",
                  f"cw_inp{index} inp{index} 0 {{cwire*wire}}", f"cw_inn{index} inn{index} 0 {{cwire*wire}}",
                  f"xs{index} vdd 0 refs{index // GROUP} inp{index} inn{index} q{index} qb{index} seeded{index}"]

    # Start the run from these levels with no operating point: every sampler evaluating and
    # decided high, its inputs at their sources and the clock chains in that state. The operating
    # point of these decks failed every stepping at ff_0p735v_m40c, in reset and while evaluating.
    # The other nodes settle in the 60 ps before the reset, and the run checks the latches there.
    held = [f"v(refsrc)={corner.vdd:.4g}"]
    for group in range(groups):
        held += [f"v(refn{group})=0", f"v(ref{group})={{vdd}}", f"v(refs{group})=0", f"v(refsb{group})={{vdd}}"]
    for index, difference in enumerate(inputs):
        plus, minus = level + difference / 2, level - difference / 2
        held += [f"v(sourcep{index})={plus:.7f}", f"v(inp{index})={plus:.7f}", f"v(sourcen{index})={minus:.7f}",
                 f"v(inn{index})={minus:.7f}", *[f"v(xs{index}.{node})={{vdd}}" for node in ("tail", "dinp", "dinn", "outp")],
                 f"v(xs{index}.outm)=0", f"v(q{index})={{vdd}}", f"v(qb{index})=0"]
    probes = [f"v(refs{group})" for group in range(groups)]
    probes += [f"v(xs{index}.outp) v(xs{index}.outm)" for index in range(count)]
    lines += [wrap(held, ".ic"), "", *pacer_lines(OFFSET_WINDOWS, OFFSET_COARSE_STEP), "",
              ".options method=trap klu chgtol=1e-15",
              *control(OFFSET_STOP, probes, "offsets.txt", OFFSET_COARSE_STEP, uic=True)]
    return "\n".join(lines)


def crossings(time_axis, value, level, direction):
    above = value >= level
    index = numpy.flatnonzero((~above[:-1] & above[1:]) if direction > 0 else (above[:-1] & ~above[1:]))
    start, stop = value[index], value[index + 1]
    return time_axis[index] + (level - start) / (stop - start) * (time_axis[index + 1] - time_axis[index])


def latch_readout(time_axis, clock, outp, outm, vdd, before):
    """Falling clock edge before the given time, the latch difference outp - outm from it on the
    read grid, and the decision at the record's end, 0 where the latch has not resolved"""
    edges = crossings(time_axis, clock, vdd / 2, -1)
    edges = edges[edges < before]
    if not len(edges):
        raise ValueError("no falling clock edge in the record")
    grid = edges[-1] + numpy.arange(0.0, READ_SPAN + READ_STEP / 2, READ_STEP)
    if grid[-1] > time_axis[-1]:
        raise ValueError(f"the record ends {(grid[-1] - time_axis[-1]) * 1e12:.1f} ps before the read span")
    difference = outp - outm
    final = difference[-1]
    decision = 0 if abs(final) < vdd / 2 else (1 if final > 0 else -1)
    return float(edges[-1]), numpy.interp(grid, time_axis, difference), decision


def ring_crossing(time_axis, plus, minus, near):
    """Rising crossing of plus - minus nearest a time, the slope there and the level of the pair"""
    difference = plus - minus
    found = crossings(time_axis, difference, 0.0, +1)
    if not len(found):
        raise ValueError("the ring nodes never cross")
    crossing = found[numpy.argmin(numpy.abs(found - near))]
    span = (time_axis >= crossing - 2e-12) & (time_axis <= crossing + 2e-12)
    if span.sum() < 4:
        raise ValueError("too few points around the crossing to fit its slope")
    slope = numpy.polyfit(time_axis[span] - crossing, difference[span], 1)[0]
    if slope <= 0:
        raise ValueError(f"the rising crossing has a slope of {slope:.3g} V/s")
    level = float(numpy.interp(crossing, time_axis, (plus + minus) / 2))
    return float(crossing), float(slope), level


def check_step(time_axis, start, stop, step, name):
    """Fail when the median time step between start and stop is more than a quarter over the pacer's"""
    inside = time_axis[(time_axis >= start) & (time_axis <= stop)]
    median = float(numpy.median(numpy.diff(inside))) if inside.size > 2 else math.inf
    if median > 1.25 * step:
        raise simlib.SimulationError(f"{name}: the time step was {median * 1e12:.2f} ps where the pacer holds "
                                     f"{step * 1e12:.2f} ps")


def read_waves(path, columns):
    time_axis, values = simlib.read_table(path, columns)
    time_axis = numpy.asarray(time_axis)
    keep = numpy.concatenate(([True], numpy.diff(time_axis) > 0))
    return time_axis[keep], [numpy.asarray(value)[keep] for value in values]


def decision_delay(corner, fit, divider=False):
    """Lag of the ring's 0 degree crossing after the clock pin at which the sampler decides half
    one way and half the other, the input slope and level at that crossing, the delay from the
    reference source to refs, and the runs taken"""
    folder = Path(corner.folder)
    period = 1 / RING_HZ
    search = Boundary(1, LAG_GUESS, LAG_REACH, LAG_LIMIT, LAG_TOLERANCE, positive_above=False,
                      linear=LINEAR_SHARE * corner.vdd)
    chain, delay, seen, runs, point = CHAIN_GUESS, REFERENCE_DELAY_GUESS, [], 0, None
    while not search.all_done():
        if runs == MAX_RUNS:
            raise simlib.SimulationError(f"sampler decision: no bracket of {LAG_TOLERANCE * 1e12:.2f} ps after "
                                         f"{MAX_RUNS} runs")

        # drive the chain so that the crossing lands the wanted lag after the clock edge
        target = search.next_values()[0]
        start = (EVALUATE_AT + target - chain - DRIVE_EARLIEST) % period + DRIVE_EARLIEST
        deck, stop = decision_deck(corner, fit, start, delay, divider, point)
        simlib.run(folder, "sampler_decision", deck, stop_time=stop)
        if point is None:
            try:
                point = first_point(folder / "decision.raw")
            except ValueError as error:
                raise simlib.SimulationError(f"sampler decision run: {error}") from None
        time_axis, (plus, minus, clock, outp, outm) = read_waves(folder / "decision.txt", 5)
        try:
            edge, readout, decision = latch_readout(time_axis, clock, outp, outm, corner.vdd, EVALUATE_AT + 40e-12)
            crossing, slope, level = ring_crossing(time_axis, plus, minus, edge)
            check_step(time_axis, EVALUATE_AT - 5e-12, EVALUATE_AT + 35e-12, DECISION_STEP, "sampler decision run")
        except ValueError as error:
            raise simlib.SimulationError(f"sampler decision run: {error}") from None
        lag = crossing - edge
        seen.append((lag, slope, level))
        search.record([lag], [decision], [readout])
        runs += 1
        print(f"sampler_phase: decision run {runs}, crossing {lag * 1e12:+.3f} ps after the clock pin, latch "
              f"{readout[int(round(20e-12 / READ_STEP))]:+.3f} V 20 ps after it, decision {decision:+d}", flush=True)

        # put the next clock edge on EVALUATE_AT, and a first run that missed its lag by more than
        # a step aims the next at the guess again
        chain = (crossing - start) % period
        delay += edge - EVALUATE_AT
        search.hints = [LAG_GUESS] if runs == 1 and abs(lag - target) > LAG_REACH else None

    # slope and level from the run nearest the boundary
    boundary = search.estimate(0)
    _, slope, level = min(seen, key=lambda item: abs(item[0] - boundary))
    return boundary, slope, level, delay, runs


def seeded_cells(corner, seeds):
    """The nominal sampler and one seeded copy per seed, the offsets drawn in each, and the
    mirror pairs of the sampler's own devices"""
    netlist = Path(corner.netlist).read_text()
    kit = KIT.read_text()
    cells, draws = [], []
    for index, seed in enumerate([None, *seeds]):
        text, offsets = seeded_sampler(netlist, kit, seed, corner.vt_sigma, f"seeded{index}")
        cells.append(text)
        draws.append(offsets)
    return cells, numpy.array(draws), mirror_pairs(cell_text(netlist, "sampler"))


def predicted_offsets(search, draws, pairs):
    """Offsets predicted by a fit to the bracketed samplers' estimates, linear in each mirror pair's
    difference of drawn offsets and weighted by the inverse of each bracket's width, or None while
    too few are bracketed"""
    design = numpy.column_stack([numpy.ones(len(draws))] +
                                [draws[:, left].sum(axis=1) - draws[:, right].sum(axis=1) for left, right in pairs])
    known, values, weights = [], [], []
    for item in range(search.count):
        low, high = search.bracket(item)
        if low is not None and high is not None:
            known.append(item)
            values.append(search.estimate(item))
            weights.append(1 / max(high - low, search.tolerance))
    if len(known) < 2 * design.shape[1]:
        return None
    weights = numpy.array(weights)
    coefficients, *_ = numpy.linalg.lstsq(design[known] * weights[:, None], numpy.array(values) * weights, rcond=None)
    return design @ coefficients


def input_offsets(corner, fit, level, delay):
    """Input offset of the nominal sampler and of one seeded sampler per mismatch seed, in volts"""
    folder = Path(corner.folder)
    seeds = list(range(1, int(corner.mismatch_runs) + 1))
    cells, draws, pairs = seeded_cells(corner, seeds)
    count = len(cells)
    groups = math.ceil(count / GROUP)
    print(f"sampler_phase: offsets of the nominal sampler and {len(seeds)} seeded ones, {draws.shape[1]} devices "
          f"drawn in each", flush=True)
    search = Boundary(count, 0.0, OFFSET_REACH, OFFSET_LIMIT, OFFSET_TOLERANCE, positive_above=True,
                      linear=LINEAR_SHARE * corner.vdd)
    runs = 0
    while not search.all_done():
        if runs == MAX_RUNS:
            left = sum(not search.done(item) for item in range(count))
            raise simlib.SimulationError(f"sampler offsets: {left} samplers without a bracket of "
                                         f"{OFFSET_TOLERANCE * 1e3:.1f} mV after {MAX_RUNS} runs")
        inputs = search.next_values()
        simlib.run(folder, "sampler_offsets", offset_deck(corner, fit, level, inputs, cells, delay),
                   stop_time=OFFSET_STOP)
        time_axis, columns = read_waves(folder / "offsets.txt", groups + 2 * count)
        check_step(time_axis, OFFSET_EVALUATE_AT - 5e-12, OFFSET_STOP, OFFSET_STEP, "sampler offset run")
        before = numpy.searchsorted(time_axis, OFFSET_RESET_AT - 10e-12)
        unsettled = [index for index in range(count)
                     if columns[groups + 2 * index][before] - columns[groups + 2 * index + 1][before] < corner.vdd / 2]
        if unsettled:
            raise simlib.SimulationError(f"sampler offset run: samplers {unsettled} had not settled high before the reset")
        decisions, readouts = [], []
        for index in range(count):
            outp, outm = columns[groups + 2 * index], columns[groups + 2 * index + 1]
            try:
                _, readout, decision = latch_readout(time_axis, columns[index // GROUP], outp, outm, corner.vdd,
                                                     OFFSET_STOP)
            except ValueError as error:
                raise simlib.SimulationError(f"sampler offset run, sampler {index}: {error}") from None
            decisions.append(decision)
            readouts.append(readout)
        search.record(inputs, decisions, readouts)
        runs += 1
        search.hints = predicted_offsets(search, draws, pairs)
        closed = sum(search.done(item) for item in range(count))
        print(f"sampler_phase: offset run {runs}, {closed} of {count} samplers bracketed within "
              f"{OFFSET_TOLERANCE * 1e3:.1f} mV", flush=True)
    return numpy.array([search.estimate(item) for item in range(count)]), runs


def offset_spread(offsets):
    """RMS of the seeded samplers' offsets about the nominal sampler's, which comes first"""
    offsets = numpy.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3:
        raise ValueError(f"the spread needs the nominal offset and at least two seeds, got {offsets.size} values")
    if not numpy.all(numpy.isfinite(offsets)):
        raise ValueError("an offset is not finite")
    return float(numpy.sqrt(numpy.mean((offsets[1:] - offsets[0]) ** 2)))


def model_lock_mean(params, code_zero, null_s, noise_s=MODEL_NOISE, seed=MODEL_SEED, cycles=MODEL_CYCLES,
                    skip=MODEL_SKIP):
    """Mean error of the loop model in lock at the tracking gear, against the sampler's decision,
    with the PFD's null at null_s against it and Gaussian noise on every sampler"""
    if not skip < cycles:
        raise ValueError(f"skip ({skip}) must be shorter than the run ({cycles})")
    run = simulate(params, 0.0, code_zero, int(round(code_zero)), cycles, noise_s=noise_s, seed=seed, locked=True,
                   null_s=null_s)
    if any(state != "LOCK" for state in run.states[skip:]):
        raise ValueError("the loop model left lock")
    return float(numpy.mean(run.errors[skip:]))


def static_phase_error(delay_s, spread_s, model_mean_s):
    """Mean offset at the clock pin, positive with the ring first, and the bound on its magnitude

    The integral path holds the 0 degree crossing on the decision instant, delay_s after the
    clock pin, and the model's mean error in lock sits on top of that. The offset's three sigma,
    spread_s, is added in the direction that makes the magnitude larger.
    """
    for name, value in (("decision delay", delay_s), ("offset spread", spread_s), ("model mean", model_mean_s)):
        if not math.isfinite(value):
            raise ValueError(f"the {name} is not finite")
    if spread_s < 0:
        raise ValueError(f"the offset spread must not be negative, got {spread_s:.3g}")
    mean = model_mean_s - delay_s
    return mean, abs(mean) + spread_s


def report(corner, fit, params, code_zero, pfd_null_s):
    """Measure the parts of the static phase error and print them with their combination as figures"""
    used = simlib.cpu_minutes()
    print(f"sampler_phase: decision of the in-phase sampler at band {fit.band}, vring {fit.vring:.4f} V", flush=True)
    delay, slope, level, reference, runs = decision_delay(corner, fit)
    print(f"sampler_phase: decides half one way {delay * 1e12:.3f} ps after its clock pin ({runs} runs), input "
          f"slope {slope * 1e-9:.2f} mV/ps at {level:.4f} V", flush=True)
    print(f"sampler_decision_delay_ps = {delay * 1e12:.3f}")
    print(f"sampler_slope_mv_per_ps = {slope * 1e-9:.3f}")
    print(f"sampler_crossing_level_v = {level:.4f}")

    offsets, runs = input_offsets(corner, fit, level, reference)
    spread = offset_spread(offsets)
    print(f"sampler_phase: offsets (mV) {numpy.round(offsets * 1e3, 2).tolist()}, nominal first ({runs} runs)",
          flush=True)
    print(f"sampler_offset_rms_mv = {spread * 1e3:.3f}")
    print(f"sampler_offset_3sigma_ps = {3 * spread / slope * 1e12:.3f}")
    cpu = simlib.cpu_minutes() - used
    print(f"sampler_phase_cpu_min = {cpu:.3f}")

    if pfd_null_s is None:
        print("sampler_phase: no PFD null from the transistor run, so the model's mean in lock and the static phase "
              "error are not given", flush=True)
        return None

    # The PFD null is read against the clock pin and the model's error against the decision instant
    null = pfd_null_s + delay
    mean = model_lock_mean(params, code_zero, null)
    print(f"sampler_phase: loop model in lock at the tracking gear, PFD null {null * 1e12:+.2f} ps against the "
          f"decision, {MODEL_NOISE * 1e12:.0f} ps rms sampler noise: mean error {mean * 1e12:+.3f} ps", flush=True)
    print(f"model_lock_mean_ps = {mean * 1e12:.3f}")
    signed, bound = static_phase_error(delay, 3 * spread / slope, mean)
    print(f"sampler_phase: mean offset {signed * 1e12:+.3f} ps at the clock pin, with three sigma of the offset "
          f"{bound * 1e12:.3f} ps", flush=True)
    print(f"static_phase_mean_ps = {signed * 1e12:.3f}")
    print(f"static_phase_error_ps = {bound * 1e12:.3f}")
    return signed, bound


class Preset:
    """Preset figures of a loop run, for runs of this part alone"""

    def __init__(self, **values):
        self.__dict__.update(values)


def main():
    parser = argparse.ArgumentParser(description="Static phase error at the in-phase sampler, alone, at the "
                                                 "corner that the SIGNOFF_ variables name")
    parser.add_argument("--preset", type=Path, help="preset figures (JSON); without it the preset search runs and "
                                                    "writes them into the run folder")
    parser.add_argument("--pfd-null-ps", type=float, required=True, help="the transistor run's pfd_null_ps")
    parser.add_argument("--loop-gain", type=float, required=True, help="the model's g")
    parser.add_argument("--dac-gain-ps", type=float, required=True, help="the model's k in ps per LSB per cycle")
    options = parser.parse_args()
    corner = simlib.Corner()

    # preset figures from a file, or from the preset search
    names = ("band", "coarse", "dac", "vring", "rsource", "csource", "frequency", "kdac", "twin")
    if options.preset:
        values = json.loads(options.preset.read_text())
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"{options.preset}: no {', '.join(missing)}")
    else:
        import presets
        fit = presets.characterise(corner, 8 * REF_HZ, 2)
        values = {name: getattr(fit, name) for name in names}
        (Path(corner.folder) / "preset.json").write_text(json.dumps(values, indent=1))
    fit = Preset(**values)
    params = LoopParameters(loop_gain=options.loop_gain, dac_gain_s=options.dac_gain_ps * 1e-12, latency_cycles=2,
                            ring_period_s=1 / RING_HZ, ratio=8, window_delay_s=fit.twin, early_offset_s=35e-12,
                            acquire_gear=6, track_gear=0)
    code_zero = fit.dac + (8 * REF_HZ / fit.frequency - 1) / fit.kdac
    report(corner, fit, params, code_zero, options.pfd_null_ps * 1e-12)


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimulationError, ValueError) as error:
        print(f"sampler_phase: {error}")
        sys.exit(1)
    finally:
        simlib.report_cpu()

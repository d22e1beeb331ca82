#!/usr/bin/env python3
"""Quadrature and duty bench"""
import math
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
import mergedevices  # noqa: E402
import presets  # noqa: E402
from sampler_phase import cell_text  # noqa: E402
import simlib  # noqa: E402
import startstate  # noqa: E402
import tuning  # noqa: E402
import wander  # noqa: E402

TARGET_HZ = 3.2e9
TOLERANCE = 0.01

# Lock state of the loop bench at each process with the drawn wire (coarse, band, DAC code). With
# the wire doubled the code moves by the preset search's own wire-2 offset at the same band.
LOCK = {"tt": (2, 11, 516), "ss": (2, 1, 383), "ff": (2, 22, 667)}

# Ring nodes of the four outputs (clk0 to clk270) in phase order, each read against the next one
# a quarter period later
OUTPUTS = ("ph0", "ph90", "ph180", "ph270")
ODD = ("ph45", "ph135", "ph225", "ph315")

SEED_BASE = 2600

# Record of each run. From the held start the nominal run's figures stay within 0.05 degrees and
# 0.03% of their values 2 ns later from 0.35 ns on at tt and ff, and only from 0.65 ns on at ss,
# where a count from 0.35 ns read 0.5 degrees and 0.6% off. The count takes a little more than
# one period, because every figure is read modulo the run's own period from the eight crossings
# of the ring's phase pairs. Nine crossings need 1.125 periods, so 1.2 periods of a ring 1% slow
# still hold them for a ring 5% slower, and against 1.3 periods no figure moved by more than
# 0.011 degrees and 0.002%.
SETTLE = {"tt": 0.35e-9, "ss": 0.8e-9, "ff": 0.35e-9}
COUNT_PERIODS = 1.2

# A seed starts from the nominal run's running state at its last ph0 rise, so it only has to fade
# from the nominal ring to its own. On seeds 2600 to 2605 (2600 to 2604 at ff) the figures came
# within 0.05 degrees and 0.03% of the count from the held start from 0.15 ns on at tt and ff, and
# only from 0.45 ns on at ss, where the buffers' edges walk to their own place over more than a
# period. Over all 30 seeds, seeds 2609 and 2622 still moved one duty by 0.05 to 0.06% from
# 0.15 ns at tt and ff, and 2609 came within 0.01% from 0.25 ns.
SEED_SETTLE = {"tt": 0.25e-9, "ss": 0.45e-9, "ff": 0.25e-9}

# Maximum step by process. Against 4 ps, a 6 ps step moved no spacing by more than 0.03 degrees
# and no duty by more than 0.03% at tt. At ss, 6 ps against 5 ps moved seed 2600's figures by
# 0.04 degrees and 0.02% at most and took a quarter off its CPU. At ff, 5 ps took a fifth fewer
# steps but only 5% less CPU, and moved figures by up to 0.04 degrees and 0.03%. The loop's 3 ps
# at ff is for the running divider's flops and the samplers' latches, which this deck holds.
MAX_STEP = {"tt": "5p", "ss": "6p", "ff": "4p"}

# The nominal run solves its operating point with the ring held in mid-swing and writes every
# vector, and each seed holds every node at the nominal run's state for its own operating point.
START_RAW = "start.raw"

PROBES = [f"v(out_{phase})" for phase in OUTPUTS] + wander.PAIRS + ["v(vring)"]


class Draw:
    """Threshold offsets for one seed, drawn in a fixed order of cells and devices"""

    def __init__(self, seed, sigma):
        self.random = None if seed is None else numpy.random.default_rng(seed)
        self.sigma = sigma
        self.count = 0

    def next(self):
        self.count += 1
        return 0.0 if self.random is None else float(self.random.normal(0.0, self.sigma))


def drawn_cell(text, name, draw, chosen=None):
    """Copy of a subcircuit under a new name, each chosen device with its own drawn offset"""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            line = " ".join([fields[0], name, *fields[2:]])
        elif line.lower().startswith(".ends"):
            line = f".ends {name}"
        elif re.match(r"^[NnMm]\S*\s", line) and (chosen is None or chosen(line)):
            # ahead of any $ comment, which would swallow it
            device, _, comment = line.partition("$")
            line = f"{device.rstrip()} delvtrand={draw.next():.6e}" + (f" ${comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines)


# The divider's clock stage: both differential input stages and the inverters after them
CLOCK_STAGE = {"t0", "n0", "o0", "r0b", "clk0", "t180", "n180", "o180", "r180b", "clk180"}


def clock_stage_device(line):
    return line.split()[1].lower() in CLOCK_STAGE


def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise simlib.SimulationError(f"the ring deck holds {text.count(old)} lines of {what}, where it needs one")
    return text.replace(old, new)


def drawn_cells(netlist, draw):
    """Every drawn copy for one seed: ring stages, buffers, held samplers and the divider, with the
    instance lines that call them"""
    held = tuning.held_sampler(netlist)
    texts, calls = [], {}

    # Ring stages
    stage = cell_text(netlist, "ring_stage")
    ring = wander.RING.read_text()
    for index, (name, _, _) in enumerate(wander.stage_outputs(), start=1):
        texts.append(drawn_cell(stage, f"ring_stage_{index}", draw))
        ring = re.sub(rf"^({name}\s.*)\sring_stage\s*$", rf"\1 ring_stage_{index}", ring, flags=re.M | re.I)
    ring = re.sub(r"^\.subckt\s+ring\s", ".subckt ring_drawn ", ring, flags=re.M | re.I)
    ring = re.sub(r"^\.ends\s+ring\s*$", ".ends ring_drawn", ring, flags=re.M | re.I)
    if ring.count("ring_stage_") != len(wander.stage_outputs()):
        raise simlib.SimulationError("the ring's stage lines have changed")
    texts.append(ring)
    calls["ring"] = "ring_drawn"

    # Output and dummy buffers
    buffer = cell_text(netlist, "outbuf")
    for phase in tuning.PHASES:
        texts.append(drawn_cell(buffer, f"outbuf_{phase}", draw))
        calls[f"xbuf_{phase}"] = f"outbuf_{phase}"

    # Samplers and their partners, held as the loop's ring decks hold them
    names = [name for name, *_ in tuning.SAMPLERS] + [f"xanti{angle}" for angle, _, _ in tuning.ANTIPHASE]
    for name in names:
        texts.append(drawn_cell(held, f"{tuning.HELD_SAMPLER}_{name}", draw))
        calls[name] = f"{tuning.HELD_SAMPLER}_{name}"

    # Divider, offsets on its clock stage
    before = draw.count
    texts.append(drawn_cell(cell_text(netlist, "divider"), "divider_drawn", draw, clock_stage_device))
    if draw.count == before:
        raise simlib.SimulationError("the divider has no device on its clock stage's nets")
    calls["xdiv"] = "divider_drawn"
    return "\n".join(texts), calls


def settings(corner):
    """Coarse setting, band and DAC code of the start, at the corner's wire load"""
    if corner.process not in LOCK:
        raise simlib.SimulationError(f"no lock state for process {corner.process}")
    coarse, band, code = LOCK[corner.process]
    shift = presets.START_WIRE2[corner.process] - presets.START[corner.process][2]
    return coarse, band, int(round(code + shift * (corner.wire - 1)))


# The held start puts ph0 and ph180 at one level, rising and falling, so the buffers on them sit
# with both inputs equal and their first stage's latch balanced. With offsets drawn the operating
# point at ff then failed gmin and source stepping in one seed of eleven, so the run holds those
# two buffers in the state that they leave as ph0 rises.
BUFFER_START = {"xbuf_ph0.mid": 1, "xbuf_ph0.midb": 0, "xbuf_ph0.dummy": 1, "out_ph0": 0,
                "xbuf_ph180.mid": 0, "xbuf_ph180.midb": 1, "xbuf_ph180.dummy": 0, "out_ph180": 1}


def start_level(corner, code):
    usual = presets.START[corner.process][2]
    return presets.start_level(corner.process, code, usual)


def deck(corner, kit, start, coarse, band, code, stop, cells, calls, title, state=None):
    """The ring at fixed codes with every load of the analog top, its drawn cells called in place

    With state unset the run starts from the held start and writes every vector to START_RAW.
    With state given (node voltages of a running ring), the operating point holds every node
    there and the transient releases them, without gmin stepping.
    """
    lines = {"en": tuning.static(1), "settle": tuning.static(0), "kick": tuning.static(0),
             "coarse0": tuning.static(coarse & 1), "coarse1": tuning.static(coarse >> 1),
             "dac_on": tuning.static(1), "dac_off": tuning.static(0)}
    for bit in range(5):
        lines[f"band{bit}"] = tuning.static((band >> bit) & 1)
    code_nets = ["dac_on" if level else "dac_off" for level in presets.code_lines(code)]
    if corner.process not in MAX_STEP:
        raise simlib.SimulationError(f"no maximum step for process {corner.process}")
    step = MAX_STEP[corner.process]
    text = tuning.deck(corner, kit, title, lines, stop, "phases.txt", initial=start, code_nets=code_nets,
                       probes=PROBES, max_step=step, cell_loads=True, direct=False, held=True, saved=True,
                       klu=True)

    # Merge the DAC's units on one code net, as the loop's decks do; it draws no offsets
    nets = tuning.dac_ports(corner, code_nets)
    try:
        tied, tied_nets = mergedevices.specialise(corner.netlist.read_text(), "idac", nets.split(), "idac_tied")
    except mergedevices.MergeError as error:
        raise simlib.SimulationError(f"idac: {error}") from None
    text = replace_once(text, f"xdac {nets} idac\n", f"{tied.rstrip()}\nxdac {' '.join(tied_nets)} idac_tied\n",
                        "the DAC")

    # The odd ring nodes' buffers are the analog top's dummies, with only their wire on the output
    for phase in ODD:
        text = replace_once(text, f"cload_{phase} out_{phase} 0 20f\n",
                            f"cw_out_{phase} out_{phase} 0 {{cwire*wire}}\n", f"the {phase} buffer's load")

    # The replica on vring, clocked as the samplers are held
    text = replace_once(text, "vsamplerclk samplerclk 0 {vdd}\n",
                        "vsamplerclk samplerclk 0 {vdd}\nxrep vdd 0 samplerclk vring ref_d replica\n"
                        "cw_ref_d ref_d 0 {cwire*wire}\n", "the samplers' clock")

    # Call the drawn copies
    out = []
    for line in text.split("\n"):
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            key = "ring" if fields[0].lower() == "xring" else fields[0].lower()
            if key in calls:
                line = " ".join([*fields[:-1], calls[key]])
                calls = {name: cell for name, cell in calls.items() if name != key}
        out.append(line)
    if calls:
        raise simlib.SimulationError(f"the ring deck has no instance {', '.join(sorted(calls))}")
    header = out.index(f".include {wander.RING}")
    text = "\n".join(out[:header + 1] + [cells] + out[header + 1:])

    # Record the run, or start from the nominal run's running state
    if state is None:
        text = replace_once(text, "\n.endc\n", f"\nset filetype=binary\nwrite {START_RAW}\n.endc\n", "the control end")
        return re.sub(r"^save .*\n", "", text, count=1, flags=re.M)
    return hold_state(text, state)


def hold_state(text, state):
    """Deck with its own starting values replaced by every node of a running state, the devices'
    internal nodes left free"""
    text = re.sub(r"^\.(ic|nodeset)\s.*\n", "", text, flags=re.M | re.I)
    cards = startstate.ic_lines({node: value for node, value in state.items() if "#" not in node})
    text = replace_once(text, " noopiter\n", "\n", "the operating point options")
    return replace_once(text, "\n.control\n", "\n" + "\n".join(cards) + "\n.control\n", "the control start")


def phase_figures(time_axis, outputs, pairs, level, start, stop):
    """Spacing of each adjacent pair of outputs (degrees, 0 to 90 first, 270 to 0 last), the duty of
    each output (percent) and the period, over a count of at least one period

    The period comes from whole periods of the ring's phase pairs' zero crossings (pairs), and
    every edge time is read modulo that period, so the count need not hold a whole period of each
    output.
    """
    time_axis = numpy.asarray(time_axis, dtype=float)
    waves = [numpy.asarray(wave, dtype=float) for wave in [*outputs, *pairs]]
    if any(wave.shape != time_axis.shape or not numpy.all(numpy.isfinite(wave)) for wave in waves):
        raise ValueError("a waveform is short or holds a value that is not finite")
    inside = (time_axis >= start) & (time_axis <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise ValueError("no samples in the count")
    count = time_axis[inside]
    zero = numpy.zeros(count.size)
    crossings = [numpy.concatenate([measure.edge_times(count, numpy.asarray(pair, dtype=float)[inside], zero, sense)
                                    for sense in (+1, -1)]) for pair in pairs]
    frequency, _, _ = tuning.pair_frequency(crossings, start, stop)
    period = 1 / frequency

    # First rising and falling edge of each output in the count
    rises, falls = [], []
    for index, wave in enumerate(outputs):
        wave = numpy.asarray(wave, dtype=float)[inside]
        rising = measure.crossings(count, wave, level, +1)
        falling = measure.crossings(count, wave, level, -1)
        if rising.size == 0 or falling.size == 0:
            raise ValueError(f"output {index} has no rising or no falling edge in the count")
        rises.append(rising[0])
        falls.append(falling[0])
    rises, falls = numpy.array(rises), numpy.array(falls)

    spacing = numpy.mod(numpy.roll(rises, -1) - rises, period) / period * 360
    duty = numpy.mod(falls - rises, period) / period * 100
    return spacing, duty, period


def spread(values, nominal):
    """Worst magnitude of each seed's errors, and the worst of |mean| + 3 sigma over the seeds

    values holds one row per seed, one column per spacing or duty, and nominal their ideal value.
    """
    errors = numpy.asarray(values, dtype=float) - nominal
    if errors.ndim != 2 or errors.shape[0] < 2 or errors.shape[1] < 1:
        raise ValueError(f"need at least two seeds of at least one figure, got shape {errors.shape}")
    if not numpy.all(numpy.isfinite(errors)):
        raise ValueError("a seed's figure is not finite")
    worst = float(numpy.max(numpy.abs(errors)))
    bound = float(numpy.max(numpy.abs(errors.mean(axis=0)) + 3 * errors.std(axis=0, ddof=1)))
    return worst, bound


def run(corner, kit, start, codes, stop, seed, folder, label, state=None):
    """One run, nominal with seed None; spacing, duty, period, mean vring, devices drawn and the run's CPU"""
    before = simlib.cpu_minutes()
    coarse, band, code = codes
    settle = SETTLE[corner.process] if state is None else SEED_SETTLE[corner.process]
    draw = Draw(seed, corner.vt_sigma)
    cells, calls = drawn_cells(corner.netlist.read_text(), draw)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(corner, kit, start, coarse, band, code, stop, cells, calls,
                f"phases {label}, coarse {coarse}, band {band}, DAC {code}", state)
    simlib.run(folder, "phases", text, stop_time=stop)
    time_axis, columns = tuning.read(folder / "phases.txt", len(PROBES))
    outputs, pairs = columns[:len(OUTPUTS)], columns[len(OUTPUTS):len(OUTPUTS) + len(wander.PAIRS)]
    try:
        spacing, duty, period = phase_figures(time_axis, outputs, pairs, corner.vdd / 2, settle, stop)
    except ValueError as error:
        raise simlib.SimulationError(f"{label}: {error}") from None
    vring = float(numpy.mean(columns[-1][time_axis > settle]))
    return spacing, duty, period, vring, draw.count, simlib.cpu_minutes() - before


def running_state(path, settle, stop):
    """Time and node voltages of the nominal run at the stored point just before its last rise of
    ph0 against ph180, which must come after the settle and a step or more before the stop"""
    try:
        names, kinds, values = startstate.read_raw(path)
        time_axis = startstate.column(names, values, "time")
        pair = startstate.column(names, values, "ph0") - startstate.column(names, values, "ph180")
    except (OSError, ValueError) as error:
        raise simlib.SimulationError(f"no running state: {error}") from None
    rises = numpy.flatnonzero((pair[:-1] < 0) & (pair[1:] >= 0))
    rises = rises[(time_axis[rises] >= settle) & (time_axis[rises + 1] < stop)]
    if not rises.size:
        raise simlib.SimulationError(f"the nominal run has no rise of ph0 between {settle * 1e9:.3f} ns and its end")
    index = int(rises[-1])
    return float(time_axis[index]), startstate.voltages_at(names, kinds, values, index)


def main():
    corner = simlib.Corner()
    kit = tuning.kit_include(corner).resolve()
    runs = int(corner.mismatch_runs)
    coarse, band, code = settings(corner)
    bias = presets.bias_point(corner)
    if corner.process not in SETTLE or corner.process not in SEED_SETTLE:
        raise simlib.SimulationError(f"no settling time for process {corner.process}")
    count = COUNT_PERIODS / (TARGET_HZ * (1 - TOLERANCE)) + wander.STOP_OFFSET
    stop, seed_stop = SETTLE[corner.process] + count, SEED_SETTLE[corner.process] + count
    print(f"phases: {corner.name}, wire {corner.wire:g}: coarse {coarse}, band {band}, {runs} seeds of "
          f"{corner.vt_sigma * 1e3:g} mV, nominal run to {stop * 1e9:.3f} ns, seeds to {seed_stop * 1e9:.3f} ns",
          flush=True)

    def start_at(code):
        level = start_level(corner, code)
        start = presets.ring_start(bias, level, corner.vdd)
        start.update(wander.band_node_start(wander.band_ratios(corner, band, level), start))
        start.update(presets.replica_point(corner, level))
        start.update(presets.dac_point(corner, f"dac{code}", coarse, code, level))
        start.update({node: state * corner.vdd for node, state in BUFFER_START.items()})
        return start

    # Nominal run, retuned once if the ring misses the target
    for attempt in range(2):
        start = start_at(code)
        folder = corner.folder / f"nominal{attempt}"
        spacing, duty, period, vring, devices, cpu = run(corner, kit, start, (coarse, band, code), stop, None,
                                                         folder, "nominal")
        frequency = 1 / period
        print(f"phases: nominal at DAC {code}: {frequency / 1e9:.4f} GHz, vring {vring:.4f} V, "
              f"{devices} devices drawn, {cpu:.2f} CPU minutes", flush=True)
        if abs(frequency / TARGET_HZ - 1) <= TOLERANCE:
            break
        code = int(round(code + math.log(TARGET_HZ / frequency) / presets.LSB_SHARE[corner.process]))
        if not 0 <= code <= 1023:
            raise simlib.SimulationError(f"the ring needs DAC code {code} for {TARGET_HZ / 1e9:g} GHz")
    else:
        raise simlib.SimulationError(f"the nominal ring runs at {frequency / 1e9:.4f} GHz, more than "
                                     f"{TOLERANCE:.0%} from {TARGET_HZ / 1e9:g} GHz")
    print("phases: nominal spacing (deg) " + ", ".join(f"{value:.3f}" for value in spacing)
          + "; duty (%) " + ", ".join(f"{value:.3f}" for value in duty), flush=True)
    nominal = {"spacing": spacing, "duty": duty, "frequency": frequency}
    moment, state = running_state(folder / START_RAW, SETTLE[corner.process], stop)
    print(f"phases: seeds start from the nominal run's state at {moment * 1e9:.4f} ns", flush=True)

    # Seeds, each in a folder of its own
    spacings, duties = [], []
    for index in range(runs):
        spacing, duty, period, vring, _, cpu = run(corner, kit, start, (coarse, band, code), seed_stop,
                                                   SEED_BASE + index, corner.folder / f"seed{index:02d}",
                                                   f"seed {index}", state)
        spacings.append(spacing)
        duties.append(duty)
        print(f"phases: seed {index} ({SEED_BASE + index}): {1 / period / 1e9:.4f} GHz, spacing (deg) "
              + " ".join(f"{value:.3f}" for value in spacing) + ", duty (%) "
              + " ".join(f"{value:.3f}" for value in duty) + f", {cpu:.2f} CPU minutes", flush=True)

    quad_worst, quad_bound = spread(spacings, 90.0)
    duty_worst, duty_bound = spread(duties, 50.0)
    print(f"coarse = {coarse}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"nominal_ghz = {nominal['frequency'] / 1e9:.4f}")
    print(f"nominal_quad_error_deg = {numpy.max(numpy.abs(nominal['spacing'] - 90)):.3f}")
    print(f"nominal_duty_error_pct = {numpy.max(numpy.abs(nominal['duty'] - 50)):.3f}")
    print(f"quad_worst_deg = {quad_worst:.3f}")
    print(f"quad_3sigma_deg = {quad_bound:.3f}")
    print(f"duty_worst_pct = {duty_worst:.3f}")
    print(f"duty_3sigma_pct = {duty_bound:.3f}")
    print(f"quad_error_deg = {max(quad_worst, quad_bound):.3f}")
    print(f"duty_error_pct = {max(duty_worst, duty_bound):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimulationError, ValueError) as error:
        print(f"phases: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        simlib.report_cpu()

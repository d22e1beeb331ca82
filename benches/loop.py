#!/usr/bin/env python3
"""Closed-loop bench"""
import dataclasses
import importlib.util
import math
import os
import pickle
import re
import resource
import shutil
import sys
import types
from pathlib import Path

import numpy

# The loop model package first, since benches/ holds the model bench under the same name
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import settled_from, simulate  # noqa: E402

sys.path.insert(1, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import compare  # noqa: E402
import measure  # noqa: E402
import pacer  # noqa: E402
import presets  # noqa: E402
import sampler_phase  # noqa: E402
import simlib  # noqa: E402
import startstate  # noqa: E402
import tuning  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 400e6
RATIO = 2
TARGET_HZ = REF_HZ * (6 + RATIO)
STEP_PERIODS = 1.25
# Error after the step against the error one edge before it less 1.25 ring periods
STEP_TOLERANCE = 10e-12
STEP_EDGE = 2
# Settling run beyond the loop model's descent, and the longest descent taken. At 4 cycles past the
# descent the loop holds the tracking gear's dither as at 8, whose codes wander by one or two LSB.
SETTLE_MARGIN = 4
SETTLE_LIMIT = 400
CHECK_CYCLES = 10
# Maximum step of the gate and transistor runs by process, as the preset runs take it. At the fast
# process a trapezoidal step of 4 ps across the running divider's flip-flops lets Newton reach NaN,
# and so does one of 2.5 ps or more across the edges of the PFD's flip-flops and the samplers'
# latches, so the transistor run there holds CHECK_PACER_STEP around every reference edge.
MAX_STEP = {"tt": 4e-12, "ss": 4e-12, "ff": 3e-12}
CHECK_PACER_STEP = {"ff": 1.8e-12}
# Truncation-error tolerance of the transistor run, SPICE's usual one
CHECK_TRTOL = 7
# Step of the settling run across the edges of the PFD's flip-flops and the samplers' latches. A
# longer step there lets Newton reach NaN and every retry then starts from it: 4 ps stops at tt
# (the pacer's 4.1 ps did at 23.6 ns) and 2.5 ps at ff. The pacer lands about 3% above its target.
SETTLE_MAX_STEP = {"tt": 3.3e-12, "ss": 3.3e-12, "ff": 1.9e-12}
SETTLE_METHOD = "method=trap klu"
# Between the reference and divider edges the settling run steps up to SETTLE_QUIET_STEP, and the
# step pacer holds it near SETTLE_MAX_STEP from just before each edge until its flops and latches
# have settled: the samplers' decision and the PFD's edges after a rising reference edge, the
# samplers' reset and the replica's falling output after a falling one. Windows in seconds from
# the reference source's edges and the stand-in's divider edges: rising, falling. In lock every
# node switched faster than 5 mV/ps up to 236, 322 and 203 ps after a rising source edge at tt, ss
# and ff, and up to 189, 237 and 144 ps after a falling one (settling runs' last five cycles, wire
# 1), so each reference window ends about 60 ps later, or where it ended before.
SETTLE_QUIET_STEP = 20e-12
REFERENCE_WINDOWS = {"tt": (((-30e-12, 300e-12),), ((-20e-12, 240e-12),)),
                     "ss": (((-30e-12, 340e-12),), ((-20e-12, 240e-12),)),
                     "ff": (((-30e-12, 260e-12),), ((-20e-12, 200e-12),))}
DIVIDER_WINDOWS = (((-40e-12, 200e-12),), ((-20e-12, 100e-12),))
OUTPUTS = ([f"t{k}" for k in range(1, 64)] + [f"b{k}" for k in range(4)] + [f"band{k}" for k in range(5)]
           + "coarse0 coarse1 ratio0 ratio1 bias_en settle kick pump_en div_en lock lol cal_fail".split())
CODE = [f"t{k}" for k in range(1, 64)] + [f"b{k}" for k in range(4)]
DRIVEN = ["bias_en", "settle", "pump_en"]


def wrap(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def reference(vdd, edges):
    """PWL reference with its rising edges at the given times, 10 ps edges, half-period pulses"""
    half, edge = 0.5 / REF_HZ, 10e-12
    points = [(0.0, 0.0)]
    for start in edges:
        points += [(start, 0.0), (start + edge, vdd), (start + half, vdd), (start + half + edge, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def reference_edges(cycles, shift):
    """Edges every reference period from 1.25 ns; the shift applies from the third edge on"""
    return [(cycle + 0.5) / REF_HZ + (shift if cycle >= STEP_EDGE else 0.0) for cycle in range(cycles + 1)]


def logic_model(folder, library):
    """Copy the logic library into the run folder, so the deck names it by a short relative path"""
    shutil.copy(library, Path(folder) / "qclk_cosim.so")
    (Path(folder) / "logic_model.spice").write_text(
        '.model qclk_logic_lib d_cosim simulation="./qclk_cosim.so" delay=1e-12\n')


def control(probes, stop, supply, max_step, method="method=trap"):
    """Integration method and control block of the loop decks: a uic transient, its end time and
    the waves; the tolerances come with the corner header"""
    saved = " ".join(f"v({probe})" for probe in probes)
    return [f".options {method} chgtol=1e-15",
            ".control",
            f"save {saved} i(vsupply)",
            f"tran 1p {stop:.6e} 0 {max_step:.3e} uic",
            "let tend = time[length(time) - 1]",
            'echo "tend = $&tend"',
            f"wrdata waves.txt {saved}" + (" i(vsupply)" if supply else ""),
            ".endc",
            ".end", ""]


def start_phase(fit, edges):
    """Phase lead that puts an aligned 0 degree edge on the first reference edge at the samplers,
    and the ring cycles after which the stand-in's divider starts, a quarter cycle past the
    falling edge of div_out before that aligned edge"""
    cycles = fit.frequency * (edges[0] + fit.reference_delay)
    lead = (-cycles + fit.ratio / 2) % fit.ratio - fit.ratio / 2
    aligned = round((cycles + lead) / fit.ratio) * fit.ratio
    return lead, aligned - fit.ratio / 2 + 0.25


def settle_deck(corner, fit, edges, probes):
    """Settling run: behavioural oscillator and divider, every other block on transistors"""
    stop = edges[-1] + 0.25 / REF_HZ
    weights = [16] * 63 + [1, 2, 4, 8]
    code = " + ".join(f"{weight} * v({line})" for weight, line in zip(weights, CODE))
    params = " ".join(f"{key}={value:.8g}" for key, value in fit.oscillator().items())
    lead, release = start_phase(fit, edges)
    lines = [f"* qclk settling run, {corner.name}",
             corner.includes().rstrip(),
             f".include {corner.kit(ROOT / 'build/netlists/kit.spice')}",
             f".include {ROOT}/spice/behavioural/oscillator.spice",
             ".include logic_model.spice",
             f".include {ROOT}/spice/logic_cosim.spice",
             "",
             "* supply and reference through kit inverters",
             "vsupply vdd 0 {vdd}",
             f"vrefsrc refsrc 0 PWL({reference(corner.vdd, edges)})",
             "xrefin1 0 vdd refsrc refn INVx1_ASAP7_75t_L",
             "xrefin2 0 vdd refn ref INVx2_ASAP7_75t_L",
             "xrefs 0 vdd ref refs INVx8_ASAP7_75t_L",
             "",
             "* logic, its code read by the stand-in and its enables driven by kit inverters",
             wrap(["ref", "i_bit", "q_bit", "w_bit", "early", "div_out"] + [f"d_{name}" for name in OUTPUTS]
                  + ["qclk_logic_core"], "xlogic"),
             wrap([f"d_{line}" for line in CODE], "acode [") + " ]",
             wrap(CODE, "+ [") + " ] code_dac",
             ".model code_dac dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)",
             wrap(code.split(" "), "bcode code 0 V="),
             f"aenable [{' '.join(f'd_{name}' for name in DRIVEN)}] [{' '.join(f'n_{name}' for name in DRIVEN)}] enable_dac",
             ".model enable_dac dac_bridge(out_low={vdd} out_high=0 t_rise=1e-12 t_fall=1e-12)",
             *[f"xdrive_{name} 0 vdd n_{name} {name} INVx1_ASAP7_75t_L" for name in DRIVEN],
             "",
             "* behavioural ring and divider",
             "xosc vdd 0 vp code ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 div_out win winb osc_behavioural",
             f"+ {params} release={release:.4f}",
             "",
             "* transistor blocks",
             "xbias vdd 0 bias_en settle vbp vbpf vbn bias",
             "xpump vdd 0 up upb dn dnb pump_en vbn vp chargepump",
             f"vringlevel vring 0 {fit.vring:.5f}",
             "xrep vdd 0 refs vring ref_d replica",
             "xpfd vdd 0 ref_d div_out up upb dn dnb early pfd",
             "xsami vdd 0 refs ph0 ph180 i_bit i_bitb sampler",
             "xsamq vdd 0 refs ph90 ph270 q_bit q_bitb sampler",
             "xsamw vdd 0 refs win winb w_bit w_bitb sampler",
             # The 45 and 135 degree samplers stay cells: as their clock pins' capacitance they moved
             # the replica's edge, and with it UP, by 1 ps at ff (failure note "Settling run too
             # costly for a 100-cycle length")
             "xsam45 vdd 0 refs ph45 ph225 dq45 dqb45 sampler",
             "xsam135 vdd 0 refs ph135 ph315 dq135 dqb135 sampler",
             f"xrefsb 0 vdd refs refsb {tuning.ANTIPHASE_INVERTER}",
             # The stand-in's phases are ideal sources, so the antiphase partners load only refsb here,
             # as their clock pins' capacitance; the transistor run carries them as cells
             f"cpartners refsb 0 {len(tuning.ANTIPHASE) * PARTNER_CLOCK_PIN:.4g}",
             *[f"cw_{net} {net} 0 {{cwire*wire}}" for net in
               ("vbp", "vbpf", "vbn", "vp", "up", "upb", "dn", "dnb", "ref_d", "refs", "refsb", "i_bitb", "q_bitb",
                "w_bitb", "dq45", "dqb45", "dq135", "dqb135")],
             "",
             *pacer_lines(fit, edges, maximum_step(corner, SETTLE_MAX_STEP, "QCLK_SETTLE_MAX_STEP"),
                          process_windows(corner)),
             "",
             f".ic v(xosc.phase)={lead:.6f}",
             *start_lines(fit, "", ("xbias", "xpump", "xrep", "xpfd",
                                    *(name for name in presets.SAMPLERS if not name.startswith("xanti")))),
             *control(probes, stop, supply=False, method=SETTLE_METHOD, max_step=SETTLE_QUIET_STEP)]
    return "\n".join(lines), stop


def process_windows(corner):
    """Reference windows of the pacers at the corner's process"""
    if corner.process not in REFERENCE_WINDOWS:
        raise simlib.SimulationError(f"no pacer windows for process {corner.process}")
    return REFERENCE_WINDOWS[corner.process]


def pacer_lines(fit, edges, step, windows):
    """Sources that hold the settling run's step near the given one around the reference and divider
    edges, with the given reference windows"""
    period = 1 / REF_HZ
    if any(abs(later - earlier - period) > 1e-15 for earlier, later in zip(edges[STEP_EDGE:], edges[STEP_EDGE + 1:])):
        raise simlib.SimulationError("settle: the reference edges after the step are not periodic")
    switch = edges[STEP_EDGE] - 0.3e-9
    if switch <= edges[STEP_EDGE - 1] + windows[1][-1][1] + period / 2:
        raise simlib.SimulationError("settle: the step edge comes too early for the pacer's windows")

    # reference windows, phased on the first edge before the step and on the step edge after it
    terms = []
    for spans, offset in zip(windows, (0.0, period / 2)):
        for lead, lag in spans:
            half = math.pi * (lag - lead) / period
            angles = [f"cos({2 * math.pi / period:.9e} * (time - {start + offset + (lead + lag) / 2:.9e}))"
                      for start in (edges[0], edges[STEP_EDGE])]
            terms.append(f"(time < {switch:.9e} ? {pacer.window(angles[0], half)} : {pacer.window(angles[1], half)})")

    # divider windows from the stand-in's own phase, whose aligned edges lead div_out by tdiv
    for spans, offset in zip(DIVIDER_WINDOWS, (0.0, fit.ratio / 2)):
        for lead, lag in spans:
            centre = fit.frequency * (fit.tdiv + (lead + lag) / 2) + offset
            cycles = f"({fit.frequency:.9e} * time + v(xosc.phase) - {centre:.9f})"
            terms.append(pacer.window(f"cos({2 * math.pi / fit.ratio:.9f} * {cycles})",
                                math.pi * fit.frequency * (lag - lead) / fit.ratio))
    return pacer.sources(terms, step)


def reference_pacer_lines(edges, step, trtol, windows):
    """Pacer of the transistor run: the step near the given one around every reference edge, in the
    given windows

    The counted edges are periodic, and the uncounted first edge leads them by the start offset,
    so the windows follow the first edge until a switch halfway between its falling window and the
    second edge's rising one. In lock the divider's edges fall inside the reference windows.
    """
    period = 1 / REF_HZ
    counted = edges[1:]
    if not counted or any(abs(later - earlier - period) > 1e-15 for earlier, later in zip(counted, counted[1:])):
        raise simlib.SimulationError("check: the reference edges after the first are not periodic")
    first_end = edges[0] + period / 2 + windows[1][-1][1]
    second_start = counted[0] + windows[0][0][0]
    if first_end >= second_start:
        raise simlib.SimulationError("check: the first reference edge is too close to the second for the pacer's "
                                     "windows")
    switch = (first_end + second_start) / 2
    terms = []
    for spans, offset in zip(windows, (0.0, period / 2)):
        for lead, lag in spans:
            half = math.pi * (lag - lead) / period
            angles = [f"cos({2 * math.pi / period:.9e} * (time - {start + offset + (lead + lag) / 2:.9e}))"
                      for start in (edges[0], counted[0])]
            terms.append(f"(time < {switch:.9e} ? {pacer.window(angles[0], half)} : {pacer.window(angles[1], half)})")
    return pacer.sources(terms, step, trtol)


def settle_cycles(params, fit):
    """Settling run length from the loop model's descent after the run's own step, unless
    QCLK_SETTLE_CYCLES sets one

    The model starts at the preset code, the stand-in's on-frequency code, with the reference moved
    by the step. The run lasts until |e| stays under 2 ps in the model, and SETTLE_MARGIN cycles
    more, so the lock figure's last 32 cycles follow the descent.
    """
    step = -STEP_PERIODS / fit.frequency
    run = simulate(params, step, on_frequency_code(fit), fit.dac, SETTLE_LIMIT)
    descent = settled_from(run.errors)
    if descent > SETTLE_LIMIT - 32:
        raise simlib.SimulationError(f"model: no descent within {SETTLE_LIMIT} cycles of the step")
    cycles = STEP_EDGE + descent + SETTLE_MARGIN
    print(f"loop: model descent {descent} cycles after the step, settling run of {cycles} cycles", flush=True)
    print(f"settle_descent_cycles = {descent}")
    if "QCLK_SETTLE_CYCLES" in os.environ:
        return int(os.environ["QCLK_SETTLE_CYCLES"])
    return max(cycles, STEP_EDGE + 40)


def on_frequency_code(fit):
    """Code at which the stand-in runs at the target with vp at its quiet level"""
    return fit.dac + (TARGET_HZ / fit.frequency - 1) / fit.kdac


def maximum_step(corner, steps, variable=None):
    """Maximum step at the corner's process, unless the environment variable sets one"""
    if variable and variable in os.environ:
        return float(os.environ[variable])
    if corner.process not in steps:
        raise simlib.SimulationError(f"no maximum step for process {corner.process}")
    return steps[corner.process]


def start_lines(fit, prefix, blocks):
    """Initial voltages of the current blocks and bias nets from the preset operating point"""
    names = [name for name in sorted(fit.start) if "#" not in name
             and (name.split(".")[0] in blocks or name in ("vp", "vbp", "vbpf", "vbn"))]
    # uic takes each capacitor's start from its node voltages, so vdd must be given too
    text = [f"v({prefix if name != 'vp' else ''}{name})={fit.start[name]:.6f}" for name in names]
    text.append(f"v(vdd)={fit.vdd:.4f}")
    return [wrap(text[index:index + 40], ".ic") for index in range(0, len(text), 40)]


# A sampler's clock pin as a capacitor (2.3 fF at tt, as the PFD null deck takes it)
PARTNER_CLOCK_PIN = 2.3e-15

SETTLE_PROBES = ["ph0", "ph180", "refs", "i_bit", "q_bit", "w_bit", "early", "code", "vp", "up", "dn", "xosc.phase"]


def waves(folder, probes):
    time_axis, columns = simlib.read_table(Path(folder) / "waves.txt", len(probes))
    time_axis = numpy.asarray(time_axis)
    keep = numpy.concatenate(([True], numpy.diff(time_axis) > 0))
    return time_axis[keep], {name: numpy.asarray(column)[keep] for name, column in zip(probes, columns)}


def sample_bits(time_axis, value, ref_edges, vdd):
    """Logic value of a sampler output half a reference period after each reference edge"""
    at = numpy.asarray(ref_edges) + 0.5 / REF_HZ
    at = at[at < time_axis[-1]]
    return (numpy.interp(at, time_axis, value) > vdd / 2).astype(int)


def trajectory(corner, time_axis, table, plus="ph0", minus="ph180", clock="refs", ring=None):
    """Phase error at the sampler and the sampler bits, one entry per reference edge; ring edges
    from the crossings of plus and minus unless given"""
    vdd = corner.vdd
    if ring is None:
        ring = measure.edge_times(time_axis, table[plus], table[minus], +1)
    # the samplers evaluate on the falling edge of their clock
    ref = measure.crossings(time_axis, table[clock], vdd / 2, -1)
    ref = ref[(ref > ring[0]) & (ref < ring[-1])]
    period = 1 / measure.frequency(ring[len(ring) // 2:])
    errors = numpy.asarray(measure.phase_error(ring, ref, period))
    bits = {name: sample_bits(time_axis, table[name], ref, vdd) for name in ("i_bit", "q_bit", "w_bit")}
    count = min(len(errors), *(len(value) for value in bits.values()))
    return ref[:count], period, errors[:count], {name: value[:count] for name, value in bits.items()}


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def progress(text):
    """One line a stage, with the CPU of every run so far, for the log's reader and make lock"""
    print(f"loop: {text}, {cpu_minutes():.1f} CPU-minutes so far", flush=True)


def step_shift(frequency):
    """Reference shift that puts the ring STEP_PERIODS behind, wrapped into one reference period"""
    return (-STEP_PERIODS / frequency + 0.5 / REF_HZ) % (1 / REF_HZ) - 0.5 / REF_HZ


def check_step(ref, errors, period, moved):
    """Error at the first moved reference edge against the error one edge before it less the step,
    which must hold within STEP_TOLERANCE"""
    index = int(numpy.argmin(abs(numpy.asarray(ref) - moved)))
    if abs(ref[index] - moved) > 0.1 / REF_HZ:
        raise simlib.SimulationError(f"settle: no sampler clock edge near the moved reference edge at {moved:.4e} s")
    if index < 1:
        raise simlib.SimulationError("settle: no sampler clock edge before the moved reference edge")
    before = errors[index - 1]
    wanted = (before - STEP_PERIODS * period + 0.5 * period) % period - 0.5 * period
    print(f"loop: error before the step {before * 1e12:.1f} ps, after it {errors[index] * 1e12:.1f} ps, "
          f"{STEP_PERIODS:g} ring periods give {wanted * 1e12:.1f} ps", flush=True)
    if abs(errors[index] - wanted) > STEP_TOLERANCE:
        raise simlib.SimulationError(f"settle: the step is {(errors[index] - wanted) * 1e12:.1f} ps off "
                                     f"{STEP_PERIODS:g} ring periods")


# Development hook: with QCLK_REUSE naming a folder, the model parameters, the presets and the
# settling run are taken from a run that saved them there, so the transistor part can be rerun
# alone. Unset, as in CI, every step runs.
def reused(corner, name, compute):
    """compute(), or its result saved by an earlier development run of the same corner"""
    folder = os.environ.get("QCLK_REUSE")
    if not folder:
        return compute()
    path = Path(folder) / f"{name}_{corner.name}_wire{corner.wire:g}.pickle"
    if path.exists():
        print(f"loop: {name} taken from {path} (QCLK_REUSE)", flush=True)
        return pickle.loads(path.read_bytes())
    result = compute()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(pickle.dumps(result))
    return result


def reuse_run(folder, name, deck, stop, outputs):
    """Run a deck, or copy its outputs from the QCLK_REUSE folder when it holds them for the same deck"""
    saved = os.environ.get("QCLK_REUSE")
    if not saved:
        simlib.run(folder, name, deck, stop_time=stop)
        return
    own = deck
    for path in {str(Path(folder)), str(Path(folder).resolve())}:
        own = own.replace(path, "FOLDER")
    corner = os.environ.get("SIGNOFF_CORNER", "") + "_wire" + os.environ.get("SIGNOFF_WIRE", "")
    source = Path(saved) / f"{name}_{corner}"
    if (source / "deck.sp").exists() and (source / "deck.sp").read_text() == own:
        for output in outputs:
            shutil.copy(source / output, Path(folder) / output)
        print(f"loop: {name} run taken from {source} (QCLK_REUSE)", flush=True)
        return
    simlib.run(folder, name, deck, stop_time=stop)
    source.mkdir(parents=True, exist_ok=True)
    (source / "deck.sp").write_text(own)
    for output in outputs:
        shutil.copy(Path(folder) / output, source / output)


def settle(corner, fit, cycles):
    """Settling run from preset codes with a phase error of 1.25 ring periods"""
    folder = corner.folder
    logic_model(folder, fit.logic)

    # move the reference by the step from the third edge on. The error before the step follows
    # the PFD's null and the replica, so the step is checked against the error one edge earlier.
    shift = step_shift(fit.frequency)
    edges = reference_edges(cycles, shift)
    print(f"loop: settling run of {cycles} reference cycles, reference moved by {shift * 1e12:.1f} ps from "
          f"the third edge on", flush=True)

    text, stop = settle_deck(corner, fit, edges, SETTLE_PROBES)
    used = cpu_minutes()
    reuse_run(folder, "settle", text, stop, ("waves.txt",))
    print(f"loop: settling run {(cpu_minutes() - used) * 60:.0f} CPU-seconds, "
          f"{(cpu_minutes() - used) * 60 / cycles:.2f} a reference cycle", flush=True)
    print(f"settle_cpu_s_per_cycle = {(cpu_minutes() - used) * 60 / cycles:.3f}")
    time_axis, table = waves(folder, SETTLE_PROBES)

    # Take the ring's edges from the stand-in's own phase, since between the pacer's windows the
    # record is too sparse to place a crossing of ph0 and ph180 within a tenth of a picosecond
    ring = measure.integer_crossings(time_axis, fit.frequency * time_axis + table["xosc.phase"])
    ref, period, errors, bits = trajectory(corner, time_axis, table, ring=ring)
    bits["early"] = sample_early(time_axis, table["early"], ref, corner.vdd)
    codes = edge_codes(time_axis, table["code"], ref)
    numpy.savetxt(folder / "settle_trajectory.txt", numpy.column_stack(
        [ref, errors, bits["i_bit"], bits["q_bit"], bits["w_bit"], codes]), header="ref_s error_s i q w code",
        fmt=["%.12e", "%.6e", "%d", "%d", "%d", "%d"])
    check_step(ref, errors, period, edges[STEP_EDGE] + fit.reference_delay)
    code = codes[-1]
    print(f"loop: settling run, errors (ps) start {numpy.round(errors[2:7] * 1e12, 1).tolist()}, "
          f"end {numpy.round(errors[-5:] * 1e12, 1).tolist()}, final code {code}", flush=True)

    # standing PFD error, reference periods centred on the samplers' clock edges
    try:
        pfd = measure.pfd_error(time_axis, table["up"], table["dn"], corner.vdd / 2, ref, 1 / REF_HZ)
        print(f"settle_pfd_error_ps = {pfd * 1e12:.2f}", flush=True)
    except ValueError as error:
        print(f"loop: no PFD error figure from the settling run: {error}", flush=True)

    # vp where lock holds it, over the last 32 cycles
    inside = time_axis >= ref[-32]
    vp_lock = float(numpy.mean(table["vp"][inside]))
    print(f"loop: vp over the last 32 cycles {vp_lock:.5f} V, {(vp_lock - fit.vp0) * 1e3:+.2f} mV from its quiet "
          f"level", flush=True)
    return period, errors, bits, code, codes


# The logic takes its decisions at the reference edge and sets the code within a few picoseconds,
# so the code that drives the ring over the cycle after an edge is read a fifth of a period later
CODE_DELAY = 0.2 / REF_HZ


def sample_early(time_axis, early, ref, vdd):
    """The PFD's early bit just before each reference edge, where the logic takes it"""
    at = numpy.asarray(ref) - 0.05 / REF_HZ
    return (numpy.interp(at, time_axis, early) > vdd / 2).astype(int)


def edge_codes(time_axis, code, ref):
    """DAC code set by the logic at each reference edge, as a whole number"""
    values = numpy.interp(numpy.asarray(ref) + CODE_DELAY, time_axis, code)
    if numpy.any(numpy.asarray(ref) + CODE_DELAY > time_axis[-1]):
        raise simlib.SimulationError("settle: the record ends before the code after the last reference edge")
    whole = numpy.round(values)
    if numpy.any(abs(values - whole) > 0.05):
        raise simlib.SimulationError("settle: the code line is between codes after a reference edge")
    return whole.astype(int)


CHECK_PROBES = ["xtop.ph0", "xtop.ph180", "xtop.refs", "i_bit", "q_bit", "w_bit", "early", "code", "div_out", "clk0",
                "vp", "vring", "xtop.vbp", "xtop.vbpf", "xtop.vbn", "xtop.xdac.gate", "t1", "xtop.up", "xtop.dn"]
# DN may rise before refs while the ring is early, so its rise is looked for from this lead
PULSE_LEAD = 0.2 / REF_HZ
FIRST_PULSE_LIMIT = 2e-12
# The locked logic's reset ends at the first edge, and its accumulator steps from the fourth
LOCKED_FIRST_STEP = 3
# The logic built from acquisition steps from the eighth edge
SETTLE_FIRST_STEP = 7
THERM = [f"t{k}" for k in range(1, 64)]
LSB = [f"b{k}" for k in range(4)]
BAND = [f"band{k}" for k in range(5)]
TOP_LINES = THERM + LSB + BAND + "coarse0 coarse1 ratio0 ratio1 en settle kick pump_en div_en lock lol cal_fail".split()

# Gate run: the preset runs' ring deck at the lock code, started running, with its divider released
# at 1 ns. A reference clocks the samplers from GATE_CLOCK for two cycles, the second of which is
# counted, and then stays low with their clock high, as the loop run starts. The ring is counted
# again from GATE_HELD, and the loop run starts from the gate run's state LEAD before an aligned
# ring edge after that, so that the ring's free-running period is measured before the pump acts.
GATE_CLOCK = 1.25e-9
GATE_CLOCK_CYCLES = 2
GATE_COUNT = GATE_CLOCK + 1 / REF_HZ
GATE_HELD = GATE_CLOCK + (GATE_CLOCK_CYCLES - 0.5) / REF_HZ + 0.3e-9
GATE_STOP = GATE_HELD + 0.7e-9 + 1 / REF_HZ + 0.1e-9
GATE_RELEASE = 1.0e-9
# The partners' clock follows the samplers' through a kit AND gate released at GATE_PARTNERS, because
# the gate deck's operating point needs the partners in reset (failure note "Operating point at ff
# with the antiphase samplers")
GATE_PARTNERS = 10e-12
GATE_CELLS = ("INVx2_ASAP7_75t_L", "AND2x2_ASAP7_75t_L")
GATE_TOLERANCE = 5e-4
LEAD = 0.7e-9
NODE_PROBES = {"vbp": "xtop.vbp", "vbpf": "xtop.vbpf", "vbn": "xtop.vbn", "vp": "vp", "vring": "vring",
               "dac_gate": "xtop.xdac.gate"}
# Limits of the start check, against the operating point of the current blocks. vp carries the
# pump's corrections in the counted cycles, so it is held to the ripple of one 25 ps correction.
NODE_LIMITS = {"vbp": 1e-3, "vbpf": 1e-3, "vbn": 1e-3, "dac_gate": 1e-3, "vring": 2e-3, "vp": 5e-3}
PERIOD_LIMIT = 5e-4

# Nets of the gate run's deck by their names in the loop run
GATE_NETS = {"vsource": "vring", "vpsource": "vp", "vp": "vp", "vring": "vring", "samplerclk": "xtop.refs",
             "samplerclkb": "xtop.refsb", "partnerclk": "xtop.refs",
             "divider_en": "div_en", "div_out": "div_out", "win": "xtop.win", "winb": "xtop.winb",
             "ratio0": "ratio0", "ratio1": "ratio1", "qi": "i_bit", "qib": "xtop.i_bitb", "qq": "q_bit",
             "qqb": "xtop.q_bitb", "q45": "xtop.dq45", "qb45": "xtop.dqb45", "q135": "xtop.dq135",
             "qb135": "xtop.dqb135", "vbp": "xtop.vbp", "vbpf": "xtop.vbpf", "vbn": "xtop.vbn"}
GATE_NETS.update({f"ph{angle}": f"xtop.ph{angle}" for angle in range(0, 360, 45)})
GATE_NETS.update({f"anti{angle}{side}": f"xtop.anti{angle}{side}" for angle, _, _ in tuning.ANTIPHASE for side in ("", "b")})
GATE_NETS.update({f"out_ph{angle}": f"clk{angle}" if angle % 90 == 0 else f"xtop.dum{angle}"
                  for angle in range(0, 360, 45)})
GATE_BLOCKS = {"xbias": "xtop.xbias", "xsource": "xtop.xsource", "xdac": "xtop.xdac", "xring": "xtop.xring",
               "xsami": "xtop.xsami", "xsamq": "xtop.xsamq", "xsam45": "xtop.xsam45", "xsam135": "xtop.xsam135",
               "xdiv": "xtop.xdiv", "xsamplerclkb": "xtop.xrefsb"}
GATE_BLOCKS.update({f"xanti{angle}": f"xtop.xanti{angle}" for angle, _, _ in tuning.ANTIPHASE})
GATE_BLOCKS.update({f"xbuf_ph{angle}": f"xtop.xbuf{angle}" for angle in range(0, 360, 45)})
# Nets of the blocks' rest run by their names in the loop run
REST_NETS = {"ref_d": "xtop.ref_d", "pup": "xtop.up", "pupb": "xtop.upb", "pdn": "xtop.dn", "pdnb": "xtop.dnb",
             "early": "early", "w_bit": "w_bit", "w_bitb": "xtop.w_bitb"}
REST_BLOCKS = {"xpfd": "xtop.xpfd", "xrep": "xtop.xrep", "xsamw": "xtop.xsamw"}


def rename(values, nets, blocks):
    """Node voltages of one deck under the names of the loop run; nodes with no such name are dropped"""
    renamed = {}
    for name, value in values.items():
        if "#" in name:
            continue
        block, _, rest = name.partition(".")
        if rest and block in blocks:
            renamed[f"{blocks[block]}.{rest}"] = value
        elif not rest and name in nets:
            renamed[nets[name]] = value
    return renamed


def line_levels(fit, code):
    """Levels of the logic's output lines in lock at the given DAC code, 1 for high"""
    levels = dict(zip(THERM + LSB, presets.code_lines(code)))
    levels.update({f"band{bit}": (fit.band >> bit) & 1 for bit in range(5)})
    levels.update({"coarse0": fit.coarse & 1, "coarse1": fit.coarse >> 1, "ratio0": RATIO & 1, "ratio1": RATIO >> 1,
                   "en": 1, "settle": 0, "kick": 0, "pump_en": 1, "div_en": 1})
    return levels


def gate_deck(corner, fit, code, kit, bias):
    """The preset runs' ring deck at the lock code with its divider released, saving every node"""
    lines = {"en": tuning.static(1), "settle": tuning.static(0), "kick": tuning.static(0),
             "coarse0": tuning.static(fit.coarse & 1), "coarse1": tuning.static(fit.coarse >> 1),
             "dac_on": tuning.static(1), "dac_off": tuning.static(0)}
    for bit in range(5):
        lines[f"band{bit}"] = tuning.static((fit.band >> bit) & 1)
    code_nets = ["dac_on" if level else "dac_off" for level in presets.code_lines(code)]
    step = f"{maximum_step(corner, MAX_STEP) * 1e12:g}p"
    level = fit.vring + fit.vring_per_code * (code - fit.dac)
    start = presets.ring_start(bias, level, corner.vdd)
    start.update(presets.dac_point(corner, "gate", fit.coarse, code, level))
    text = tuning.deck(corner, kit, f"loop gate run at DAC code {code}", lines, GATE_STOP, "gate.txt",
                       initial=start,
                       code_nets=code_nets, probes=presets.PROBES, max_step=step, cell_loads=True,
                       release_partners=True, klu=True)

    # release the divider through a kit inverter, clock the samplers and their partners through the
    # analog top's reference inverters, and save every node from the counted cycle on
    held = "vdivider_en divider_en 0 0\n"
    tran = f"tran {step} {GATE_STOP:.6g} 0 {step}\n"
    clock = "vsamplerclk samplerclk 0 {vdd}\n"
    partners = [line for line in text.splitlines() if line.startswith("vpartnerclk partnerclk 0 pwl(")]
    if (text.count(held) != 1 or text.count(tran) != 1 or text.count("wrdata gate.txt") != 1
            or text.count(clock) != 1 or len(partners) != 1):
        raise simlib.SimulationError("gate run: the ring deck's divider enable, sampler clock or transient line "
                                     "has changed")
    text = text.replace(held, tuning.driver("divider_en", lambda index: index, [0.0, GATE_RELEASE], corner.vdd))
    edges = [GATE_CLOCK + cycle / REF_HZ for cycle in range(GATE_CLOCK_CYCLES)]
    text = text.replace(clock, "\n".join([
        f"vrefsrc refsrc 0 PWL({reference(corner.vdd, edges)})",
        "xrefin1 0 vdd refsrc refn INVx1_ASAP7_75t_L",
        "xrefin2 0 vdd refn ref INVx2_ASAP7_75t_L",
        "xrefs 0 vdd ref samplerclk INVx8_ASAP7_75t_L",
        f"vpartnerrelease partnerrelease 0 pwl(0 0 {GATE_PARTNERS:.3g} 0 {GATE_PARTNERS + 10e-12:.3g} {{vdd}})",
        "xpartners 0 vdd partnerrelease samplerclk partnerclk AND2x2_ASAP7_75t_L", ""]))
    text = text.replace(partners[0] + "\n", "")
    text = text.replace(tran, f"tran {step} {GATE_STOP:.6g} {GATE_COUNT:.6g} {step}\n")
    return re.sub(r"^wrdata gate\.txt.*$", "write gate.raw", text, flags=re.M)


def loop_body(corner, reference_line):
    """Supply, reference, logic in co-simulation with its kit-inverter drivers, and the analog top"""
    return ["* supply and reference through kit inverters",
            "vsupply vdd 0 {vdd}",
            reference_line,
            "xrefin1 0 vdd refsrc refn INVx1_ASAP7_75t_L",
            "xrefin2 0 vdd refn ref INVx2_ASAP7_75t_L",
            "",
            "* logic in co-simulation, kit inverters on its outputs",
            wrap(["vdd", "0", "ref", "i_bit", "q_bit", "w_bit", "early", "div_out"] + TOP_LINES + ["qclk_logic_spice"],
                 "xlogic"),
            "",
            "* analog top",
            wrap(["vdd", "0", "ref", "en", "settle", "kick", "pump_en", "div_en", "coarse0", "coarse1"] + BAND
                 + ["ratio0", "ratio1"] + THERM + LSB
                 + "clk0 clk90 clk180 clk270 i_bit q_bit w_bit early div_out vring vp qclk_analog".split(), "xtop")]


# The co-simulated logic gives its outputs only once its input bridges first fire, about 1 ps into
# the transient, and reads 0 in the operating point. Every line that is high at the lock code
# would then fall for a few picoseconds as the operating point's hold is released, and that kick
# moved vring, vbn and vp for the whole first cycle (failure note "Transistor run's start offset
# from the logic lines"). The transistor run therefore ORs each such line with a start signal that
# is high at the operating point and falls 5 ps in, by when the logic drives the same level.
START_HOLD = 5e-12


def logic_start(levels, vdd):
    """The logic's netlist with each line that is high at the start held high until START_HOLD"""
    text = (ROOT / "spice/logic_cosim.spice").read_text()
    names = [{"en": "bias_en"}.get(line, line) for line, level in levels.items() if level]
    begin = text.index("adac [")
    end = text.index("] [", begin)
    vector = text[begin:end]
    for name in names:
        vector, count = re.subn(rf"(?<![\w])d_{name}(?![\w])", f"s_{name}", vector)
        if count != 1:
            raise simlib.SimulationError(f"logic start: no single bridge input for {name}")
    gates = ["* hold the lines that are high at the start until the logic drives them",
             f"vstart start vss PWL(0 {vdd:.4f} {START_HOLD:.3e} {vdd:.4f} {START_HOLD + 1e-12:.3e} 0)",
             "astart [start] [d_start] qclk_start_adc",
             f".model qclk_start_adc adc_bridge(in_low={0.3 * vdd:.4f} in_high={0.7 * vdd:.4f})",
             *[f"astart_{name} [d_{name} d_start] s_{name} qclk_start_or" for name in names],
             ".model qclk_start_or d_or(rise_delay=1e-13 fall_delay=1e-13)"]
    text = text[:begin] + vector + text[end:]
    close = text.index(".ends qclk_logic_spice")
    return text[:close] + "\n".join(gates) + "\n" + text[close:]


def check_deck(corner, edges, stop, probes, start):
    """Whole loop on transistors, with the logic in co-simulation, started from the gate run's state;
    the run folder holds the logic's netlist with its start hold"""
    reference_line = f"vrefsrc refsrc 0 PWL({reference(corner.vdd, edges)})"
    lines = [f"* qclk closed loop on transistors, {corner.name}",
             corner.includes().rstrip(),
             f".include {corner.kit(ROOT / 'build/netlists/kit.spice')}",
             f".include {ROOT}/spice/ring.spice",
             f".include {ROOT}/spice/qclk_analog.spice",
             ".include logic_model.spice",
             ".include logic_start.spice",
             "",
             *loop_body(corner, reference_line),
             "",
             "* DAC code read from the logic's lines at half the supply, no load on them",
             wrap(" + ".join(f"{weight} * u(v({line}) - {corner.vdd / 2:.4f})"
                             for weight, line in zip([16] * 63 + [1, 2, 4, 8], CODE)).split(" "), "bcode code 0 V="),
             "",
             *startstate.ic_lines(start),
             *check_pacer(corner, edges),
             "* KLU in place of the default sparse solver, which took over 17 CPU-minutes on this deck",
             "* Go straight to gmin stepping, because the direct solve with every node held never",
             "* converges and its 100 iterations cost more than the stepping itself",
             ".options klu noopiter",
             *usual_tolerance(held_start(control(probes, stop, supply=True,
                                                 max_step=maximum_step(corner, MAX_STEP))))]
    return "\n".join(lines)


def check_pacer(corner, edges):
    """The transistor run's pacer at a process that needs one"""
    if corner.process not in CHECK_PACER_STEP:
        return []
    return reference_pacer_lines(edges, CHECK_PACER_STEP[corner.process], CHECK_TRTOL, process_windows(corner))


def usual_tolerance(lines):
    """The transistor run's control block at the truncation-error tolerance of the gate run

    ngspice drops trtol from 7 to 1 in a deck with XSPICE devices, which took a third more CPU in
    the transistor run with a fifth of its points rejected, and left the gate run, which has none,
    at 7. The control variable xtrtol keeps 7.
    """
    tran = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(tran) != 1:
        raise simlib.SimulationError("the transistor run's control block has no single transient")
    return lines[:tran[0]] + [f"set xtrtol={CHECK_TRTOL}"] + lines[tran[0]:]


def held_start(lines):
    """The loop decks' control block with the operating point solved, every .ic node held

    With uic the kit devices' internal nodes, which .ic cannot name, start at zero and pull the
    first point far from the given state, so the operating point is solved with the state held.
    """
    tran = [index for index, line in enumerate(lines) if line.startswith("tran ") and line.endswith(" uic")]
    if len(tran) != 1:
        raise simlib.SimulationError("the loop decks' control block has no single uic transient")
    lines = list(lines)
    lines[tran[0]] = lines[tran[0]][:-len(" uic")]
    return lines


class Check:
    """Outcome of the transistor run"""

    def __init__(self, count_ok, sign_ok, errors, power, spur, gate_ok, start_ok, frequency):
        self.count_ok, self.sign_ok, self.errors, self.power, self.spur = count_ok, sign_ok, errors, power, spur
        self.gate_ok, self.start_ok, self.frequency = gate_ok, start_ok, frequency


def gate(corner, fit, code):
    """Transistor ring at the lock code against the behavioural ring with the samplers' clock held
    high, the ring's frequency with the samplers clocked, and the loop run's start state"""
    folder = corner.folder
    kit = tuning.kit_include(corner, GATE_CELLS)
    simlib.run(folder, "gate", gate_deck(corner, fit, code, kit, presets.bias_point(corner)), stop_time=GATE_STOP)
    names, kinds, values = startstate.read_raw(folder / "gate.raw")
    time_axis = startstate.column(names, values, "time")
    keep = numpy.concatenate(([True], numpy.diff(time_axis) > 0))
    values, time_axis = values[keep], time_axis[keep]

    def wave(name):
        return startstate.column(names, values, name)

    ring = measure.edge_times(time_axis, wave("ph0"), wave("ph180"), +1)
    divided = measure.crossings(time_axis, wave("div_out"), corner.vdd / 2, +1)
    if len(ring) < 6 or not len(divided):
        raise simlib.SimulationError("gate: the ring or the divider does not run")

    # one whole clocked reference cycle at the samplers, then the held count
    clocked_edges = ring[(ring >= GATE_COUNT + fit.reference_delay)
                         & (ring <= GATE_COUNT + fit.reference_delay + 1 / REF_HZ)]
    held_edges = ring[ring >= GATE_HELD]
    if len(clocked_edges) < 6 or len(held_edges) < 6:
        raise simlib.SimulationError("gate: too few ring edges in the clocked or the held count")
    clocked, frequency = measure.frequency(clocked_edges), measure.frequency(held_edges)
    half = len(held_edges) // 2
    drift = measure.frequency(held_edges[half - 1:]) / measure.frequency(held_edges[:half + 1]) - 1
    inside = (time_axis >= held_edges[0]) & (time_axis <= held_edges[-1])
    mean = {name: float(numpy.mean(wave(probe)[inside])) for name, probe in
            (("vbp", "vbp"), ("vbpf", "vbpf"), ("vbn", "vbn"), ("vp", "vp"), ("vring", "vring"),
             ("dac_gate", "xdac.gate"))}
    parameters = fit.oscillator()
    behavioural = parameters["f0"] * (1 + parameters["kdac"] * (code - parameters["code0"])
                                      + parameters["kvp"] * (mean["vp"] - parameters["vp0"]))
    error = frequency / behavioural - 1
    print(f"loop: gate run at code {code}: transistor ring {frequency / 1e9:.5f} GHz with the samplers' clock held "
          f"high, behavioural ring {behavioural / 1e9:.5f} GHz, error {error * 100:+.4f}% (limit "
          f"{GATE_TOLERANCE * 100:.2f}%), drift over the count {drift * 100:+.4f}%", flush=True)
    print(f"loop: gate run with the samplers clocked over one reference cycle: {clocked / 1e9:.5f} GHz, "
          f"{(clocked / frequency - 1) * 100:+.4f}% against the held clock", flush=True)
    print(f"gate_error_pct = {error * 100:.4f}")
    print(f"gate_clocked_pct = {(clocked / frequency - 1) * 100:.4f}")

    # start LEAD before the aligned ring edge of a terminal count, with the divider low
    aligned = [ring[ring < each][-1] for each in divided if ring[0] < each and ring[ring < each][-1] - LEAD >= GATE_HELD]
    if not aligned:
        raise simlib.SimulationError("gate: no terminal count late enough in the run for the start state")
    index = startstate.start_index(time_axis, wave("div_out"), corner.vdd, GATE_HELD, aligned[0] - LEAD)
    start = rename(startstate.voltages_at(names, kinds, values, index), GATE_NETS, GATE_BLOCKS)
    begin = time_axis[index]
    print(f"loop: start state at {begin * 1e9:.4f} ns of the gate run, {len(start)} nodes, aligned edge "
          f"{(aligned[0] - begin) * 1e12:.1f} ps later", flush=True)
    return {"f": frequency, "clocked": clocked, "ok": abs(error) <= GATE_TOLERANCE, "error": error, "mean": mean,
            "start": start, "aligned": aligned[0] - begin, "period": 1 / frequency}


def whole_periods(time_axis, centres, period):
    """Reference periods centred on the given edges that lie wholly inside the record"""
    centres = numpy.asarray(centres)
    inside = (centres - period / 2 >= time_axis[0]) & (centres + period / 2 <= time_axis[-1])
    if not numpy.any(inside):
        raise ValueError("no whole reference period in the record")
    return int(numpy.sum(inside))


def window_means(time_axis, table, start, stop):
    inside = (time_axis >= start) & (time_axis <= stop)
    if inside.sum() < 10:
        raise simlib.SimulationError("too few points in a check window")
    return {name: float(numpy.mean(table[probe][inside])) for name, probe in NODE_PROBES.items()}


def transistor_check(corner, fit, lock, cycles, offset=25e-12):
    """Reference cycles on transistors alone, started in lock from the settling run's accumulator
    and sigma-delta state, one uncounted reference edge at the lock phase and then a phase offset"""
    folder = corner.folder
    code, fraction = lock.acc >> 6, lock.acc & 63
    print(f"loop: transistor run from code {code} with fraction {fraction}/64 and sigma-delta state {lock.sigma}",
          flush=True)
    logic_model(folder, presets.build_logic_path(folder, fit.coarse, fit.band, code, RATIO, locked=True,
                                                 fraction=fraction, sigma=lock.sigma))
    probes = CHECK_PROBES + ["isupply"]
    used = cpu_minutes()

    # gate run, then the operating point of the current blocks at the lock code
    static = gate(corner, fit, code)
    gate_cpu = (cpu_minutes() - used) * 60
    print(f"loop: gate run {gate_cpu:.0f} CPU-seconds", flush=True)
    progress("gate run done, transistor run next")
    print(f"gate_cpu_s = {gate_cpu:.1f}")
    point = presets.current_point(corner, fit, code, static["mean"]["vring"])
    reference_values = {name: point[name] for name in ("vbp", "vbpf", "vbn", "vp")}
    reference_values.update(dac_gate=point["xdac.gate"], vring=static["mean"]["vring"])
    print(startstate.table(startstate.compare(reference_values, static["mean"], NODE_LIMITS),
                           "loop: gate run means against the operating point of the current blocks"), flush=True)

    # hold the lines, the gate run's blocks, the rest of the logic-level blocks and the pump
    start = {name: value for name, value in point.items() if name.startswith("xpump.")}
    start = {f"xtop.{name}": value for name, value in start.items() if "#" not in name}
    start.update(rename(fit.start, REST_NETS, REST_BLOCKS))
    start.update(static["start"])
    start.update({line: level * corner.vdd for line, level in line_levels(fit, code).items()})
    start["vdd"] = corner.vdd

    # leave free the nodes that only resistors and capacitors touch, because every held node
    # costs each iteration of the operating point a pass over the whole node list
    netlists = [corner.merged or corner.netlist, corner.kit(ROOT / "build/netlists/kit.spice"),
                ROOT / "spice/ring.spice", ROOT / "spice/qclk_analog.spice"]
    passive = startstate.passive_nodes([Path(path).read_text() for path in netlists], "qclk_analog", "xtop.")
    held = {name: value for name, value in start.items() if name not in passive}
    print(f"loop: {len(held)} of {len(start)} start nodes held, the rest only touch resistors and capacitors",
          flush=True)

    # logic lines held at their lock levels through the logic's first picoseconds
    levels = line_levels(fit, code)
    levels["lock"] = 1
    (folder / "logic_start.spice").write_text(logic_start(levels, corner.vdd))

    # Reference edges on the terminal counts. The first one, at the lock phase, is not counted: the
    # replica, PFD and pump start from an operating point, and their first pulse came 13 to 23 ps
    # early. The counted edges then come late by the offset, so the ring starts early by it.
    first = static["aligned"] - fit.reference_delay
    edges = [first] + [first + offset + cycle / REF_HZ for cycle in range(1, cycles + 2)]
    stop = edges[-1] + 0.6 / REF_HZ
    before = cpu_minutes()
    simlib.run(folder, "check", check_deck(corner, edges, stop, CHECK_PROBES, held), stop_time=stop)
    print(f"loop: transistor run {(cpu_minutes() - used) * 60:.0f} CPU-seconds with the gate run", flush=True)
    print(f"transistor_cpu_s = {(cpu_minutes() - before) * 60:.1f}")
    time_axis, table = waves(folder, probes)
    ref, period, every_error, bits = trajectory(corner, time_axis, table, "xtop.ph0", "xtop.ph180", "xtop.refs")
    if len(ref) != cycles + 2:
        raise simlib.SimulationError(f"check: {len(ref)} sampler clock edges in the record, not {cycles + 2}")
    errors = every_error[1:]
    ring = measure.edge_times(time_axis, table["xtop.ph0"], table["xtop.ph180"], +1)
    divided = measure.crossings(time_axis, table["div_out"], corner.vdd / 2, +1)
    counts = [int(numpy.sum((ring > a) & (ring <= b))) for a, b in zip(divided[:-1], divided[1:])]
    count_ok = len(counts) >= cycles - 1 and all(count == 6 + RATIO for count in counts)
    sign_ok = bool(abs(errors[-3:]).mean() < 0.5 * abs(errors[0]))
    print(f"loop: transistor run, cycles counted {counts}, error at the uncounted edge "
          f"{every_error[0] * 1e12:.1f} ps, counted errors (ps) {numpy.round(errors * 1e12, 1).tolist()}", flush=True)
    bits["early"] = sample_early(time_axis, table["early"], ref, corner.vdd)
    codes = edge_codes(time_axis, table["code"], ref)
    numpy.savetxt(folder / "check_trajectory.txt", numpy.column_stack(
        [ref, every_error, bits["i_bit"], bits["q_bit"], bits["w_bit"], bits["early"], codes]),
        header="ref_s error_s i q w early code", fmt=["%.12e", "%.6e", "%d", "%d", "%d", "%d", "%d"])

    # pump pulses against refs at every edge, the first being uncounted; DN also against the
    # ring's edge, since it follows the divider
    window = 0.5 / REF_HZ
    try:
        up = startstate.pulse_rises(time_axis, table["xtop.up"], corner.vdd / 2, ref, window)
        dn = startstate.pulse_rises(time_axis, table["xtop.dn"], corner.vdd / 2, ref - PULSE_LEAD, window) - PULSE_LEAD
    except ValueError as error:
        raise simlib.SimulationError(f"check: {error}") from None
    after_ring = dn + every_error
    print(f"loop: UP rises after refs (ps), uncounted edge first: {numpy.round(up * 1e12, 2).tolist()}", flush=True)
    print(f"loop: DN rises after refs (ps), uncounted edge first: {numpy.round(dn * 1e12, 2).tolist()}", flush=True)
    print(f"loop: DN rises after the ring's aligned edge (ps): {numpy.round(after_ring * 1e12, 2).tolist()}",
          flush=True)
    up_first, dn_first = startstate.first_cycle_offset(up[1:]), startstate.first_cycle_offset(after_ring[1:])
    pulse_ok = max(abs(up_first), abs(dn_first)) <= FIRST_PULSE_LIMIT
    print(f"loop: first counted pulse against the later ones: UP {up_first * 1e12:+.2f} ps, DN after the ring "
          f"{dn_first * 1e12:+.2f} ps, limit {FIRST_PULSE_LIMIT * 1e12:.0f} ps, "
          f"{'within' if pulse_ok else 'NOT within'}", flush=True)
    print(f"first_up_offset_ps = {up_first * 1e12:.2f}")
    print(f"first_dn_offset_ps = {dn_first * 1e12:.2f}")

    # Print every ring period with the level of refs, so that a step at its edges shows
    periods, levels = measure.period_record(ring, time_axis, table["xtop.refs"], corner.vdd / 2)
    state = {1: "high", 0: "low", -1: "switching"}
    for begin, length, level in zip(ring[:-1], periods, levels):
        print(f"loop: ring period from {begin * 1e9:.4f} ns, {length * 1e12:.2f} ps, refs {state[level]}", flush=True)
    for level, label in ((1, "high"), (0, "low")):
        if numpy.any(levels == level):
            print(f"period_refs_{label}_ps = {numpy.mean(periods[levels == level]) * 1e12:.3f}")

    # start and end against the operating point: the free-running ring before the first reference
    # edge, and the last counted cycle
    free = ring[ring < ref[0]]
    if len(free) < 3:
        raise simlib.SimulationError("check: fewer than three ring edges before the first reference edge")
    start_period = float(numpy.mean(numpy.diff(free)))
    last = ring[(ring >= ref[-2]) & (ring <= ref[-1])]
    end_period = float(numpy.mean(numpy.diff(last)))
    start_ok = True
    for label, (begin, end), ring_period in (("first", (ref[1], ref[2]), start_period),
                                             ("last", (ref[-2], ref[-1]), end_period)):
        rows = startstate.compare(reference_values, window_means(time_axis, table, begin, end), NODE_LIMITS)
        print(startstate.table(rows, f"loop: {label} counted cycle against the operating point of the current "
                                     f"blocks"), flush=True)
        period_error = ring_period / static["period"] - 1
        print(f"{'start' if label == 'first' else 'end'}_period_error_pct = {period_error * 100:.4f}")
        if label == "first":
            start_ok = all(row[-1] for row in rows) and abs(period_error) <= PERIOD_LIMIT
    print(f"loop: transistor part {(cpu_minutes() - used) * 60:.0f} CPU-seconds", flush=True)

    # standing PFD error over every reference period of the record, and the PFD's null against
    # the sampler's from the same periods, which the start offset's decay does not bias
    null = None
    try:
        whole = whole_periods(time_axis, ref[1:], 1 / REF_HZ)
        pfd = measure.pfd_error(time_axis, table["xtop.up"], table["xtop.dn"], corner.vdd / 2, ref, 1 / REF_HZ,
                                cycles=whole)
        print(f"loop: standing PFD error over the transistor run's last {whole} reference periods", flush=True)
        print(f"pfd_error_ps = {pfd * 1e12:.2f}", flush=True)
        widths = [measure.pfd_error(time_axis, table["xtop.up"], table["xtop.dn"], corner.vdd / 2, [centre],
                                    1 / REF_HZ, cycles=1) for centre in ref[-whole:]]
        print(f"loop: UP less DN (ps) {numpy.round(numpy.asarray(widths) * 1e12, 2).tolist()}", flush=True)
        null, slope = measure.pfd_null(errors[-whole:], widths)
        print(f"loop: the PFD balances at a sampler error of {null * 1e12:.2f} ps, UP less DN moving "
              f"{slope:.2f} ps a picosecond of error", flush=True)
        print(f"pfd_null_ps = {null * 1e12:.2f}", flush=True)
    except ValueError as error:
        print(f"loop: no PFD error figure from the transistor run: {error}", flush=True)

    window = (ref[-5], ref[-1])
    power = measure.power(time_axis, -table["isupply"], corner.vdd, *window)
    tail = time_axis >= ref[0]
    try:
        spur = measure.spur_dbc(time_axis[tail], table["clk0"][tail], 1 / period, REF_HZ)
    except ValueError as error:
        print(f"loop: no spur figure: {error}", flush=True)
        spur = None
    check = Check(count_ok, sign_ok, errors, power, spur, static["ok"], start_ok, static["clocked"])
    check.pulse_ok, check.codes, check.bits, check.null = pulse_ok, codes, bits, null
    return check


def bit_rows(bits):
    """Sampler and early bits of each reference edge as rows of (i, q, w, early)"""
    return numpy.column_stack([bits[name] for name in ("i_bit", "q_bit", "w_bit", "early")])


def model_bench():
    """The model bench's script, loaded by path because the loop model package has its name"""
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).with_name("model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def write_trajectories(path, columns, header):
    numpy.savetxt(path, numpy.column_stack(columns), header=header, fmt="%.6e")


def settled_tail(params, fit, errors, codes):
    """Mean of the settling run's last 32 errors, where the model's own run settles within 0.3 ps

    The model runs on from the settling run's last code for ten times the run's length; its tail
    counts as settled when the mean of the same 32 cycles lies within 0.3 ps of its long-run mean.
    """
    cycles = len(errors) - STEP_EDGE
    longer = simulate(params, errors[STEP_EDGE], on_frequency_code(fit), int(codes[STEP_EDGE]), 10 * cycles)
    tail = float(numpy.mean(longer.errors[cycles - 32:cycles]))
    settled = float(numpy.mean(longer.errors[-256:]))
    print(f"loop: model's mean over the run's last 32 cycles {tail * 1e12:.2f} ps, long-run mean "
          f"{settled * 1e12:.2f} ps", flush=True)
    return abs(tail - settled) <= 0.3e-12


def main():
    corner = simlib.Corner(merged=True)
    print(f"loop: {corner.name}, wire {corner.wire:g}: loop model parameters from the blocks", flush=True)
    params = reused(corner, "model", lambda: model_bench().characterise(corner))
    progress("model parameters done, preset search next")
    print(f"loop: characterising the blocks for {TARGET_HZ / 1e9:.1f} GHz", flush=True)
    fit = reused(corner, "presets", lambda: presets.characterise(corner, TARGET_HZ, RATIO))
    progress(f"preset search done: coarse {fit.coarse}, band {fit.band}, DAC {fit.dac} "
             f"({fit.frequency / 1e9:.4f} GHz)")
    print(f"presets_cpu_min = {cpu_minutes():.2f}")

    # the model takes the window delay from this bench's divider run
    params = dataclasses.replace(params, window_delay_s=fit.twin)
    print(f"loop: model g {params.loop_gain:.4f}, k {params.dac_gain_s * 1e12:.4f} ps per LSB per cycle, "
          f"window delay {params.window_delay_s * 1e12:.1f} ps", flush=True)
    print(f"model_loop_gain = {params.loop_gain:.4f}")

    # settling run, and the model beside it from the run's own step
    cycles = settle_cycles(params, fit)
    progress(f"settling run of {cycles} cycles next")
    period, errors, bits, code, codes = settle(corner, fit, cycles)
    locked = measure.locked(bits["w_bit"], bits["q_bit"], errors, period)
    progress(f"settling run done, locked = {int(locked)}, gate run next")
    unwrapped = numpy.unwrap(errors * 2 * math.pi / period) * period / (2 * math.pi)
    unwrapped += round((errors[STEP_EDGE - 1] - STEP_PERIODS * period - unwrapped[STEP_EDGE]) / period) * period
    modelled, measured, rms, relative = compare.settle_comparison(params, unwrapped, codes, STEP_EDGE,
                                                                  on_frequency_code(fit))
    write_trajectories(corner.folder / "model_settle_trajectory.txt",
                       [numpy.arange(len(modelled)) + STEP_EDGE, measured, modelled], "cycle run_s model_s")
    print(f"loop: settling run against the model from its step, error (ps) every 8th cycle: run "
          f"{numpy.round(measured[::8] * 1e12, 1).tolist()}, model {numpy.round(modelled[::8] * 1e12, 1).tolist()}",
          flush=True)
    print(f"settle_model_rms_ps = {rms * 1e12:.3f}")
    print(f"settle_model_rms_pct = {relative * 100:.2f}")
    print(f"settle_loop_gain = {agreement.loop_gain(measured[:compare.settling_interval(measured)]):.4f}")
    tail = None
    if settled_tail(params, fit, unwrapped, codes):
        tail = measure.static_phase_error(errors)
        print(f"settle_tail_ps = {abs(tail) * 1e12:.3f}")
    else:
        print("loop: the model's tail is not settled within 0.3 ps at the run's end, so the settling run's tail "
              "mean is not given")

    # ten cycles on transistors from the settling run's accumulator and sigma-delta state, which the
    # logic replayed from the run's own bits must give at every edge
    lock = types.SimpleNamespace()
    lock.acc, lock.sigma = compare.lock_state(params, fit.dac, bit_rows(bits), codes, SETTLE_FIRST_STEP)
    print(f"loop: the logic replayed from the settling run's bits gives its {len(codes)} codes, and ends with "
          f"the accumulator at {lock.acc / 64:.4f} and the sigma-delta at {lock.sigma}", flush=True)
    check = transistor_check(corner, fit, lock, CHECK_CYCLES)
    progress(f"transistor run done, count {'right' if check.count_ok else 'WRONG'}, correction "
             f"{'right' if check.sign_ok else 'WRONG'}, sampler's static phase next")

    reasons = [reason for reason, ok in (("settling run not locked", locked),
                                         ("transistor ring off the behavioural ring at the lock code", check.gate_ok),
                                         ("transistor run's start off its operating point", check.start_ok),
                                         ("first counted pump pulse off the later ones", check.pulse_ok),
                                         ("divider count wrong", check.count_ok),
                                         ("correction of the wrong sign or too small", check.sign_ok)) if not ok]
    if reasons:
        print(f"loop: not locked: {'; '.join(reasons)}")
    print(f"locked = {int(not reasons)}")

    # The ten-cycle run settles where the proportional path alone balances its start, which is
    # for diagnosis only: over ten cycles the integral path moves the code by one LSB at most
    settled, ratio, residual = agreement.settled_fit(check.errors)
    print(f"loop: transistor run settles at {settled * 1e12:.2f} ps, decaying by {ratio:.3f} a cycle, fit "
          f"residual {residual * 1e12:.3f} ps rms: the proportional path's null", flush=True)
    print(f"proportional_null_ps = {settled * 1e12:.3f}")
    print(f"proportional_fit_residual_ps = {residual * 1e12:.3f}")

    # Static phase error at the in-phase sampler's decision instant, with the settling run's tail
    # beside it. A failed run there leaves the row without its figure, and the bench prints the
    # rest before it stops with the error.
    failed = None
    try:
        static = sampler_phase.report(corner, fit, params, on_frequency_code(fit), check.null)
    except (simlib.SimulationError, ValueError) as error:
        print(f"loop: no static phase error: {error}", flush=True)
        failed, static = error, None
    progress("sampler's static phase done")
    if static is not None and tail is not None:
        print(f"loop: settling run's tail mean {tail * 1e12:+.2f} ps against a mean offset of {static[0] * 1e12:+.2f} ps "
              f"at the sampler", flush=True)

    # model against the transistor run from its first counted cycle, with the logic's start state,
    # the gate run's frequency at the integer code and the PFD's null from the run
    code = lock.acc >> 6
    drift = (check.frequency / REF_HZ - (6 + RATIO)) / check.frequency
    code_zero = code - drift / params.dac_gain_s
    if check.null is None:
        raise simlib.SimulationError("check: no PFD null from the transistor run for the model")
    compare.locked_replay(params, lock.acc, lock.sigma, bit_rows(check.bits), check.codes, LOCKED_FIRST_STEP)
    print(f"loop: the logic replayed from the transistor run's bits gives its codes "
          f"{check.codes.tolist()}", flush=True)
    modelled, total, rms, gain = compare.check_comparison(params, check.errors, lock.acc, lock.sigma, code_zero,
                                                          check.null, LOCKED_FIRST_STEP - 2)
    write_trajectories(corner.folder / "model_check_trajectory.txt",
                       [numpy.arange(len(modelled)), check.errors, modelled], "cycle run_s model_s")
    interval = max(compare.settling_interval(check.errors - check.null), 4)
    print(f"loop: transistor run against the model, error (ps): run {numpy.round(check.errors * 1e12, 1).tolist()}, "
          f"model {numpy.round(modelled * 1e12, 1).tolist()}; drift {drift * 1e12:+.2f} ps a cycle at code {code}, "
          f"PFD null {check.null * 1e12:+.2f} ps", flush=True)
    print(f"loop: over the first {interval} cycles the RMS difference is {rms:.1f}% of the start offset, and the "
          f"per-cycle gain {agreement.loop_gain(check.errors[:interval]):.4f} on transistors against "
          f"{agreement.loop_gain(modelled[:interval]):.4f} in the model ({gain:.1f}%)", flush=True)
    print(f"check_loop_gain = {agreement.loop_gain(check.errors[:interval]):.4f}")
    print(f"check_model_loop_gain = {agreement.loop_gain(modelled[:interval]):.4f}")
    print(f"model_error_pct = {total:.2f}")

    print(f"power_mw = {check.power * 1e3:.4f}")
    if check.spur is not None:
        print(f"spur_dbc = {check.spur:.2f}")
    print(f"loop: {cpu_minutes():.1f} CPU minutes in ngspice for this corner")
    if failed is not None:
        raise failed


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimulationError, ValueError) as error:
        print(f"loop: {error}")
        sys.exit(1)
    finally:
        simlib.report_cpu()

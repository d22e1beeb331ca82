#!/usr/bin/env python3
"""Closed-loop bench"""
import os
import resource
import shutil
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import presets  # noqa: E402
import simlib  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 400e6
RATIO = 2
TARGET_HZ = REF_HZ * (6 + RATIO)
STEP_PERIODS = 1.25
SETTLE_CYCLES = int(os.environ.get("QCLK_SETTLE_CYCLES", "48"))
CHECK_CYCLES = 10
MAX_STEP = 4e-12
# Gear damps the stiff internal nodes of the kit cells, which ring under trap, and it can be used
# because the stand-in's ring is a phase integrator. Steps above 4 ps still stop the run.
SETTLE_MAX_STEP = float(os.environ.get("QCLK_SETTLE_MAX_STEP", "4e-12"))
SETTLE_METHOD = "method=gear maxord=2 klu"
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
    return [(cycle + 0.5) / REF_HZ + (shift if cycle >= 2 else 0.0) for cycle in range(cycles + 1)]


def logic_model(folder, library):
    """Copy the logic library into the run folder, so the deck names it by a short relative path"""
    shutil.copy(library, Path(folder) / "qclk_cosim.so")
    (Path(folder) / "logic_model.spice").write_text(
        '.model qclk_logic_lib d_cosim simulation="./qclk_cosim.so" delay=1e-12\n')


def control(probes, stop, supply, max_step=MAX_STEP, method="method=trap"):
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
             f".include {ROOT}/build/netlists/kit.spice",
             f".include {ROOT}/spice/behavioural/oscillator.spice",
             ".include logic_model.spice",
             f".include {ROOT}/spice/logic_cosim.spice",
             "",
             "* supply and reference through kit inverters",
             "vsupply vdd 0 {vdd}",
             f"vrefsrc refsrc 0 PWL({reference(corner.vdd, edges)})",
             "xrefin1 0 vdd refsrc refn INVx1_ASAP7_75t_L",
             "xrefin2 0 vdd refn ref INVx2_ASAP7_75t_L",
             "xrefa 0 vdd ref refb INVx2_ASAP7_75t_L",
             "xrefs 0 vdd refb refs INVx4_ASAP7_75t_L",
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
             "xrep vdd 0 ref ref_d replica",
             "xpfd vdd 0 ref_d div_out up upb dn dnb early pfd",
             "xsami vdd 0 refs ph0 ph180 i_bit i_bitb sampler",
             "xsamq vdd 0 refs ph90 ph270 q_bit q_bitb sampler",
             "xsamw vdd 0 refs win winb w_bit w_bitb sampler",
             *[f"cw_{net} {net} 0 {{cwire*wire}}" for net in
               ("vbp", "vbpf", "vbn", "vp", "up", "upb", "dn", "dnb", "ref_d", "refb", "refs", "i_bitb", "q_bitb", "w_bitb")],
             "",
             f".ic v(xosc.phase)={lead:.6f}",
             *start_lines(fit, "", ("xbias", "xpump", "xrep", "xpfd", "xsami", "xsamq", "xsamw")),
             *control(probes, stop, supply=False, max_step=SETTLE_MAX_STEP, method=SETTLE_METHOD)]
    return "\n".join(lines), stop


def start_lines(fit, prefix, blocks):
    """Initial voltages of the current blocks and bias nets from the preset operating point"""
    names = [name for name in sorted(fit.start) if "#" not in name
             and (name.split(".")[0] in blocks or name in ("vp", "vbp", "vbpf", "vbn"))]
    # uic takes each capacitor's start from its node voltages, so vdd must be given too
    text = [f"v({prefix if name != 'vp' else ''}{name})={fit.start[name]:.6f}" for name in names]
    text.append(f"v(vdd)={fit.vdd:.4f}")
    return [wrap(text[index:index + 40], ".ic") for index in range(0, len(text), 40)]


SETTLE_PROBES = ["ph0", "ph180", "refs", "i_bit", "q_bit", "w_bit", "code", "vp"]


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


def trajectory(corner, time_axis, table, plus="ph0", minus="ph180", clock="refs"):
    """Phase error at the sampler and the sampler bits, one entry per reference edge"""
    vdd = corner.vdd
    ring = measure.edge_times(time_axis, table[plus], table[minus], +1)
    ref = measure.crossings(time_axis, table[clock], vdd / 2, +1)
    ref = ref[(ref > ring[0]) & (ref < ring[-1])]
    period = 1 / measure.frequency(ring[len(ring) // 2:])
    errors = numpy.asarray(measure.phase_error(ring, ref, period))
    bits = {name: sample_bits(time_axis, table[name], ref, vdd) for name in ("i_bit", "q_bit", "w_bit")}
    count = min(len(errors), *(len(value) for value in bits.values()))
    return ref[:count], period, errors[:count], {name: value[:count] for name, value in bits.items()}


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def settle(corner, fit):
    """Settling run from preset codes with a phase error of 1.25 ring periods"""
    folder = corner.folder
    logic_model(folder, fit.logic)

    # natural start error from a short run, then move the reference to give the step
    text, stop = settle_deck(corner, fit, reference_edges(4, 0.0), SETTLE_PROBES)
    simlib.run(folder, "settle_start", text, stop_time=stop)
    time_axis, table = waves(folder, SETTLE_PROBES)
    _, period, errors, _ = trajectory(corner, time_axis, table)
    shift = (-STEP_PERIODS * period - errors[-1] + 0.5 / REF_HZ) % (1 / REF_HZ) - 0.5 / REF_HZ
    print(f"loop: natural start error {errors[-1] * 1e12:.1f} ps, reference moved by {shift * 1e12:.1f} ps",
          flush=True)

    text, stop = settle_deck(corner, fit, reference_edges(SETTLE_CYCLES, shift), SETTLE_PROBES)
    simlib.run(folder, "settle", text, stop_time=stop)
    time_axis, table = waves(folder, SETTLE_PROBES)
    ref, period, errors, bits = trajectory(corner, time_axis, table)
    numpy.savetxt(folder / "settle_trajectory.txt", numpy.column_stack(
        [ref, errors, bits["i_bit"], bits["q_bit"], bits["w_bit"]]), header="ref_s error_s i q w")
    code = numpy.interp(ref[-1], time_axis, table["code"])
    print(f"loop: settling run, errors (ps) start {numpy.round(errors[2:7] * 1e12, 1).tolist()}, "
          f"end {numpy.round(errors[-5:] * 1e12, 1).tolist()}, final code {code:.0f}", flush=True)
    return period, errors, bits, code


CLEARING_EDGE = 0.3e-9
CHECK_PROBES = ["xtop.ph0", "xtop.ph180", "xtop.refs", "i_bit", "q_bit", "w_bit", "div_out", "clk0", "vp"]
THERM = [f"t{k}" for k in range(1, 64)]
LSB = [f"b{k}" for k in range(4)]
BAND = [f"band{k}" for k in range(5)]
RING_START = {"ph0": 0.5, "ph45": 0.0, "ph90": 0.0, "ph135": 0.0, "ph180": 0.5, "ph225": 1.0, "ph270": 1.0,
              "ph315": 1.0}


def check_deck(corner, fit, edges, stop, probes):
    """Whole loop on transistors, with the logic in co-simulation, started from preset codes and voltages"""
    start = [f"v(xtop.{node})={level * fit.vring:.4f}" for node, level in RING_START.items()]
    start.append(f"v(vring)={fit.vring:.5f}")

    # The co-simulated logic reads 0 at time zero and gives its preset codes 5 ps later, so the
    # logic lines start at their preset levels to keep the DAC's gate line from a full-scale step.
    levels = dict(zip(THERM + LSB, presets.code_lines(fit.dac)))
    levels.update({f"band{bit}": (fit.band >> bit) & 1 for bit in range(5)})
    levels.update({"coarse0": fit.coarse & 1, "coarse1": fit.coarse >> 1, "ratio0": RATIO & 1, "ratio1": RATIO >> 1,
                   "en": 1, "settle": 0, "kick": 0, "pump_en": 1, "div_en": 1})
    start += [f"v({line})={level * corner.vdd:.4f}" for line, level in levels.items()]
    reference_line = f"vrefsrc refsrc 0 PWL({reference(corner.vdd, edges)})"
    lines = [f"* qclk closed loop on transistors, {corner.name}",
             corner.includes().rstrip(),
             f".include {ROOT}/build/netlists/kit.spice",
             f".include {ROOT}/spice/ring.spice",
             f".include {ROOT}/spice/qclk_analog.spice",
             ".include logic_model.spice",
             f".include {ROOT}/spice/logic_cosim.spice",
             "",
             "* supply and reference through kit inverters",
             "vsupply vdd 0 {vdd}",
             reference_line,
             "xrefin1 0 vdd refsrc refn INVx1_ASAP7_75t_L",
             "xrefin2 0 vdd refn ref INVx2_ASAP7_75t_L",
             "",
             "* logic in co-simulation, kit inverters on its outputs",
             wrap(["vdd", "0", "ref", "i_bit", "q_bit", "w_bit", "early", "div_out"] + THERM + LSB + BAND
                  + "coarse0 coarse1 ratio0 ratio1 en settle kick pump_en div_en lock lol cal_fail".split()
                  + ["qclk_logic_spice"], "xlogic"),
             "",
             "* analog top",
             wrap(["vdd", "0", "ref", "en", "settle", "kick", "pump_en", "div_en", "coarse0", "coarse1"] + BAND
                  + ["ratio0", "ratio1"] + THERM + LSB
                  + "clk0 clk90 clk180 clk270 i_bit q_bit w_bit early div_out vring vp qclk_analog".split(), "xtop"),
             "",
             wrap(start, ".ic"),
             *start_lines(fit, "xtop.", presets.BLOCKS),
             *control(probes, stop, supply=True)]
    return "\n".join(lines)


class Check:
    """Outcome of the transistor run"""

    def __init__(self, count_ok, sign_ok, errors, power, spur):
        self.count_ok, self.sign_ok, self.errors, self.power, self.spur = count_ok, sign_ok, errors, power, spur


def transistor_check(corner, fit, code, cycles, offset=25e-12):
    """Ten reference cycles on transistors alone, started in lock with a small phase offset"""
    folder = corner.folder
    logic_model(folder, presets.build_logic(folder, fit, code, RATIO))
    probes = CHECK_PROBES + ["isupply"]

    # The divider's release from reset can give one early output edge, so a first reference edge
    # clears the PFD after it. The first aligned edge then comes from a short run with only that edge.
    clearing = [CLEARING_EDGE]
    stop = 3.5e-9
    simlib.run(folder, "check_start", check_deck(corner, fit, clearing, stop, CHECK_PROBES), stop_time=stop)
    time_axis, table = waves(folder, probes)
    ring = measure.edge_times(time_axis, table["xtop.ph0"], table["xtop.ph180"], +1)
    divided = measure.crossings(time_axis, table["div_out"], corner.vdd / 2, +1)
    divided = divided[divided > ring[1]] if len(ring) > 1 else divided[:0]
    if not len(divided):
        raise simlib.SimulationError("check_start: the divider gave no output edge after the ring started")
    aligned = ring[ring < divided[0]][-1]
    period = 1 / measure.frequency(ring[-5:])
    ratio = 6 + RATIO
    print(f"loop: transistor start, ring at {1 / period / 1e9:.4f} GHz, first aligned edge at "
          f"{aligned * 1e9:.3f} ns", flush=True)

    # reference edges on the terminal counts from the first on, the ring early by the offset
    first = aligned + offset - fit.reference_delay
    edges = clearing + [first + cycle / REF_HZ for cycle in range(cycles + 1)]
    stop = edges[-1] + 0.6 / REF_HZ
    simlib.run(folder, "check", check_deck(corner, fit, edges, stop, CHECK_PROBES), stop_time=stop)
    time_axis, table = waves(folder, probes)
    ref, period, errors, bits = trajectory(corner, time_axis, table, "xtop.ph0", "xtop.ph180", "xtop.refs")
    ring = measure.edge_times(time_axis, table["xtop.ph0"], table["xtop.ph180"], +1)
    divided = measure.crossings(time_axis, table["div_out"], corner.vdd / 2, +1)
    counts = [int(numpy.sum((ring > a) & (ring <= b))) for a, b in zip(divided[:-1], divided[1:])]
    count_ok = len(counts) >= cycles - 1 and all(count == ratio for count in counts)
    sign_ok = bool(abs(errors[-3:]).mean() < 0.5 * abs(errors[0]))
    print(f"loop: transistor run, cycles counted {counts}, errors (ps) {numpy.round(errors * 1e12, 1).tolist()}",
          flush=True)
    numpy.savetxt(folder / "check_trajectory.txt", numpy.column_stack(
        [ref, errors, bits["i_bit"], bits["q_bit"], bits["w_bit"]]), header="ref_s error_s i q w")

    window = (ref[-5], ref[-1])
    power = measure.power(time_axis, -table["isupply"], corner.vdd, *window)
    tail = time_axis >= ref[0]
    try:
        spur = measure.spur_dbc(time_axis[tail], table["clk0"][tail], 1 / period, REF_HZ)
    except ValueError as error:
        print(f"loop: no spur figure: {error}", flush=True)
        spur = None
    return Check(count_ok, sign_ok, errors, power, spur)


def main():
    corner = simlib.Corner()
    print(f"loop: {corner.name}, wire {corner.wire:g}: characterising the blocks for {TARGET_HZ / 1e9:.1f} GHz",
          flush=True)
    fit = presets.characterise(corner, TARGET_HZ, RATIO)
    print(f"loop: preset coarse {fit.coarse}, band {fit.band}, DAC {fit.dac} "
          f"({fit.frequency / 1e9:.4f} GHz), {cpu_minutes():.1f} CPU minutes so far", flush=True)

    period, errors, bits, code = settle(corner, fit)
    locked = measure.locked(bits["w_bit"], bits["q_bit"], errors, period)
    print(f"loop: settling run locked = {int(locked)}, {cpu_minutes():.1f} CPU minutes so far", flush=True)

    check = transistor_check(corner, fit, int(round(code)), CHECK_CYCLES)
    print(f"loop: transistor run, count {'right' if check.count_ok else 'WRONG'}, correction "
          f"{'right' if check.sign_ok else 'WRONG'}, {cpu_minutes():.1f} CPU minutes so far", flush=True)

    print(f"locked = {int(locked and check.count_ok and check.sign_ok)}")
    tail = bits["i_bit"][-32:]
    drift = abs(numpy.polyfit(numpy.arange(32), errors[-32:], 1)[0]) * 32
    if tail.min() == tail.max() or drift > 2e-12:
        print(f"loop: static phase error not settled (i_bit {'toggles' if tail.min() != tail.max() else 'stuck'}, "
              f"drift {drift * 1e12:.1f} ps over 32 cycles), so no figure is given")
    else:
        print(f"static_phase_error_ps = {abs(measure.static_phase_error(errors)) * 1e12:.3f}")
    print(f"power_mw = {check.power * 1e3:.4f}")
    if check.spur is not None:
        print(f"spur_dbc = {check.spur:.2f}")
    print(f"loop: {cpu_minutes():.1f} CPU minutes in ngspice for this corner")


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimulationError, ValueError) as error:
        print(f"loop: {error}")
        sys.exit(1)

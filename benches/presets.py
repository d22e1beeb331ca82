"""Preset codes and block fits for the loop bench"""
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

import measure
import simlib
import tuning

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 400e6
STATIC_STOP = 4.0e-9
COUNT_FROM = 2.5e-9
MAX_STEP = "4p"
FIRST_EDGE = 1e-9
SAMPLERS = ("xsami", "xsamq", "xsamw", "xsam45", "xsam135", *(f"xanti{angle}" for angle, _, _ in tuning.ANTIPHASE))
BLOCKS = ("xbias", "xpump", "xsource", "xdac", "xdiv", "xrep", "xpfd", *SAMPLERS)
SUPPLY_GUESS = 0.61
RING_PHASES = {"ph0": 0.5, "ph45": 0.0, "ph90": 0.0, "ph135": 0.0, "ph180": 0.5, "ph225": 1.0, "ph270": 1.0,
               "ph315": 1.0}
# The divider's input stages sit at their switching point with ph0 and ph180 in mid-swing, and at
# ff_0p735v_m40c the operating point then failed every gmin and source stepping, so their outputs
# are held at a clock-low state
DIVIDER_CLOCKS = {"xdiv.r0b": 1.0, "xdiv.clk0": 0.0, "xdiv.r180b": 1.0, "xdiv.clk180": 0.0}
PROBES = ["v(ph0)-v(ph180)", "i(vring)", "v(vring)", "v(vp)", "v(vbpf)", "v(vbn)"]


class Fit:
    """Preset codes and the parameters of the behavioural stand-ins at one corner"""

    def __init__(self, **values):
        self.__dict__.update(values)

    def oscillator(self):
        return {"f0": self.frequency, "code0": self.dac, "kdac": self.kdac, "kvp": self.kvp, "vp0": self.vp0,
                "swing": self.vring, "steep": self.steep, "rsource": self.rsource, "csource": self.csource,
                "ratio": self.ratio,
                "tdiv": self.tdiv, "twin": self.twin}


def code_lines(code):
    """Levels of the DAC lines for a 10-bit code: 63 thermometer lines, then 4 binary LSBs"""
    if not 0 <= code <= 1023:
        raise ValueError(f"DAC code {code} outside 0 to 1023")
    units, low = divmod(code, 16)
    return [1 if index < units else 0 for index in range(63)] + [(low >> bit) & 1 for bit in range(4)]


def bias_point(corner):
    """Operating point of the bias cell, enabled with its filter bypassed"""
    text = "\n".join([f"* bias point, {corner.name}", corner.includes().rstrip(), "vsupply vdd 0 {vdd}",
                      "ven en 0 {vdd}", "vsettle settle 0 {vdd}", "xbias vdd 0 en settle vbp vbpf vbn bias",
                      ".control", "op", "print v(vbp) v(vbpf) v(vbn)", ".endc", ".end", ""])
    _, log = simlib.run(corner.folder, "bias_point", text)
    values = {}
    for name in ("vbp", "vbpf", "vbn"):
        match = re.search(rf"^v\({name}\)\s*=\s*(\S+)", log, re.M)
        if not match:
            raise simlib.SimulationError(f"bias_point: no value for {name}")
        values[name] = float(match.group(1))
    return values


def current_blocks(corner, coarse, code, vring):
    """Bias, pump, ring source and DAC at a code, with vring held and the pump quiet"""
    lines = [f"vcode{index} code{index} 0 {corner.vdd if level else 0}"
             for index, level in enumerate(code_lines(code))]
    nets = " ".join(f"code{index}" for index in range(len(lines)))
    return [
        "ven en 0 {vdd}", "vsettle settle 0 {vdd}", f"vring vring 0 {vring:.5f}",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        f"vcoarse0 coarse0 0 {corner.vdd if coarse & 1 else 0}",
        f"vcoarse1 coarse1 0 {corner.vdd if coarse & 2 else 0}",
        *lines,
        "xbias vdd 0 en settle vbp vbpf vbn bias",
        "xpump vdd 0 up upb dn dnb en vbn vp chargepump",
        "xsource vdd vring vbpf vp coarse0 coarse1 ring_source",
        f"xdac {tuning.dac_ports(corner, nets.split()).replace('vsource', 'vring')} idac"]


def block_run(corner, name, body, analysis):
    """Last point of a run of the given blocks, as node voltages"""
    text = "\n".join([f"* {name}, {corner.name}", corner.includes().rstrip(),
                      f".include {corner.kit(ROOT / 'build/netlists/kit.spice')}", "vsupply vdd 0 {vdd}", *body,
                      ".control", "set filetype=ascii", analysis, f"write {name}.raw", ".endc", ".end", ""])
    simlib.run(corner.folder, name, text)
    values = {}
    for node, value in simlib.last_point(corner.folder / f"{name}.raw").items():
        if node.startswith("v(") and node.endswith(")"):
            node = node[2:-1]
        values[node] = value
    return values


# Nodes of the replica that its operating point must give: the output flop and the supply regulator
REPLICA_NODES = ("qno", "vlocal", "pgate", "mirror", "tail")
REGULATOR_NODES = ("vlocal", "pgate", "mirror", "tail")


def replica_point(corner, level):
    """Every node of the replica (as xrep) at its own operating point, with refs high and vring at level"""
    body = [f"vlevel vring 0 {level:.5f}", "vclock refs 0 {vdd}", "xrep vdd 0 refs vring ref_d replica"]
    values = {node: value for node, value in block_run(corner, "replica_point", body, "op").items()
              if re.fullmatch(r"xrep\.\w+", node)}
    missing = [node for node in REPLICA_NODES if f"xrep.{node}" not in values]
    if missing:
        raise simlib.SimulationError(f"replica point: no value for {', '.join(missing)}")
    return values


# The DAC's regulators: the replica loop's amplifier and gate line, the main source's top node, the
# dump node's hold amplifier and follower, and the reference mirror
DAC_NODES = ("ad", "atail", "gate", "dump", "hd", "ho", "hz", "hold", "htail", "nb", "nref", "top", "reptop", "rep")


def dac_point(corner, name, coarse, code, level):
    """The DAC's regulator nodes (as xdac) at the operating point of the current blocks, vring at level

    With these nodes free, the preset runs' operating point at ff_0p735v_m40c failed every gmin
    and source stepping at some bands (failure note "Operating point at ff with the antiphase
    samplers"); the run holds them at the current blocks' own operating point.
    """
    values = block_run(corner, f"{name}_dac", current_blocks(corner, coarse, code, level), "op")
    held = {f"xdac.{node}": values[f"xdac.{node}"] for node in DAC_NODES if f"xdac.{node}" in values}
    missing = [node for node in DAC_NODES if f"xdac.{node}" not in held]
    if missing:
        raise simlib.SimulationError(f"{name}: no operating point of the DAC for {', '.join(missing)}")
    return held


def current_point(corner, fit, code, vring):
    """Operating point of the current blocks at a DAC code and ring supply"""
    values = block_run(corner, f"point_d{code}", current_blocks(corner, fit.coarse, code, vring), "op")
    missing = [name for name in ("vbp", "vbpf", "vbn", "vp", "xdac.gate") if name not in values]
    if missing:
        raise simlib.SimulationError(f"point_d{code}: no operating point for {', '.join(missing)}")
    return values


def start_point(corner, fit):
    """Operating points of the blocks at the preset codes, as initial voltages for the settling run"""
    regulator = replica_point(corner, fit.vring)
    rest = [
        "vratio0 ratio0 0 0", "vratio1 ratio1 0 {vdd}", "vdiven div_en 0 0", "vlow low 0 0",
        f"vhigh high 0 {fit.vring:.5f}",
        "xdiv vdd 0 low high ratio0 ratio1 div_en div_out win winb divider",
        "xrep vdd 0 vdd high ref_d replica",
        # the replica's supply regulator starts at its operating point, not at zero
        ".ic " + " ".join(f"v(xrep.{node})={regulator[f'xrep.{node}']:.5f}" for node in REGULATOR_NODES),
        "xpfd vdd 0 ref_d div_out pup pupb pdn pdnb early pfd",
        "xsami vdd 0 vdd high low i_bit i_bitb sampler",
        "xsamq vdd 0 vdd high low q_bit q_bitb sampler",
        "xsamw vdd 0 vdd win winb w_bit w_bitb sampler",
        "xsam45 vdd 0 vdd high low dq45 dqb45 sampler",
        "xsam135 vdd 0 vdd high low dq135 dqb135 sampler",
        *[f"xanti{angle} vdd 0 low high low anti{angle} anti{angle}b sampler" for angle, _, _ in tuning.ANTIPHASE]]
    values = {}

    # the current blocks from their operating point, the dynamic logic after 300 ps held at rest
    for name, body, analysis in (("start_currents", current_blocks(corner, fit.coarse, fit.dac, fit.vring), "op"),
                                 ("start_rest", rest, "tran 1p 300p 0 2p uic")):
        for node, value in block_run(corner, name, body, analysis).items():
            if node.split(".")[0] in BLOCKS or node in ("vp", "vbp", "vbpf", "vbn"):
                values[node] = value
    if "vp" not in values:
        raise simlib.SimulationError("start point: no operating point for vp")
    return values


def ring_start(bias, supply, vdd):
    """Nodes held while the operating point is solved: the bias, the ring supply and a running ring

    A ring started by its kick moves vring at the release, which the DAC's regulators, with loops
    near 30 MHz, then follow. With the phases held in mid-swing and vring at its running level, the
    ring runs from the first point.
    """
    held = dict(bias)
    held.update({node: level * supply for node, level in RING_PHASES.items()})
    held["vring"] = supply
    held.update({node: level * vdd for node, level in DIVIDER_CLOCKS.items()})
    return held


def static_run(corner, kit, bias, name, coarse, band, code, vp_shift=0.0, supply=None):
    """Ring with its sources at fixed codes, started running from the bias point; frequency and bias points

    The direct solve of the operating point fails on these decks at every corner, so it goes straight
    to gmin stepping.
    """
    lines = {"en": tuning.static(1), "settle": tuning.static(1), "kick": tuning.static(0),
             "coarse0": tuning.static(coarse & 1), "coarse1": tuning.static(coarse >> 1),
             "dac_on": tuning.static(1), "dac_off": tuning.static(0)}
    for bit in range(5):
        lines[f"band{bit}"] = tuning.static((band >> bit) & 1)
    code_nets = ["dac_on" if level else "dac_off" for level in code_lines(code)]
    data = f"{name}.txt"
    level = supply or SUPPLY_GUESS * corner.vdd
    start = ring_start(bias, level, corner.vdd)
    start.update(dac_point(corner, name, coarse, code, level))
    text = tuning.deck(corner, kit, f"loop preset {name}", lines, STATIC_STOP, data,
                       initial=start,
                       code_nets=code_nets, probes=PROBES, vp_shift=vp_shift, max_step=MAX_STEP,
                       cell_loads=True, direct=False, release_partners=True)
    simlib.run(corner.folder, name, text, stop_time=STATIC_STOP)
    time_axis, columns = simlib.read_table(corner.folder / data, len(PROBES))
    time_axis = numpy.asarray(time_axis)
    keep = numpy.concatenate(([True], numpy.diff(time_axis) > 0)) & (time_axis > COUNT_FROM)
    values = [numpy.asarray(column)[keep] for column in columns]
    edges = measure.edge_times(time_axis[keep], values[0], numpy.zeros_like(values[0]), +1)
    if len(edges) < 3:
        raise simlib.SimulationError(f"{name}: the ring does not run")
    result = {"f": measure.frequency(edges)}
    try:
        result["steep"], result["amplitude"] = measure.fit_steepness(time_axis[keep], values[0], edges)
    except ValueError as error:
        raise simlib.SimulationError(f"{name}: no steepness fit: {error}") from None
    result.update({key: float(numpy.mean(value)) for key, value in zip(("i", "vring", "vp", "vbpf", "vbn"), values[1:])})
    print(f"loop: {name}: coarse {coarse}, band {band}, code {code}: {result['f'] / 1e9:.4f} GHz", flush=True)
    return result


def pick_band(low, high, target):
    """Band whose frequency is nearest the target, with 1/f taken as linear in the band code"""
    slope = (1 / low - 1 / high) / 31
    return int(min(31, max(0, round((1 / target - 1 / high) / slope))))


def pick_coarse(band_end, target):
    """Coarse setting whose band 0 and band 31 runs bracket the target, and those runs

    The search starts at coarse 1 and steps towards the target, since each coarse step raises
    both ends of the band range. band_end(coarse, band) gives the run of one band. The slowest
    band runs first, so a setting whose slowest band is already too fast costs one run.
    """
    coarse, tried = 1, set()
    while True:
        slow = band_end(coarse, 31)
        fast = band_end(coarse, 0) if target >= slow["f"] else None
        if fast is not None and target <= fast["f"]:
            return coarse, (fast, slow)
        tried.add(coarse)
        coarse += -1 if fast is None else 1
        if coarse in tried or not 0 <= coarse <= 3:
            raise simlib.SimulationError(f"no coarse setting brackets {target / 1e9:.2f} GHz at DAC mid-scale")


def characterise(corner, target, ratio):
    """Coarse, band and DAC code for the target from the corner's own ring runs, and the stand-ins' fit"""
    kit = tuning.kit_include(corner)
    bias = bias_point(corner)
    pool = ThreadPoolExecutor(max_workers=int(os.environ.get("TUNING_JOBS", "4")))

    # coarse setting whose bands bracket the target at mid-scale
    def band_end(coarse, band):
        return static_run(corner, kit, bias, f"preset_c{coarse}_b{band}", coarse, band, 512)

    coarse, (fast, slow) = pick_coarse(band_end, target)
    band = pick_band(slow["f"], fast["f"], target)

    # DAC code from two codes in the band, then the fit at that code
    guess = (slow["vring"] + fast["vring"]) / 2
    low, high = pool.map(lambda code: static_run(corner, kit, bias, f"preset_d{code}", coarse, band, code,
                                                 supply=guess), (256, 768))

    def supply(code):
        return low["vring"] + (high["vring"] - low["vring"]) * (code - 256) / 512

    step = (high["f"] - low["f"]) / 512
    code = int(min(1023, max(0, round(512 + (target - (low["f"] + high["f"]) / 2) / step))))
    shift = -0.01
    at_code, shifted = pool.map(lambda arguments: static_run(corner, kit, bias, *arguments),
                                ((f"preset_code{code}", coarse, band, code, 0.0, supply(code)),
                                 (f"preset_vp{code}", coarse, band, code, shift, supply(code))))

    kvp = (shifted["f"] - at_code["f"]) / at_code["f"] / shift

    # one secant step more, since the DAC is not linear over its range
    nearer = high if abs(high["f"] - target) < abs(low["f"] - target) else low
    previous = 768 if nearer is high else 256
    if at_code["f"] != nearer["f"] and abs(at_code["f"] / target - 1) > 1e-3:
        local = (at_code["f"] - nearer["f"]) / (code - previous)
        better = int(min(1023, max(0, round(code + (target - at_code["f"]) / local))))
        if better != code:
            code, at_code = better, static_run(corner, kit, bias, f"preset_code{better}", coarse, band, better,
                                               supply=supply(better))

    timing = divider_timing(corner, at_code["f"], at_code["vring"], ratio, band)
    pool.shutdown()
    frequency = at_code["f"]
    resistance, current = stage_resistance(corner, at_code["vring"], band, at_code["steep"])

    # node capacitance from the stage's current as its outputs cross and the fitted slope there
    slope = at_code["vring"] / 2 * at_code["steep"] * 2 * math.pi * frequency
    capacitance = abs(current) / slope
    print(f"loop: stand-in steepness {at_code['steep']:.3f} (differential amplitude {at_code['amplitude']:.4f} V), "
          f"source resistance {resistance:.0f} ohm across {capacitance * 1e15:.2f} fF", flush=True)
    print(f"standin_steepness = {at_code['steep']:.4f}")
    print(f"standin_source_ohm = {resistance:.1f}")
    print(f"standin_node_ff = {capacitance * 1e15:.3f}")
    fit = Fit(vdd=corner.vdd, coarse=coarse, band=band, dac=code, ratio=6 + ratio, frequency=frequency,
               kdac=step / frequency, kvp=kvp,
               vp0=at_code["vp"], vring=at_code["vring"],
               vring_per_code=(high["vring"] - low["vring"]) / 512, vbpf=at_code["vbpf"], vbn=at_code["vbn"],
               tdiv=timing["tdiv"], twin=timing["twin"], reference_delay=timing["reference"],
               steep=at_code["steep"], rsource=resistance, csource=capacitance,
               logic=build_logic_path(corner.folder, coarse, band, code, ratio))
    fit.start = start_point(corner, fit)
    return fit


def stage_resistance(corner, vring, band, steep):
    """Small-signal output resistance of a ring stage as its outputs cross, the stand-in phases'
    source resistance

    In the ring a stage's inputs lag its outputs by 135 degrees, so as outp and outn cross at
    half the ring supply the inputs sit where the stand-in's own waveform puts them 135 degrees
    earlier. outp is swept 10 mV either side of the crossing with outn held there.
    """
    middle = vring / 2
    inputs = [vring / 2 * (1 + math.tanh(steep * math.sin(angle))) for angle in (-0.75 * math.pi, 0.25 * math.pi)]
    text = "\n".join([
        f"* ring stage output resistance, {corner.name}", corner.includes().rstrip(),
        f".include {corner.kit(ROOT / 'build/netlists/kit.spice')}",
        f"vringsupply vring 0 {vring:.5f}", f"vinp inp 0 {inputs[0]:.5f}", f"vinn inn 0 {inputs[1]:.5f}",
        f"voutn outn 0 {middle:.5f}", f"voutp outp 0 {middle:.5f}",
        *[f"vband{bit} band{bit} 0 {corner.vdd if (band >> bit) & 1 else 0}" for bit in range(5)],
        "xstage inp inn outp outn vring 0 band0 band1 band2 band3 band4 0 ring_stage",
        ".control", f"dc voutp {middle - 0.01:.5f} {middle + 0.01:.5f} 0.01",
        "let low = i(voutp)[0]", "let middle = i(voutp)[1]", "let high = i(voutp)[2]",
        'echo "current_low = $&low"', 'echo "current_middle = $&middle"', 'echo "current_high = $&high"',
        ".endc", ".end", ""])
    measures, _ = simlib.run(corner.folder, "stage_resistance", text)
    missing = [name for name in ("current_low", "current_middle", "current_high") if name not in measures]
    if missing:
        raise simlib.SimulationError(f"stage_resistance: no value for {', '.join(missing)}")
    slope = (measures["current_high"] - measures["current_low"]) / 0.02
    # the held source takes the stage's current, so it takes less as outp rises towards the stage's own level
    if slope >= 0:
        raise simlib.SimulationError(f"stage_resistance: the stage's output conductance is not positive ({-slope:.3g} S)")
    return -1 / slope, measures["current_middle"]


def divider_timing(corner, frequency, vring, ratio, band):
    """Divider output and window delays from ring-level clocks, and the reference's delay to the samplers"""
    period = 1 / frequency
    name = "divider_timing"
    edge = 15e-12
    ratio_lines = [f"vratio0 ratio0 0 {corner.vdd if ratio & 1 else 0}",
                   f"vratio1 ratio1 0 {corner.vdd if ratio & 2 else 0}"]
    # The first count after the release already gives the steady delays (within 0.07 ps of the
    # third at every corner), so the run ends one divided cycle after the first reference edge
    stop = FIRST_EDGE + (6 + ratio) * period
    text = "\n".join([
        f"* divider timing, {corner.name}",
        corner.includes().rstrip(),
        f".include {corner.kit(ROOT / 'build/netlists/kit.spice')}",
        "vsupply vdd 0 {vdd}",
        f"vringsupply vring 0 {vring:.4f}",
        *ratio_lines,
        f"ven en 0 PWL(0 0 0.5n 0 0.51n {corner.vdd})",
        f"vp0 p00 0 PULSE(0 {corner.vdd} {period / 4:.5e} {edge} {edge} {period / 2 - edge:.5e} {period:.5e})",
        f"vp180 p180p 0 PULSE(0 {corner.vdd} {3 * period / 4:.5e} {edge} {edge} {period / 2 - edge:.5e} {period:.5e})",
        # three ring stages at the preset band, so that ck0 and ck180 cross at the ring's level and slope,
        # since the divider's restore follows that level; a fourth stage loads them as the ring does
        "xck0 0 vring p00 p0 INVx1_ASAP7_75t_L",
        "xck180 0 vring p180p p180 INVx1_ASAP7_75t_L",
        *[f"vband{bit} band{bit} 0 {corner.vdd if (band >> bit) & 1 else 0}" for bit in range(5)],
        "xsa p0 p180 sa0 sa180 vring 0 band0 band1 band2 band3 band4 0 ring_stage",
        "xsb sa0 sa180 sb0 sb180 vring 0 band0 band1 band2 band3 band4 0 ring_stage",
        "xsc sb0 sb180 ck0 ck180 vring 0 band0 band1 band2 band3 band4 0 ring_stage",
        "xsd ck0 ck180 sd0 sd180 vring 0 band0 band1 band2 band3 band4 0 ring_stage",
        "xdiv vdd 0 ck0 ck180 ratio0 ratio1 en div_out win winb divider",
        "xpfd vdd 0 div_out div_out up upb dn dnb early pfd",
        f"vrefsrc refsrc 0 PULSE(0 {corner.vdd} {FIRST_EDGE:.4g} 10p 10p 1.24n 2.5n)",
        "xrefin1 0 vdd refsrc refn INVx1_ASAP7_75t_L",
        "xrefin2 0 vdd refn ref INVx2_ASAP7_75t_L",
        "xrefs 0 vdd ref refs INVx8_ASAP7_75t_L",
        "xsami vdd 0 refs ck0 ck180 qi qib sampler",
        "xsamq vdd 0 refs sd0 sd180 qq qqb sampler",
        "xsamw vdd 0 refs win winb qw qwb sampler",
        "xsam45 vdd 0 refs sd0 sd180 q45 qb45 sampler",
        "xsam135 vdd 0 refs sd0 sd180 q135 qb135 sampler",
        f"xrefsb 0 vdd refs refsb {tuning.ANTIPHASE_INVERTER}",
        "xanti0 vdd 0 refsb ck0 ck180 a0 a0b sampler",
        *[f"xanti{angle} vdd 0 refsb sd0 sd180 a{angle} a{angle}b sampler" for angle in (45, 90, 135)],
        ".options method=trap",
        ".control",
        f"tran 1p {stop:.5e} 0 2p uic",
        "let tend = time[length(time) - 1]",
        'echo "tend = $&tend"',
        "wrdata divider_timing.txt v(ck0) v(ck180) v(div_out) v(win) v(refsrc) v(refs)",
        ".endc", ".end", ""])
    simlib.run(corner.folder, name, text, stop_time=stop)
    time_axis, columns = simlib.read_table(corner.folder / f"{name}.txt", 6)
    try:
        timing = divider_delays(time_axis, *columns, corner.vdd)
    except ValueError as error:
        raise simlib.SimulationError(f"{name}: {error}") from None
    tdiv, twin, reference = timing["tdiv"], timing["twin"], timing["reference"]
    print(f"loop: divider delay {tdiv * 1e12:.1f} ps, window delay {twin * 1e12:.1f} ps, "
          f"reference to samplers {reference * 1e12:.1f} ps", flush=True)
    return timing


def divider_delays(time_axis, ck0, ck180, divided, window, source, refs, vdd):
    """Last divider and window delays after FIRST_EDGE from the crossings of their ring clocks, and
    the reference's delay from its source to the samplers' clock"""
    time_axis = numpy.asarray(time_axis, dtype=float)

    # the divider switches where ck0 and ck180 cross
    difference = numpy.asarray(ck0, dtype=float) - numpy.asarray(ck180, dtype=float)
    rise0 = measure.crossings(time_axis, difference, 0.0, +1)
    rise180 = measure.crossings(time_axis, -difference, 0.0, +1)

    # skip the divider's edges at its release
    out = measure.crossings(time_axis, divided, vdd / 2, +1)
    win = measure.crossings(time_axis, window, vdd / 2, +1)
    out, win = out[out > FIRST_EDGE], win[win > FIRST_EDGE]
    if not len(out) or not len(win):
        raise ValueError("the divider gave no edge after its release")
    clock0, clock180 = rise0[rise0 < out[-1]], rise180[rise180 < win[-1]]
    ref_source = measure.crossings(time_axis, source, vdd / 2, +1)
    ref_sampler = measure.crossings(time_axis, refs, vdd / 2, -1)
    if not len(clock0) or not len(clock180) or not len(ref_sampler):
        raise ValueError("no clock edge before the divider's edges or no reference edge at the samplers")
    before = ref_source[ref_source < ref_sampler[-1]]
    if not len(before):
        raise ValueError("no reference source edge before its edge at the samplers")
    return {"tdiv": out[-1] - clock0[-1], "twin": win[-1] - clock180[-1], "reference": ref_sampler[-1] - before[-1]}


def build_logic_path(folder, coarse, band, code, ratio, locked=False, fraction=0, sigma=0):
    """Co-simulation library with the preset codes as its reset values, built in the run folder

    With locked set, the logic leaves reset in LOCK at the tracking gear with its accumulator at
    the preset code and fraction and its sigma-delta at sigma, as the transistor run starts.
    """
    folder = Path(folder) / f"logic_b{band}_c{coarse}_d{code}_r{ratio}_l{int(locked)}_f{fraction}_s{sigma}"
    library = folder / "qclk_cosim.so"
    if not library.exists():
        print(f"loop: building the logic with band {band}, coarse {coarse}, DAC {code}"
              f"{', reset into lock' if locked else ''}", flush=True)
        subprocess.run(["make", "-s", "-C", str(ROOT), "logic-preset", f"PRESET_BAND={band}",
                        f"PRESET_COARSE={coarse}", f"PRESET_DAC={code}", f"PRESET_RATIO={ratio}",
                        f"PRESET_LOCKED={int(locked)}", f"PRESET_FRACTION={fraction}", f"PRESET_SIGMA={sigma}",
                        f"LOGIC_PRESET_DIR={folder.resolve()}"],
                       check=True, stdout=subprocess.DEVNULL)
    if not library.exists():
        raise simlib.SimulationError(f"no logic library in {folder}")
    return library


def build_logic(folder, fit, code, ratio, locked=False):
    return build_logic_path(folder, fit.coarse, fit.band, code, ratio, locked)

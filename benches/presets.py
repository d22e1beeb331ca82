"""Preset codes and block fits for the loop bench"""
import math
import os
import re
import resource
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
# Maximum step of the ring runs by process, as the loop's gate and transistor runs take it. At the
# fast process a 4 ps trapezoidal step across the running divider's flip-flops lets Newton reach NaN.
MAX_STEP = {"tt": "4p", "ss": "4p", "ff": "3p"}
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
DIVIDER_PROBES = ["v(div_out)", "v(win)"]

# Preset search. The first run sits SECANT_CODES below the code that put the ring on 3.2 GHz with
# the drawn wire in the band search that this search replaced, at that coarse setting and band.
# Its frequency, the preset deck's LSB share near that code and the band step place the code. The
# band moves only if that code falls within CODE_MARGIN of either end of the DAC, and a fit run
# more than LANDING off the target takes one more run at the code that its own DAC gain gives.
# Each run starts vring at the level that the ring held at the usual code (a sample mean, as the
# fit keeps it), moved by VRING_PER_CODE a code. A run that starts more than START_TOLERANCE off
# its running level is run again from that level, because the DAC's regulators then drift the ring
# through the count (a start 2.8 mV low read the fit 0.12% slow at ss with the wire doubled).
START = {"tt": (2, 11, 504), "ss": (2, 1, 363), "ff": (2, 22, 658)}
# Code for 3.2 GHz at those settings with the wire doubled (hand runs of this search), which the
# first run's code follows in proportion to the wire load
START_WIRE2 = {"tt": 631, "ss": 633, "ff": 738}
START_LEVEL = {"tt": 0.4256, "ss": 0.4275, "ff": 0.4163}
LSB_SHARE = {"tt": 1.74e-4, "ss": 1.62e-4, "ff": 1.84e-4}
BAND_STEP = 0.016
SECANT_CODES = 48
CODE_MARGIN = 160
LANDING = 2e-3
# Ring supply a code by process (hand runs of the loop bench, both wire loads, first run against fit run)
VRING_PER_CODE = {"tt": 2.9e-5, "ss": 3.5e-5, "ff": 2.4e-5}
START_TOLERANCE = 1e-3
VP_SHIFT = -0.01
# The short runs count from PROBE_COUNT to PROBE_STOP, and the fit run over that window too for
# the vp and DAC gains, so that the ring's slow drift after its start falls out of both. The fit
# run counts its frequency from COUNT_FROM to STATIC_STOP, as the gate run does.
PROBE_COUNT = 0.8e-9
PROBE_STOP = 2.0e-9
DIVIDER_RELEASE = 0.5e-9
RELEASE_SKIP = 0.5e-9
REFERENCE_EDGE = 0.4e-9
REFERENCE_SPAN = 0.1e-9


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
        "xsource vdd 0 vring vbpf vp coarse0 coarse1 ring_source",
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


def static_run(corner, kit, bias, name, coarse, band, code, vp_shift=0.0, supply=None, stop=STATIC_STOP,
               count_from=COUNT_FROM, divider=None):
    """Ring with its sources at fixed codes, started running from the bias point; frequency and bias points

    The direct solve of the operating point fails on these decks at every corner, so it goes straight
    to gmin stepping. With divider given (the PFD's rest state), the divider is released at
    DIVIDER_RELEASE into the PFD and the window sampler, and the result carries its delays from the
    first count.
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
    probes = PROBES + (DIVIDER_PROBES if divider is not None else [])
    text = tuning.deck(corner, kit, f"loop preset {name}", lines, stop, data,
                       initial=start,
                       code_nets=code_nets, probes=probes, vp_shift=vp_shift, max_step=step(corner),
                       cell_loads=True, direct=False, release_partners=True, saved=True, klu=True)
    if divider is not None:
        text = release_divider(text, corner, divider)
    simlib.run(corner.folder, name, text, stop_time=stop)
    time_axis, columns = simlib.read_table(corner.folder / data, len(probes))
    time_axis = numpy.asarray(time_axis)
    unique = numpy.concatenate(([True], numpy.diff(time_axis) > 0))
    columns = [numpy.asarray(column)[unique] for column in columns]
    time_axis = time_axis[unique]
    keep = time_axis > count_from
    values = [column[keep] for column in columns[:len(PROBES)]]
    edges = measure.edge_times(time_axis[keep], values[0], numpy.zeros_like(values[0]), +1)
    if len(edges) < 3:
        raise simlib.SimulationError(f"{name}: the ring does not run")
    result = {"f": measure.frequency(edges)}
    result["f_probe"], result["vring_probe"] = probe_window(time_axis, columns[0], columns[2], name)
    try:
        result["steep"], result["amplitude"] = measure.fit_steepness(time_axis[keep], values[0], edges)
    except ValueError as error:
        raise simlib.SimulationError(f"{name}: no steepness fit: {error}") from None
    result.update({key: float(numpy.mean(value)) for key, value in zip(("i", "vring", "vp", "vbpf", "vbn"), values[1:])})
    if divider is not None:
        try:
            result.update(ring_divider_delays(time_axis, columns[0], *columns[len(PROBES):], DIVIDER_RELEASE,
                                              corner.vdd))
        except ValueError as error:
            raise simlib.SimulationError(f"{name}: {error}") from None
    print(f"loop: {name}: coarse {coarse}, band {band}, code {code}: {result['f'] / 1e9:.4f} GHz", flush=True)
    return result


def step(corner):
    if corner.process not in MAX_STEP:
        raise simlib.SimulationError(f"no maximum step for process {corner.process}")
    return MAX_STEP[corner.process]


def probe_window(time_axis, difference, vring, name):
    """Ring frequency and mean vring over the probe window, which every preset run holds"""
    inside = (time_axis > PROBE_COUNT) & (time_axis <= PROBE_STOP)
    edges = measure.edge_times(time_axis[inside], difference[inside], numpy.zeros(int(inside.sum())), +1)
    if len(edges) < 3:
        raise simlib.SimulationError(f"{name}: fewer than three ring edges in the probe window")
    return measure.frequency(edges), float(numpy.mean(vring[inside]))


def release_divider(text, corner, rest):
    """The preset deck with its divider released at DIVIDER_RELEASE and loaded by the PFD and the
    window sampler, as in the loop

    The PFD's flip-flops have no defined state in the operating point, which then fails every gmin
    stepping and costs a source stepping as long as the run, so the PFD starts held at rest.
    """
    held = "vdivider_en divider_en 0 0\n"
    if text.count(held) != 1:
        raise simlib.SimulationError("preset run: the ring deck's divider enable line has changed")
    loads = ["vrefd refd_src 0 {vdd}", "xrefd 0 vdd refd_src ref_d INVx1_ASAP7_75t_L",
             "xpfd vdd 0 ref_d div_out pup pupb pdn pdnb early pfd",
             "xsamw vdd 0 samplerclk win winb w_bit w_bitb sampler",
             *[f"cw_{net} {net} 0 {{cwire*wire}}" for net in ("win", "winb", "ref_d")],
             ".ic v(w_bit)={vdd} v(w_bitb)=0",
             *[wrap_ic(list(rest.items())[index:index + 40]) for index in range(0, len(rest), 40)]]
    release = tuning.driver("divider_en", lambda index: index, [0.0, DIVIDER_RELEASE], corner.vdd)
    return text.replace(held, release + "\n".join(loads) + "\n")


def wrap_ic(items):
    return ".ic " + "\n+ ".join(f"v({node})={value:.5f}" for node, value in items)


def pfd_rest(corner):
    """The PFD's nodes at rest, with its inputs low as in a preset run before the divider's first count"""
    body = ["vrefd refd_src 0 {vdd}", "xrefd 0 vdd refd_src ref_d INVx1_ASAP7_75t_L",
            "vdivsrc div_src 0 {vdd}", "xdivout 0 vdd div_src div_out INVx1_ASAP7_75t_L",
            "xpfd vdd 0 ref_d div_out pup pupb pdn pdnb early pfd"]
    values = {node: value for node, value in block_run(corner, "pfd_rest", body, "tran 1p 300p 0 2p uic").items()
              if "#" not in node and (node.startswith("xpfd.") or node in ("pup", "pupb", "pdn", "pdnb", "early"))}
    if not any(node.startswith("xpfd.") for node in values):
        raise simlib.SimulationError("pfd_rest: no node of the PFD in the run")
    return values


def ring_divider_delays(time_axis, difference, divided, window, release, vdd):
    """Divider and window delays of the last count after the release, from the ring's own crossings

    div_out rises after a rising crossing of ph0 over ph180, and win after one of ph180 over ph0.
    Edges within half a nanosecond of the release are its glitches, not a count.
    """
    time_axis = numpy.asarray(time_axis, dtype=float)
    difference = numpy.asarray(difference, dtype=float)
    rise0 = measure.crossings(time_axis, difference, 0.0, +1)
    rise180 = measure.crossings(time_axis, -difference, 0.0, +1)
    out = measure.crossings(time_axis, divided, vdd / 2, +1)
    win = measure.crossings(time_axis, window, vdd / 2, +1)
    out, win = out[out > release + RELEASE_SKIP], win[win > release + RELEASE_SKIP]
    if not len(out) or not len(win):
        raise ValueError("the divider gave no edge after its release")
    clock0, clock180 = rise0[rise0 < out[-1]], rise180[rise180 < win[-1]]
    if not len(clock0) or not len(clock180):
        raise ValueError("no ring crossing before the divider's edges")
    return {"tdiv": float(out[-1] - clock0[-1]), "twin": float(win[-1] - clock180[-1])}


def place(frequency, band, code, target, share, band_step=BAND_STEP):
    """Band and code for the target from one ring run at (band, code)

    The code moves ln f by share a code and a band step by band_step (one band up is slower). The
    band stays if its code for the target lies CODE_MARGIN or more inside the DAC's range, and
    otherwise moves to the band whose code lies nearest mid-scale.
    """
    if frequency <= 0 or share <= 0 or band_step <= 0:
        raise ValueError(f"frequency {frequency}, LSB share {share} and band step {band_step} must be positive")
    wanted = code + math.log(target / frequency) / share
    if not CODE_MARGIN <= wanted <= 1023 - CODE_MARGIN:
        faster = round((wanted - 512) * share / band_step)
        band, wanted = band - faster, wanted - faster * band_step / share
    if not 0 <= band <= 31:
        raise simlib.SimulationError(f"the target needs band {band}, outside the bank at this coarse setting")
    if not 0 <= round(wanted) <= 1023:
        raise simlib.SimulationError(f"the target needs DAC code {wanted:.0f}, outside the DAC")
    return band, int(round(wanted))


def start_level(process, code, usual):
    """Ring supply at which a preset run at the given code starts"""
    return START_LEVEL[process] + VRING_PER_CODE[process] * (code - usual)


def from_running_level(run_at, level, name, moved_vp):
    """run_at(level, name), run again from its running level where it started more than
    START_TOLERANCE off it; a moved vp moves that level by design, so such a run is not repeated"""
    result = run_at(level, name)
    if moved_vp or abs(result["vring_probe"] - level) <= START_TOLERANCE:
        return result
    print(f"loop: {name} started vring at {level:.4f} V against {result['vring_probe']:.4f} V running, "
          f"run again from there", flush=True)
    return run_at(result["vring_probe"], f"{name}_again")


def characterise(corner, target, ratio):
    """Coarse, band and DAC code for the target from the corner's own ring runs, and the stand-ins' fit

    A short run below the process's usual code places the band and code. The fit run at that code
    and a short run with vp moved give the stand-in, and the first run, or one more short run
    SECANT_CODES below when the band has moved, gives the DAC's local gain.
    """
    used = cpu_minutes()
    if corner.process not in START:
        raise simlib.SimulationError(f"no preset start for process {corner.process}")
    kit = tuning.kit_include(corner)
    bias = bias_point(corner)
    coarse, band, usual = START[corner.process]
    wired = int(round(usual + (corner.wire - 1) * (START_WIRE2[corner.process] - usual)))
    share = LSB_SHARE[corner.process]
    pool = ThreadPoolExecutor(max_workers=int(os.environ.get("TUNING_JOBS", "4")))
    rest = pfd_rest(corner)

    def run(job):
        name, band, code, full, vp_shift = job
        settings = dict(vp_shift=vp_shift, stop=STATIC_STOP if full else PROBE_STOP,
                        count_from=COUNT_FROM if full else PROBE_COUNT, divider=rest if full else None)
        return from_running_level(
            lambda level, label: static_run(corner, kit, bias, label, coarse, band, code, supply=level, **settings),
            start_level(corner.process, code, usual), name, bool(vp_shift))

    # place the band and code from a short run below the usual code
    low_code = wired - SECANT_CODES
    first = run((f"preset_b{band}_d{low_code}", band, low_code, False, 0.0))
    chosen, code = place(first["f_probe"], band, low_code, target, share)
    if chosen != band:
        print(f"loop: the target lies in band {chosen}, not {band}", flush=True)

    # fit run, vp moved, and a second code on the band unless the first run gives it. Each starts
    # at the level of its code, since the frequency over the short window moves with the start level.
    jobs = {"fit": (f"preset_code{code}", chosen, code, True, 0.0),
            "vp": (f"preset_vp{code}", chosen, code, False, VP_SHIFT)}
    partner = code - SECANT_CODES if code >= SECANT_CODES else code + SECANT_CODES
    if chosen != band or abs(code - low_code) < SECANT_CODES // 2:
        jobs["partner"] = (f"preset_d{partner}", chosen, partner, False, 0.0)
    runs = dict(zip(jobs, pool.map(run, jobs.values())))
    other, other_code = (runs["partner"], partner) if "partner" in runs else (first, low_code)
    kdac = (runs["fit"]["f_probe"] - other["f_probe"]) / (code - other_code) / runs["fit"]["f_probe"]
    kvp = (runs["vp"]["f_probe"] - runs["fit"]["f_probe"]) / runs["fit"]["f_probe"] / VP_SHIFT
    if kdac <= 0 or kvp >= 0:
        raise simlib.SimulationError(f"DAC gain {kdac:.3e} a code and vp gain {kvp:.3f} a volt have the wrong sign")

    # one more fit run where the first landed far off the target
    if abs(runs["fit"]["f"] / target - 1) > LANDING:
        code = int(round(code + (target / runs["fit"]["f"] - 1) / kdac))
        if not 0 <= code <= 1023:
            raise simlib.SimulationError(f"the target needs DAC code {code}, outside the DAC")
        runs["fit"] = run((f"preset_code{code}", chosen, code, True, 0.0))
    pool.shutdown()
    at_code = runs["fit"]
    print(f"loop: DAC gain {kdac * 100:.5f}% a code, vp gain {kvp * 100:.2f}% a volt", flush=True)

    reference = reference_delay(corner, at_code["f"], at_code["vring"], chosen)
    print(f"loop: divider delay {at_code['tdiv'] * 1e12:.1f} ps, window delay {at_code['twin'] * 1e12:.1f} ps, "
          f"reference to samplers {reference * 1e12:.1f} ps", flush=True)
    frequency = at_code["f"]
    resistance, current = stage_resistance(corner, at_code["vring"], chosen, at_code["steep"])

    # node capacitance from the stage's current as its outputs cross and the fitted slope there
    slope = at_code["vring"] / 2 * at_code["steep"] * 2 * math.pi * frequency
    capacitance = abs(current) / slope
    print(f"loop: stand-in steepness {at_code['steep']:.3f} (differential amplitude {at_code['amplitude']:.4f} V), "
          f"source resistance {resistance:.0f} ohm across {capacitance * 1e15:.2f} fF", flush=True)
    print(f"standin_steepness = {at_code['steep']:.4f}")
    print(f"standin_source_ohm = {resistance:.1f}")
    print(f"standin_node_ff = {capacitance * 1e15:.3f}")
    fit = Fit(vdd=corner.vdd, coarse=coarse, band=chosen, dac=code, ratio=6 + ratio, frequency=frequency,
              kdac=kdac, kvp=kvp, vp0=at_code["vp"], vring=at_code["vring"],
              vring_per_code=(runs["fit"]["vring_probe"] - other["vring_probe"]) / (code - other_code),
              vbpf=at_code["vbpf"], vbn=at_code["vbn"],
              tdiv=at_code["tdiv"], twin=at_code["twin"], reference_delay=reference,
              steep=at_code["steep"], rsource=resistance, csource=capacitance,
              logic=build_logic_path(corner.folder, coarse, chosen, code, ratio))
    fit.start = start_point(corner, fit)
    print(f"preset_search_cpu_min = {cpu_minutes() - used:.2f}")
    return fit


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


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


def reference_delay(corner, frequency, vring, band):
    """Delay of the reference from its source to the samplers' clock, with the samplers on ring-level clocks"""
    period = 1 / frequency
    name = "reference_delay"
    edge = 15e-12
    stop = REFERENCE_EDGE + REFERENCE_SPAN
    text = "\n".join([
        f"* reference delay, {corner.name}",
        corner.includes().rstrip(),
        f".include {corner.kit(ROOT / 'build/netlists/kit.spice')}",
        "vsupply vdd 0 {vdd}",
        f"vringsupply vring 0 {vring:.4f}",
        f"vp0 p00 0 PULSE(0 {corner.vdd} {period / 4:.5e} {edge} {edge} {period / 2 - edge:.5e} {period:.5e})",
        f"vp180 p180p 0 PULSE(0 {corner.vdd} {3 * period / 4:.5e} {edge} {edge} {period / 2 - edge:.5e} {period:.5e})",
        # ring stages at the preset band give the samplers' inputs the ring's level and slope
        "xck0 0 vring p00 p0 INVx1_ASAP7_75t_L",
        "xck180 0 vring p180p p180 INVx1_ASAP7_75t_L",
        *[f"vband{bit} band{bit} 0 {corner.vdd if (band >> bit) & 1 else 0}" for bit in range(5)],
        "xsa p0 p180 sa0 sa180 vring 0 band0 band1 band2 band3 band4 0 ring_stage",
        "xsb sa0 sa180 sb0 sb180 vring 0 band0 band1 band2 band3 band4 0 ring_stage",
        "xsc sb0 sb180 ck0 ck180 vring 0 band0 band1 band2 band3 band4 0 ring_stage",
        "xsd ck0 ck180 sd0 sd180 vring 0 band0 band1 band2 band3 band4 0 ring_stage",
        # the window sampler's inputs as the divider holds them between its counts
        "vwinsrc winsrc 0 {vdd}", "xwin 0 vdd winsrc win INVx1_ASAP7_75t_L",
        "xwinb 0 vdd win winb INVx1_ASAP7_75t_L",
        f"vrefsrc refsrc 0 PULSE(0 {corner.vdd} {REFERENCE_EDGE:.4g} 10p 10p 1.24n 2.5n)",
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
        f"wrdata {name}.txt v(refsrc) v(refs)",
        ".endc", ".end", ""])
    simlib.run(corner.folder, name, text, stop_time=stop)
    time_axis, columns = simlib.read_table(corner.folder / f"{name}.txt", 2)
    try:
        return reference_delays(time_axis, *columns, corner.vdd)
    except ValueError as error:
        raise simlib.SimulationError(f"{name}: {error}") from None


def reference_delays(time_axis, source, refs, vdd):
    """Time from the reference source's rising edge to the samplers' falling clock after it"""
    ref_source = measure.crossings(time_axis, source, vdd / 2, +1)
    ref_sampler = measure.crossings(time_axis, refs, vdd / 2, -1)
    if not len(ref_source):
        raise ValueError("no rising edge of the reference source")
    after = ref_sampler[ref_sampler > ref_source[-1]]
    if not len(after):
        raise ValueError("no reference edge at the samplers after its source edge")
    return float(after[0] - ref_source[-1])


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

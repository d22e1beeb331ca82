#!/usr/bin/env python3
"""Ring tuning bench"""
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import kitcells  # noqa: E402
import mergedevices  # noqa: E402
import measure  # noqa: E402
import pacer  # noqa: E402
import simlib  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_L.sp"
INVERTER = "INVx1_ASAP7_75t_L"
CELLS = ("bias", "ring_stage", "ring_source", "idac", "outbuf", "sampler")
ANTIPHASE_INVERTER = "INVx8_ASAP7_75t_L"
ANTIPHASE = ((0, "ph0", "ph180"), (90, "ph90", "ph270"), (45, "ph45", "ph225"), (135, "ph135", "ph315"))
SAMPLERS = (("xsami", "ph0", "ph180", "qi", "qib"), ("xsamq", "ph90", "ph270", "qq", "qqb"),
            ("xsam45", "ph45", "ph225", "q45", "qb45"), ("xsam135", "ph135", "ph315", "q135", "qb135"))
DIVIDER_LOAD = "0.27f"

BANDS = 32
COARSE = 4

# Coarse setting that holds 3.2 GHz at tt, where the latched run measures the ring's speed and the
# DAC's gain is read
NOMINAL_COARSE = 2

# The logic's searches at band 16 and DAC mid-scale, for the outputs of N = 6 to 9
SEARCH_BAND = 16
SEARCH_TARGETS = (2.4e9, 2.8e9, 3.2e9, 3.6e9)

# Sweep timing in s
# The sweep starts from the operating point of the enabled bias with the kick held, and releases
# the kick after KICK_RELEASE. The run fails if vbn or vbpf at the release are more than 1 mV off
# their values at the end of the sweep or at the end of the bias start run, since a self-biased
# core also has a state without current. Each band gets a settling time after its switch, then a
# counting window of COUNT_PERIODS periods. The four phase pairs cross every eighth of a period, so
# a window of 1.125 periods holds one whole period of crossings, and the rest is margin for the
# windows' own estimate of the period, a straight line in period between the band ends. With the
# drawn wire the bands read down to 3.1% slower than that line (band 16 at ff), and the rest of
# the margin is for the wire load. The windows follow the corner's own speed, which the
# latched-start run measures at coarse 1, band 0 and DAC zero.
KICK_RELEASE = 0.5e-9
SWITCH_SETTLE = 1.0e-9
FULL_SETTLE = 3.5e-9
COUNT_PERIODS = 1.2
SPEED_LIMITS = (0.5, 2.0)

# Settling after a band switch by the highest band bit that it flips. A whole period counted from
# these times after a flip of bits 0 to 3 read within 0.07% of one counted 1 ns later on average
# at tt and ss, where a fixed 150 ps left the flips of bits 3 and 4 (bands 7 to 8, 15 to 16 and 23
# to 24) 0.2 to 0.8% low. Bit 4 still read 0.24% low at ss from 200 ps, the longest time tried.
SETTLE_BY_BIT = (75e-12, 125e-12, 175e-12, 200e-12, 300e-12)
EDGE = 10e-12
BIAS_TOLERANCE = 1e-3
SWITCH_TOLERANCE = 2e-3

# Bias start run: the bias from en low with the sweep's loads and the ring held at its level.
# vbn and vbpf must be within 1 mV of their final values 120 ns after en, the start time that
# the failure note "Tuning sweep started before the bias core" gives the bias.
EN_EDGE = 0.2e-9
BIAS_START_LIMIT = 120e-9
BIAS_START_STOP = 400e-9
BIAS_FINAL_WINDOW = 50e-9
# Shunt every node with 100 GOhm in place of the configuration's 1 TOhm, for the decks whose
# operating point reached NaN at -40 C with it: the bias start at ss (en low), the dac bench's ring
# run at ff and coarse 1, and the wander deck at ff and coarse 2. With 7 pA a node at vdd each
# converged, the bias start ended within 0.1 mV of the sweep's vbn and vbpf, and the wander deck
# read the same figures at tt and ss with and without it.
COLD_SHUNT = "rshunt=1e11"
# Hold a 20 ps maximum step. The filters' precharge copies switch on with en, and at 200 ps the
# run stopped with "timestep too small" at en 50 to 200 ps after its edge at tt, and at ss and ff
# with the wire doubled, while 20 ps passed at every corner and wire load for about 20 CPU-seconds
BIAS_START_STEP = "20p"

# Frequencies in GHz of bands 0 and 31 by process and temperature, coarse setting and DAC end, for
# the windows, as this bench read them with the drawn wire at the corner's supply. The bias current
# rises with temperature, so the fast process runs fastest hot and the slow process slowest cold,
# and the ratios between coarse settings and DAC ends move with it by up to 10% (hand runs of this
# bench at the crossings, read with windows that ran to the next band's switch).
ENDS = {('tt', 25): {(0, 0): (2.13, 1.32), (0, 1): (2.59, 1.61), (1, 0): (2.73, 1.70), (1, 1): (3.32, 2.08),
                     (2, 0): (3.42, 2.15), (2, 1): (4.12, 2.62), (3, 0): (4.40, 2.80), (3, 1): (5.34, 3.41)},
        ('ss', 125): {(0, 0): (1.97, 1.18), (0, 1): (2.36, 1.42), (1, 0): (2.45, 1.48), (1, 1): (2.94, 1.78),
                      (2, 0): (2.99, 1.82), (2, 1): (3.55, 2.17), (3, 0): (3.70, 2.27), (3, 1): (4.27, 2.62)},
        ('ss', -40): {(0, 0): (1.43, 0.84), (0, 1): (1.77, 1.04), (1, 0): (1.87, 1.10), (1, 1): (2.33, 1.38),
                      (2, 0): (2.41, 1.43), (2, 1): (2.99, 1.78), (3, 0): (3.20, 1.91), (3, 1): (3.97, 2.36)},
        ('ff', -40): {(0, 0): (2.27, 1.46), (0, 1): (2.81, 1.81), (1, 0): (2.95, 1.92), (1, 1): (3.65, 2.40),
                      (2, 0): (3.76, 2.48), (2, 1): (4.63, 3.08), (3, 0): (4.97, 3.31), (3, 1): (6.18, 4.12)},
        ('ff', 125): {(0, 0): (3.28, 2.18), (0, 1): (3.89, 2.61), (1, 0): (4.03, 2.72), (1, 1): (4.78, 3.25),
                      (2, 0): (4.90, 3.33), (2, 1): (5.81, 3.97), (3, 0): (6.06, 4.18), (3, 1): (7.03, 4.86)}}

# The DAC steps from full scale to zero in groups of code lines, each group on its own kit
# inverter, so that no driver carries all of the lines
DAC_GROUPS = 8
DAC_STAGGER = 0.1e-9
DAC_FIXED = {"vdd": "vdd", "vss": "0", "vring": "vsource", "vbpf": "vbpf", "coarse0": "coarse0", "coarse1": "coarse1"}

# Every coarse setting at both DAC ends in one transient, from coarse 0 at full scale, since the
# operating point at coarse 3 failed to converge at slow and cold. The DAC is at zero whenever
# the coarse setting changes, because at full scale its replica loop then took about 15 ns to
# recover and the ring's frequency with it, while a step of the DAC alone settles within 3 ns.
PASSES = [(0, 1), (0, 0), (1, 0), (1, 1), (2, 0), (2, 1), (3, 0), (3, 1)]

# Keep the step at 15 ps. At 40 ps every run stopped at the kick release with a time step too
# small. Against a 2 ps run, 15 ps reads 0.3% low near 1.6 GHz and up to 2.1% low near 4.3 to
# 5 GHz, and 10 ps halves that for 1.4 times the CPU (failure note "Tuning bench over its CPU
# budget", Second pass).
MAX_STEP = os.environ.get("TUNING_MAX_STEP", "15p")

# At ff the sweep stopped twice with NaN in the pass at coarse 3 and DAC full scale (6.6 GHz, 10
# steps of 15 ps a period), 0.27 and 0.30 ns after a band switch, and ran to its end with a 12 ps
# or 10 ps maximum step. A step pacer therefore holds STEPS_PER_PERIOD steps a period of the
# fastest band over any pass that would get fewer, at the deck's truncation-error tolerance
# (ngspice's default trtol and chgtol, with no XSPICE device in the deck). A pass that needs a
# step within 5% of the maximum is left alone, since the pacer lands about 3% above its target.
STEPS_PER_PERIOD = 12
PACED_BELOW = 0.95
PACER_EDGE = 20e-12
TRTOL = 7.0
CHGTOL = 1e-14

# Phase nodes, and the stage outputs set by the latched run: 1 0 1 0 on both rails
PHASES = ["ph0", "ph45", "ph90", "ph135", "ph180", "ph225", "ph270", "ph315"]
PAIRS = ["v(ph0)-v(ph180)", "v(ph45)-v(ph225)", "v(ph90)-v(ph270)", "v(ph135)-v(ph315)"]
LATCHED = {"ph0": 1, "ph180": 1, "ph225": 0, "ph45": 0, "ph90": 1, "ph270": 1, "ph315": 0, "ph135": 0}


def kit_include(corner, extra=()):
    """Write the kit cells that the netlist calls and does not define, the bench and antiphase
    clock inverters, and any extra cells"""
    text = corner.netlist.read_text()
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise simlib.SimulationError(f"the netlist defines no {', '.join(missing)}")
    names = kitcells.called([corner.netlist]) | {INVERTER, ANTIPHASE_INVERTER, *extra}
    names = {name for name in names if name.lower() not in defined}
    path = corner.folder / "kit.spice"
    # The OSDI BSIM-CMG takes no W, so drop the kit's drawn width and keep nfin
    text = re.sub(r"^(N\S*\s.*?)\s+W=\S+", r"\1", kitcells.extract(KIT.read_text(), names), flags=re.M | re.I)
    if corner.merged:
        # reduced as the cells are
        text = mergedevices.reduce(text)[0]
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


def dac_port_names(corner):
    """The DAC's ports, in order"""
    text = re.sub(r"\n\+", " ", corner.netlist.read_text())
    match = re.search(r"^\s*\.subckt\s+idac\s+(.*)$", text, re.M | re.I)
    if not match:
        raise simlib.SimulationError("the netlist defines no idac")
    return [port for port in match.group(1).split() if "=" not in port]


def dac_code_ports(corner):
    """The DAC's code ports, in order"""
    return [port for port in dac_port_names(corner) if port.lower() not in DAC_FIXED]


def dac_ports(corner, code_nets=None):
    """Nets on the DAC's ports, by port name; the code lines all on net dac unless code_nets names them

    The DAC's reference follows the coarse setting as the fixed slice does, so its coarse ports sit
    on the coarse lines.
    """
    code = iter(code_nets or [])
    return " ".join(DAC_FIXED.get(port.lower()) or (next(code) if code_nets else "dac")
                    for port in dac_port_names(corner))


def dac_instance(corner, code_nets=None):
    """The DAC on its nets; with merged cells, its units on one code net are merged into one unit"""
    nets = dac_ports(corner, code_nets)
    if not corner.merged:
        return [f"xdac {nets} idac"]
    try:
        subckt, nets = mergedevices.specialise(corner.netlist.read_text(), "idac", nets.split(), "idac_tied")
    except mergedevices.MergeError as error:
        raise simlib.SimulationError(f"idac: {error}") from None
    return [subckt.rstrip(), f"xdac {' '.join(nets)} idac_tied"]


# In the loop's preset and gate decks, which start the ring running and hold the samplers' clock
# high, the antiphase partners' inverter is driven from a source of its own that starts low, so the
# partners sit in reset for the operating point as the other samplers do, and rises at
# PARTNER_RELEASE, when they start to evaluate and stay evaluating. The tuning decks keep the
# partners evaluating from the operating point, because their latched start holds each ring pair at
# one level, where a released partner would regenerate within one 15 ps step and stop the run.
PARTNER_RELEASE = 10e-12

# With its clock held, a sampler's output latch (two NOR2xp33 on outm and outp) holds q and qb and
# moves no node that the ring drives, but it cost the sweep about a quarter of its CPU (20 ns runs
# at tt). Decks with the clock held may therefore take the sampler without its latch, with the
# latch's input capacitance in its place: 0.30 fF on each NOR2xp33 A input at vss and 0.24 fF at
# vdd (AC at 1 GHz, tt), and outm and outp sit at a rail while the clock is held.
HELD_SAMPLER = "sampler_held"
LATCH_CELL = "NOR2xp33_ASAP7_75t_L"
LATCH_INPUT_CAP = "0.3f"


def cell_body(netlist_text, name):
    """Ports and body lines of one subcircuit of the netlist, as the device merge reads them"""
    cells = [cell for cell in mergedevices.subcircuits(netlist_text)[1] if cell[0].lower() == name]
    if len(cells) != 1:
        raise simlib.SimulationError(f"the netlist defines {len(cells)} {name}, where it needs one")
    _, ports, body, _ = cells[0]
    return ports, [line for _, line in body]


def held_sampler(netlist_text):
    """The sampler cell without its output latch, for decks that hold the samplers' clock

    Each NOR2xp33 of the latch leaves a capacitor on its input from the sense latch. The cell must
    hold exactly two of them, so a change to the cell fails here and not in a figure.
    """
    ports, lines = cell_body(netlist_text, "sampler")
    if ports[:5] != ["vdd", "vss", "clk", "inp", "inn"]:
        raise simlib.SimulationError(f"sampler ports {' '.join(ports)} are not vdd vss clk inp inn q qb")
    body, latch = [], []
    for line in lines:
        fields = line.split()
        if fields[-1] == LATCH_CELL:
            # kit cell pins: VSS VDD A B Y
            latch.append(f"clatch{len(latch)} {fields[3]} 0 {LATCH_INPUT_CAP}")
        else:
            body.append(line)
    if len(latch) != 2:
        raise simlib.SimulationError(f"the sampler holds {len(latch)} {LATCH_CELL}, where its output latch has 2")
    return "\n".join([f".subckt {HELD_SAMPLER} vdd vss clk inp inn", *body, *latch, f".ends {HELD_SAMPLER}", ""])


# The output buffers' second stage (its inverters on mid and midb, their cross-coupled pair and 20 fF
# on the dummy side) reaches the ring only through the first stage's Miller capacitance, and it cost
# the sweep about a sixth of its CPU (30 ns runs at tt). The sweep takes the first stage with 0.58 fF
# on mid and midb in place of the second: the charge that a 20 ps swing of mid moves into the second
# stage as drawn, with out and dummy switching into their loads, rising and falling alike (tt).
RING_BUFFER = "outbuf_ring"
BUFFER_STAGE_LOAD = "0.58f"
BUFFER_SECOND_STAGE = {"out", "dummy"}


def ring_buffer(netlist_text):
    """The output buffer's first stage with its second stage's load, for the tuning sweep

    Every device on out or dummy goes, and the cell must hold exactly 8 transistors and 2 capacitors
    there, so a change to the cell fails here and not in a figure.
    """
    ports, lines = cell_body(netlist_text, "outbuf")
    if ports != ["vdd", "vring", "vss", "in", "inb", "out"]:
        raise simlib.SimulationError(f"outbuf ports {' '.join(ports)} are not vdd vring vss in inb out")
    body, dropped = [], {"n": 0, "c": 0}
    for line in lines:
        fields = line.split()
        kind = fields[0][0].lower()
        nodes = fields[1:5] if kind == "n" else fields[1:3]
        if kind in dropped and BUFFER_SECOND_STAGE & set(nodes):
            dropped[kind] += 1
        else:
            body.append(line)
    if dropped != {"n": 8, "c": 2}:
        raise simlib.SimulationError(f"the outbuf's second stage holds {dropped['n']} transistors and {dropped['c']} "
                                     f"capacitors, where it has 8 and 2")
    loads = [f"cstage2_{node} {node} 0 {BUFFER_STAGE_LOAD}" for node in ("mid", "midb")]
    return "\n".join([f".subckt {RING_BUFFER} vdd vring vss in inb out", *body, *loads, f".ends {RING_BUFFER}",
                      ""])


def sampler_lines(clock, partner_input=None, held=False):
    """The analog top's samplers on the ring nodes and their antiphase partners, clocked from the given net

    The partners' clock is the inverse of partner_input, which is the samplers' clock unless given.
    With held set, the clock stays put and every sampler is the cell without its output latch.
    """
    partner_input = partner_input or clock
    lines = [f"xsamplerclkb 0 vdd {partner_input} samplerclkb {ANTIPHASE_INVERTER}",
             "cw_samplerclkb samplerclkb 0 {cwire*wire}"]
    if held:
        lines += [f"{name} vdd 0 {clock} {plus} {minus} {HELD_SAMPLER}" for name, plus, minus, _, _ in SAMPLERS]
        lines += [f"xanti{angle} vdd 0 samplerclkb {plus} {minus} {HELD_SAMPLER}" for angle, plus, minus in ANTIPHASE]
        sense = "0" if partner_input != clock else "{vdd}"
        return lines + [".ic " + " ".join(f"v(xanti{angle}.outp)={sense} v(xanti{angle}.outm)=0"
                                          for angle, _, _ in ANTIPHASE)]
    lines += [f"{name} vdd 0 {clock} {plus} {minus} {q} {qb} sampler" for name, plus, minus, q, qb in SAMPLERS]
    lines += [f"xanti{angle} vdd 0 samplerclkb {plus} {minus} anti{angle} anti{angle}b sampler"
              for angle, plus, minus in ANTIPHASE]

    # Hold the latches resolved for the operating point: the output latches of the samplers in
    # reset, and the sense latches of those evaluating, whose inputs can sit at one level. At their
    # balanced point they regenerate within a few ps, which a 15 ps step cannot follow. The
    # partners' output latches are held in the state that their sense latch sets (q high with outp
    # high). With the partners evaluating from the operating point, it failed every gmin and source
    # stepping at ff_0p735v_m40c in the preset and gate decks (failure note "Operating point at ff
    # with the antiphase samplers"), so there the partners' clock is released and they start in
    # reset, with their sense latch's outputs low.
    held = [f"v({q})={{vdd}} v({qb})=0" for _, _, _, q, qb in SAMPLERS]
    sense = "0" if partner_input != clock else "{vdd}"
    held += [f"v(xanti{angle}.outp)={sense} v(xanti{angle}.outm)=0 v(anti{angle})={{vdd}} v(anti{angle}b)=0"
             for angle, _, _ in ANTIPHASE]
    return lines + [".ic " + " ".join(held)]


def ring_loads(cell_loads=False, release_partners=False, held=False, first_stage=False):
    """Buffers, samplers, divider inputs and wire load on the ring nodes

    The samplers' clock is held high by a source that a caller may replace, and the partners
    follow it, unless release_partners drives them from a source that releases them at
    PARTNER_RELEASE.
    """
    lines = []

    # Load every ring node with buffers into 20 fF, as the top level does
    for index, phase in enumerate(PHASES):
        partner = PHASES[(index + 4) % 8]
        if first_stage:
            lines.append(f"xbuf_{phase} vdd vring 0 {phase} {partner} out_{phase} {RING_BUFFER}")
        else:
            lines.append(f"xbuf_{phase} vdd vring 0 {phase} {partner} out_{phase} outbuf")
            lines.append(f"cload_{phase} out_{phase} 0 20f")

    # Samplers with their clock held high, one of the loop's two states. The antiphase pairs load
    # the ring alike in both, and the wander bench prints the ring's period with the clock held
    # low, held high and running to show it.
    if not release_partners:
        lines += ["vsamplerclk samplerclk 0 {vdd}", *sampler_lines("samplerclk", held=held)]
    else:
        # Breakpoints every 2 ps over the 60 ps after the release keep the step short while the
        # partners regenerate; a 4 ps step across it stopped the run at ff
        after = [PARTNER_RELEASE + 10e-12 + 2e-12 * index for index in range(31)]
        release = f"{PARTNER_RELEASE:.4g} 0 " + " ".join(f"{time:.4g} {{vdd}}" for time in after)
        lines += ["vsamplerclk samplerclk 0 {vdd}", f"vpartnerclk partnerclk 0 pwl(0 0 {release})",
                  *sampler_lines("samplerclk", "partnerclk")]

    # The divider's input stages on the 0 and 180 degree nodes. The band sweep takes their
    # measured input capacitance (0.27 fF at tt), because the divider's flops follow the ring
    # and would cost the sweep more CPU than its budget allows.
    if cell_loads:
        lines += ["vdivider_en divider_en 0 0", "vratio0 ratio0 0 0", "vratio1 ratio1 0 {vdd}",
                  "xdiv vdd 0 ph0 ph180 ratio0 ratio1 divider_en div_out win winb divider"]
    else:
        lines += [f"cdivider_{phase} {phase} 0 {DIVIDER_LOAD}" for phase in ("ph0", "ph180")]
    lines += [f"cw_{phase} {phase} 0 {{cwire*wire}}" for phase in PHASES]
    return lines


def deck(corner, kit, title, lines, stop, data, initial=None, code_nets=None, probes=None, vp_shift=0.0,
         max_step=None, cell_loads=False, ring_level=None, direct=True, release_partners=False, extra=(),
         held=False, saved=False, klu=False, first_stage=False, options=""):
    """Bench around the ring: bias, sources, DAC, proportional reference, buffers and loads

    With ring_level set, a source holds the ring supply node at that level in place of the ring,
    its buffers and loads. With direct unset, the operating point goes straight to gmin stepping.
    Extra lines, such as a step pacer, follow the drivers. With held set, the samplers are the cell
    without its output latch (held_sampler), since their clock stays high and the partners' clock
    stays low; it cannot go with release_partners. With saved set, the run keeps
    only the vectors that the probes read. With klu set, ngspice solves with KLU in place of Sparse
    1.3, which took 10 to 15% off the sweep's CPU; the bias start deck at ff failed its operating
    point with KLU, so each deck takes it only where its runs passed with it. With first_stage set,
    the output buffers are their first stage with the second stage's load (ring_buffer). Options
    are added to the deck's own options line.
    """
    vdd = corner.vdd
    text = [f"* {title}", corner.includes().rstrip(), f".include {kit}", f".include {ROOT / 'spice/ring.spice'}",
            ".options method=trap" + (" klu" if klu else "") + ("" if direct else " noopiter")
            + (f" {options}" if options else ""), f"vdd vdd 0 {vdd}"]
    if held:
        if release_partners:
            # the partners' released clock is drawn with the whole cell (ring_loads)
            raise simlib.SimulationError("held samplers keep their clock, so the partners cannot be released")
        text.append(held_sampler((corner.merged or corner.netlist).read_text()))
    if first_stage:
        text.append(ring_buffer((corner.merged or corner.netlist).read_text()))

    # Drive the logic lines
    for name, (level_of, times) in lines.items():
        text.append(driver(name, level_of, times, vdd).rstrip())
    text += list(extra)

    # Bias, ring currents and ring
    text += ["xbias vdd 0 en settle vbp vbpf vbn bias",
             f"vshift vpsource vp {vp_shift:.4g}",
             "xsource vdd 0 vsource vbpf vpsource coarse0 coarse1 ring_source",
             *dac_instance(corner, code_nets),
             "vring vsource vring 0"]
    if ring_level is None:
        text.append("xring " + " ".join(PHASES) + " vring 0 band0 band1 band2 band3 band4 kick ring")
    else:
        text.append(f"vringhold vring 0 {ring_level:.4g}")

    # Hold vp where the pump's reference device holds it: 4 units carrying 25 uA. Start its solve
    # near that level (0.40 to 0.42 V), because from zero the sweep's operating point at ff failed
    # every gmin and source stepping.
    for index in range(4):
        text.append(f"nref{index} vp vp vdd vdd pmos_lvt l=40n nfin=6")
    for index in range(5):
        text.append(f"nsink{index} vp vbn 0 0 nmos_lvt l=40n nfin=1")
    text += ["cvp vp 0 1p", ".nodeset v(vp)={0.58*vdd}"]

    if ring_level is None:
        text += ring_loads(cell_loads, release_partners, held, first_stage)

    if initial:
        text.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in initial.items()))

    # Merge the bench's own parallel devices too, such as the pump's reference units
    if corner.merged:
        text = mergedevices.merge("\n".join(text))[0].splitlines()
    step = max_step or MAX_STEP
    probes = probes or ["v(ph0)-v(ph180)", "i(vring)", "v(vring)"]
    text += [".control"]
    if saved:
        text.append("save " + " ".join(dict.fromkeys(re.findall(r"[vi]\([^()]*\)", " ".join(probes)))))
    text += [f"tran {step} {stop:.6g} 0 {step}",
             "let tend = time[length(time) - 1]", 'echo "tend = $&tend"',
             f"wrdata {data} {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(text)


def read(path, columns=3):
    """Waveforms of a run, with the repeated time points of breakpoints dropped"""
    time, values = simlib.read_table(path, columns)
    time = np.array(time)
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], [np.array(column)[keep] for column in values]


def edges_of(time, difference):
    """Rising and falling zero crossings of a differential pair, merged in time order"""
    zero = np.zeros_like(difference)
    return np.sort(np.concatenate((measure.edge_times(time, difference, zero, +1),
                                   measure.edge_times(time, difference, zero, -1))))


def pair_frequency(crossings, start, stop):
    """Frequency from the whole periods of the phase pairs inside a window, and the span they cover

    crossings holds each pair's zero crossings, rising and falling. Eight successive crossings of
    the four pairs take one period, every stage's rising and falling delay once, so the estimate
    does not depend on a pair's rising half period differing from its falling one.
    """
    inside = np.sort(np.concatenate([pair[(pair > start) & (pair < stop)] for pair in crossings]))
    if inside.size < 2 * len(crossings) + 1:
        raise ValueError(f"{inside.size} crossings in the window, fewer than a whole period")
    periods = inside[2 * len(crossings):] - inside[:-2 * len(crossings)]
    return 1 / float(np.mean(periods)), float(inside[0]), float(inside[-1])


def static(level):
    return (lambda index: level), [0.0]


def pass_settle(full):
    return FULL_SETTLE if full else SWITCH_SETTLE


def band_settle(before, after):
    """Settling after a band switch, by the highest bit that it flips"""
    flipped = before ^ after
    if not 0 < flipped < 1 << len(SETTLE_BY_BIT):
        raise ValueError(f"no band switch from {before} to {after}")
    return SETTLE_BY_BIT[flipped.bit_length() - 1]


def schedule(ends, speed=1.0):
    """Band steps of the sweep, each with its counting window, from a process's band ends and the ring's speed
    relative to them

    Bands run up and down in turn, so the band stays put across each coarse or DAC switch.
    """
    steps, time, band = [], KICK_RELEASE, None
    for index, (coarse, full) in enumerate(PASSES):
        time += pass_settle(full)
        bands = range(BANDS) if index % 2 == 0 else reversed(range(BANDS))
        fast, slow = ends[coarse, full]
        for step, next_band in enumerate(bands):
            settle = band_settle(band, next_band) if step else 0.0
            band = next_band
            period = (1 / fast + (1 / slow - 1 / fast) * band / (BANDS - 1)) * 1e-9 / speed
            steps.append({"coarse": coarse, "full": full, "band": band, "period": period, "start": time,
                          "count": time + settle, "stop": time + settle + COUNT_PERIODS * period})
            time = steps[-1]["stop"]
    return steps


def process_ends(corner):
    key = (corner.process, round(corner.temp))
    if key not in ENDS:
        raise simlib.SimulationError(f"no band ends for process {corner.process} at {corner.temp:g} C")
    return ENDS[key]


def pass_pacer(passes, switches):
    """Step pacer over the passes whose fastest band needs a step below PACED_BELOW of MAX_STEP for
    STEPS_PER_PERIOD steps a period, and the step that it holds there, the shortest that any of them needs"""
    match = re.fullmatch(r"([0-9.]+)p", MAX_STEP)
    if not match:
        raise simlib.SimulationError(f"maximum step {MAX_STEP} is not in ps")
    maximum = float(match.group(1)) * 1e-12
    paced = [(begin, each) for begin, each in zip(switches, passes)
             if min(step["period"] for step in each) / STEPS_PER_PERIOD < PACED_BELOW * maximum]
    if not paced:
        return [], None
    held = min(step["period"] for _, each in paced for step in each) / STEPS_PER_PERIOD
    terms = [pacer.span(begin, each[-1]["stop"] + PACER_EDGE, PACER_EDGE) for begin, each in paced]
    return pacer.sources(terms, held, trtol=TRTOL, chgtol=CHGTOL), held


def level_at(time, value, moment):
    return float(np.interp(moment, time, value))


def window_mean(time, value, step):
    inside = (time > step["count"]) & (time < step["stop"])
    return float(np.mean(value[inside]))


def sweep(corner, kit, speed):
    """One transient from the enable ramp through every coarse setting, band and DAC end"""
    name = "sweep"
    steps = schedule(process_ends(corner), speed)
    passes = [[step for step in steps if (step["coarse"], step["full"]) == key] for key in PASSES]
    switches = [0.0] + [each[0]["start"] - pass_settle(each[0]["full"]) for each in passes[1:]]

    # Drive the lines: coarse and DAC change at the pass switches, the bands at every step
    lines = {"en": static(1), "settle": static(1), "kick": ((lambda index: 1 - index), [0.0, KICK_RELEASE])}
    for bit in range(2):
        lines[f"coarse{bit}"] = ((lambda index, bit=bit: PASSES[index][0] >> bit & 1), switches)
    for group in range(DAC_GROUPS):
        staggered = [0.0] + [moment + group * DAC_STAGGER for moment in switches[1:]]
        lines[f"dac{group}"] = ((lambda index: PASSES[index][1]), staggered)
    times = [0.0] + [step["start"] for step in steps]
    for bit in range(5):
        lines[f"band{bit}"] = ((lambda index, bit=bit: steps[index - 1]["band"] >> bit & 1 if index else 0), times)

    stop = steps[-1]["stop"]
    extra, held = pass_pacer(passes, switches)
    if held:
        print(f"tuning: step held at {held * 1e12:.1f} ps in the passes faster than {STEPS_PER_PERIOD} steps a period",
              flush=True)
    data = f"{name}.txt"
    probes = [*PAIRS, "i(vring)", "v(vring)", "v(vbn)", "v(vbpf)"]
    print(f"tuning: running {name} to {stop * 1e9:.0f} ns, kick released at {KICK_RELEASE * 1e9:.1f} ns", flush=True)
    ports = len(dac_code_ports(corner))
    code_nets = [f"dac{index * DAC_GROUPS // ports}" for index in range(ports)]
    simlib.run(corner.folder, name, deck(corner, kit, f"tuning {name}", lines, stop, data, code_nets=code_nets,
                                         probes=probes, extra=extra, held=True, saved=True, klu=True,
                                         first_stage=True),
               stop_time=stop)
    time, columns = read(corner.folder / data, len(probes))
    pairs, (current, vring, vbn, vbpf) = columns[:len(PAIRS)], columns[len(PAIRS):]

    # Check that the bias held still from the kick release and that no switch moved it
    start = {"vring": float(vring[0])}
    for label, value in (("vbn", vbn), ("vbpf", vbpf)):
        final = window_mean(time, value, steps[-1])
        released = level_at(time, value, KICK_RELEASE)
        start[label] = released
        print(f"tuning: {label} {released:.4f} V at the kick release, {final:.4f} V at the end", flush=True)
        if abs(released - final) > BIAS_TOLERANCE:
            raise simlib.SimulationError(f"{name}: {label} is {(released - final) * 1e3:.1f} mV off its final "
                                         f"value at the kick release")
        for each in passes:
            moved = window_mean(time, value, each[0]) - final
            if abs(moved) > SWITCH_TOLERANCE:
                raise simlib.SimulationError(f"{name}: {label} is {moved * 1e3:.1f} mV off at the start of coarse "
                                             f"{each[0]['coarse']}, DAC {'full' if each[0]['full'] else 'zero'}")

    # Whole periods of the phase pairs' crossings inside each window
    crossings = [edges_of(time, pair) for pair in pairs]
    results = {}
    for step in steps:
        try:
            frequency, first, last = pair_frequency(crossings, step["count"], step["stop"])
        except ValueError as error:
            raise simlib.SimulationError(f"{name}: coarse {step['coarse']} band {step['band']}: {error}, the ring "
                                         f"does not run") from None
        inside = (time > first) & (time < last)
        results[step["coarse"], step["band"], step["full"]] = {"f": frequency,
                                                               "i": float(np.mean(current[inside])),
                                                               "vring": float(np.mean(vring[inside]))}
    return results, start


def search(frequency, target):
    """Coarse setting and band on which the logic's searches land for a target frequency, and the
    least distance in percent from the target to either end of that band's DAC range

    frequency(coarse, band, full) gives the sweep's reading. A slow count keeps a coarse bit and a
    fast count keeps a band bit, each at DAC mid-scale, taken as the mean of the two DAC ends. A
    negative distance is a target outside the landed band's range, which the end-band count flags
    as a calibration failure.
    """
    def reading(coarse, band, full):
        value = frequency(coarse, band, full)
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"coarse {coarse}, band {band}, DAC {'full' if full else 'zero'}: no frequency ({value})")
        return value

    def middle(coarse, band):
        return (reading(coarse, band, 0) + reading(coarse, band, 1)) / 2

    coarse = 0
    for bit in reversed(range(COARSE.bit_length() - 1)):
        if middle(coarse | 1 << bit, SEARCH_BAND) < target:
            coarse |= 1 << bit
    band = 0
    for bit in reversed(range(BANDS.bit_length() - 1)):
        if middle(coarse, band | 1 << bit) > target:
            band |= 1 << bit
    low, high = reading(coarse, band, 0), reading(coarse, band, 1)
    if low >= high:
        raise ValueError(f"coarse {coarse}, band {band}: DAC range {low:g} to {high:g} Hz")
    return coarse, band, min(math.log(target / low), math.log(high / target)) * 100


def bias_start(corner, kit, level):
    """Start the bias from en low with the ring held at level; time from en to within 1 mV, final values"""
    name = "bias_start"
    lines = {"en": ((lambda index: index), [0.0, EN_EDGE]), "settle": static(1), "coarse0": static(0),
             "coarse1": static(0), "dac": static(1)}
    data = f"{name}.txt"
    probes = ["v(vbn)", "v(vbpf)"]
    print(f"tuning: running {name} to {BIAS_START_STOP * 1e9:.0f} ns, ring held at {level:.4f} V", flush=True)
    simlib.run(corner.folder, name, deck(corner, kit, f"tuning {name}", lines, BIAS_START_STOP, data,
                                         probes=probes, max_step=BIAS_START_STEP, ring_level=level, saved=True,
                                         options=COLD_SHUNT),
               stop_time=BIAS_START_STOP)
    time, (vbn, vbpf) = read(corner.folder / data, len(probes))

    # Time each bias line into its 1 mV band
    moments, finals = [], {}
    for label, value in (("vbn", vbn), ("vbpf", vbpf)):
        try:
            moment, finals[label] = measure.settling_time(time, value, BIAS_TOLERANCE, BIAS_FINAL_WINDOW)
        except ValueError as error:
            raise simlib.SimulationError(f"{name}: {label}: {error}") from None
        if abs(finals[label] - value[0]) <= BIAS_TOLERANCE:
            raise simlib.SimulationError(f"{name}: {label} stayed at {value[0]:.4f} V after en, the bias did not "
                                         f"start")
        print(f"tuning: {label} within 1 mV of {finals[label]:.4f} V from {(moment - EN_EDGE) * 1e9:.1f} ns "
              f"after en", flush=True)
        moments.append(moment)
    return max(moments) - EN_EDGE, finals


def latch(corner, kit):
    """Start in the latched common-mode state, then kick: 1 when the ring runs afterwards"""
    name = "latch"
    high = 0.5
    initial = {node: high * level for node, level in LATCHED.items()}
    initial["vring"] = high
    lines = {"en": static(1), "settle": static(1), "coarse0": static(NOMINAL_COARSE & 1),
             "coarse1": static(NOMINAL_COARSE >> 1), "dac": static(0),
             "kick": ((lambda index: index % 2), [0.0, 1.0e-9, 1.5e-9])}
    for bit in range(5):
        lines[f"band{bit}"] = static(0)
    stop = 4.0e-9
    data = f"{name}.txt"
    print("tuning: running latch", flush=True)
    simlib.run(corner.folder, name, deck(corner, kit, "tuning latch", lines, stop, data, initial, held=True,
                                         saved=True, klu=True), stop_time=stop)
    time, (difference, _, _) = read(corner.folder / data)
    edges = edges_of(time, difference)
    before = int(np.sum(edges < 1.0e-9))
    after = edges[edges > 2.5e-9]
    print(f"tuning: latch run, {before} edges before the kick, {after.size} in the last 1.5 ns", flush=True)

    # Speed against the process table for the windows; a ring that does not run gets the longest windows
    speed = SPEED_LIMITS[0]
    if after.size >= 4:
        speed = measure.frequency(after) / 2 / (process_ends(corner)[NOMINAL_COARSE, 0][0] * 1e9)
        speed = min(max(speed, SPEED_LIMITS[0]), SPEED_LIMITS[1])
    print(f"tuning: ring speed {speed:.3f} of the {corner.process} table for the windows", flush=True)
    return before, after, speed


def main():
    corner = simlib.Corner(merged=True)
    kit = kit_include(corner)

    # Run the latched start first, since its speed sets the sweep's windows
    before, after, speed = latch(corner, kit)
    results, start = sweep(corner, kit, speed)
    started, finals = bias_start(corner, kit, start["vring"])

    # Check that the sweep's operating point holds the running bias and not the state without current
    for label, final in finals.items():
        off = start[label] - final
        print(f"tuning: {label} {start[label]:.4f} V in the sweep, {final:.4f} V after the bias start", flush=True)
        if abs(off) > BIAS_TOLERANCE:
            raise simlib.SimulationError(f"sweep: {label} is {off * 1e3:.1f} mV off the started bias at the kick "
                                         f"release, the operating point missed the running state")

    def column(coarse, full):
        return [results[coarse, band, full]["f"] for band in range(BANDS)]

    # Range and overlap
    fmin = results[0, BANDS - 1, 0]["f"]
    fmax = results[COARSE - 1, 0, 1]["f"]
    overlaps = []
    for coarse in range(COARSE):
        zero, full = column(coarse, 0), column(coarse, 1)
        # Count a band that the DAC does not widen as no overlap, so the row fails with figures
        try:
            overlaps.append(measure.overlap_pct(zero, full))
        except ValueError as error:
            print(f"tuning: coarse {coarse}: {error}, counted as 0% overlap", flush=True)
            overlaps.append(0.0)
        print(f"tuning: coarse {coarse} covers {zero[-1] / 1e9:.3f} to {full[0] / 1e9:.3f} GHz, "
              f"least overlap {overlaps[-1]:.1f}%", flush=True)

    # Landing of the searches for each output frequency
    margins = []
    for target in SEARCH_TARGETS:
        coarse, band, margin = search(lambda c, b, full: results[c, b, full]["f"], target)
        margins.append(margin)
        print(f"tuning: search for {target / 1e9:.1f} GHz lands on coarse {coarse}, band {band}, {margin:.1f}% inside "
              f"its DAC range", flush=True)

    # Gain near 3.2 GHz at the nominal coarse setting
    band = min(range(BANDS), key=lambda b: abs(math.sqrt(results[NOMINAL_COARSE, b, 0]["f"]
                                                          * results[NOMINAL_COARSE, b, 1]["f"]) - 3.2e9))
    low, high = results[NOMINAL_COARSE, band, 0], results[NOMINAL_COARSE, band, 1]
    alpha = math.log(high["f"] / low["f"]) / math.log(high["i"] / low["i"])
    middle = math.sqrt(low["f"] * high["f"])
    headroom = min(corner.vdd - point["vring"] for point in results.values())

    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps):.2f}")
    print(f"search_margin_pct = {min(margins):.2f}")
    print(f"alpha = {alpha:.4f}")
    print(f"dac_gain_pct = {(high['f'] - low['f']) / middle * 100:.3f}")
    print(f"alpha_band = {band}")
    print(f"iring_ua = {(low['i'] + high['i']) / 2 * 1e6:.2f}")
    print(f"vring_v = {(low['vring'] + high['vring']) / 2:.4f}")
    print(f"headroom_mv = {headroom * 1e3:.1f}")
    print(f"latch_free = {1 if after.size >= 4 else 0}")
    print(f"latch_edges_before_kick = {before}")
    print(f"bias_start_ns = {started * 1e9:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tuning: ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)

    # Fail on a bias slower than the hold that the sweep used to give it
    if started > BIAS_START_LIMIT:
        raise simlib.SimulationError(f"bias_start: vbn and vbpf reach their 1 mV band {started * 1e9:.1f} ns after "
                                     f"en, later than {BIAS_START_LIMIT * 1e9:.0f} ns")


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimulationError, ValueError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        simlib.report_cpu()

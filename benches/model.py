#!/usr/bin/env python3
"""Loop model bench"""
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Import the loop model package before the bench modules, which put benches/ first on the path,
# where "model" is this script
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import LoopParameters, bandwidth_hz, integral_gain, noise, peaking_db, sweep  # noqa: E402

sys.path.insert(1, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import noisebudget  # noqa: E402
import simlib  # noqa: E402
import tuning  # noqa: E402

REFERENCE_HZ = 400e6
RATIO = 8
RING_PERIOD = 1 / (REFERENCE_HZ * RATIO)

# The samplers are taken on the falling edge, the accumulator steps on the next rising edge and
# the code is registered on the one after, so a sample reaches the DAC two cycles later
LATENCY_CYCLES = 2
ACQUIRE_GEAR, TRACK_GEAR = 6, 0

# Coarse setting and band that put the ring within 5% of 3.2 GHz at code 512 at each process with
# either wire load; the run fails outside that
SETTINGS = {"tt": (2, 9), "ss": (3, 11), "ff": (2, 14)}
NEAR_TARGET = 0.05

# Ring run: kick released at 0.5 ns, then 1 ns segments at code 512, with vp 10 mV lower, at code
# 512 again, at code 576 (four more unit cells) and at 512 once more. The ring's frequency still
# drifts by about 0.4% a ns there, so each step is fitted against a quadratic drift through the
# segments around it, leaving out 0.1 ns after each step.
KICK_RELEASE = 0.5e-9
FIT_START = 0.9e-9
VP_SEGMENT = (2.0e-9, 3.0e-9)
CODE_SEGMENT = (4.0e-9, 5.0e-9)
STOP = 6.0e-9
SKIP = 0.1e-9
VP_STEP = -0.01
BASE_UNITS, STEP_UNITS = 32, 4
RING_STEP = "15p"
EDGE = 10e-12

# Bang-bang gain of the tracking gear, linearised with the sampler noise of the jitter budget
NOISE = 2e-12

# The window delay and the early flop's offset are not characterised here. Both act only where q_bit
# reads 1, so neither moves the descent or the lock rise within their budgets (d up to T/8, offset
# 15 to 35 ps); the parameters take the far end of each.
PHASES, OFFSETS, SWEEP_CYCLES = 64, (-40, 40), 600
# A lock code between DAC codes, so the sigma-delta works
CODE_ZERO = 512.37
DESCENT_BUDGET, LOCK_ERROR_LIMIT = 160, 6e-12


@dataclass
class Characterisation:
    params: LoopParameters
    icp_up: float
    icp_dn: float
    r_effective: float
    r_series: float
    gain_vp: float
    lsb_share: float
    frequency: float
    vring: float


def pump(corner):
    """Pump currents at the reference point and the effective resistance on vp, from the pump's deck"""
    text = (ROOT / "benches/blocks/chargepump.sp").read_text()
    head = ".include header.spice\n.include cells.spice\n"
    if head not in text:
        raise simlib.SimulationError("benches/blocks/chargepump.sp no longer includes header.spice and cells.spice")
    measures, log = simlib.run(corner.folder, "pump", text.replace(head, corner.includes()))
    wanted = ("icp_up_ref", "icp_dn_ref", "reff", "rdiode", "r_series", "vref")
    missing = [name for name in wanted if name not in measures]
    if missing:
        raise simlib.SimulationError(f"pump: no {', '.join(missing)} in {corner.folder / 'pump.log'}")
    result = {name: measures[name] for name in wanted}
    if min(result["icp_up_ref"], result["icp_dn_ref"], result["reff"]) <= 0:
        raise simlib.SimulationError(f"pump: non-positive current or resistance {result}")
    print(f"model: pump {result['icp_up_ref'] * 1e6:.2f} / {result['icp_dn_ref'] * 1e6:.2f} uA (up / dn), "
          f"R_eff {result['reff'] / 1e3:.3f} kOhm of which {result['r_series'] / 1e3:.3f} in series, "
          f"vref {result['vref']:.4f} V", flush=True)
    return result


def step_fit(times, frequencies, segments):
    """Relative frequency steps of the segments, each a 0/1 column, over a quadratic drift

    Returns the steps as changes of ln f and the rms residual of the fit.
    """
    times = np.asarray(times, dtype=float)
    values = np.log(np.asarray(frequencies, dtype=float))
    if times.size != values.size or times.size < 4 + len(segments) * 3:
        raise simlib.SimulationError(f"ring: {times.size} periods are too few for the fit")
    scale = times - times.mean()
    scale = scale / max(abs(scale).max(), 1e-30)
    columns = [np.ones_like(scale), scale, scale ** 2]
    for begin, end in segments:
        inside = (times > begin) & (times < end)
        if inside.sum() < 3:
            raise simlib.SimulationError(f"ring: {inside.sum()} periods inside {begin * 1e9:.2f} to "
                                         f"{end * 1e9:.2f} ns")
        columns.append(inside.astype(float))
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise simlib.SimulationError("ring: the step fit is singular")
    residual = float(np.sqrt(np.mean((values - matrix @ solution) ** 2)))
    return solution[3:], residual


def ring(corner, kit, coarse, band):
    """Ring frequency at code 512 and its relative steps for vp and for 64 LSB, with vring"""
    ports = tuning.dac_code_ports(corner)
    code_nets = []
    for port in ports:
        unit = int(port[1:]) if port.lower().startswith("t") else None
        if unit is not None and unit <= BASE_UNITS:
            code_nets.append("dac_on")
        elif unit is not None and unit <= BASE_UNITS + STEP_UNITS:
            code_nets.append("dac_step")
        else:
            code_nets.append("dac_off")
    lines = {"en": tuning.static(1), "settle": tuning.static(1),
             "kick": ((lambda index: 1 - index), [0.0, KICK_RELEASE]),
             "coarse0": tuning.static(coarse & 1), "coarse1": tuning.static(coarse >> 1),
             "dac_on": tuning.static(1), "dac_off": tuning.static(0),
             "dac_step": ((lambda index: index % 2), [0.0, *CODE_SEGMENT])}
    for bit in range(5):
        lines[f"band{bit}"] = tuning.static((band >> bit) & 1)
    probes = ["v(ph0)-v(ph180)", "v(vring)"]
    text = tuning.deck(corner, kit, "model ring run", lines, STOP, "ring.txt", code_nets=code_nets, probes=probes,
                       max_step=RING_STEP, held=True, saved=True, klu=True)

    # step the proportional slice's gate over its segment only
    shift = "vshift vpsource vp 0"
    if shift not in text:
        raise simlib.SimulationError("ring: the deck has no vshift source to step")
    begin, end = VP_SEGMENT
    text = text.replace(shift, f"vshift vpsource vp pwl(0 0 {begin:.6g} 0 {begin + EDGE:.6g} {VP_STEP} "
                               f"{end:.6g} {VP_STEP} {end + EDGE:.6g} 0)")
    print(f"model: ring run at coarse {coarse}, band {band}, code 512, vp {VP_STEP * 1e3:.0f} mV, "
          f"code 576", flush=True)
    simlib.run(corner.folder, "ring", text, stop_time=STOP)
    time, (difference, vring) = tuning.read(corner.folder / "ring.txt", len(probes))

    # whole periods between edges of one direction, away from the steps
    edges = tuning.edges_of(time, difference)
    edges = edges[edges > FIT_START]
    if edges.size < 20:
        raise simlib.SimulationError(f"ring: {edges.size} edges after {FIT_START * 1e9:.1f} ns, the ring does not run")
    middles = 0.5 * (edges[2:] + edges[:-2])
    frequencies = 1 / (edges[2:] - edges[:-2])
    steps = [VP_SEGMENT[0], VP_SEGMENT[1], CODE_SEGMENT[0], CODE_SEGMENT[1]]
    keep = np.ones(middles.size, dtype=bool)
    for moment in steps:
        keep &= ~((edges[:-2] < moment + SKIP) & (edges[2:] > moment))
    (vp_step, code_step), residual = step_fit(middles[keep], frequencies[keep],
                                              [(VP_SEGMENT[0] + SKIP, VP_SEGMENT[1] + EDGE),
                                               (CODE_SEGMENT[0] + SKIP, CODE_SEGMENT[1] + EDGE)])
    before = edges[edges < VP_SEGMENT[0]]
    result = {"frequency": measure.frequency(before) / 2, "vp_step": float(vp_step), "code_step": float(code_step),
              "residual": residual,
              "vring": float(np.mean(vring[(time > FIT_START) & (time < VP_SEGMENT[0])]))}
    print(f"model: ring at {result['frequency'] / 1e9:.4f} GHz before the steps, vring {result['vring']:.4f} V, "
          f"ln f moves {vp_step * 100:+.3f}% with vp and {code_step * 100:+.3f}% with 64 LSB "
          f"(fit residual {residual * 100:.3f}%)", flush=True)
    return result


def loop_parameters(currents, frequencies, window_delay=RING_PERIOD / 8, early_offset=35e-12):
    """Loop parameters and their sources from the pump's figures and the ring run's steps"""
    missing = [name for name in ("icp_up_ref", "icp_dn_ref", "reff", "r_series") if name not in currents]
    missing += [name for name in ("frequency", "vp_step", "code_step", "vring") if name not in frequencies]
    if missing:
        raise simlib.SimulationError(f"no {', '.join(missing)} to build the loop parameters from")
    off = frequencies["frequency"] / (REFERENCE_HZ * RATIO) - 1
    if abs(off) > NEAR_TARGET:
        raise simlib.SimulationError(f"ring: {frequencies['frequency'] / 1e9:.4f} GHz at code 512 is "
                                     f"{off * 100:.1f}% off {REFERENCE_HZ * RATIO / 1e9:.1f} GHz")
    gain_vp = frequencies["vp_step"] / VP_STEP
    share = frequencies["code_step"] / (16 * STEP_UNITS)
    if gain_vp >= 0 or share <= 0:
        raise simlib.SimulationError(f"ring: d ln f / d vp = {gain_vp:.3f} /V and LSB share {share:.3e} "
                                     f"have the wrong sign")

    # A pump pulse of width e puts I_cp e R_eff volt-seconds on vp, which moves the ring by that
    # times |d ln f / d vp|
    icp = 0.5 * (currents["icp_up_ref"] + currents["icp_dn_ref"])
    params = LoopParameters(loop_gain=icp * currents["reff"] * abs(gain_vp), dac_gain_s=share / REFERENCE_HZ,
                            latency_cycles=LATENCY_CYCLES, ring_period_s=RING_PERIOD, ratio=RATIO,
                            window_delay_s=window_delay, early_offset_s=early_offset,
                            acquire_gear=ACQUIRE_GEAR, track_gear=TRACK_GEAR)
    return Characterisation(params, currents["icp_up_ref"], currents["icp_dn_ref"], currents["reff"],
                            currents["r_series"], abs(gain_vp), share, frequencies["frequency"], frequencies["vring"])


def measure_blocks(corner):
    """Pump deck and ring run at the corner, and the loop parameters built from them"""
    process = corner.process.lower()
    if process not in SETTINGS:
        raise simlib.SimulationError(f"no coarse setting and band for process {corner.process}")
    coarse, band = SETTINGS[process]
    kit = tuning.kit_include(corner)
    currents = pump(corner)
    frequencies = ring(corner, kit, coarse, band)
    return loop_parameters(currents, frequencies)


def characterise(corner):
    """Loop parameters of the corner, for the loop bench"""
    return measure_blocks(corner).params


def handover_sweep(params, noise=0.0):
    """Worst descent and lock rise over start phases and code offsets"""
    result = sweep(params, CODE_ZERO, phases=PHASES, offsets=OFFSETS, cycles=SWEEP_CYCLES, noise_s=noise, seed=17)
    label = "with noise" if noise else "noiseless"
    print(f"model: d {params.window_delay_s * 1e12:.1f} ps, early offset {params.early_offset_s * 1e12:.0f} ps, "
          f"{label}: descent {result.descent_cycles} cycles, lock rise mean {result.lock_rise_mean_s * 1e12:.2f} ps, "
          f"|e| {result.lock_rise_error_s * 1e12:.2f} ps, {result.late_lock} of {result.runs} runs not locked",
          flush=True)
    return result


def main():
    corner = simlib.Corner(merged=True)
    found = measure_blocks(corner)
    params = found.params
    integral = integral_gain(params, NOISE)
    print(f"model: g {params.loop_gain:.4f}, k {params.dac_gain_s * 1e12:.4f} ps per LSB per cycle, "
          f"tracking gear's linearised gain {integral:.5f} per cycle (g^2/16 = {params.loop_gain ** 2 / 16:.5f})",
          flush=True)

    noiseless = handover_sweep(params)
    noisy = handover_sweep(params, NOISE)
    if noiseless.descent_cycles > DESCENT_BUDGET:
        print(f"model: descent of {noiseless.descent_cycles} cycles is over its {DESCENT_BUDGET} budget", flush=True)
    if max(noiseless.lock_rise_error_s, noisy.lock_rise_error_s) > LOCK_ERROR_LIMIT:
        print("model: lock rose with |e| above 6 ps", flush=True)

    coarse, band = SETTINGS[corner.process.lower()]
    noisy_parts = noisebudget.budget(corner, tuning.kit_include(corner), coarse, band, found, params, integral,
                                     CODE_ZERO)
    parts = noisy_parts["parts"]
    total = noise.combine(parts)
    largest = max(parts, key=parts.get)
    print(f"model: random jitter {total * 1e12:.3f} ps rms from 1 to 200 MHz, the largest part {largest} "
          f"at {parts[largest] * 1e12:.3f} ps", flush=True)

    print(f"icp_up_ua = {found.icp_up * 1e6:.3f}")
    print(f"icp_dn_ua = {found.icp_dn * 1e6:.3f}")
    print(f"r_eff_kohm = {found.r_effective / 1e3:.4f}")
    print(f"r_series_kohm = {found.r_series / 1e3:.4f}")
    print(f"gain_vp_per_v = {found.gain_vp:.4f}")
    print(f"lsb_share_pct = {found.lsb_share * 100:.5f}")
    print(f"ring_ghz = {found.frequency / 1e9:.4f}")
    print(f"loop_gain = {params.loop_gain:.4f}")
    print(f"dac_gain_ps = {params.dac_gain_s * 1e12:.4f}")
    print(f"bandwidth_mhz = {bandwidth_hz(params, integral) / 1e6:.3f}")
    print(f"bandwidth_proportional_mhz = {bandwidth_hz(params) / 1e6:.3f}")
    print(f"peaking_db = {peaking_db(params, integral):.4f}")
    print(f"descent_cycles = {noiseless.descent_cycles}")
    print(f"lock_rise_error_ps = {noisy.lock_rise_mean_s * 1e12:.3f}")
    print(f"lock_rise_max_ps = {max(noiseless.lock_rise_error_s, noisy.lock_rise_error_s) * 1e12:.3f}")
    print(f"lock_missed = {noiseless.late_lock + noisy.late_lock}")
    print(f"rj_ps = {total * 1e12:.4f}")
    for name, value in parts.items():
        print(f"{'dither' if name == 'dither' else 'rj_' + name}_ps = {value * 1e12:.4f}")
    print(f"sigma_delta_ps = {noisy_parts['sigma_delta'] * 1e12:.4f}")
    print(f"slice_reference_own_ps = {noisy_parts['slice_own'] * 1e12:.4f}")
    print(f"ring_currents_together_ps = {noisy_parts['together'] * 1e12:.4f}")
    print(f"ring_thermal_bound_ps = {noisy_parts['bound'] * 1e12:.4f}")
    print(f"ring_power_mw = {noisy_parts['power'] * 1e3:.4f}")
    print(f"ring_l1mhz_dbc = {noisy_parts['free_ring_dbc']:.2f}")
    print(f"gain_vbpf_step_per_v = {noisy_parts['gain_vbpf']:.4f}")
    print(f"gain_vbpf_dc_per_v = {noisy_parts['gain_vbpf_dc']:.4f}")
    print(f"gain_vbpf_sources_per_v = {noisy_parts['gain_vbpf_fast']:.4f}")
    print(f"isf_spread_fs = {noisy_parts['spread'] * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        simlib.report_cpu()

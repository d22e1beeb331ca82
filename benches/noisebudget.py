"""Noise budget runs"""
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import noise, simulate  # noqa: E402

sys.path.insert(1, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import simlib  # noqa: E402
import tuning  # noqa: E402

# Impulse sensitivity runs at 200 steps a period, one with charge kicks and one without. After the
# ring has run for FIRST_KICK, KICKS kicks of KICK_CHARGE on ph0 follow each other SPACING periods
# plus 1/KICKS of a period apart, so that they walk once through the period, and vbpf then steps by
# 1 mV for VBPF_PERIODS periods. A kick's shift settles within one period (ss, a 10 ns pair of runs
# with one kick), so the lead is read from SETTLE_PERIODS after each kick.
STEPS_PER_PERIOD = 200
KICK_RELEASE = 0.5e-9
FIRST_KICK = 1.5e-9
KICKS = 24
SPACING = 1.25
KICK_CHARGE = 0.1e-15
SETTLE_PERIODS = 0.6
VBPF_STEP = 1e-3
VBPF_PERIODS = 4

# Bias points: J instants of one period of the unkicked run, on the stage that drives ph0
INSTANTS = 24
STAGE_NODES = {"outp": "ph0", "outn": "ph180", "inp": "ph135", "inn": "ph315", "vring": "vring", "vss": None,
               "kick": None}
NODES = 8
NOISE_SWEEP = "dec 5 1e3 1e10"
DEVICE_SWEEP = "dec 1 1e3 1e9"

# The PFD is not characterised here. Both pump halves conduct for its reset pulse in every locked
# cycle, which the PFD's block runs read at 57.7, 80.2 and 42.5 ps with the wire doubled (the
# longer of the two loads), so the budget takes those.
RESET_PULSE = {"tt": 57.7e-12, "ss": 80.2e-12, "ff": 42.5e-12}
REFERENCE_FLOOR_DBC = -150.0

# Tracking gear in lock, noiseless: cycles dropped before the dither is read and cycles read
DITHER_SKIP, DITHER_CYCLES = 1024, 8192

# Largest spread of the kicked run's lead between two kicks, as a share of the largest step
SPREAD_LIMIT = 0.1


def noise_control(analyses, operating=(), referred=()):
    """Control block: one noise analysis per output, each spectrum to its own file

    The outputs named in referred also write their input-referred spectrum.
    """
    lines = [".control", "op"]
    lines += [f'let {name}_op = v({node})\necho "{name}_op = $&{name}_op"' for name, node in operating]
    for name, output, source, sweep in analyses:
        lines += [f"noise {output} {source} {sweep}", "setplot previous", f"wrdata {name}.txt onoise_spectrum"]
        if name in referred:
            lines.append(f"wrdata {name}_in.txt inoise_spectrum")
    lines += ['echo "noise_done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def spectrum(folder, name, gain=False):
    """Frequencies and the power density of one output; with gain, |output / input| too"""
    path = Path(folder) / f"{name}.txt"
    if not path.is_file():
        raise simlib.SimulationError(f"noise: no spectrum {path}")
    frequency, (amplitude,) = simlib.read_table(path, 1)
    frequency, amplitude = np.array(frequency), np.array(amplitude)
    if not np.all(np.isfinite(amplitude)) or np.any(amplitude <= 0):
        raise simlib.SimulationError(f"noise: {path} holds a density that is not positive")
    if not gain:
        return frequency, amplitude ** 2
    _, (referred,) = simlib.read_table(Path(folder) / f"{name}_in.txt", 1)
    return frequency, amplitude ** 2, amplitude / np.array(referred)


def logic_lines(levels, vdd):
    return [tuning.driver(name, (lambda index, level=level: level), [0.0], vdd).rstrip()
            for name, level in levels.items()]


def dac_code_nets(corner, units=32):
    nets = []
    for port in tuning.dac_code_ports(corner):
        unit = int(port[1:]) if port.lower().startswith("t") else None
        nets.append("dac_on" if unit is not None and unit <= units else "dac_off")
    return nets


# Impulse sensitivity

def isf_run(corner, kit, coarse, band, frequency):
    """Charge kicks across one period and a 1 mV step of vbpf, against a run without either"""
    period = 1 / frequency
    step = period / STEPS_PER_PERIOD
    kicks = FIRST_KICK + np.arange(KICKS) * (SPACING + 1 / KICKS) * period
    width = 2 * step
    vbpf_at = kicks[-1] + SPACING * period
    stop = vbpf_at + VBPF_PERIODS * period

    lines = {"en": tuning.static(1), "settle": tuning.static(1),
             "kick": ((lambda index: 1 - index), [0.0, KICK_RELEASE]),
             "coarse0": tuning.static(coarse & 1), "coarse1": tuning.static(coarse >> 1),
             "dac_on": tuning.static(1), "dac_off": tuning.static(0)}
    for bit in range(5):
        lines[f"band{bit}"] = tuning.static((band >> bit) & 1)
    probes = ["v(ph0)-v(ph180)", "v(ph0)", "v(ph180)", "v(ph135)", "v(ph315)", "v(vring)", "i(vring)"]
    bias = "xbias vdd 0 en settle vbp vbpf vbn bias"
    runs = {}
    for name, kicked in (("isf_reference", False), ("isf", True)):
        peak = KICK_CHARGE / step
        points = " ".join(f"{time:.9g} 0 {time + step:.9g} {peak:.6g} {time + width:.9g} 0" for time in kicks)
        extra = [f"ikicks 0 ph0 pwl(0 0 {points})" if kicked else "ikicks 0 ph0 0"]
        text = tuning.deck(corner, kit, f"noise impulse sensitivity run{'' if kicked else ', reference'}", lines,
                           stop, f"{name}.txt", code_nets=dac_code_nets(corner), probes=probes, max_step=f"{step:.4g}",
                           held=True, saved=True, klu=True, extra=extra)

        # Step vbpf at the sources' and DAC's gates, behind the bias and its bypass
        if bias not in text:
            raise simlib.SimulationError("isf: the deck has no bias line to step vbpf behind")
        level = f"pwl(0 0 {vbpf_at:.9g} 0 {vbpf_at + width:.9g} {-VBPF_STEP:.4g})" if kicked else "0"
        text = text.replace(bias, f"xbias vdd 0 en settle vbp vbpfbias vbn bias\nvbpfstep vbpfbias vbpf {level}")
        print(f"noise: impulse sensitivity run{'' if kicked else ' without kicks'}, step {step * 1e12:.3f} ps, "
              f"{stop * 1e9:.2f} ns" + (f", {KICKS} kicks of {KICK_CHARGE * 1e15:.2f} fC on ph0, vbpf +"
                                        f"{VBPF_STEP * 1e3:.0f} mV at {vbpf_at * 1e9:.2f} ns" if kicked else ""),
              flush=True)
        simlib.run(corner.folder, name, text, stop_time=stop)
        time, values = tuning.read(corner.folder / f"{name}.txt", len(probes))
        zero = np.zeros_like(values[0])
        crossings = [measure.edge_times(time, values[0], zero, sign) for sign in (+1, -1)]
        runs[name] = (time, values, [edges[edges > KICK_RELEASE] for edges in crossings])

    phases, steps, ramp, spread = noise.kick_steps(runs["isf"][2], runs["isf_reference"][2], kicks + step,
                                                   SETTLE_PERIODS * period, ramp_at=vbpf_at)
    if spread > SPREAD_LIMIT * np.max(np.abs(steps)):
        raise simlib.SimulationError(f"isf: the lead spreads {spread * 1e15:.2f} fs between kicks, against steps of "
                                     f"{np.max(np.abs(steps)) * 1e15:.1f} fs, so the kicks did not settle")
    sensitivity = steps / KICK_CHARGE
    gain_vbpf = -ramp / VBPF_STEP
    print(f"noise: kick steps {steps.min() * 1e15:+.1f} to {steps.max() * 1e15:+.1f} fs, largest spread of a "
          f"settled lead {spread * 1e15:.2f} fs, d ln f / d vbpf {gain_vbpf:+.3f} per V from the 1 mV step", flush=True)

    # Take the bias points over the reference run's last whole period
    time, (_, ph0, ph180, ph135, ph315, vring, current), (rising, _) = runs["isf_reference"]
    if rising.size < 3:
        raise simlib.SimulationError("isf: the reference run has no whole period")
    start, length = rising[-2], rising[-1] - rising[-2]
    instants = start + np.arange(INSTANTS) / INSTANTS * length
    levels = {"ph0": ph0, "ph180": ph180, "ph135": ph135, "ph315": ph315, "vring": vring}
    waveforms = {node: np.interp(instants, time, values) for node, values in levels.items()}
    late = time > stop - 10 * period
    return {"phases": phases, "sensitivity": sensitivity, "spread": spread, "gain_vbpf": gain_vbpf,
            "waveforms": waveforms,
            "ring_current": float(np.mean(current[late])), "vring": float(np.mean(vring[late]))}


# Device noise at the bias points

def stage_devices(corner):
    """Devices of the ring stage with a terminal on its outp, with their terminals on the ring's nets"""
    # Take the merged stage: its one-fin instances in parallel make the same noise as one device
    # with their fins summed, at a twelfth of the noise points
    if corner.merged is None:
        raise simlib.SimulationError("the noise points need the merged cells")
    _, lines = tuning.cell_body(Path(corner.merged).read_text(), "ring_stage")
    devices = []
    for line in lines:
        fields = line.split()
        if fields[0][0].lower() not in "mn":
            continue
        nodes = [node.lower() for node in fields[1:5]]
        if "outp" not in (nodes[0], nodes[2]):
            continue
        unknown = [node for node in nodes if node not in STAGE_NODES]
        if unknown:
            raise simlib.SimulationError(f"ring_stage device {fields[0]} sits on {', '.join(unknown)}, which the noise "
                                         f"points do not drive")
        devices.append((fields[0], nodes, " ".join(fields[5:])))
    if not devices:
        raise simlib.SimulationError("ring_stage has no device on outp")
    return devices


def device_points(corner, waveforms):
    """Drain current noise of each stage device on ph0 at every instant, split into W and K/f"""
    devices = stage_devices(corner)
    count = len(next(iter(waveforms.values())))
    text = ["* noise device points", corner.includes().rstrip()]
    analyses = []
    for instant in range(count):
        level = {net: float(waveforms[net][instant]) for net in waveforms}
        for name, nodes, model in devices:
            tag = f"{name.lower()}_{instant}"
            voltages = [0.0 if STAGE_NODES[node] is None else level[STAGE_NODES[node]] for node in nodes]
            terminals = [f"{role}_{tag}" for role in ("d", "g", "s", "b")]
            sensed = 0 if nodes[0] == "outp" else 2
            text += [f"v{role}_{tag} {terminal} 0 dc {voltage:.6g}" + (" ac 1" if role == "g" else "")
                     for role, terminal, voltage in zip("dgsb", terminals, voltages)]
            inner = f"x_{tag}"
            device = terminals.copy()
            device[sensed] = inner
            text += [f"vsense_{tag} {terminals[sensed]} {inner} 0", f"n{tag} {' '.join(device)} {model}",
                     f"hsense_{tag} out_{tag} 0 vsense_{tag} 1"]
            analyses.append((f"point_{tag}", f"v(out_{tag})", f"vg_{tag}", DEVICE_SWEEP))
    text.append(noise_control(analyses))
    print(f"noise: {len(analyses)} device points ({len(devices)} devices on ph0 at {count} instants)", flush=True)
    measures, _ = simlib.run(corner.folder, "points", "\n".join(text))
    if measures.get("noise_done") != 1:
        raise simlib.SimulationError("points: the noise analyses did not finish")
    white = np.empty((len(devices), count))
    flicker = np.empty((len(devices), count))
    for row, (name, _, _) in enumerate(devices):
        for instant in range(count):
            frequency, density = spectrum(corner.folder, f"point_{name.lower()}_{instant}")
            try:
                white[row, instant], flicker[row, instant] = noise.white_and_flicker(frequency, density)
            except noise.NoiseError as error:
                raise simlib.SimulationError(f"points: {name} at instant {instant}: {error}") from None
    return [name for name, _, _ in devices], white, flicker


# Bias, pump reference, sources and DAC

def current_circuit(corner, vring, coarse, held=None, pump="off"):
    """Bias, pump, ring sources and DAC at code 512, with the ring's supply held at its level

    The sources' and the DAC's outputs are held apart, so that each current can be read. With held,
    vbpf and vp at the sources and DAC are held at the given levels instead, and bias and pump go.
    """
    vdd = corner.vdd
    levels = {"en": 1, "settle": 0, "pump_en": 1, "coarse0": coarse & 1, "coarse1": coarse >> 1,
              "dac_on": 1, "dac_off": 0}
    levels.update({"up": 1, "upb": 0, "dn": 1, "dnb": 0} if pump == "on" else {"up": 0, "upb": 1, "dn": 0, "dnb": 1})
    text = [corner.includes().rstrip(), f"vdd vdd 0 dc {vdd} ac 1", *logic_lines(levels, vdd)]
    if held is None:
        text += ["xbias vdd 0 en settle vbp vbpf vbn bias", "xpump vdd 0 up upb dn dnb pump_en vbn vp chargepump",
                 "cw_vbp vbp 0 {cwire*wire}", "cw_vbpf vbpf 0 {cwire*wire}", "cw_vbn vbn 0 {cwire*wire}"]
    else:
        text += [f"vbpfhold vbpf 0 dc {held['vbpf']:.6g} ac 1", f"vphold vp 0 dc {held['vp']:.6g} ac 1",
                 f"vbnhold vbnquiet 0 dc {held['vbn']:.6g}",
                 "xpump vdd 0 up upb dn dnb pump_en vbnquiet vpquiet chargepump"]
    text += ["xsource vdd 0 vringsource vbpf vp coarse0 coarse1 ring_source",
             *tuning.dac_instance(corner, dac_code_nets(corner)),
             f"vholdsource vringsource 0 {vring:.6g}", f"vholddac vsource 0 {vring:.6g}",
             "hsource isource 0 vholdsource 1", "hdac idac 0 vholddac 1",
             "hsourcepart itotal idacpart vholdsource 1", "hdacpart idacpart 0 vholddac 1"]
    return text


def current_noise(corner, kit, vring, coarse):
    """Noise of vbpf, vp and the ring's currents, in lock with the filter in"""
    base = ["* noise of the bias and ring currents", f".include {kit}"]
    text = base + current_circuit(corner, vring, coarse)
    text.append(noise_control([("vbpf", "v(vbpf)", "vdd", NOISE_SWEEP), ("vp", "v(vp)", "vdd", NOISE_SWEEP),
                               ("total", "v(itotal)", "vdd", NOISE_SWEEP)],
                              [("vbpf", "vbpf"), ("vp", "vp"), ("vbn", "vbn")]))
    print("noise: bias and pump reference with the filter in, ring supply held at "
          f"{vring:.4f} V", flush=True)
    measures, _ = simlib.run(corner.folder, "currents", "\n".join(text))
    if measures.get("noise_done") != 1 or any(f"{net}_op" not in measures for net in ("vbpf", "vp", "vbn")):
        raise simlib.SimulationError("currents: the noise analyses did not finish")
    held = {net: measures[f"{net}_op"] for net in ("vbpf", "vp", "vbn")}
    result = {"held": held, "vbpf": spectrum(corner.folder, "vbpf"), "vp": spectrum(corner.folder, "vp"),
              "total": spectrum(corner.folder, "total")}

    # Hold the gate lines quiet for the sources' and DAC's own noise, and vbn for the pump's
    # reference branch
    text = ["* noise of the ring sources and DAC", f".include {kit}"] + current_circuit(corner, vring, coarse, held)
    text.append(noise_control([("source", "v(isource)", "vphold", NOISE_SWEEP),
                               ("dac", "v(idac)", "vbpfhold", NOISE_SWEEP),
                               ("source_vbpf", "v(isource)", "vbpfhold", NOISE_SWEEP),
                               ("vp_own", "v(vpquiet)", "vdd", NOISE_SWEEP)],
                              referred=("source", "dac", "source_vbpf")))
    measures, _ = simlib.run(corner.folder, "sources", "\n".join(text))
    if measures.get("noise_done") != 1:
        raise simlib.SimulationError("sources: the noise analyses did not finish")
    result["source"] = spectrum(corner.folder, "source", gain=True)
    result["dac"] = spectrum(corner.folder, "dac", gain=True)
    result["source_vbpf"] = spectrum(corner.folder, "source_vbpf", gain=True)
    result["vp_own"] = spectrum(corner.folder, "vp_own")
    return result


def pump_noise(corner, kit, vp):
    """Pump output current noise into vp held at its level, both halves on, less both halves off"""
    densities = {}
    for state in ("on", "off"):
        levels = {"en": 1, "settle": 0, "pump_en": 1}
        levels.update({"up": 1, "upb": 0, "dn": 1, "dnb": 0} if state == "on" else
                      {"up": 0, "upb": 1, "dn": 0, "dnb": 1})
        text = [f"* noise of the pump with both halves {state}", corner.includes().rstrip(), f".include {kit}",
                f"vdd vdd 0 dc {corner.vdd} ac 1", *logic_lines(levels, corner.vdd),
                "xbias vdd 0 en settle vbp vbpf vbn bias", "xpump vdd 0 up upb dn dnb pump_en vbn vpheld chargepump",
                "cw_vbp vbp 0 {cwire*wire}", "cw_vbpf vbpf 0 {cwire*wire}", "cw_vbn vbn 0 {cwire*wire}",
                f"vholdp vpheld 0 {vp:.6g}", "hpump ipump 0 vholdp 1",
                noise_control([(f"pump_{state}", "v(ipump)", "vdd", NOISE_SWEEP)])]
        measures, _ = simlib.run(corner.folder, f"pump_{state}", "\n".join(text))
        if measures.get("noise_done") != 1:
            raise simlib.SimulationError(f"pump_{state}: the noise analysis did not finish")
        densities[state] = spectrum(corner.folder, f"pump_{state}")

    # Below the band the reference branch's flicker can read higher with both halves off, so only
    # the band must show the switched currents' share
    frequency, on = densities["on"]
    _, off = densities["off"]
    band = (frequency >= noise.LOWER_HZ * 0.999) & (frequency <= noise.UPPER_HZ * 1.001)
    if np.any(on[band] <= off[band]):
        raise simlib.SimulationError("pump: within the band the noise with both halves on is not above that with "
                                     "both off")
    return frequency, np.maximum(on - off, on * 1e-6)


def dither(params, code_zero):
    """Per-cycle phase error of the noiseless loop in lock at the tracking gear"""
    fraction = int(round((code_zero - math.floor(code_zero)) * 64)) % 64
    trajectory = simulate(params, 0.0, code_zero, int(math.floor(code_zero)), DITHER_SKIP + DITHER_CYCLES,
                          locked=True, fraction=fraction)
    if any(state != trajectory.states[0] for state in trajectory.states):
        raise simlib.SimulationError("dither: the loop left lock in its noiseless run")
    return trajectory.errors[DITHER_SKIP:]


def budget(corner, kit, coarse, band, found, params, integral, code_zero):
    """Random jitter by source at the corner, each shaped by the loop and integrated over the band"""
    process = corner.process.lower()
    reference_hz = 1 / params.reference_period_s
    frequency = noise.grid()

    isf = isf_run(corner, kit, coarse, band, found.frequency)
    _, white, flicker = device_points(corner, isf["waveforms"])
    instants = np.arange(INSTANTS) / INSTANTS
    sensitivity = noise.on_instants(isf["phases"], isf["sensitivity"], instants)
    ring, white_rate, flicker_rate = noise.ring_timing_density(frequency, sensitivity, white, flicker, NODES)
    currents = current_noise(corner, kit, isf["vring"], coarse)
    pump_frequency, pump_density = pump_noise(corner, kit, currents["held"]["vp"])

    # Convert ring current to frequency by d ln f / d vp over the slice's gm, since a current at the
    # held ring supply acts as the slice's own current does
    source_frequency, source_density, slice_gm = currents["source"]
    per_ampere = found.gain_vp / float(np.median(slice_gm))
    _, dac_density, _ = currents["dac"]

    # The DAC's reference mirror follows vbpf only up to about 10 MHz, which a 1 ns step cannot show,
    # so vbpf's sensitivity is taken from the gm of sources and DAC at each frequency. The step
    # checks the sources' part.
    vbpf_gm = {name: noise.resample(currents[name][0], currents[name][2], frequency) for name in ("source_vbpf", "dac")}
    vbpf_gain = per_ampere * (vbpf_gm["source_vbpf"] + vbpf_gm["dac"])
    gain_vbpf_dc, gain_vbpf_fast = -float(vbpf_gain[0]), -per_ampere * float(vbpf_gm["source_vbpf"][0])

    def fractional(spectrum_, gain):
        return noise.timing_from_fractional(frequency, gain ** 2 * noise.resample(*spectrum_, frequency))

    high = noise.ring_side(params, frequency, integral)
    low = noise.reference_side(params, frequency, integral)
    densities = {
        "ring": (ring, high),
        "bias": (fractional(currents["vbpf"], vbpf_gain), high),
        "slice_reference": (fractional(currents["vp"], found.gain_vp), high),
        "sources": (fractional((source_frequency, source_density + dac_density), per_ampere), high),
        "pump": (noise.pump_density(noise.resample(pump_frequency, pump_density, frequency), RESET_PULSE[process],
                                    reference_hz, 0.5 * (found.icp_up + found.icp_dn)), low),
        "reference": (noise.reference_density(frequency, REFERENCE_FLOOR_DBC, reference_hz), low),
    }
    parts = {name: noise.rms_s(frequency, density, shaping) for name, (density, shaping) in densities.items()}
    slice_own = noise.rms_s(frequency, fractional(currents["vp_own"], found.gain_vp), high)
    together = noise.rms_s(frequency, fractional(currents["total"], per_ampere), high)
    errors = dither(params, code_zero)
    parts["dither"] = noise.sequence_rms_s(errors, reference_hz)
    sigma_delta = noise.rms_s(frequency, noise.sigma_delta_density(frequency, params.dac_gain_s, reference_hz), high)

    # Compare with the thermal limit of an inverter ring at the ring's power
    power = corner.vdd * abs(isf["ring_current"])
    bound = noise.rms_s(frequency, noise.thermal_bound_density(frequency, power, corner.temp + 273.15,
                                                               found.frequency), high)
    free_ring = noise.phase_noise_dbc(np.array([1e6]), noise.ring_timing_density(
        np.array([1e6]), sensitivity, white, flicker, NODES)[0], found.frequency)[0]
    print(f"noise: ring {power * 1e3:.3f} mW, free-running L(1 MHz) {free_ring:.1f} dBc/Hz, "
          f"white {white_rate:.3e} /Hz, flicker {flicker_rate:.3e}, thermal bound {bound * 1e12:.2f} ps "
          f"high-passed", flush=True)
    print(f"noise: d ln f / d I {per_ampere:.1f} per A (slice gm {np.median(slice_gm) * 1e3:.3f} mS), "
          f"d ln f / d vbpf {gain_vbpf_dc:+.3f} per V from the gm of sources and DAC at 1 MHz, "
          f"{gain_vbpf_fast:+.3f} from the sources alone, held vbpf "
          f"{currents['held']['vbpf']:.4f} V, vp {currents['held']['vp']:.4f} V", flush=True)

    # Write the spectra for the plot, each source's phase noise at the output
    record = {"corner": corner.name, "wire": corner.wire, "carrier_hz": found.frequency,
              "frequency_hz": frequency.tolist(),
              "sources": {name: noise.phase_noise_dbc(frequency, density * shaping, found.frequency).tolist()
                          for name, (density, shaping) in densities.items()},
              "free_ring": noise.phase_noise_dbc(frequency, ring, found.frequency).tolist(),
              "rms_ps": {name: value * 1e12 for name, value in parts.items()},
              "sensitivity": {"phases": isf["phases"].tolist(), "s_per_c": isf["sensitivity"].tolist()}}
    (corner.folder / "phase_noise.json").write_text(json.dumps(record))
    return {"parts": parts, "sigma_delta": sigma_delta, "slice_own": slice_own, "together": together, "bound": bound,
            "power": power, "gain_vbpf": isf["gain_vbpf"], "gain_vbpf_dc": gain_vbpf_dc,
            "gain_vbpf_fast": gain_vbpf_fast, "per_ampere": per_ampere,
            "free_ring_dbc": free_ring, "spread": isf["spread"]}

"""Random jitter arithmetic"""
import math
import types

import numpy as np
import pytest

from model import LoopParameters, integral_gain, noise

FIELDS = dict(loop_gain=0.25, dac_gain_s=0.5e-12, latency_cycles=2, ring_period_s=312.5e-12, ratio=8,
              window_delay_s=33e-12, early_offset_s=23e-12, acquire_gear=6, track_gear=0)
REFERENCE_HZ = 400e6


# Integration and shaping

@pytest.mark.parametrize("level", [1e-30, 4e-29])
def test_white_timing_noise_integrates_to_its_band(level):
    frequency = noise.grid()
    rms = noise.rms_s(frequency, np.full(frequency.size, level), 1.0)
    assert rms == pytest.approx(math.sqrt(level * (200e6 - 1e6)), rel=1e-9)


@pytest.mark.parametrize("corner_hz", [12e6, 20e6])
def test_random_walk_through_a_high_pass_matches_its_closed_form(corner_hz):
    frequency = noise.grid()
    level = 3e-17
    density = level / frequency ** 2
    shaping = frequency ** 2 / (frequency ** 2 + corner_hz ** 2)
    expected = level / corner_hz * (math.atan(200e6 / corner_hz) - math.atan(1e6 / corner_hz))
    assert noise.rms_s(frequency, density, shaping) ** 2 == pytest.approx(expected, rel=1e-5)


def test_loop_shaping_passes_the_reference_and_rejects_the_ring_in_band():
    params = LoopParameters(**FIELDS)
    integral = integral_gain(params, 2e-12)
    low, high = np.array([1e5]), np.array([150e6])
    assert noise.reference_side(params, low, integral)[0] == pytest.approx(1, abs=0.01)
    assert noise.ring_side(params, low, integral)[0] < 1e-3
    assert noise.ring_side(params, high, integral)[0] > 0.7
    assert noise.reference_side(params, high, integral)[0] < 0.2


def test_integration_rejects_a_garbled_density():
    frequency = noise.grid(points=11)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, np.full(10, 1.0))
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, np.r_[np.ones(10), np.nan])
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency[::-1], np.ones(11))


def test_resample_follows_a_power_law_and_refuses_a_short_spectrum():
    frequency = np.geomspace(1e3, 1e10, 36)
    density = 1e-20 / frequency
    onto = noise.grid(points=7)
    assert noise.resample(frequency, density, onto) == pytest.approx(1e-20 / onto, rel=1e-9)
    with pytest.raises(noise.NoiseError, match="short of"):
        noise.resample(frequency[frequency < 1e8], density[frequency < 1e8], onto)


# Ring impulse sensitivity and device noise

def test_white_device_noise_gives_the_impulse_sensitivity_formula():
    # L = Gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi f)^2) for one node, with s = Gamma / (q_max w0)
    carrier, q_max, white = 3.2e9, 10e-15, 1e-23
    gamma = 0.4 * np.sin(2 * np.pi * np.arange(48) / 48) + 0.1
    sensitivity = gamma / (q_max * 2 * np.pi * carrier)
    frequency = np.array([1e6, 1e7])
    density, _, _ = noise.ring_timing_density(frequency, sensitivity, np.full((1, 48), white),
                                              np.zeros((1, 48)), nodes=1)
    gamma_rms2 = float(np.mean(gamma ** 2))
    expected = 10 * np.log10(gamma_rms2 * white / (2 * q_max ** 2 * (2 * np.pi * frequency) ** 2))
    assert noise.phase_noise_dbc(frequency, density, carrier) == pytest.approx(expected, abs=1e-9)


def test_flicker_converts_through_the_mean_sensitivity_only():
    instants = np.arange(40) / 40
    odd = np.sin(2 * np.pi * instants) * 1e-3
    flicker = np.full((1, 40), 1e-18)
    white = np.zeros((1, 40))
    _, _, rate = noise.ring_timing_density(np.array([1e6]), odd, white, flicker, nodes=8)
    assert rate == pytest.approx(0, abs=1e-30)
    _, _, rate = noise.ring_timing_density(np.array([1e6]), odd + 2e-4, white, flicker, nodes=8)
    assert rate == pytest.approx(8 * (2e-4) ** 2 * 1e-18, rel=1e-9)


def test_flicker_of_devices_conducting_in_opposite_halves_does_not_cancel():
    instants = np.arange(40) / 40
    sensitivity = np.where(instants < 0.5, 1e-3, -1e-3)
    flicker = np.vstack((np.where(instants < 0.5, 1e-18, 0.0), np.where(instants < 0.5, 0.0, 1e-18)))
    _, _, rate = noise.ring_timing_density(np.array([1e6]), sensitivity, np.zeros((2, 40)), flicker, nodes=1)
    assert rate == pytest.approx(2 * (0.5e-3) ** 2 * 1e-18, rel=1e-9)


def test_thermal_bound_at_the_slow_corner():
    frequency = noise.grid()
    corner = 15e6
    shaping = frequency ** 2 / (frequency ** 2 + corner ** 2)
    density = noise.thermal_bound_density(frequency, 0.14e-3, 398.15, 3.2e9)
    assert noise.rms_s(frequency, density, shaping) == pytest.approx(1.18e-12, rel=0.02)


def crossings(period=303e-12, start_up=0.05, count=200):
    """Rising and falling crossings of a ring whose period starts long and settles over 2 ns"""
    index = np.arange(count)
    half = period / 2 * (1 + start_up * np.exp(-index * period / 2 / 2e-9)) + 3e-12 * (-1) ** index
    times = 1.5e-9 + np.cumsum(half)
    return times[index % 2 == 0], times[index % 2 == 1]


def kicked_copy(reference, kicks, steps, settle, ramp_at=None, ramp=0.0):
    """The reference's crossings with each kick's step, half of it on a crossing still settling"""
    moved = []
    for times in reference:
        shifted = times.copy()
        for kick, step in zip(kicks, steps):
            shifted += np.where(times > kick + settle, step, np.where(times > kick, step / 2, 0.0))
        if ramp_at is not None:
            shifted += ramp * np.maximum(times - ramp_at, 0.0)
        moved.append(shifted)
    return moved


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_steps_against_the_reference(sign):
    period = 303e-12
    reference = crossings()
    kicks = 2e-9 + np.arange(24) * (1.25 + 1 / 24) * period + 1e-12
    steps = sign * np.linspace(-450, 300, 24) * 1e-15
    ramp_at = kicks[-1] + 1.25 * period
    kicked = kicked_copy(reference, kicks, steps, 0.5 * period, ramp_at, -1.6e-3)
    phases, found, ramp, spread = noise.kick_steps(kicked, reference, kicks, 0.6 * period, ramp_at=ramp_at)
    assert found == pytest.approx(steps, abs=1e-18)
    assert ramp == pytest.approx(-1.6e-3, rel=1e-6)
    assert spread < 1e-18
    before = np.array([reference[0][reference[0] < kick][-1] for kick in kicks])
    spacing = np.array([np.diff(reference[0][reference[0] < kick][-2:])[0] for kick in kicks])
    assert phases == pytest.approx(((kicks - before) / spacing) % 1, abs=1e-9)
    assert phases.max() - phases.min() > 0.8


def test_kick_steps_refuse_runs_that_do_not_match():
    period = 303e-12
    reference = crossings()
    kicks = 2e-9 + np.arange(4) * 1.3 * period
    kicked = kicked_copy(reference, kicks, np.full(4, 1e-13), 0.5 * period)
    with pytest.raises(noise.NoiseError, match="alternate"):
        noise.kick_steps((kicked[0], np.delete(kicked[1], 5)), reference, kicks, 0.6 * period)
    with pytest.raises(noise.NoiseError, match="same crossing"):
        noise.kick_steps((kicked[0][1:], kicked[1]), reference, kicks, 0.6 * period)
    with pytest.raises(noise.NoiseError, match="quarter period"):
        noise.kick_steps((kicked[0] + period / 3, kicked[1] + period / 3), reference, kicks, 0.6 * period)
    with pytest.raises(noise.NoiseError, match="settled"):
        noise.kick_steps(kicked, reference, kicks, 1.29 * period)


def test_sensitivity_is_interpolated_around_the_period():
    phases = np.array([0.9, 0.1, 0.5])
    values = np.array([-1.0, 1.0, 3.0])
    assert noise.on_instants(phases, values, [0.0, 0.3, 0.95]) == pytest.approx([0.0, 2.0, -0.5])


def test_white_and_flicker_split():
    frequency = np.geomspace(1e3, 1e9, 7)
    white, flicker = noise.white_and_flicker(frequency, 7.6e-24 + 1.14e-18 / frequency)
    assert white == pytest.approx(7.6e-24, rel=1e-6)
    assert flicker == pytest.approx(1.14e-18, rel=1e-6)
    with pytest.raises(noise.NoiseError, match="misses"):
        noise.white_and_flicker(frequency, 7.6e-24 * (1 + (frequency > 1e7)))


# Sources at the PFD's input

def test_reference_floor_integrates_to_its_jitter():
    frequency = noise.grid()
    density = noise.reference_density(frequency, -150.0, REFERENCE_HZ)
    expected = math.sqrt(2 * 1e-15 * (200e6 - 1e6)) / (2 * math.pi * REFERENCE_HZ)
    assert noise.rms_s(frequency, density, 1.0) == pytest.approx(expected, rel=1e-9)


def test_pump_noise_is_the_charge_of_its_on_time():
    # one cycle's charge error has variance S t_on / 2; as a timing error it is white over 0 to fref/2
    current_density, on_time, pump = 1.6e-22, 80e-12, 45e-6
    density = noise.pump_density(np.array([current_density]), on_time, REFERENCE_HZ, pump)[0]
    variance = current_density * on_time / 2 / pump ** 2
    assert density * REFERENCE_HZ / 2 == pytest.approx(variance, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.pump_density(np.array([current_density]), 0.0, REFERENCE_HZ, pump)


def test_sigma_delta_quantisation_is_an_lsb_over_root_twelve():
    frequency = np.linspace(1.0, REFERENCE_HZ / 2, 101)
    density = noise.sigma_delta_density(frequency, 0.36e-12, REFERENCE_HZ)
    assert noise.rms_s(frequency, density, 1.0) == pytest.approx(0.36e-12 / math.sqrt(12), rel=1e-6)


@pytest.mark.parametrize("tone_hz, inside", [(10e6, True), (150e6, True), (0.4e6, False)])
def test_sequence_rms_counts_only_the_band(tone_hz, inside):
    cycles = 8000
    errors = 3e-12 * np.sin(2 * np.pi * tone_hz / REFERENCE_HZ * np.arange(cycles)) + 5e-12
    rms = noise.sequence_rms_s(errors, REFERENCE_HZ)
    assert rms == pytest.approx(3e-12 / math.sqrt(2) if inside else 0.0, abs=0.05e-12)


def test_combine_is_a_root_sum_of_squares():
    assert noise.combine({"a": 3e-12, "b": 4e-12}) == pytest.approx(5e-12)
    with pytest.raises(noise.NoiseError):
        noise.combine({"a": 3e-12, "b": float("nan")})
    with pytest.raises(noise.NoiseError):
        noise.combine({})


# Bench parts that read netlists and spectra

STAGE = """.subckt ring_stage inp inn outp outn vring vss band0 band1 band2 band3 band4 kick
NM1 outp inp vring vring pmos_lvt l=40n nfin=24
NM2 outp inp vss vss nmos_lvt l=40n nfin=24
NM3 outn inn vring vring pmos_lvt l=40n nfin=24
NM6 outp outn vss vss nmos_lvt l=40n nfin=6
NM9 outp kick vss vss nmos_lvt l=20n nfin=32
C1 outp vss 5f
.ends ring_stage
"""


def stage_corner(tmp_path, text):
    path = tmp_path / "cells_merged.spice"
    path.write_text(text)
    return types.SimpleNamespace(netlist=tmp_path / "cells.spice", merged=path)


def test_stage_devices_are_those_on_outp(tmp_path):
    import noisebudget
    devices = noisebudget.stage_devices(stage_corner(tmp_path, STAGE))
    assert [name for name, _, _ in devices] == ["NM1", "NM2", "NM6", "NM9"]
    assert devices[0][1] == ["outp", "inp", "vring", "vring"]
    assert devices[0][2] == "pmos_lvt l=40n nfin=24"


def test_stage_devices_need_the_merged_cells(tmp_path):
    import noisebudget
    import simlib
    corner = stage_corner(tmp_path, STAGE)
    corner.merged = None
    with pytest.raises(simlib.SimulationError, match="merged"):
        noisebudget.stage_devices(corner)


def test_stage_device_on_an_internal_node_fails(tmp_path):
    import noisebudget
    import simlib
    text = STAGE.replace("NM9 outp kick vss", "NM9 outp kickb vss")
    with pytest.raises(simlib.SimulationError, match="kickb"):
        noisebudget.stage_devices(stage_corner(tmp_path, text))


def test_spectrum_reads_power_and_gain_and_refuses_bad_files(tmp_path):
    import noisebudget
    import simlib
    (tmp_path / "good.txt").write_text(" 1e3 2e-9\n 1e6 1e-9\n")
    (tmp_path / "good_in.txt").write_text(" 1e3 4e-6\n 1e6 2e-6\n")
    frequency, power, gain = noisebudget.spectrum(tmp_path, "good", gain=True)
    assert list(frequency) == [1e3, 1e6]
    assert power == pytest.approx([4e-18, 1e-18])
    assert gain == pytest.approx([5e-4, 5e-4])
    with pytest.raises(simlib.SimulationError, match="no spectrum"):
        noisebudget.spectrum(tmp_path, "missing")
    (tmp_path / "zero.txt").write_text(" 1e3 0\n 1e6 1e-9\n")
    with pytest.raises(simlib.SimulationError, match="not positive"):
        noisebudget.spectrum(tmp_path, "zero")
    (tmp_path / "short.txt").write_text(" 1e3\n")
    with pytest.raises(simlib.SimulationError):
        noisebudget.spectrum(tmp_path, "short")

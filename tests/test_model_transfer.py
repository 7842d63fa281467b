"""Jitter transfer: lock-in, -3 dB crossing and worst fraction on a linear loop of known bandwidth, then the plant."""

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from model import controller, metrics, params, plant, runs

CASE = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"
RATE = plant.REF_FREQUENCY
CYCLES = 4096
SETTLE = 256


def linear_loop(gain, sign=1, late=0):
    """First-order loop phi_out[n + 1] = phi_out[n] + gain (phi_in[n] - phi_out[n]), as a respond function
    for metrics.transfer_sweep. late takes the output that many cycles after its reference edge."""

    def respond(modulation):
        phase_in = np.asarray(modulation)
        phase_out = np.zeros(phase_in.size)
        for n in range(phase_in.size - 1):
            phase_out[n + 1] = phase_out[n] + gain * (phase_in[n] - phase_out[n])
        return phase_in[SETTLE:SETTLE + CYCLES], sign * phase_out[SETTLE + late:SETTLE + late + CYCLES]

    return respond


def closed_form(gain, frequency):
    z = cmath.exp(2j * math.pi * frequency / RATE)
    return gain / (z - (1 - gain))


def closed_form_bandwidth(gain):
    # |exp(j w) - a| = sqrt(2) gain with a = 1 - gain
    a = 1 - gain
    return math.acos((1 + a * a - 2 * gain * gain) / (2 * a)) * RATE / (2 * math.pi)


def sweep(respond, points=32):
    frequencies = metrics.modulation_frequencies(0.1e6, 20e6, points, CYCLES)
    return frequencies, metrics.transfer_sweep(respond, frequencies, 0.3e-12, SETTLE + CYCLES + 8)


def test_linear_loop_against_its_closed_form():
    frequencies, response = sweep(linear_loop(0.2))
    expected = np.array([closed_form(0.2, f) for f in frequencies])
    assert np.max(np.abs(response - expected) / np.abs(expected)) < 0.01
    bandwidth = metrics.crossing_hz(frequencies, np.abs(response))
    assert closed_form_bandwidth(0.2) == pytest.approx(2.23e6, rel=0.01)
    assert bandwidth == pytest.approx(closed_form_bandwidth(0.2), rel=0.03)
    assert metrics.peaking_db(frequencies, np.abs(response)) == pytest.approx(0.0, abs=0.05)


def test_twice_the_gain_is_caught():
    frequencies, response = sweep(linear_loop(0.4))
    bandwidth = metrics.crossing_hz(frequencies, np.abs(response))
    assert bandwidth == pytest.approx(closed_form_bandwidth(0.4), rel=0.03)
    assert bandwidth != pytest.approx(closed_form_bandwidth(0.2), rel=0.03)
    expected = np.array([closed_form(0.2, f) for f in frequencies])
    assert np.max(np.abs(response - expected) / np.abs(expected)) > 0.3


def test_sign_delay_and_swapped_ends_are_caught():
    frequencies = metrics.modulation_frequencies(1e6, 4e6, 2, CYCLES)
    expected = np.array([closed_form(0.2, f) for f in frequencies])
    for respond in (linear_loop(0.2, sign=-1), linear_loop(0.2, late=1)):
        response = metrics.transfer_sweep(respond, frequencies, 0.3e-12, SETTLE + CYCLES + 8)
        assert np.max(np.abs(response - expected) / np.abs(expected)) > 0.2

    def swapped(modulation):
        phase_in, phase_out = linear_loop(0.2)(modulation)
        return phase_out, phase_in

    response = metrics.transfer_sweep(swapped, frequencies, 0.3e-12, SETTLE + CYCLES + 8)
    assert np.max(np.abs(response - expected) / np.abs(expected)) > 0.2


def test_tone_of_a_known_signal():
    count = 1000
    n = np.arange(count)
    frequency = 25 * RATE / count
    angle = 2 * math.pi * frequency * n / RATE
    values = 3.0 + 0.01 * n + 2.0 * np.cos(angle) - 0.5 * np.sin(angle)
    assert metrics.tone(values, frequency) == pytest.approx(complex(2.0, 0.5))
    assert metrics.tone(-2 * values, frequency) == pytest.approx(complex(-4.0, -1.0))
    delayed = np.cos(angle - math.pi / 2)
    assert metrics.tone(delayed, frequency) == pytest.approx(complex(0.0, -1.0), abs=1e-9)


@pytest.mark.parametrize("values, frequency, message", [
    (np.ones(1000), 25.5 * RATE / 1000, "whole number"),
    (np.ones(1000), 0.5 * RATE / 1000, "whole number"),
    (np.array([1.0, np.nan] * 500), 25 * RATE / 1000, "non-finite"),
    (np.ones(2), RATE / 2, "at least"),
])
def test_tone_refuses_a_bad_record(values, frequency, message):
    with pytest.raises(metrics.MetricError, match=message):
        metrics.tone(values, frequency)


def test_transfer_refuses_mismatched_or_silent_inputs():
    frequency = 25 * RATE / 1000
    signal = metrics.sine(1.0, frequency, 1000)
    assert metrics.transfer(signal, 0.5 * signal, frequency) == pytest.approx(0.5)
    with pytest.raises(metrics.MetricError, match="input samples against"):
        metrics.transfer(signal, signal[:-1], frequency)
    with pytest.raises(metrics.MetricError, match="no tone"):
        metrics.transfer(np.zeros(1000), signal, frequency)


def test_crossing_and_peaking_of_a_known_sweep():
    frequencies = np.array([1e6, 2e6, 4e6])
    # 0 dB to -6.02 dB over one octave puts -3.01 dB half-way in log f
    assert metrics.crossing_hz(frequencies, [1.0, 1.0, 0.5]) == pytest.approx(math.sqrt(8) * 1e6, rel=1e-3)
    # The first crossing counts, not a later one after a rise
    first = metrics.crossing_hz([1e6, 2e6, 4e6, 8e6], [1.0, 0.5, 1.2, 0.3])
    assert first == pytest.approx(math.sqrt(2) * 1e6, rel=1e-3)
    assert metrics.peaking_db(frequencies, [1.0, 2.0, 0.5]) == pytest.approx(20 * math.log10(2))
    assert metrics.peaking_db(frequencies, [2.0, 1.0, 0.5]) == pytest.approx(20 * math.log10(2))
    assert metrics.peaking_db(frequencies, [0.5, 1.0, 2.0]) == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("frequencies, magnitudes, message", [
    ([], [], "at least"),
    ([1e6, 2e6, np.nan], [1.0, 1.0, 0.5], "non-finite"),
    ([1e6, 2e6, 4e6], [1.0, np.nan, 0.5], "non-finite"),
    ([1e6, 4e6, 2e6], [1.0, 1.0, 0.5], "rising"),
    ([1e6, 2e6, 2e6], [1.0, 1.0, 0.5], "rising"),
    ([1e6, 2e6, 4e6], [1.0, 0.5], "against"),
    ([1e6, 2e6, 4e6], [1.0, 0.9, 0.8], "never falls"),
    ([1e6, 2e6, 4e6], [0.6, 0.5, 0.4], "already below"),
])
def test_crossing_refuses_a_bad_sweep(frequencies, magnitudes, message):
    with pytest.raises(metrics.MetricError, match=message):
        metrics.crossing_hz(frequencies, magnitudes)


def test_modulation_grid():
    frequencies = metrics.modulation_frequencies(0.1e6, 20e6, 24, 16384)
    assert frequencies.size == 24
    assert frequencies[0] == pytest.approx(0.1e6, rel=0.02) and frequencies[-1] == pytest.approx(20e6, rel=0.001)
    periods = frequencies * 16384 / RATE
    assert np.allclose(periods, np.round(periods)) and np.all(np.diff(frequencies) > 0)
    with pytest.raises(metrics.MetricError, match="too few"):
        metrics.modulation_frequencies(0.1e6, 20e6, 24, 256)
    with pytest.raises(metrics.MetricError):
        metrics.modulation_frequencies(0.1e6, 40e6, 24, 16384)


def test_worst_fraction_in_both_orders():
    rows = [{"bandwidth_hz": 2.5e6, "peaking_db": 6.0}, {"bandwidth_hz": 4.0e6, "peaking_db": 2.0}]
    fractions = [0.25, 0.3125]
    for order in ((0, 1), (1, 0)):
        worst = runs.worst_transfer([fractions[i] for i in order], [rows[i] for i in order])
        assert worst["bandwidth_hz"] == 4.0e6
        assert worst["fraction"] == 0.3125
        assert worst["peaking_db"] == 2.0
        assert worst["largest_peaking_db"] == 6.0
    with pytest.raises(runs.RunError):
        runs.worst_transfer([0.25], rows)
    with pytest.raises(runs.RunError):
        runs.worst_transfer([], [])


class Active:
    def __init__(self, gain):
        self.active = controller.Settings(1, 1)
        self.active.gain = list(gain)


def test_step_comes_from_the_final_gear_entry():
    corner = params.load(CASE)
    unit = corner.tracking_step_hz()
    gains = list(controller.GAIN_RESET)
    dither_kp = controller.tracking_gains(gains[3])[0]
    integer_kp = controller.tracking_gains(gains[4])[0]
    assert dither_kp != integer_kp

    def step(kp):
        # pytest.approx alone would pass any step, since it also allows 1e-12 either side
        return pytest.approx(metrics.step_per_cycle_s(unit, kp), rel=1e-9, abs=0)

    assert runs.final_gear_step_s(corner, Active(gains), True) == step(dither_kp)
    assert runs.final_gear_step_s(corner, Active(gains), False) == step(integer_kp)
    gains[3], gains[4] = gains[4], gains[3]
    assert runs.final_gear_step_s(corner, Active(gains), True) == step(integer_kp)
    assert runs.final_gear_step_s(corner, Active(gains), False) == step(dither_kp)


def test_reference_shift_moves_the_reference_edges():
    corner = params.load(CASE)
    shift = metrics.sine(0.3e-12, RATE / 64, 128)
    loop = plant.Plant(corner, controller.Controller(), plant.Noise.none(corner), 128, reference_shift_s=shift)
    assert np.allclose(loop.t_ref - np.arange(1, 129) * plant.REF_PERIOD, shift, rtol=0, atol=1e-18)
    for bad in (shift[:-1], np.full(128, np.nan)):
        with pytest.raises(plant.PlantError, match="reference shift"):
            plant.Plant(corner, controller.Controller(), plant.Noise.none(corner), 128, reference_shift_s=bad)


def test_plant_follows_slow_modulation_and_filters_fast():
    corner = params.load(CASE)
    frequencies = metrics.modulation_frequencies(0.2e6, 15e6, 2, 4096)
    response = runs.transfer_run(corner, True, 0.3125, frequencies, 4096, seed=3, settle=1024)
    assert abs(response[0]) == pytest.approx(1.0, abs=0.2)
    assert abs(cmath.phase(response[0])) < 0.3
    assert abs(response[1]) < 0.3

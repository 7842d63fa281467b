"""Known answers for the model's jitter and bandwidth figures."""

import math

import numpy as np
import pytest

from model import metrics, noise, plant

RATE = 1.0 / plant.IDEAL_PERIOD


def near(value, rel=1e-6):
    # pytest.approx alone also accepts anything within 1e-12, a whole picosecond, so that part is off
    return pytest.approx(value, rel=rel, abs=0)


def tone(amplitude, frequency, count, rate=RATE):
    return amplitude * np.sin(2 * math.pi * frequency * np.arange(count) / rate)


def test_rms_and_peak_to_peak():
    sequence = np.array([1.0, -1.0, 1.0, -1.0, 3.0, -3.0])
    assert metrics.rms(sequence) == pytest.approx(math.sqrt(22 / 6))
    assert metrics.peak_to_peak(sequence) == pytest.approx(6.0)
    assert metrics.peak_to_peak(sequence + 5.0) == pytest.approx(6.0)
    assert metrics.peak_to_peak(np.array([0.0, 2.0, 0.5])) == pytest.approx(2.0)


def test_worst_in_both_orders():
    assert metrics.worst([1.0, 3.0, 2.0]) == (3.0, 1)
    assert metrics.worst([3.0, 1.0, 2.0]) == (3.0, 0)
    assert metrics.worst([2.0, 1.0, 3.0]) == (3.0, 2)
    assert metrics.worst([2.0, 1.0, 3.0], larger_is_worse=False) == (1.0, 1)


def test_integrated_jitter_keeps_the_band():
    count = 1 << 18
    inside = tone(1e-12, 1e6, count)
    below = tone(1e-12, 2e3, count)
    above = tone(1e-12, 200e6, count)
    assert metrics.integrated_jitter(inside, low_hz=1e4 * 8) == near(1e-12 / math.sqrt(2), 0.02)
    assert metrics.integrated_jitter(inside + above, low_hz=8e4) == near(1e-12 / math.sqrt(2), 0.02)
    assert metrics.integrated_jitter(2 * inside, low_hz=8e4) == near(2e-12 / math.sqrt(2), 0.02)
    assert metrics.integrated_jitter(below + above, low_hz=8e4) < 0.05e-12


def test_integrated_jitter_of_white_noise():
    rate = 62.5e6
    rng = np.random.default_rng(5)
    white = 1e-12 * rng.standard_normal(1 << 17)
    # Flat two-sided PSD sigma^2/rate, so the band from 1 to 11 MHz holds 2*10/62.5 of the power
    expected = 1e-12 * math.sqrt(2 * 10e6 / rate)
    assert metrics.integrated_jitter(white, rate, 1e6, 11e6) == near(expected, 0.05)


def test_integrated_jitter_needs_a_long_record():
    with pytest.raises(metrics.MetricError, match="shorter than one period"):
        metrics.integrated_jitter(np.zeros(1000))
    with pytest.raises(metrics.MetricError, match="non-finite"):
        metrics.integrated_jitter(np.full(1 << 18, np.nan))


def test_step_and_bandwidth():
    assert metrics.step_per_cycle_s(125e3, 1.0) == near(1e-12)
    assert metrics.step_per_cycle_s(125e3, 0.125) == near(0.125e-12)
    sigma = 0.2e-12
    expected = math.sqrt(2 / math.pi) / sigma * 0.125e-12 * 62.5e6 / (2 * math.pi)
    assert metrics.bandwidth_hz(sigma, 0.125e-12) == pytest.approx(expected)
    assert metrics.bandwidth_hz(2 * sigma, 0.125e-12) == pytest.approx(expected / 2)
    with pytest.raises(metrics.MetricError):
        metrics.bandwidth_hz(0.0, 1e-12)


def test_crystal_points():
    assert noise.crystal_dbc_hz(1e3) == pytest.approx(-130.0)
    assert noise.crystal_dbc_hz(1e4) == pytest.approx(-145.0)
    assert noise.crystal_dbc_hz(1e6) == pytest.approx(-150.0)


def test_reference_process_matches_its_spectrum():
    rng = np.random.default_rng(11)
    error = noise.reference_time_error(1 << 17, rng)
    # The floor alone from 1 to 31.25 MHz: L integrated over both sidebands
    expected = math.sqrt(2 * 10 ** (-15.0) * (31.25e6 - 1e6)) / (2 * math.pi * 62.5e6)
    assert metrics.integrated_jitter(error, 62.5e6, 1e6, 31.25e6) == near(expected, 0.05)


class FakeRun:
    """Just what the lock summary reads from a plant run."""

    def __init__(self, locked, gear, error, state=None):
        count = len(locked)
        self.t_ref = (np.arange(count) + 1) * plant.REF_PERIOD
        state = [5] * count if state is None else state
        self.log = {"locked": np.array(locked), "gear": np.array(gear), "state": np.array(state)}
        self._error = np.array(error, dtype=float)

    def phase_error(self):
        return self._error


def test_lock_summary():
    from model import runs

    locked = [0, 0, 0, 0, 1, 1, 0, 0, 1, 1, 1, 1]
    gear = [0, 0, 1, 1, 2, 3, 1, 1, 2, 3, 3, 3]
    error = [9, 9, 4e-12, 1, -7e-12, 2e-12, 5e-12, 0, 1e-12, -3e-12, 0, 0]
    summary = runs.summarise_start(FakeRun(locked, gear, error))
    assert summary["lock_cycle"] == 8
    assert summary["lock_s"] == near(9 * 16e-9)
    assert summary["gear_cycles"] == {0: 2, 1: 4, 2: 1, 3: 1}
    assert summary["handover_s"] == near(7e-12)
    assert summary["reentries"] == 1
    assert summary["losses"] == 1
    never = runs.summarise_start(FakeRun([0, 1, 1, 0], [0, 1, 1, 1], [0, 0, 0, 0]))
    assert never["lock_cycle"] is None and never["lock_s"] is None
    # Gears count only while the loop runs, so the gear held through the search is no re-entry
    searching = runs.summarise_start(FakeRun([0, 0, 0, 0, 0], [1, 0, 0, 1, 1], [0, 0, 0, 0, 0], [3, 3, 5, 5, 5]))
    assert searching["gear_cycles"] == {0: 1, 1: 2, 2: 0, 3: 0}
    assert searching["reentries"] == 0
    assert searching["startup_cycles"] == 2


def test_cold_start_worst_in_both_orders():
    from model import bench

    def start(lock_s, position, fast):
        return {"lock_s": lock_s, "position": position, "gear_cycles": {0: 1, 1: fast, 2: 0, 3: 0},
                "handover_s": position * 1e-12, "reentries": 1, "losses": 0}

    first = [start(20e-6, 0.25, 10), start(12e-6, 0.75, 30)]
    for starts in (first, first[::-1]):
        summary = bench.summarise_cold_starts(starts)
        assert summary["lock_s"] == near(20e-6)
        assert summary["worst_position"] == 0.25
        assert summary["gear_s"]["fast"] == near(30 * 16e-9)
        assert summary["handover_s"] == near(0.75e-12)
        assert summary["reentries"] == 2
    failed = bench.summarise_cold_starts([start(20e-6, 0.25, 1), start(None, 0.5, 1)], cycles=1000)
    assert failed["lock_s"] == near(16e-6) and failed["failed"] == 1


def test_output_time_error_of_known_edges():
    run = object.__new__(plant.Run)
    count = 4096
    # Edges of an ideal 2 GHz clock with a 1 ps square wave every 8 edges
    wobble = 1e-12 * ((np.arange(count) // 8) % 2)
    run.edges = 1e-9 + np.arange(count) * plant.IDEAL_PERIOD + wobble
    run.t_ref = np.arange(1, count // 32 + 1) * plant.REF_PERIOD
    error = run.output_time_error(0)
    assert metrics.peak_to_peak(error) == near(1e-12)
    assert metrics.rms(error) == near(0.5e-12, 0.01)
    # A DCO 1 MHz fast walks 0.25 fs an edge ahead of the ideal clock
    run.edges = 1e-9 + np.arange(count) / (2e9 + 1e6)
    assert np.mean(np.diff(run.output_time_error(0))) == near(-plant.IDEAL_PERIOD * 1e6 / (2e9 + 1e6))

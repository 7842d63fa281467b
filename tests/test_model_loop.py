"""The plant closed around the controller port: limit cycle, latency and the DJ sweeps of the plan."""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import controller, metrics, params, plant, runs

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_params_tt.json"


def near(value, rel=1e-6):
    # pytest.approx alone also accepts anything within 1e-12, a whole picosecond, so that part is off
    return pytest.approx(value, rel=rel, abs=0)


@pytest.fixture(scope="module")
def corner():
    return params.load(CASE)


def at_unit(corner, unit_hz):
    return corner.scaled_tracking(unit_hz / corner.tracking_step_hz())


# Register writes after the reset synchroniser: the fast gear's Ki to one LSB (1/2048 unit) and the
# gear-shift threshold out of reach, so the loop stays proportional in the fast gear
PROPORTIONAL = [(2, controller.INDEX, controller.GAIN + 1), (3, controller.DATA, 0x03),
                (4, controller.INDEX, controller.SHIFT_CHANGES), (5, controller.DATA, 127)]


@pytest.mark.parametrize("dither, delay", [(True, 1), (False, 2)])
def test_proportional_limit_cycle(corner, dither, delay):
    # One whole unit a cycle in the track fast gear, at a level whose fraction is 0, so the MASH stays quiet.
    # The first edge starts half a step off the threshold, because a start on it gives a cycle of 4D + 4.
    step = metrics.step_per_cycle_s(corner.tracking_step_hz(), 1.0)
    # The integral starts mid-way in its level, so that its one-LSB walk never moves the MASH's input
    run, start = runs.locked_run(corner, dither, 0.0, plant.Noise.none(corner), 120, 120, gear=runs.GEAR_FAST,
                                 start_error_s=step / 2, writes=PROPORTIONAL, integral_offset=128)
    assert run.log["gear"][-1] == runs.GEAR_FAST
    error = run.phase_error()[start:]
    early = run.log["early"][start:]
    period = 4 * delay + 2
    assert np.array_equal(early[period:], early[:-period])
    for shorter in range(1, period):
        assert not np.array_equal(early[shorter:], early[:-shorter])
    assert metrics.peak_to_peak(error) == near((2 * delay + 1) * step, 0.02)


# A noiseless cycle model of the same filter gave 1.65 and 1.82 ps with dither and 4.2 to 5.1 ps in integer
# mode. Sweeping 48 fractions finds a worst point up to 8 % below what 128 fractions find.
@pytest.mark.parametrize("unit_hz, dither, low_ps, high_ps", [
    (125e3, True, 1.40, 1.8),
    (137.5e3, True, 1.55, 2.0),
    (125e3, False, 4.0, 5.1),
    (137.5e3, False, 4.4, 5.6),
])
def test_dj_sweep_matches_the_cycle_model(corner, unit_hz, dither, low_ps, high_ps):
    fractions, rows = runs.dj_sweep(at_unit(corner, unit_hz), dither, points=48, cycles=1024, settle=256)
    worst, _ = metrics.worst([row["dj_s"] for row in rows])
    assert low_ps * 1e-12 <= worst <= high_ps * 1e-12


def test_dj_grows_with_the_unit(corner):
    small = runs.lock_figures(at_unit(corner, 125e3), True, 0.5625)["dj_s"]
    large = runs.lock_figures(at_unit(corner, 137.5e3), True, 0.5625)["dj_s"]
    assert large == near(1.1 * small, 0.03)


@pytest.mark.parametrize("arguments, message", [
    (["absent.json"], "no such parameters file"),
    ([str(ROOT / "tests" / "test_model_loop.py")], "not valid JSON"),
])
def test_bench_fails_on_a_bad_input(arguments, message):
    run_bench(arguments, message)


def test_bench_fails_without_a_part(tmp_path):
    data = json.loads(CASE.read_text())
    del data["noise"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    run_bench([str(path)], "no 'noise' part")


def run_bench(arguments, message):
    result = subprocess.run([sys.executable, "-m", "model.bench", *arguments], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout

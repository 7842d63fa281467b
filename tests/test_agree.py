"""Known-answer tests of the agree bench's measure, and the model against itself."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import controller
from thiloq import agree, measure, settle

CASES = Path(__file__).parent / "cases"
PARAMS = CASES / "agree_params_tt.json"
PS = 1e-12
VDD = 1.2


# error_pct on written sequences

def ramp(start=16.0, cycles=24):
    return np.linspace(start, 0.0, cycles + 1) * PS


def test_an_unchanged_copy_gives_zero():
    errors = ramp()
    assert agree.error_pct(errors, errors.copy()) == (0.0, 0)


def test_known_answer_in_percent_of_the_start():
    spice = ramp()
    model = spice.copy()
    model[7] += 2 * PS
    assert agree.error_pct(spice, model) == (pytest.approx(12.5), 7)
    model[7] += 2 * PS
    assert agree.error_pct(spice, model) == (pytest.approx(25.0), 7)


def test_a_negative_step_is_taken_by_its_size():
    spice = -ramp()
    model = spice.copy()
    model[3] -= 4 * PS
    assert agree.error_pct(spice, model) == (pytest.approx(25.0), 3)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_edge_is_picked_in_either_order(order):
    spice = ramp()
    model = spice.copy()
    first, second = (1.0, 3.0)[::order]
    model[5] += first * PS
    model[18] -= second * PS
    assert agree.error_pct(spice, model) == (pytest.approx(18.75), 18 if order == 1 else 5)


def test_a_response_of_the_wrong_sign_fails_by_far():
    spice = ramp()
    model = 2 * spice[0] - spice
    assert agree.error_pct(spice, model)[0] == pytest.approx(200.0)


def test_a_sequence_of_the_wrong_sign_is_refused():
    spice = ramp()
    with pytest.raises(measure.MeasureError, match="different errors"):
        agree.error_pct(spice, -spice)


@pytest.mark.parametrize("model", [
    [],
    ramp()[:-1],
    np.where(np.arange(25) == 9, np.nan, ramp()),
    ["16", "x"] + [0] * 23,
    None,
])
def test_missing_or_garbled_model_errors_fail(model):
    with pytest.raises(measure.MeasureError):
        agree.error_pct(ramp(), model)


def test_no_step_fails():
    with pytest.raises(measure.MeasureError, match="no step"):
        agree.error_pct(ramp(0.5), ramp(0.5))


# Waveforms

def pulses(time, rises, high=8e-9, edge=50e-12):
    corners = []
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (rise + high - edge / 2, VDD),
                    (rise + high + edge / 2, 0.0)]
    points = np.array(corners)
    return np.interp(time, points[:, 0], points[:, 1], left=0.0, right=0.0)


def waveform(errors, start=66.5e-9, cycles=24, step=5e-12):
    time = np.arange(0.0, start + (cycles + 0.6) * measure.REF_PERIOD, step)
    ref = start - 2 * measure.REF_PERIOD + measure.REF_PERIOD * np.arange(cycles + 3)
    div = ref[2:2 + len(errors)] + np.asarray(errors)
    return {"time": time, "clk_ref": pulses(time, ref), "div": pulses(time, div)}


def test_transistor_errors_from_the_first_compared_edge():
    errors = ramp() + 0.3 * PS * np.sin(np.arange(25))
    edges, found = agree.spice_errors(waveform(errors), VDD, 24)
    assert len(found) == 25
    assert found == pytest.approx(errors, abs=0.01 * PS)
    assert edges[0] == pytest.approx(66.5e-9, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(24, measure.REF_PERIOD), abs=1e-15)


def test_transistor_errors_keep_the_sign():
    edges, found = agree.spice_errors(waveform(-ramp()), VDD, 24)
    assert found[0] == pytest.approx(-16 * PS, abs=0.01 * PS)


def test_transistor_errors_fail_on_a_short_run_or_a_missing_edge():
    with pytest.raises(measure.MeasureError, match="reference edges"):
        agree.spice_errors(waveform(ramp(cycles=20), cycles=20), VDD, 24)
    errors = ramp()
    errors[12] = 9e-9
    with pytest.raises(measure.MeasureError, match="no edge beside"):
        agree.spice_errors(waveform(errors), VDD, 24)
    columns = waveform(ramp())
    del columns["div"]
    with pytest.raises(measure.MeasureError, match="no column div"):
        agree.spice_errors(columns, VDD, 24)


def test_free_running_frequency_of_a_sine():
    time = np.arange(0.0, 60e-9, 8e-12)
    tank = 0.9 * np.sin(2 * math.pi * 2.0003e9 * time + 0.4)
    assert measure.free_running_hz(time, tank, 24e-9, 57e-9) == pytest.approx(2.0003e9, abs=2e3)
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.free_running_hz(time, tank, 50e-9, 55e-9)


# Identical-code stretch and frequency fit

def test_identical_stretch_counts_whole_cycles_before_the_first_difference():
    codes = np.array([6, 7, 6, 6, 5, 5, 4, 5])
    assert agree.identical_stretch(codes, codes) == 4
    changed = codes.copy()
    changed[5] = 6
    assert agree.identical_stretch(codes, changed) == 2
    assert agree.identical_stretch(changed, codes) == 2
    changed[0] = 7
    assert agree.identical_stretch(codes, changed) == 0


@pytest.mark.parametrize("spice, model", [
    ([6, 7, 6, 6, 5, 5], [6, 7, 6, 6]),
    ([6, 7, 6, 6], [6, 7, 6, 6, 5, 5]),
    ([6, 7, 6], [6, 7, 6]),
    ([], []),
])
def test_identical_stretch_refuses_unequal_or_odd_lengths(spice, model):
    if len(spice) == 0:
        assert agree.identical_stretch(spice, model) == 0
        return
    with pytest.raises(measure.MeasureError):
        agree.identical_stretch(spice, model)


TANK_F = 6.3e-12


def drift(change, cycles=34):
    """Divided-edge move at each edge from a capacitance change, as the fit assumes."""
    return np.arange(cycles + 1) * measure.REF_PERIOD * change / (2 * TANK_F)


@pytest.mark.parametrize("change", [0.4e-15, -0.4e-15])
def test_frequency_fit_recovers_a_known_offset_with_its_sign(change):
    model = np.linspace(44, -10, 35) * PS
    spice = model + drift(change)
    found, residual = agree.frequency_fit(spice, model, 20, TANK_F)
    assert found == pytest.approx(change, rel=1e-9)
    assert found != pytest.approx(2 * change, rel=0.2, abs=0) and found != pytest.approx(change / 2, rel=0.2, abs=0)
    assert np.max(np.abs(residual)) < 1e-18
    # Unit check: 0.4 fF of 6.3 pF moves edge 20 by 10.2 ps
    assert drift(change)[20] == pytest.approx(np.sign(change) * 10.16 * PS, abs=0.01 * PS)


def test_frequency_fit_leaves_what_no_frequency_explains():
    model = np.zeros(35)
    wobble = np.where(np.arange(35) % 2, 0.3, -0.3) * PS
    wobble[0] = 0.0
    spice = model + drift(0.2e-15) + wobble
    found, residual = agree.frequency_fit(spice, model, 8, TANK_F)
    assert found == pytest.approx(0.2e-15, rel=0.05)
    assert len(residual) == 9
    assert np.sqrt(np.mean(residual ** 2)) == pytest.approx(0.3 * PS * np.sqrt(8 / 9), rel=0.1)


def test_frequency_fit_uses_only_the_stretch():
    model = np.zeros(35)
    spice = drift(0.3e-15)
    spice[10:] += 20 * PS
    found, _ = agree.frequency_fit(spice, model, 9, TANK_F)
    assert found == pytest.approx(0.3e-15, rel=1e-9)


@pytest.mark.parametrize("spice, model, cycles", [
    (np.zeros(35), np.zeros(34), 8),
    (np.zeros(35), np.zeros(35), 0),
    (np.zeros(35), np.zeros(35), 35),
    (np.zeros(35), np.where(np.arange(35) == 3, np.nan, 0.0), 8),
])
def test_frequency_fit_refuses_bad_input(spice, model, cycles):
    with pytest.raises(measure.MeasureError):
        agree.frequency_fit(spice, model, cycles, TANK_F)


def test_decisions_are_read_after_the_falling_edge():
    errors = ramp()
    columns = waveform(errors)
    ref = 66.5e-9 - 2 * measure.REF_PERIOD + measure.REF_PERIOD * np.arange(27)
    early_at = [edge for edge, error in zip(ref[2:], errors) if error < 3 * PS]
    columns["early"] = pulses(columns["time"], [edge + 8.2e-9 for edge in early_at], high=15.6e-9)
    edges, found = agree.spice_errors(columns, VDD, 24)
    decisions = agree.spice_decisions(columns, edges, VDD, 24)
    assert list(decisions) == [int(error < 3 * PS) for error in errors[:24]]
    assert agree.threshold_bracket(found, decisions) == (pytest.approx(8 * PS / 3, abs=0.01 * PS),
                                                         pytest.approx(10 * PS / 3, abs=0.01 * PS))


def test_decisions_fail_without_early_or_past_the_run():
    columns = waveform(ramp())
    edges, _ = agree.spice_errors(columns, VDD, 24)
    with pytest.raises(measure.MeasureError, match="no column early"):
        agree.spice_decisions(columns, edges, VDD, 24)
    columns["early"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError, match="ends before"):
        agree.spice_decisions(columns, edges, VDD, cycles=25)


@pytest.mark.parametrize("order", [1, -1])
def test_the_bracket_takes_the_nearest_edges_in_either_order(order):
    errors = np.array([9.0, 5.0, 2.0, -1.0, 0.5, 4.0])[::order] * PS
    decisions = np.array([0, 0, 1, 1, 1, 0])[::order]
    assert agree.threshold_bracket(errors, decisions) == (pytest.approx(2 * PS), pytest.approx(4 * PS))


def test_agreeing_edges_and_a_one_sided_bracket():
    decisions = np.array([0, 0, 0, 1, 1, 0])
    assert agree.agreeing_edges(decisions, decisions) == 6
    assert agree.agreeing_edges(decisions, [0, 0, 0, 0, 1, 0]) == 3
    assert agree.agreeing_edges([0, 0, 0, 0, 1, 0], decisions) == 3
    assert agree.threshold_bracket(ramp()[:6], [0] * 6) == (None, pytest.approx(16 * PS * 19 / 24))
    with pytest.raises(measure.MeasureError):
        agree.threshold_bracket(ramp()[:3], [0] * 6)


def test_detector_offset_is_read_and_checked(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"bbpd": {"offset_s": 3.1e-12}}))
    assert agree.detector_offset(path) == pytest.approx(3.1e-12)
    for bad in ({}, {"bbpd": {"offset_s": "3p"}}, {"bbpd": {"offset_s": 1e-6}}):
        path.write_text(json.dumps(bad))
        with pytest.raises(settle.BenchError):
            agree.detector_offset(path)


def test_outside_signoff_the_bench_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert agree.main([]) == 1


# The model against itself

class DoubleKp(controller.Controller):
    def _kp(self):
        return 2 * super()._kp()


class OneCycleLate(controller.Controller):
    """The detector's decision reaches both paths one reference cycle later."""

    late = 0

    def ref_fall(self, early):
        self.late = early
        super().ref_fall(early)

    def ref_rise(self, early):
        super().ref_rise(self.late)

    def clk125_fall(self, early):
        super().clk125_fall(self.late)


@pytest.fixture(scope="module")
def corner():
    params = settle.load_params(PARAMS, ["dco", "div"])
    inductance = settle.fitted_inductance(params["dco"])
    pvt, acq, units = settle.presets(params["dco"], inductance)
    return {"params": agree.model_parameters(params, inductance), "preset": (pvt, acq, settle.integral_word(units)),
            "offset": agree.detector_offset(PARAMS)}


def response(corner, controller_class=None, start=44 * PS):
    return agree.model_run(corner["params"], corner["preset"], start, corner["offset"],
                           controller_class=controller_class)


@pytest.fixture(scope="module")
def reference(corner):
    return response(corner)


def test_the_model_starts_at_the_asked_error_and_settles(reference):
    assert len(reference.errors) == 35 and len(reference.codes) == 68 and len(reference.decisions) == 34
    assert reference.errors[0] == pytest.approx(44 * PS, abs=0.1 * PS)
    assert abs(reference.errors[-1]) < 10 * PS


def test_the_model_decides_by_its_own_threshold(corner, reference):
    early_max, late_min = agree.threshold_bracket(reference.errors, reference.decisions)
    assert early_max < corner["offset"] < late_min


def test_the_model_against_an_unchanged_copy(corner, reference):
    again = response(corner)
    assert agree.error_pct(reference.errors, again.errors)[0] == pytest.approx(0.0, abs=0.1)
    assert agree.identical_stretch(reference.codes, again.codes) == 34
    assert agree.agreeing_edges(reference.decisions, again.decisions) == 34


def test_twice_the_proportional_gain_fails(corner, reference):
    other = response(corner, DoubleKp)
    assert agree.error_pct(reference.errors, other.errors)[0] > 20
    assert agree.error_pct(other.errors, reference.errors)[0] > 20


def test_one_cycle_more_latency_shows_after_the_zero_crossing(corner, reference):
    # Every decision is late until the crossing near cycle 20, so the codes stay alike until
    # then and the extra cycle shows only in the overshoot and the limit cycle after it.
    other = response(corner, OneCycleLate)
    assert 15 <= agree.identical_stretch(reference.codes, other.codes) <= 25
    assert agree.error_pct(reference.errors, other.errors)[0] > 5
    assert agree.error_pct(other.errors, reference.errors)[0] > 5


def test_runs_stop_half_a_step_past_a_whole_step():
    for time in (72e-9, 72.0039e-9, 451.37e-9):
        steps = agree.stop_time(time) / 8e-12
        assert steps - math.floor(steps) == pytest.approx(0.5, abs=1e-6)
        assert abs(agree.stop_time(time) - time) < 8e-12


def test_the_fit_finds_a_frequency_offset(corner):
    unit = float(np.mean(corner["params"].dco["c_trk_unit_f"]))
    shifted = agree.model_run(corner["params"], corner["preset"], 44 * PS, corner["offset"],
                              extra_capacitance_f=0.4 * unit)
    fit = agree.fitted_run(corner["params"], corner["preset"], shifted.errors, shifted.codes, corner["offset"])
    assert fit.extra == pytest.approx(0.4 * unit, rel=0.02)
    assert fit.cycles >= agree.FIT_CYCLES
    assert np.max(np.abs(fit.residual)) < 0.05 * PS
    assert agree.error_pct(shifted.errors, fit.response.errors)[0] < 1


def test_the_fit_refuses_runs_that_part_on_gain(corner):
    other = response(corner, DoubleKp)
    with pytest.raises(settle.BenchError, match="same tracking codes for only 1 cycles"):
        agree.fitted_run(corner["params"], corner["preset"], other.errors, other.codes, corner["offset"])


def test_the_fit_leaves_latency_to_the_figure(corner):
    unit = float(np.mean(corner["params"].dco["c_trk_unit_f"]))
    other = response(corner, OneCycleLate)
    fit = agree.fitted_run(corner["params"], corner["preset"], other.errors, other.codes, corner["offset"])
    assert abs(fit.extra) < 0.02 * unit
    assert agree.error_pct(other.errors, fit.response.errors)[0] > 5

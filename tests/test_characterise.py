"""Known-answer tests of the block characterisation's fits and measurements."""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from thiloq import char_measure as cm
from thiloq import characterise
from thiloq.spice_runs import SimulationError, Workspace, check_log, read_columns

CASES = Path(__file__).parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STEP = 8e-12


def sine(frequency, stop, amplitude=0.5, phase=0.0, step=STEP, offset=0.0):
    time = np.arange(0, stop, step)
    return time, offset + amplitude * np.sin(2 * math.pi * frequency * time + phase)


# Edges and frequency

def test_crossings_of_a_sine_land_on_the_known_times():
    frequency = 2.0e9
    time, wave = sine(frequency, 5e-9, phase=0.3)
    rises = cm.crossings(time, wave, 0.0, True)
    falls = cm.crossings(time, wave, 0.0, False)
    expected_rise = (np.arange(len(rises)) + 1 - 0.3 / (2 * math.pi)) / frequency
    expected_fall = (np.arange(len(falls)) + 0.5 - 0.3 / (2 * math.pi)) / frequency
    assert np.max(np.abs(rises - expected_rise)) < 1e-15
    assert np.max(np.abs(falls - expected_fall)) < 1e-15


def test_crossings_at_a_level_and_of_a_slow_edge():
    time = np.linspace(0, 1e-9, 101)
    ramp = np.clip((time - 0.2e-9) / 0.5e-9, 0, 1) * 1.2
    assert cm.crossings(time, ramp, 0.6, True)[0] == pytest.approx(0.45e-9, abs=1e-15)
    assert len(cm.crossings(time, ramp, 0.6, False)) == 0


def test_frequency_of_an_asymmetric_wave():
    frequency = 2.0013e9
    time, wave = sine(frequency, 12e-9, offset=0.05)
    rises = cm.crossings(time, wave, 0.0, True)
    falls = cm.crossings(time, wave, 0.0, False)
    assert cm.frequency(rises, falls, 6e-9, 10e-9) == pytest.approx(frequency, rel=2e-7)


def test_frequency_rejects_a_missed_cycle_and_a_short_window():
    time, wave = sine(2e9, 12e-9)
    rises = cm.crossings(time, wave, 0.0, True)
    falls = cm.crossings(time, wave, 0.0, False)
    with pytest.raises(cm.FitError):
        cm.frequency(np.delete(rises, 10), falls, 2e-9, 10e-9)
    with pytest.raises(cm.FitError):
        cm.frequency(rises, falls, 2e-9, 2.6e-9)


def test_drift_correction_removes_a_decaying_drift():
    steps = np.concatenate([[0.0, 0.0], -np.arange(1, 16) * 120e3, [-1.92e6, -1.92e6]])
    rate = 15e3 * 0.87 ** np.arange(18)
    drifted = steps + np.concatenate([[0.0], np.cumsum(rate)])
    assert np.allclose(cm.drift_corrected(drifted), steps, atol=1e-6)
    assert not np.allclose(drifted, steps, atol=1e3)


def test_drift_correction_removes_a_drift_that_grows_linearly():
    steps = np.concatenate([[0.0, 0.0], -np.arange(1, 16) * 120e3, [-1.92e6, -1.92e6]])
    rate = 3e3 + 6e3 * np.arange(18) / 17
    drifted = steps + np.concatenate([[0.0], np.cumsum(rate)])
    assert np.allclose(cm.drift_corrected(drifted), steps, atol=1e-6)
    with pytest.raises(cm.FitError):
        cm.drift_corrected([1.0, 2.0, 3.0])


def test_staircase_gives_each_cell_its_tail():
    units = -(118e3 + 1e3 * np.arange(16))
    fast = 0.8 * units
    tail = 0.2 * units
    levels = [2.0e9, 2.0e9]
    for cell in range(16):
        levels.append(levels[-1] + fast[cell] + (tail[cell - 1] if cell else 0.0))
    levels += [levels[-1] + tail[15], levels[-1] + tail[15]]
    rate = 4e3 * 0.9 ** np.arange(19)
    slots = np.array(levels) + np.concatenate([[0.0], np.cumsum(rate)])
    stair = cm.staircase_frequencies(slots)
    assert stair[0] == pytest.approx(2.0e9)
    assert stair[16] == pytest.approx(2.0e9 + units.sum(), abs=1.0)
    assert np.allclose(np.diff(stair)[1:], fast[1:] + tail[:-1], atol=1.0)
    assert np.diff(stair)[0] == pytest.approx(fast[0] + tail[15], abs=1.0)
    with pytest.raises(cm.FitError):
        cm.staircase_frequencies(slots[:-1])


def test_amplitude_and_window_mean():
    time, wave = sine(2e9, 10e-9, amplitude=0.45, offset=0.68)
    assert cm.amplitude(time, wave - 0.68, 5e-9, 10e-9) == pytest.approx(0.45, rel=1e-3)
    assert cm.window_mean(time, wave, 5e-9, 9e-9) == pytest.approx(0.68, abs=2e-4)


# Bank tables

def synthetic_dco():
    l_h, c_fixed = 1.0e-9, 5.0e-12
    pvt_bits = [75e-15 * 2 ** bit for bit in range(5)]
    acq_bits = [7.3e-15 * 2 ** bit for bit in range(5)]
    units = [0.8e-15 + 0.01e-15 * cell for cell in range(16)]
    return {"l_h": l_h, "c_fixed_f": c_fixed, "c_pvt_f": cm.code_table(pvt_bits),
            "c_acq_f": cm.code_table(acq_bits), "c_trk_unit_f": units}


def test_code_table_adds_the_bits_of_each_code():
    table = cm.code_table([1.0, 2.5, 4.0, 8.0, 16.0])
    assert table[0] == 0 and table[1] == 1.0 and table[2] == 2.5 and table[5] == 5.0 and table[31] == 31.5
    with pytest.raises(cm.FitError):
        cm.code_table([1.0, 2.0])


def test_tank_frequency_follows_the_formula():
    dco = synthetic_dco()
    capacitance = 5e-12 + 16 * 75e-15 + 10 * 7.3e-15 + sum(dco["c_trk_unit_f"][:8])
    expected = 1 / (2 * math.pi * math.sqrt(1e-9 * capacitance))
    assert cm.tank_frequency(dco, 16, 10, 8) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(cm.FitError):
        cm.tank_frequency(dco, 16, 10, 17)


def test_tank_fit_recovers_inductance_fixed_capacitance_and_each_cell():
    dco = synthetic_dco()
    stair = [cm.tank_frequency(dco, 16, 10, cells) for cells in range(17)]
    points = [(dco["c_pvt_f"][pvt] + dco["c_acq_f"][10], 0, cm.tank_frequency(dco, pvt, 10, 0)) for pvt in (12, 16, 20)]
    fit = cm.tank_fit(points, stair)
    assert fit["l_h"] == pytest.approx(1e-9, rel=1e-9)
    assert fit["c_fixed_f"] == pytest.approx(5e-12, rel=1e-9)
    assert np.allclose(fit["c_trk_unit_f"], dco["c_trk_unit_f"], rtol=1e-7)
    with pytest.raises(cm.FitError):
        cm.tank_fit(points, stair[::-1])
    with pytest.raises(cm.FitError):
        cm.tank_fit(points[:1], stair)


def test_tank_fit_uses_the_tracking_cells_of_each_point():
    dco = synthetic_dco()
    stair = [cm.tank_frequency(dco, 16, 10, cells) for cells in range(17)]
    points = [(dco["c_pvt_f"][0], 0, cm.tank_frequency(dco, 0, 0, 0)),
              (dco["c_pvt_f"][31] + dco["c_acq_f"][31], 16, cm.tank_frequency(dco, 31, 31, 16))]
    fit = cm.tank_fit(points, stair)
    assert fit["l_h"] == pytest.approx(1e-9, rel=1e-9)
    wrong = [(points[0][0], 0, points[0][2]), (points[1][0], 0, points[1][2])]
    assert cm.tank_fit(wrong, stair)["l_h"] != pytest.approx(1e-9, rel=1e-3)


def test_centre_codes_search_pvt_then_acquisition():
    dco = synthetic_dco()
    centre = cm.centre_codes(dco)
    best = min(range(32), key=lambda pvt: abs(cm.tank_frequency(dco, pvt, 10, 8) - 2e9))
    assert centre["pvt"] == best and centre["trk"] == 8
    misses = [abs(cm.tank_frequency(dco, best, acq, 8) - 2e9) for acq in range(32)]
    assert centre["acq"] == misses.index(min(misses))


def test_estimated_pvt_points_at_the_centre_code():
    dco = synthetic_dco()
    start = cm.tank_frequency(dco, 16, 10, 8)
    assert cm.estimated_pvt(start, 16, dco["c_pvt_f"], 1e-9) == cm.centre_codes(dco)["pvt"]
    slow = dict(dco, c_fixed_f=5.6e-12)
    assert cm.estimated_pvt(cm.tank_frequency(slow, 16, 10, 8), 16, slow["c_pvt_f"], 1e-9) == cm.centre_codes(slow)["pvt"]
    assert cm.centre_codes(slow)["pvt"] < cm.centre_codes(dco)["pvt"]
    assert cm.estimated_pvt(1.5e9, 16, dco["c_pvt_f"], 1e-9) == 2


def test_nearest_picks_the_smaller_miss_in_either_order_and_the_lower_index_on_a_tie():
    assert cm.nearest([1.9e9, 2.05e9], 2e9) == 1
    assert cm.nearest([2.05e9, 1.9e9], 2e9) == 0
    assert cm.nearest([1.99e9, 2.01e9], 2e9) == 0


def test_pushing_keeps_its_sign():
    assert cm.pushing(1.17, 2.0010e9, 1.23, 1.9994e9) == pytest.approx(-1.6e6 / 0.06)
    assert cm.pushing(1.23, 1.9994e9, 1.17, 2.0010e9) == pytest.approx(-1.6e6 / 0.06)
    with pytest.raises(cm.FitError):
        cm.pushing(1.2, 2e9, 1.2, 2e9)


# Divider

def divider_waves(delay, clk_skew, count=32, first=16, release=4.3e-9, stop=31e-9, vdd=1.2, step=2e-12):
    period = 0.5e-9
    time = np.arange(0, stop, step)
    tank = 0.4 * np.sin(2 * math.pi * time / period)
    rst_n = vdd * np.clip((time - release) / 20e-12, 0, 1)
    crossings = np.arange(1, 70) * period
    after = crossings[crossings > release]
    edges = [after[first - 1] + delay, after[first - 1 + count] + delay]

    def clock(edges_up, width):
        wave = np.zeros_like(time)
        for up in edges_up:
            wave += np.clip((time - up + 10e-12) / 20e-12, 0, 1) - np.clip((time - up - width + 10e-12) / 20e-12, 0, 1)
        return wave * vdd

    div = clock(edges, 8e-9)
    clk = clock([edge + clk_skew for edge in edges] + [edge + clk_skew + 8e-9 for edge in edges], 4e-9)
    return time, tank, div, clk, rst_n


def test_divider_delays_of_known_edges():
    time, tank, div, clk, rst_n = divider_waves(0.37e-9, 25e-12)
    result = cm.divider_delays(time, tank, div, clk, rst_n, 1.2)
    assert result["delay_s"] == pytest.approx(0.37e-9, abs=0.2e-12)
    assert result["clk125_delay_s"] == pytest.approx(0.395e-9, abs=0.2e-12)
    early = cm.divider_delays(*divider_waves(0.12e-9, -30e-12), 1.2)
    assert early["delay_s"] == pytest.approx(0.12e-9, abs=0.2e-12)
    assert early["clk125_delay_s"] == pytest.approx(0.09e-9, abs=0.2e-12)


def test_divider_delays_reject_a_wrong_ratio_and_a_missing_edge():
    with pytest.raises(cm.FitError):
        cm.divider_delays(*divider_waves(0.37e-9, 0.0, count=16), 1.2)
    time, tank, div, clk, rst_n = divider_waves(0.37e-9, 0.0, stop=20e-9)
    with pytest.raises(cm.FitError):
        cm.divider_delays(time, tank, div, clk, rst_n, 1.2)
    with pytest.raises(cm.FitError):
        cm.divider_delays(time, tank, div, clk, np.zeros_like(time), 1.2)


def test_stage_delay_of_known_edges():
    time = np.arange(0, 20e-9, 1e-12)

    def edges(rises):
        wave = sum(np.clip((time - up) / 20e-12, 0, 1) - np.clip((time - up - 4e-9) / 20e-12, 0, 1) for up in rises)
        return 1.2 * wave

    stage_in = edges([2e-9, 10e-9])
    stage_out = edges([2.031e-9, 10.033e-9])
    assert cm.stage_delay(time, stage_in, stage_out, 1.2, 0.0) == pytest.approx(32e-12, abs=0.5e-12)
    # the edges before the release are not counted
    assert cm.stage_delay(time, stage_in, stage_out, 1.2, 5e-9) == pytest.approx(33e-12, abs=0.5e-12)
    # swapped, the next output edge is almost a period later
    with pytest.raises(cm.FitError):
        cm.stage_delay(time, stage_out, stage_in, 1.2, 0.0)
    with pytest.raises(cm.FitError):
        cm.stage_delay(time, stage_in, np.zeros_like(time), 1.2, 0.0)


def test_divider_delay_counts_from_the_release():
    # one cycle later to div is half a nanosecond more delay, never the same figure
    late = cm.divider_delays(*divider_waves(0.87e-9, 0.0), 1.2)
    assert late["delay_s"] == pytest.approx(0.87e-9, abs=0.2e-12)


# Detector

def test_decision_threshold_is_the_middle_of_the_last_bracket():
    records = [(-20e-12, True), (20e-12, False), (0.0, False), (-10e-12, True), (-5e-12, True),
               (-2.5e-12, False), (-3.75e-12, True), (-3.125e-12, True), (-2.8125e-12, False),
               (-2.96875e-12, True), (-2.890625e-12, False), (-2.9296875e-12, True)]
    assert cm.decision_threshold(records, 0.1e-12) == pytest.approx(-2.91015625e-12, rel=1e-9, abs=0)
    assert cm.decision_threshold(records[::-1], 0.1e-12) == pytest.approx(-2.91015625e-12, rel=1e-9, abs=0)


def test_decision_threshold_rejects_swapped_unbracketed_and_wide_searches():
    with pytest.raises(cm.FitError):
        cm.decision_threshold([(-1e-12, False), (1e-12, True)], 5e-12)
    with pytest.raises(cm.FitError):
        cm.decision_threshold([(-1e-12, True), (1e-12, True)], 5e-12)
    with pytest.raises(cm.FitError):
        cm.decision_threshold([(-1e-12, True), (1e-12, False)], 0.1e-12)
    with pytest.raises(cm.FitError):
        cm.decision_threshold([], 0.1e-12)


# Impulse sensitivity

def kicked_tank(gamma, charge_ratio=0.01, kicks=20, frequency=2.0e9, step=STEP):
    period = 1 / frequency
    starts = np.array(characterise.kick_schedule(period)[:kicks])
    stop = starts[-1] + 8 * period
    time = np.arange(0, stop, step)
    phase = 2 * math.pi * frequency * time
    shift = 0.0
    for start in starts:
        kick_phase = np.mod(2 * math.pi * frequency * start + shift, 2 * math.pi)
        step = gamma(kick_phase) * charge_ratio
        phase = phase + np.where(time > start, step, 0.0)
        shift += step
    return time, np.cos(phase), starts


def test_isf_of_an_ideal_tank_is_minus_sine():
    time, wave, kicks = kicked_tank(lambda phase: -np.sin(phase))
    rises = cm.crossings(time, wave, 0.0, True)
    falls = cm.crossings(time, wave, 0.0, False)
    result = cm.isf_from_kicks(rises, falls, kicks, 0.01, 1.0, 0.1e-9, kicks[0] - 1.5e-9)
    assert result["isf_rms"] == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert abs(result["isf_dc"]) < 0.005
    assert np.allclose(result["gamma"], -np.sin(result["phase"]), atol=0.01)


def test_isf_keeps_sign_offset_and_scale():
    time, wave, kicks = kicked_tank(lambda phase: 0.2 + np.sin(phase))
    rises = cm.crossings(time, wave, 0.0, True)
    falls = cm.crossings(time, wave, 0.0, False)
    result = cm.isf_from_kicks(rises, falls, kicks, 0.01, 1.0, 0.1e-9, kicks[0] - 1.5e-9)
    assert result["isf_dc"] == pytest.approx(0.2, abs=0.005)
    assert np.allclose(result["gamma"], 0.2 + np.sin(result["phase"]), atol=0.01)
    doubled = cm.isf_from_kicks(rises, falls, kicks, 0.02, 1.0, 0.1e-9, kicks[0] - 1.5e-9)
    assert doubled["isf_rms"] == pytest.approx(result["isf_rms"] / 2, rel=1e-9)
    assert cm.isf_at(result["coefficients"], [math.pi / 2])[0] == pytest.approx(1.2, abs=0.01)


def test_isf_needs_enough_kicks():
    time, wave, kicks = kicked_tank(lambda phase: -np.sin(phase), kicks=5)
    with pytest.raises(cm.FitError):
        cm.isf_from_kicks(cm.crossings(time, wave), cm.crossings(time, wave, rising=False), kicks, 0.01, 1.0, 0.1e-9,
                          kicks[0] - 1.5e-9)


# Noise

def test_white_and_flicker_coefficients():
    frequencies = np.logspace(3, 7, 9)
    white, flicker = cm.white_flicker(frequencies, 4e-23 + 3e-17 / frequencies)
    assert white == pytest.approx(4e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)
    with pytest.raises(cm.FitError):
        cm.white_flicker(frequencies, -np.ones(9))
    with pytest.raises(cm.FitError):
        cm.white_flicker(frequencies[:2], np.ones(2))


def test_weighted_density_weights_by_the_isf():
    gamma = np.array([0.0, 1.0])
    assert cm.weighted_density(gamma, [5.0, 1.0], 1.0) == pytest.approx(0.5)
    assert cm.weighted_density(gamma, [1.0, 5.0], 1.0) == pytest.approx(2.5)
    with pytest.raises(cm.FitError):
        cm.weighted_density(gamma, [1.0], 1.0)


BOLTZMANN = 1.380649e-23


def test_phase_noise_of_a_resistor_loaded_tank_has_the_known_answer():
    """L = kT / (R C^2 V0^2 dw^2) for an LC tank whose only loss is R, through the characterisation's chain.

    The ISF comes from kicks into an ideal tank (-sin, rms 1/sqrt 2), the resistor's 4kT/R is
    weighted over the six bias points as the characterisation weights each source, and the sum
    goes through its formula.
    """
    time, wave, kicks = kicked_tank(lambda phase: -np.sin(phase))
    isf = cm.isf_from_kicks(cm.crossings(time, wave, 0.0, True), cm.crossings(time, wave, 0.0, False), kicks,
                            0.01, 1.0, 0.1e-9, kicks[0] - 1.5e-9)
    assert isf["residual_rms"] < 0.01
    temperature, resistance, capacitance, amplitude, offset = 300.0, 400.0, 6.3e-12, 0.9, 1e6
    white = 4 * BOLTZMANN * temperature / resistance
    phases = np.array([-math.pi / 2 + math.pi * index / characterise.BIAS_POINTS
                       for index in range(characterise.BIAS_POINTS)])
    gamma = cm.isf_at(isf["coefficients"], phases)
    density = cm.weighted_density(gamma, [white] * len(phases), isf["isf_rms"])
    ratio = cm.source_phase_noise(isf["isf_rms"], isf["isf_dc"], density, 0.0, capacitance * amplitude, offset)
    known = BOLTZMANN * temperature / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * math.pi * offset) ** 2)
    assert ratio == pytest.approx(known, rel=0.03)
    # a resistor of twice the value halves it, and 3 dB is far outside the tolerance
    doubled = cm.source_phase_noise(isf["isf_rms"], isf["isf_dc"], density / 2, 0.0, capacitance * amplitude, offset)
    assert doubled == pytest.approx(known / 2, rel=0.03)
    assert cm.dbc(ratio) - cm.dbc(known) == pytest.approx(0.0, abs=0.13)


def test_flicker_reaches_the_phase_through_the_isf_dc_part():
    # an ISF of no DC part takes none of the flicker, one of DC part 0.2 takes 0.04 of it
    assert cm.source_phase_noise(0.7, 0.0, 0.0, 1e-12, 1e-12, 1e6) == 0.0
    flicker = cm.source_phase_noise(0.7, 0.2, 0.0, 1e-12, 1e-12, 1e6)
    assert flicker == pytest.approx(0.04 * 1e-18 / (2 * 1e-24 * (2 * math.pi * 1e6) ** 2), rel=1e-9)
    # at ten times the offset the flicker part falls 30 dB and the white part 20 dB
    assert cm.source_phase_noise(0.7, 0.2, 0.0, 1e-12, 1e-12, 1e7) == pytest.approx(flicker / 1000, rel=1e-9)
    white = cm.source_phase_noise(0.7, 0.2, 1e-22, 0.0, 1e-12, 1e6)
    assert cm.source_phase_noise(0.7, 0.2, 1e-22, 0.0, 1e-12, 1e7) == pytest.approx(white / 100, rel=1e-9)


def test_phase_noise_formulas():
    ratio = cm.tank_phase_noise(0.5, 1e-22, 1e-12, 1e6)
    assert ratio == pytest.approx(0.25 * 1e-22 / (2 * 1e-24 * (2 * math.pi * 1e6) ** 2))
    assert cm.dbc(ratio) == pytest.approx(10 * math.log10(ratio))
    assert cm.tail_phase_noise(8e9, 1e-20, 1e6) == pytest.approx(64e18 * 1e-20 / 2e12)
    with pytest.raises(cm.FitError):
        cm.dbc(0.0)


# ngspice output

def test_log_with_figures_passes():
    figures = check_log((CASES / "char_ngspice_ok.txt").read_text(), 0)
    assert figures["c_out"] == [6.31e-12]
    assert figures["pin_skew"] == [-1.0e-12, 2.5e-12]


@pytest.mark.parametrize("case", ["char_ngspice_error.txt", "char_ngspice_cut.txt", "char_ngspice_garbled.txt"])
def test_failed_cut_or_garbled_log_fails(case):
    with pytest.raises(SimulationError):
        check_log((CASES / case).read_text(), 0)


def test_nonzero_exit_and_missing_output_fail(tmp_path):
    text = (CASES / "char_ngspice_ok.txt").read_text()
    with pytest.raises(SimulationError):
        check_log(text, 1)
    with pytest.raises(SimulationError):
        check_log(text, 0, outputs=[tmp_path / "missing.txt"])


def test_waveform_files(tmp_path):
    with pytest.raises(SimulationError):
        read_columns(CASES / "char_wrdata_garbled.txt")
    with pytest.raises(SimulationError):
        read_columns(tmp_path / "missing.txt")
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-12 2\n")
    assert list(read_columns(good)["v(a)"]) == [1.0, 2.0]


def test_mismatch_header_switches_libraries_and_seed(tmp_path):
    space = Workspace(tmp_path, CASES / "char_header_tt.spice", CASES / "char_header_tt.spice", 1.2, PDK_ROOT)
    text = characterise.mismatch_header(space, 7).read_text()
    assert "cornerMOSlv.lib mos_tt_mismatch" in text and "cornerRES.lib res_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert "seed=7" in text and "seed=1" not in text


def test_render_refuses_a_missing_field(tmp_path):
    space = Workspace(tmp_path, CASES / "char_header_tt.spice", CASES / "char_header_tt.spice", 1.2, PDK_ROOT)
    with pytest.raises(SimulationError):
        space.render("div_delay.sp", KIT_CELLS="")


def test_outside_a_command_bench_the_run_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main(["--parts", "dco", "--out", str(tmp_path / "p.json")]) == 1
    assert not (tmp_path / "p.json").exists()
    assert characterise.main(["--parts", "nokit", "--out", str(tmp_path / "p.json")]) == 2


# Bias cell in the fixture

def test_the_fixture_takes_ib_from_the_bias_cell(tmp_path):
    space = Workspace(tmp_path, CASES / "char_header_tt.spice", CASES / "char_header_tt.spice", 1.2, PDK_ROOT)
    deck = space.render("dco_tran.sp", KIT_CELLS="", VCORE=1.2, IPUSH="-9.5e-06", COMMON_MODE="0.68",
                        FIXTURE=characterise.fixture(space, 16, 10, characterise.static_trk(1.2, 8), 8,
                                                     characterise.FIXED_CLOCK),
                        KICKS="", STOP="1e-08", OUTPUT="run.txt", PROBES="")
    assert "xbias vdd_bias 0 bias_en ib_out bias" in deck
    assert "vsense_ib ib_out ib dc 0" in deck and "i_push 0 ib dc {ipush}" in deck
    assert ".param vcore=1.2 ipush=-9.5e-06 cm=0.68" in deck
    assert "i(vsense_ib)" in deck
    assert "ibias" not in deck and "x_mp_bias" not in deck


def test_bias_current_is_the_window_mean_and_must_be_the_cell_s():
    time = np.linspace(0, 10e-9, 1001)
    sensed = 95e-6 + 2e-6 * np.sin(2 * math.pi * 2e9 * time)
    assert characterise.bias_current("run", time, sensed, 6.5e-9, 9.5e-9) == pytest.approx(95e-6, rel=2e-3)
    for wrong in (np.zeros_like(time), np.full_like(time, 1e-3), np.full_like(time, -95e-6)):
        with pytest.raises(characterise.CharacteriseError, match="bias cell"):
            characterise.bias_current("run", time, wrong, 6.5e-9, 9.5e-9)


def bias_instances():
    text = (Path(characterise.ROOT) / "circuits" / "bias.sp").read_text()
    body = text.split(".subckt bias", 1)[1].split(".ends", 1)[0]
    instances = {}
    for line in body.splitlines():
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            instances[words[0].lower()] = words[-1].lower()
    return instances


def test_the_tail_group_names_every_device_of_the_bias_cell():
    vectors = {"sg13_lv_nmos": "n.xbias.{}.nsg13_lv_nmos", "sg13_lv_pmos": "n.xbias.{}.nsg13_lv_pmos",
               "rppd": "n.xbias.{}.nr1", "cap_cmim": "r.xbias.{}.r1"}
    expected = {vectors[kind].format(name) for name, kind in bias_instances().items() if not kind.startswith("sg13g2_")}
    assert expected == set(characterise.BIAS_DEVICES)
    tail = characterise.NOISE_GROUPS["tail"]
    assert set(characterise.BIAS_DEVICES) <= set(tail)
    assert not any("x_mp_bias" in name for name in tail)


def test_group_densities_sum_each_group_and_fail_on_a_missing_source():
    names = [name for group in characterise.NOISE_GROUPS.values() for name in group]
    columns = {"onoise_spectrum": np.array([10.0])}
    for name in names:
        columns[f"onoise_{name}"] = np.array([0.0])
    columns["onoise_n.xdut.x_mn_tail.nsg13_lv_nmos"] = np.array([3.0])
    columns["onoise_n.xbias.x_mp_out_ctat.nsg13_lv_pmos"] = np.array([4.0])
    columns["onoise_r.xcoil.r_coil"] = np.array([6.0])
    groups = characterise.group_densities(columns, 0.25)
    assert groups["tail"][0] == pytest.approx(25 * 0.25)
    assert groups["coil"][0] == pytest.approx(36 * 0.25)
    assert groups["pair"][0] == 0.0
    assert groups["other"][0] == pytest.approx((100 - 61) * 0.25)
    del columns["onoise_n.xbias.x_res.nr1"]
    with pytest.raises(characterise.CharacteriseError, match="x_res"):
        characterise.group_densities(columns, 0.25)


# Which runs a part makes

class FakeSpace:
    vdd = 1.2


def fake_dco_runs(monkeypatch, ib=95e-6):
    """The DCO part's runs replaced by a synthetic tank whose frequency falls 5 MHz/mA with the tail current."""
    dco = synthetic_dco()
    calls = []

    def bank_capacitance(space):
        bits = {bank: [dco[f"c_{bank}_f"][1 << bit] for bit in range(5)] for bank in ("pvt", "acq")}
        return bits, dco["c_pvt_f"][31] + dco["c_acq_f"][31]

    def fixed_point(space, name, pvt, acq, cells_in, common_mode, window=None, **options):
        push = options.get("ipush", 0.0)
        idd = 85 * (ib + push)
        calls.append((name, push, options.get("vcore")))
        return {"f_hz": cm.tank_frequency(dco, pvt, acq, cells_in) - 5e9 * (idd - 85 * ib), "amp_v": 0.8,
                "idd_a": idd, "common_mode_v": 0.68, "ib_a": ib + push}

    def staircase(space, pvt, acq, common_mode):
        calls.append(("dco_staircase", 0.0, None))
        return np.array([cm.tank_frequency(dco, pvt, acq, cells) for cells in range(17)])

    monkeypatch.setattr(characterise, "bank_capacitance", bank_capacitance)
    monkeypatch.setattr(characterise, "fixed_point", fixed_point)
    monkeypatch.setattr(characterise, "staircase", staircase)
    return calls


def test_tail_pushing_moves_ib_ten_percent_of_the_bias_cell_s(monkeypatch):
    calls = fake_dco_runs(monkeypatch, ib=95e-6)
    dco = characterise.dco_part(FakeSpace())
    pushes = {name: push for name, push, _ in calls}
    assert pushes["dco_tail_low"] == pytest.approx(-9.5e-6)
    assert pushes["dco_tail_high"] == pytest.approx(9.5e-6)
    assert dco["tail_push_hz_per_a"] == pytest.approx(-5e9, rel=1e-6)
    assert dco["ib_a"] == pytest.approx(95e-6)
    supplies = sorted(vcore for name, _, vcore in calls if name.startswith("dco_supply"))
    assert supplies == pytest.approx([1.17, 1.23])


def test_without_pushing_no_pushing_run_is_made(monkeypatch):
    calls = fake_dco_runs(monkeypatch)
    dco = characterise.dco_part(FakeSpace(), pushing=False)
    assert not [name for name, _, _ in calls if "supply" in name or "tail" in name]
    assert "tail_push_hz_per_a" not in dco and "supply_push_hz_per_v" not in dco
    assert dco["centre"]["trk"] == 8 and dco["common_mode_v"] == 0.68
    figures = characterise.summary({"dco": dco})
    assert figures["dco_ib_ua"] == pytest.approx(95.0)
    assert "dco_tail_push_mhz_per_ma" not in figures


def test_the_noise_part_needs_the_pushing_runs(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(characterise.CharacteriseError, match="tail pushing"):
        characterise.characterise(["dco", "noise"], FakeSpace(), pushing=False)


@pytest.mark.parametrize("value, jobs", [("", None), ("2", 2), (" 1 ", 1)])
def test_spice_jobs_from_the_environment(value, jobs):
    assert characterise.spice_jobs({characterise.JOBS_VARIABLE: value}) == jobs
    assert characterise.spice_jobs({}) is None


@pytest.mark.parametrize("value", ["0", "-1", "two", "1.5"])
def test_spice_jobs_refuses_a_bad_value(value):
    with pytest.raises(characterise.CharacteriseError):
        characterise.spice_jobs({characterise.JOBS_VARIABLE: value})


def test_centre_run_alternating_between_two_codes_keeps_the_nearer(monkeypatch):
    fake_dco_runs(monkeypatch)
    table = synthetic_dco()
    centre = cm.centre_codes(table)
    step = (cm.tank_frequency(table, centre["pvt"], centre["acq"], 8)
            - cm.tank_frequency(table, centre["pvt"], centre["acq"] + 1, 8))
    fake = characterise.fixed_point
    runs = []

    # The first centre run reads 0.6 of an acquisition step high, which trims the table onto the
    # next code; that code's run reads 0.3 of a step low, which trims it back to the first.
    def fixed_point(space, name, pvt, acq, cells_in, common_mode, window=None, **options):
        run = fake(space, name, pvt, acq, cells_in, common_mode, window, **options)
        if name == "dco_centre":
            offset = 0.6 if not runs or acq == runs[0][0] else -0.3
            run = dict(run, f_hz=run["f_hz"] + offset * step)
            runs.append((acq, run["f_hz"]))
        return run

    monkeypatch.setattr(characterise, "fixed_point", fixed_point)
    dco = characterise.dco_part(FakeSpace(), pushing=False)
    assert len(runs) == 2 and runs[0][0] != runs[1][0]
    nearer = min(runs, key=lambda run: abs(run[1] - cm.TARGET_HZ))
    farther = max(runs, key=lambda run: abs(run[1] - cm.TARGET_HZ))
    assert nearer != farther
    assert dco["centre"]["acq"] == nearer[0]
    assert dco["fit"][-1]["acq"] == nearer[0] and dco["fit"][-1]["f_hz"] == nearer[1]

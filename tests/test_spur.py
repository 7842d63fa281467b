"""Known-answer tests of the spur bench's spectrum, sideband pick, deck sources and code checks."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from thiloq import spur

CASES = Path(__file__).parent / "cases"
CARRIER = 2.0003e9
OFFSET = spur.REF_FREQUENCY
VDD = 1.2


def ngspice_time(stop=spur.SETTLE + spur.RECORD + 1e-9, seed=1):
    """Time points as ngspice leaves them with an 8 ps maximum step: uneven, between 4 and 8 ps."""
    steps = np.random.default_rng(seed).uniform(4e-12, 8e-12, int(stop / 4e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def phase_modulated(time, sideband_dbc, amplitude=0.9):
    # cos(wt + b sin(wm t)) has sidebands J1(b) / J0(b), within 1e-5 of b / 2 here
    beta = 2 * 10 ** (sideband_dbc / 20)
    return amplitude * np.cos(2 * math.pi * CARRIER * time + beta * np.sin(2 * math.pi * OFFSET * time))


def two_sidebands(time, upper_dbc, lower_dbc):
    return (np.cos(2 * math.pi * CARRIER * time)
            + 10 ** (upper_dbc / 20) * np.cos(2 * math.pi * (CARRIER + OFFSET) * time + 0.3)
            + 10 ** (lower_dbc / 20) * np.cos(2 * math.pi * (CARRIER - OFFSET) * time + 1.1))


# Spectrum and sidebands

@pytest.mark.parametrize("level", [-50.0, -44.0])
def test_phase_modulation_reads_its_sidebands(level):
    time = ngspice_time()
    result = spur.reference_spur(time, phase_modulated(time, level), spur.SETTLE)
    assert result.lower_dbc == pytest.approx(level, abs=0.1)
    assert result.upper_dbc == pytest.approx(level, abs=0.1)
    assert result.worst_dbc == pytest.approx(level, abs=0.1)
    assert result.bins == spur.RECORD_CYCLES
    assert result.resolution_hz == pytest.approx(1 / spur.RECORD, rel=1e-9)
    assert abs(result.carrier_hz - CARRIER) < result.resolution_hz


@pytest.mark.parametrize("upper, lower", [(-50.0, -56.0), (-56.0, -50.0)])
def test_the_larger_sideband_is_picked_on_either_side(upper, lower):
    time = ngspice_time()
    result = spur.reference_spur(time, two_sidebands(time, upper, lower), spur.SETTLE)
    assert result.upper_dbc == pytest.approx(upper, abs=0.1)
    assert result.lower_dbc == pytest.approx(lower, abs=0.1)
    assert result.worst_dbc == pytest.approx(-50.0, abs=0.1)


def test_a_carrier_between_bins_reads_the_same_sidebands():
    time = ngspice_time()
    for carrier in (CARRIER, CARRIER + 0.5 / spur.RECORD, CARRIER + 0.25 / spur.RECORD):
        wave = np.cos(2 * math.pi * carrier * time) + 10 ** (-60 / 20) * np.cos(2 * math.pi * (carrier + OFFSET) * time)
        assert spur.reference_spur(time, wave, spur.SETTLE).upper_dbc == pytest.approx(-60.0, abs=0.1)


def test_a_tone_on_a_bin_reads_its_amplitude():
    step = 8e-12
    points = 38000
    time = np.arange(points) * step
    frequencies, amplitudes = spur.amplitude_spectrum(0.7 * np.cos(2 * math.pi * 1000 / (points * step) * time), step)
    assert frequencies[1000] == pytest.approx(1000 / (points * step))
    assert amplitudes[1000] == pytest.approx(0.7, rel=1e-9)
    assert amplitudes[1004] < 1e-12


def test_the_window_leaks_far_below_the_limit_at_the_reference_offset():
    points = int(round(spur.RECORD / spur.RESAMPLE_STEP))
    assert spur.window_leakage_db(points, spur.RECORD_CYCLES) < -110
    assert spur.window_leakage_db(points, 2) > -40


def test_resampling_a_sine_from_uneven_steps():
    time = ngspice_time(20e-9)
    grid, samples = spur.uniform_record(time, np.sin(2 * math.pi * CARRIER * time), 1e-9, 16e-9, 2000)
    assert grid[1] - grid[0] == pytest.approx(8e-12)
    assert np.max(np.abs(samples - np.sin(2 * math.pi * CARRIER * grid))) < 1e-5


# Garbled or missing input

def test_a_record_that_is_not_whole_reference_periods_fails():
    time = ngspice_time()
    with pytest.raises(spur.SpurError, match="whole number"):
        spur.reference_spur(time, phase_modulated(time, -50), spur.SETTLE, length=300e-9)


def test_a_short_waveform_fails():
    time = ngspice_time(200e-9)
    with pytest.raises(spur.SpurError, match="outside the waveform"):
        spur.reference_spur(time, phase_modulated(time, -50), spur.SETTLE)


def test_a_not_a_number_fails():
    time = ngspice_time()
    wave = phase_modulated(time, -50)
    wave[len(wave) // 2] = math.nan
    with pytest.raises(spur.SpurError, match="not numbers"):
        spur.reference_spur(time, wave, spur.SETTLE)


def test_time_that_does_not_increase_or_has_a_gap_fails():
    time = ngspice_time()
    wave = phase_modulated(time, -50)
    backwards = time.copy()
    backwards[100] = backwards[98]
    with pytest.raises(spur.SpurError, match="does not increase"):
        spur.reference_spur(backwards, wave, spur.SETTLE)
    kept = (time < 100e-9) | (time > 100.2e-9)
    with pytest.raises(spur.SpurError, match="gap"):
        spur.reference_spur(time[kept], wave[kept], spur.SETTLE)


def test_no_carrier_in_the_band_fails():
    time = ngspice_time()
    with pytest.raises(spur.SpurError, match="no carrier"):
        spur.reference_spur(time, np.zeros_like(time), spur.SETTLE)


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(spur.SpurError, match="no such waveform file"):
        spur.load_waveform(tmp_path / "spur.txt", ["v(tank_p)"])
    path = tmp_path / "spur.txt"
    path.write_text("time v(tank_p)\n0 0.6\n1e-12 0.61\n2e-12 0.62\n")
    with pytest.raises(spur.SpurError, match="no column v\\(tank_n\\)"):
        spur.load_waveform(path, ["v(tank_p)", "v(tank_n)"])
    with pytest.raises(spur.SpurError, match="no column v\\(tank_n\\)"):
        spur.differential(spur.load_waveform(path, ["v(tank_p)"]), "v(tank_p)", "v(tank_n)")
    path.write_text("time v(tank_p)\n0 0.6\n1e-12 nan\n2e-12 0.62\n")
    with pytest.raises(spur.SpurError, match="non-finite"):
        spur.load_waveform(path, ["v(tank_p)"])


# Deck sources

def slots(codes, first=2e-9):
    rises = first + spur.SLOT * np.arange(len(codes))
    return rises, rises - spur.SLOT / 2


def level_at(source, time):
    numbers = [float(word) for word in source[4:-1].replace("+", " ").split()]
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


def test_each_code_reaches_its_lines_between_the_fall_and_the_rise():
    codes = [3, 5, 4]
    rises, falls = slots(codes)
    sources = spur.tracking_sources(rises, falls, codes, VDD)
    for index, code in enumerate(codes):
        for cell, source in enumerate(sources):
            # the kit inverter turns the source's complement into trk
            assert level_at(source, rises[index] - 0.1e-9) == (0.0 if cell < code else VDD)
    # the line holds the old code up to the fall, as the controller's flops do
    assert level_at(sources[4], falls[1] + spur.DATA_DELAY - 1e-12) == VDD
    assert level_at(sources[4], falls[2] - 1e-12) == 0.0
    assert level_at(sources[4], falls[2] + spur.DATA_DELAY + spur.DATA_EDGE) == VDD


def test_a_code_that_would_change_at_its_own_rise_fails():
    codes = [3, 5, 4]
    rises, falls = slots(codes)
    with pytest.raises(spur.SpurError, match="would not change"):
        spur.tracking_sources(rises, rises, codes, VDD)
    with pytest.raises(spur.SpurError, match="outside 0 to 16"):
        spur.tracking_sources(rises, falls, [3, 17, 4], VDD)


def test_the_clock_starts_low_and_alternates():
    rises, falls = slots([3, 5, 4])
    source = spur.clock_source(rises, falls, VDD)
    assert source.startswith("v_clock clock_b 0 pwl(")
    clock = source[len("v_clock clock_b 0 "):]
    assert level_at(clock, 1e-9) == VDD
    assert level_at(clock, rises[0] + 0.1e-9) == 0.0
    assert level_at(clock, falls[1] + 0.1e-9) == VDD
    with pytest.raises(spur.SpurError, match="alternate"):
        spur.clock_source(rises, falls[:2], VDD)


# Codes that the deck applied

def deck_columns(codes, wrong=None):
    """A waveform of clk125 and the trk lines, each slot's code on the lines around its rise."""
    rises, _ = slots(codes)
    time = np.arange(0, rises[-1] + 2e-9, 5e-12)
    columns = {"time": time, "v(clk125)": np.where(((time - rises[0]) % spur.SLOT < spur.SLOT / 2)
                                                     & (time >= rises[0]), VDD, 0.0)}
    index = np.clip(np.searchsorted(rises - spur.SLOT / 2, time) - 1, 0, len(codes) - 1)
    for cell in range(16):
        columns[f"v(trk{cell})"] = np.where(np.asarray(codes)[index] > cell, VDD, 0.0)
    if wrong is not None:
        columns[f"v(trk{wrong})"] = np.where(time > rises[1] - 1e-9, VDD - columns[f"v(trk{wrong})"],
                                             columns[f"v(trk{wrong})"])
    return rises, columns


def test_the_applied_codes_match():
    codes = [3, 5, 4, 4, 6]
    rises, columns = deck_columns(codes)
    assert spur.check_applied(columns, VDD, rises, codes) == len(codes)


def test_a_wrong_or_gapped_code_or_a_missing_rise_fails():
    codes = [3, 5, 4, 4, 6]
    rises, columns = deck_columns(codes)
    with pytest.raises(spur.SpurError, match="took code"):
        spur.check_applied(columns, VDD, rises, [3, 5, 5, 4, 6])
    _, gapped = deck_columns(codes, wrong=1)
    with pytest.raises(spur.SpurError, match="not a thermometer code"):
        spur.check_applied(gapped, VDD, rises, codes)
    with pytest.raises(spur.SpurError, match="rose"):
        spur.check_applied(columns, VDD, rises + 1e-9, codes)
    del columns["v(trk7)"]
    with pytest.raises(spur.SpurError, match="no column v\\(trk7\\)"):
        spur.check_applied(columns, VDD, rises, codes)


# Device count

def test_devices_are_counted_through_subcircuits_and_includes(tmp_path):
    (tmp_path / "cells.spice").write_text("\n".join([
        ".subckt inv y a vdd vss",
        "xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xn y a vss vss sg13_lv_nmos w=1u",
        "+ l=0.13u",
        ".ends",
        ".subckt pair a b vdd vss",
        "x1 b a vdd vss inv",
        "x2 a b vdd vss inv ; a latch",
        "xr a vss rppd w=1u l=2u",
        ".ends",
    ]))
    (tmp_path / "models.lib").write_text(".subckt sg13_lv_nmos d g s b\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "title",
        f".include {tmp_path / 'models.lib'}",
        f".include {tmp_path / 'cells.spice'}",
        "* xcomment a b vdd vss pair",
        "xa a b vdd 0 pair",
        "xb c vdd 0 inv",
        "xm d g 0 0 sg13_lv_nmos w=2u l=0.13u",
    ]))
    assert spur.count_devices(deck, skip=[tmp_path / "models.lib"]) == 7
    with pytest.raises(spur.SpurError, match="no such file"):
        spur.count_devices(tmp_path / "absent.sp")


# Model's code sequence

def test_the_model_gives_a_dithered_sequence_on_the_clk125_grid():
    data = json.loads((CASES / "agree_params_tt.json").read_text())
    data.pop("bbpd")
    sequence = spur.model_sequence(data, 40, settle_cycles=256)
    assert len(sequence.codes) == len(sequence.rises) == len(sequence.falls) == 40
    assert np.allclose(np.diff(sequence.rises), spur.SLOT, atol=5e-12)
    assert np.allclose(sequence.rises - sequence.falls, spur.SLOT / 2, atol=5e-12)
    assert 1 <= sequence.codes.min() < sequence.codes.max() <= 15
    assert abs(sequence.codes.mean() - sequence.units) < 0.5
    assert sequence.phase_pp_s < 3e-12


def test_the_model_without_a_divider_part_fails():
    data = json.loads((CASES / "agree_params_tt.json").read_text())
    data.pop("bbpd")
    del data["div"]
    with pytest.raises(spur.SpurError, match="model: .*'div'"):
        spur.model_sequence(data, 40, settle_cycles=256)


# Exit status

class Space:
    vdd = VDD

    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "header.spice"

    def path(self, name):
        return self.folder / name


def test_outside_a_command_bench_the_bench_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spur.main([]) == 1
    assert "not inside a signoff command bench" in capsys.readouterr().err


def test_a_failed_simulation_makes_the_bench_exit_non_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spur.Workspace, "from_environment", classmethod(lambda cls: Space(tmp_path)))

    def failed_characterisation(*args, **kwargs):
        raise spur.SimulationError("dco_staircase: ngspice exited with 1")

    monkeypatch.setattr(spur.characterise, "characterise", failed_characterisation)
    assert spur.main([]) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err

    data = json.loads((CASES / "agree_params_tt.json").read_text())
    data.pop("bbpd")
    monkeypatch.setattr(spur.characterise, "characterise", lambda *args, **kwargs: data)

    def failed_run(space, name, *args, **kwargs):
        raise spur.SimulationError(f"{name}: timestep too small")

    monkeypatch.setattr(spur.characterise, "dco_run", failed_run)
    assert spur.main([]) == 1
    assert "spur_slice: timestep too small" in capsys.readouterr().err

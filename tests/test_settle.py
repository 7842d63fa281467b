"""Known-answer tests of the settle bench's fit, presets, reference placement and gear trace."""

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from thiloq import measure, settle

CASES = Path(__file__).parent / "cases"
PARAMS = CASES / "settle_params_tt.json"


def params():
    return settle.load_params(PARAMS, ["dco", "div"])


def write(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


def test_frequency_is_the_tank_formula():
    dco = params()["dco"]
    capacitance = dco["c_fixed_f"] + dco["c_pvt_f"][16] + dco["c_acq_f"][7] + sum(dco["c_trk_unit_f"][:8])
    expected = 1 / (2 * math.pi * math.sqrt(dco["l_h"] * capacitance))
    assert settle.frequency(dco, dco["l_h"], 16, 7, 8) == pytest.approx(expected, rel=1e-12)
    assert settle.frequency(dco, dco["l_h"], 16, 7, 8) == pytest.approx(1.99991e9, rel=1e-5)


def test_more_code_is_lower_frequency():
    dco = params()["dco"]
    assert settle.frequency(dco, dco["l_h"], 16, 7, 9) < settle.frequency(dco, dco["l_h"], 16, 7, 8)
    assert settle.frequency(dco, dco["l_h"], 16, 8, 8) < settle.frequency(dco, dco["l_h"], 16, 7, 8)


def test_units_for_inverts_the_table():
    dco = params()["dco"]
    for units in (0.25, 7.2732, 13.9):
        target = settle.frequency(dco, dco["l_h"], 16, 7, units)
        assert settle.units_for(dco, dco["l_h"], 16, 7, target) == pytest.approx(units, abs=1e-6)


def test_unequal_tracking_cells_are_walked_in_order():
    dco = params()["dco"]
    dco["c_trk_unit_f"] = [1e-15] * 8 + [2e-15] * 8
    assert settle.capacitance(dco, 0, 0, 9.5) - dco["c_fixed_f"] == pytest.approx(8e-15 + 3e-15, rel=1e-9)
    target = settle.frequency(dco, dco["l_h"], 16, 7, 9.5)
    assert settle.units_for(dco, dco["l_h"], 16, 7, target) == pytest.approx(9.5, abs=1e-6)


def test_presets_put_the_dco_at_two_gigahertz():
    dco = params()["dco"]
    pvt, acq, units = settle.presets(dco, dco["l_h"])
    assert (pvt, acq) == (16, 7)
    assert units == pytest.approx(7.27, abs=0.01)
    assert settle.frequency(dco, dco["l_h"], pvt, acq, units) == pytest.approx(2e9, rel=1e-9)
    assert settle.integral_word(units) == round(units * 2048)


def test_presets_fail_when_no_acquisition_code_reaches():
    dco = params()["dco"]
    with pytest.raises(settle.BenchError, match="no acquisition code"):
        settle.presets(dco, dco["l_h"] * 1.2)


def test_fit_scales_the_inductance_to_the_transients_near_two_gigahertz():
    dco = params()["dco"]
    dco["fit"] = [{"f_hz": 2.000e9, "f_table_hz": 2.002e9}, {"f_hz": 2.2e9, "f_table_hz": 2.3e9}]
    scaled = settle.fitted_inductance(dco)
    assert scaled == pytest.approx(dco["l_h"] * (2.002 / 2.000) ** 2, rel=1e-12)
    assert settle.fitted_inductance({"l_h": 1e-9, "fit": []}) == 1e-9


def test_binary_residual_finds_a_bad_code():
    table = [sum(7e-15 * (1 << bit) for bit in range(5) if code >> bit & 1) for code in range(32)]
    assert settle.binary_residual(table) == pytest.approx(0, abs=1e-30)
    table[19] += 2e-15
    assert settle.binary_residual(table) == pytest.approx(2e-15)


def test_model_card_carries_each_bit_of_the_table():
    dco = params()["dco"]
    card = settle.model_card(dco, 1e-9, 1.2)
    fields = dict(field.split("=") for field in card.replace("+", " ").split() if "=" in field)
    assert float(fields["c_pvt4"]) == pytest.approx(dco["c_pvt_f"][16])
    assert float(fields["c_acq0"]) == pytest.approx(dco["c_acq_f"][1])
    assert float(fields["c_trk15"]) == pytest.approx(dco["c_trk_unit_f"][15])
    assert float(fields["l"]) == pytest.approx(1e-9)
    assert all(len(line) <= 110 for line in card.splitlines())


@pytest.mark.parametrize("error, shift", [(180e-12, 135e-12), (-20e-12, 25e-12), (30e-12, -15e-12), (-300e-12, -255e-12)])
def test_rising_shift_turns_the_first_error_into_the_start_phase(error, shift):
    assert settle.rising_shift(error, 45e-12) == pytest.approx(shift, abs=1e-18)
    assert abs(error - settle.rising_shift(error, 45e-12)) == pytest.approx(45e-12, abs=1e-18)


def test_first_error_is_div_minus_reference():
    time = np.arange(0, 40e-9, 1e-12)
    ref = ((time % 16e-9) < 8e-9) & (time > 12e-9)
    div = (((time - 30e-12) % 16e-9) < 8e-9) & (time > 12e-9)
    columns = {"time": time, "clk_ref": ref * 1.2, "div": div * 1.2}
    assert settle.first_error(columns, 1.2) == pytest.approx(30e-12, abs=1.5e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(settle.BenchError, match="no block parameters file"):
        settle.load_params(tmp_path / "absent.json", ["dco"])


def test_cut_file_fails():
    with pytest.raises(settle.BenchError, match="not JSON"):
        settle.load_params(CASES / "settle_params_cut.json", ["dco"])


def test_missing_part_fails(tmp_path):
    data = json.loads(PARAMS.read_text())
    del data["div"]
    with pytest.raises(settle.BenchError, match="no 'div' part"):
        settle.load_params(write(tmp_path, data), ["dco", "div"])
    assert settle.load_params(write(tmp_path, data), ["dco"])["dco"]["l_h"] > 0


def test_pushing_is_asked_for_unless_the_bench_needs_none(tmp_path):
    data = json.loads(PARAMS.read_text())
    del data["dco"]["supply_push_hz_per_v"]
    del data["dco"]["tail_push_hz_per_a"]
    with pytest.raises(settle.BenchError, match="lacks 'supply_push_hz_per_v'"):
        settle.load_params(write(tmp_path, data), ["dco", "div"])
    assert settle.load_params(write(tmp_path, data), ["dco", "div"], pushing=False)["dco"]["l_h"] > 0
    data["dco"]["supply_push_hz_per_v"] = "fast"
    with pytest.raises(settle.BenchError, match="supply_push_hz_per_v"):
        settle.load_params(write(tmp_path, data), ["dco", "div"])


@pytest.mark.parametrize("change, message", [
    (lambda data: data["dco"]["c_pvt_f"].pop(), "c_pvt_f must hold 32"),
    (lambda data: data["dco"].__setitem__("l_h", "1n"), "dco.l_h is not a finite number"),
    (lambda data: data["dco"]["c_trk_unit_f"].__setitem__(3, 0.0), "tracking cell adds no capacitance"),
    (lambda data: data["dco"].__delitem__("amp_v"), "lacks 'amp_v'"),
    (lambda data: data["dco"]["centre"].__setitem__("pvt", 40), "centre.pvt"),
    (lambda data: data["div"].__setitem__("delay_s", 9e-9), "not a divider delay"),
    (lambda data: data.__setitem__("schema", 2), "not a schema 1"),
])
def test_garbled_file_fails(tmp_path, change, message):
    data = json.loads(PARAMS.read_text())
    change(data)
    with pytest.raises(settle.BenchError, match=message):
        settle.load_params(write(tmp_path, data), ["dco", "div"])


class FakeRun:
    def __init__(self, text, code):
        self.text, self.code = text, code

    def __call__(self, command, cwd, stdout, stderr):
        stdout.write(self.text)
        return type("Result", (), {"returncode": self.code})()


@pytest.mark.parametrize("text, code", [
    ("Error: no such vector tank\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\n", 0),
    ("ngspice-45 done\n", 1),
])
def test_ngspice_failure_is_caught(tmp_path, monkeypatch, text, code):
    monkeypatch.setattr(settle.subprocess, "run", FakeRun(text, code))
    with pytest.raises(settle.BenchError, match="ngspice failed"):
        settle.ngspice(tmp_path / "deck.sp", tmp_path / "deck.log")


def test_ngspice_clean_run_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(settle.subprocess, "run", FakeRun("Total analysis time (seconds) = 1.0\n", 0))
    assert settle.ngspice(tmp_path / "deck.sp", tmp_path / "deck.log") >= 0


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(settle.BenchError, match="is not set"):
        settle.environment()


# Gear trace

def gear_waveform(gears, vdd=1.2, start=120e-9, step=0.1e-9):
    """gear1, gear0 and locked lines holding gears[k] over the reference cycle that ends at edge k."""
    edges = start + measure.REF_PERIOD * np.arange(len(gears))
    time = np.arange(start - measure.REF_PERIOD, edges[-1] + 1e-9, step)
    cycle = np.clip(np.searchsorted(edges, time - 0.2e-9), 0, len(gears) - 1)
    codes = np.asarray(gears)[cycle]
    return edges, {"time": time, "gear1": vdd * (codes >> 1 & 1), "gear0": vdd * (codes & 1),
                   "locked": vdd * (codes == 3)}


def test_gear_trace_reads_each_cycle_and_both_bits_in_order():
    gears = [1] * 5 + [2] * 4 + [3] * 6 + [1, 3]
    edges, columns = gear_waveform(gears)
    assert list(settle.gear_trace(columns, edges, 1.2)) == gears
    swapped = dict(columns, gear1=columns["gear0"], gear0=columns["gear1"])
    assert list(settle.gear_trace(swapped, edges, 1.2)) == [{1: 2, 2: 1, 3: 3}[gear] for gear in gears]


def test_gear_trace_takes_the_gear_before_each_edge():
    edges, columns = gear_waveform([1, 1, 2, 2])
    # A gear that changed at edge 1 shows from the cycle that ends at edge 2
    assert list(settle.gear_trace(columns, edges, 1.2)) == [1, 1, 2, 2]
    assert list(settle.gear_trace(columns, edges[:2] + measure.REF_PERIOD, 1.2)) == [1, 2]


@pytest.mark.parametrize("garble", [
    lambda columns: columns.pop("gear0"),
    lambda columns: columns.__setitem__("gear1", np.array([])),
    lambda columns: columns.__setitem__("gear0", np.full_like(columns["time"], 0.6)),
    lambda columns: columns.__setitem__("gear1", columns["gear1"][:10]),
])
def test_missing_or_garbled_gear_column_fails(garble):
    edges, columns = gear_waveform([1, 2, 3, 3])
    garble(columns)
    with pytest.raises(measure.MeasureError):
        settle.gear_trace(columns, edges, 1.2)


def test_gear_reading_outside_the_waveform_fails():
    edges, columns = gear_waveform([1, 2, 3, 3])
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        settle.gear_trace(columns, edges + 10e-9, 1.2)
    with pytest.raises(measure.MeasureError, match="no cycle"):
        settle.gear_trace(columns, [], 1.2)


def test_last_cycles_all_in_the_dither_gear_pass():
    settle.judge_gears([1] * 100 + [2] * 60 + [3] * 8)
    settle.judge_gears([3] * 8)


@pytest.mark.parametrize("position", [0, 7])
def test_one_judged_cycle_outside_the_dither_gear_fails(position):
    gears = [1] * 100 + [2] * 60 + [3] * 30
    gears[-8 + position] = 1
    with pytest.raises(settle.BenchError, match=f"1 of the last 8 .* cycle {182 + position} in track fast"):
        settle.judge_gears(gears)


def test_a_fallback_before_the_judged_cycles_passes_and_one_inside_fails():
    settle.judge_gears([1] * 50 + [2] * 60 + [3] * 20 + [1] * 30 + [2] * 40 + [3] * 9)
    with pytest.raises(settle.BenchError, match="4 of the last 8"):
        settle.judge_gears([1] * 50 + [2] * 60 + [3] * 20 + [1] * 4)


def test_a_run_that_never_reaches_the_dither_gear_fails():
    with pytest.raises(settle.BenchError, match="never reached the dither gear .*track mid from cycle 150"):
        settle.judge_gears([1] * 150 + [2] * 160)
    with pytest.raises(settle.BenchError, match="fewer than the 8"):
        settle.judge_gears([3] * 7)


def test_gear_figures_give_each_shift():
    gears = [1] * 150 + [2] * 60 + [3] * 20 + [1] * 30 + [2] * 40 + [3] * 10
    locked = [0] * 300 + [1] * 10
    figures = settle.gear_figures(gears, locked)
    assert figures["gear_mid_cycle"] == 150 and figures["gear_fine_cycle"] == 210
    assert figures["gear_shift_cycle"] == [150, 210, 230, 260, 300]
    assert figures["gear_shift_to"] == [2, 3, 1, 2, 3]
    assert figures["gear_falls"] == 1 and figures["gear_end"] == 3 and figures["gear_start"] == 1
    assert figures["locked_end"] == 1 and figures["lock_cycle"] == 300
    figures = settle.gear_figures([1] * 10, [0] * 10)
    assert "gear_mid_cycle" not in figures and "lock_cycle" not in figures and figures["gear_shift_cycle"] == []

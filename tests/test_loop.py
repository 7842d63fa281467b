"""Known-answer tests of the loop bench's figures and of the presets from its probes."""

import math

import numpy as np
import pytest

from thiloq import inlock, loop, measure, settle

VDD = 1.2
PERIOD = measure.REF_PERIOD
PS = 1e-12


def pulses(time, rises, high=8e-9, edge=50e-12):
    corners = []
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (rise + high - edge / 2, VDD),
                    (rise + high + edge / 2, 0.0)]
    points = np.array(corners)
    return np.interp(time, points[:, 0], points[:, 1], left=0.0, right=0.0)


def loop_run(errors, first_edge=114.5e-9, dco_hz=2.0001e9, currents=None, step=4e-12):
    """A loop run's waveform: reference edges every 16 ns before and after first_edge, div late by errors[k]
    from it on, a tank at dco_hz and the five supplies' currents, constant."""
    errors = np.asarray(errors)
    stop = first_edge - PERIOD / 2 + loop.CYCLES * PERIOD
    time = np.arange(0.0, stop, step)
    ref = first_edge + PERIOD * np.arange(-6, loop.CYCLES)
    columns = {"time": time, "clk_ref": pulses(time, ref[ref > 0]),
               "div": pulses(time, first_edge + PERIOD * np.arange(len(errors)) + errors),
               "tank": 0.8 * np.sin(2 * math.pi * dco_hz * time + 0.3)}
    amps = {"i_dco": 8e-3, "i_div": 1.5e-3, "i_ref": 0.1e-3, "i_bias": 0.2e-3, "i_buf": 0.2e-3}
    amps.update(currents or {})
    for name, value in amps.items():
        columns[name] = np.full_like(time, -value)
    return columns


def settling(start=44 * PS, tail=None):
    errors = list(np.linspace(start, 0.0, loop.CYCLES - 8))
    return np.array(errors + list(tail if tail is not None else [2 * PS, -2 * PS] * 4))


def test_figures_known_answer():
    columns = loop_run(settling())
    result = loop.figures(columns, VDD, 114.5e-9)
    assert result["start_phase_ps"] == pytest.approx(44.0, abs=0.05)
    assert result["final_phase_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["power_mw"] == pytest.approx(10.0e-3 * VDD * 1e3, rel=1e-6)
    assert result["cycles"] == loop.CYCLES
    assert result["free_running_hz"] == pytest.approx(2.0001e9, abs=2e3)


@pytest.mark.parametrize("order", [1, -1])
def test_final_phase_picks_the_worst_of_the_last_eight_in_either_order(order):
    tail = [-7 * PS, 1 * PS, 2 * PS, 1 * PS, -1 * PS, 2 * PS, 1 * PS, 4 * PS][::order]
    result = loop.figures(loop_run(settling(tail=tail)), VDD, 114.5e-9)
    assert result["final_phase_ps"] == pytest.approx(7.0, abs=0.05)


def test_an_early_start_is_its_magnitude():
    result = loop.figures(loop_run(settling(start=-46 * PS)), VDD, 114.5e-9)
    assert result["start_phase_ps"] == pytest.approx(46.0, abs=0.05)


def test_power_counts_every_supply_and_no_other():
    base = loop.figures(loop_run(settling()), VDD, 114.5e-9)["power_mw"]
    more = loop.figures(loop_run(settling(), currents={"i_buf": 1.2e-3}), VDD, 114.5e-9)["power_mw"]
    assert more - base == pytest.approx(1.0e-3 * VDD * 1e3, rel=1e-6)
    columns = loop_run(settling())
    columns["i_logic"] = np.full_like(columns["time"], -5e-3)
    assert loop.figures(columns, VDD, 114.5e-9)["power_mw"] == pytest.approx(base, rel=1e-9)


def test_figures_fail_on_a_missing_column_or_a_short_run():
    columns = loop_run(settling())
    del columns["i_ref"]
    with pytest.raises(measure.MeasureError, match="i_ref"):
        loop.figures(columns, VDD, 114.5e-9)
    columns = loop_run(settling())
    del columns["tank"]
    with pytest.raises(measure.MeasureError, match="tank"):
        loop.figures(columns, VDD, 114.5e-9)
    with pytest.raises(measure.MeasureError):
        loop.figures(loop_run(settling()[:20]), VDD, 114.5e-9)


def test_garbled_or_missing_waveform_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("time clk_ref div tank\n0 0 0 0\n1e-9 0.5 x 0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_phase_table_has_one_line_an_edge_with_its_sign():
    lines = loop.phase_table(loop_run(settling()), VDD).splitlines()
    assert len(lines) == loop.CYCLES
    first = lines[0].split()
    assert float(first[0]) == pytest.approx(114.5, abs=1e-3)
    assert float(first[1]) == pytest.approx(44.0, abs=0.05)


def test_outside_signoff_the_bench_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main([]) == 1


# Preset arithmetic

def tables():
    """A DCO with 120 kHz tracking units near 2 GHz and a 1.15 MHz acquisition step."""
    l_h = 1.0e-9
    units = [0.78e-15] * 16
    c_pvt = [75e-15 * code for code in range(32)]
    c_acq = [7.3e-15 * code for code in range(32)]
    c_fixed = 1 / ((2 * math.pi * 2e9) ** 2 * l_h) - c_pvt[16] - c_acq[5] - 8.4 * units[0]
    return {"l_h": l_h, "c_fixed_f": c_fixed, "c_pvt_f": c_pvt, "c_acq_f": c_acq, "c_trk_unit_f": units,
            "centre": {"pvt": 16, "acq": 5, "trk": 8}, "fit": []}


def unit_hz(dco):
    return settle.frequency(dco, dco["l_h"], 16, 5, 8) - settle.frequency(dco, dco["l_h"], 16, 5, 9)


def test_table_presets_and_the_units_a_known_offset_moves():
    dco = tables()
    assert settle.units_for(dco, dco["l_h"], 16, 5) == pytest.approx(8.4, abs=1e-9)
    step = unit_hz(dco)
    assert step == pytest.approx(125e3, rel=0.05)
    # a deck 141 kHz slower than its table takes 141 kHz worth of units out
    slow = inlock.corrected_units(dco, dco["l_h"], 16, 5, -141e3)
    assert slow == pytest.approx(8.4 - 141e3 / step, abs=0.01)
    fast = inlock.corrected_units(dco, dco["l_h"], 16, 5, 141e3)
    assert fast == pytest.approx(8.4 + 141e3 / step, abs=0.01)
    assert settle.frequency(dco, dco["l_h"], 16, 5, slow) - 141e3 == pytest.approx(2e9, abs=1.0)


def test_corrected_units_stay_in_range():
    dco = tables()
    step = unit_hz(dco)
    with pytest.raises(settle.BenchError, match="outside"):
        inlock.corrected_units(dco, dco["l_h"], 16, 5, 7 * step)
    with pytest.raises(settle.BenchError):
        inlock.corrected_units(dco, dco["l_h"], 16, 5, float("nan"))


def test_reference_shift_makes_the_first_edge_late_by_the_target():
    assert inlock.reference_shift(300 * PS, 44 * PS) == pytest.approx(256 * PS, rel=1e-9, abs=0)
    assert inlock.reference_shift(-100 * PS, 44 * PS) == pytest.approx(-144 * PS, rel=1e-9, abs=0)
    for error in (300 * PS, -100 * PS, 20 * PS):
        assert error - inlock.reference_shift(error, 44 * PS) == pytest.approx(44 * PS, rel=1e-9, abs=0)
    # either sign takes the nearer of +5 and -5 ps
    assert -3 * PS - inlock.reference_shift(-3 * PS, 5 * PS, either_sign=True) == pytest.approx(-5 * PS, rel=1e-9, abs=0)
    assert 7 * PS - inlock.reference_shift(7 * PS, 5 * PS, either_sign=True) == pytest.approx(5 * PS, rel=1e-9, abs=0)
    with pytest.raises(settle.BenchError):
        inlock.reference_shift(float("nan"), 44 * PS)


class FakeDeck:
    """Probes of a deck whose DCO runs offset_hz(held units) off the tables, first edge 300 ps late."""

    def __init__(self, dco, offset_hz):
        self.dco = dco
        self.offset_hz = offset_hz
        self.held = []

    def install(self, monkeypatch):
        monkeypatch.setattr(settle, "compile_ctrl", lambda *args, **kwargs: None)
        monkeypatch.setattr(settle, "ngspice", lambda deck, log: 60.0)
        monkeypatch.setattr(measure, "read_wrdata", lambda path: {"held": self.held[-1]})

        def write(folder, name, header, netlist, vvp, codes, *args, **kwargs):
            self.held.append(int(math.floor(codes[2])))
            return folder / f"{name}.sp"

        def probe(columns, vdd):
            held = columns["held"]
            table = settle.frequency(self.dco, self.dco["l_h"], 16, 5, held)
            return inlock.Release(114.5e-9, 300 * PS, table + self.offset_hz(held))

        monkeypatch.setattr(inlock, "write_deck", write)
        monkeypatch.setattr(inlock, "release_probe", probe)

    def start(self, tmp_path):
        return inlock.preset_start("loop", tmp_path, "h", "n", self.dco, self.dco["l_h"], (0.7, 0.26), 0.68, VDD,
                                   4, 120e-9, 44 * PS, either_sign=False)


def test_one_probe_when_the_correction_keeps_the_held_unit(monkeypatch, tmp_path):
    dco = tables()
    deck = FakeDeck(dco, lambda held: -30e3)
    deck.install(monkeypatch)
    start = deck.start(tmp_path)
    assert deck.held == [8]
    assert (start.pvt, start.acq, start.held) == (16, 5, 8)
    assert start.units == pytest.approx(8.4 - 30e3 / unit_hz(dco), abs=1e-3)
    assert start.integral == round(start.units * 2048)
    assert start.offset_hz == pytest.approx(-30e3)
    assert abs(start.preset_error_hz) < 100
    assert start.ref_rise == pytest.approx(256 * PS, rel=1e-9, abs=0)
    assert start.cpu == pytest.approx(60.0)


def test_a_correction_across_whole_units_keeps_the_probes_held_code(monkeypatch, tmp_path):
    dco = tables()
    step = unit_hz(dco)
    # 141 kHz slow at 8 held units: the preset moves to about 7.27 units, the flops stay at 8
    deck = FakeDeck(dco, lambda held: -141e3)
    deck.install(monkeypatch)
    start = deck.start(tmp_path)
    assert deck.held == [8] and start.held == 8
    assert start.units == pytest.approx(8.4 - 141e3 / step, abs=1e-3) and inlock.held_units(start.units) == 7
    assert start.table_hz == pytest.approx(settle.frequency(dco, dco["l_h"], 16, 5, 8))
    assert abs(start.preset_error_hz) < step / 2048
    # and the other way, 0.9 unit fast
    deck = FakeDeck(dco, lambda held: 0.9 * step)
    deck.install(monkeypatch)
    start = deck.start(tmp_path)
    assert deck.held == [8] and start.held == 8
    assert start.units == pytest.approx(8.4 + 0.9, abs=0.02)


def test_the_held_unit_is_that_of_the_rounded_integral_word(monkeypatch, tmp_path):
    dco = tables()
    # the tables ask for 0.2/2048 unit below 6, which the integral word rounds to 6
    monkeypatch.setattr(settle, "presets", lambda dco, inductance: (16, 5, 6 - 0.2 / 2048))
    deck = FakeDeck(dco, lambda held: 0.0)
    deck.install(monkeypatch)
    start = deck.start(tmp_path)
    assert deck.held == [6] and start.held == 6
    assert start.integral == round(start.units * 2048)

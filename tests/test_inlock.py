"""Known-answer tests of the inlock bench's count, correction sign, phase, duty cycle, probe and deck."""

import math

import numpy as np
import pytest

from thiloq import inlock, measure, settle

PERIOD = measure.REF_PERIOD
VDD = 1.2


def reference(cycles=12, start=50e-9):
    return start + PERIOD * np.arange(cycles)


def tank(ref_edges, periods, offset=123e-12):
    """Tank edges from offset before the first reference edge, one period a reference cycle."""
    edges = [ref_edges[0] - offset - 3 * periods[0]]
    for index, period in enumerate(periods):
        stop = ref_edges[index + 1] if index + 1 < len(ref_edges) else ref_edges[-1] + PERIOD
        while edges[-1] + period < stop - offset:
            edges.append(edges[-1] + period)
    return np.array(edges)


def test_count_in_lock_is_32():
    ref = reference()
    assert inlock.dco_count(ref, tank(ref, [0.5e-9] * 12)) == 32


def test_count_catches_half_and_double_rate():
    ref = reference()
    assert inlock.dco_count(ref, tank(ref, [1e-9] * 12)) == 16
    assert inlock.dco_count(ref, tank(ref, [0.25e-9] * 12)) == 64


def test_count_holds_when_the_first_edge_sits_near_a_tank_edge():
    ref = reference()
    for offset in (0.1e-12, 250e-12, 499.9e-12):
        assert inlock.dco_count(ref, tank(ref, [0.5e-9] * 12, offset)) == 32


def test_count_sees_a_frequency_error_of_one_cycle_in_ten():
    ref = reference()
    assert inlock.dco_count(ref, tank(ref, [16e-9 / 32.1] * 12)) == 33
    assert inlock.dco_count(ref, tank(ref, [16e-9 / 31.9] * 12)) == 31


@pytest.mark.parametrize("order", [1, -1])
def test_count_picks_the_furthest_from_32_in_either_order(order):
    ref = reference()
    periods = [0.5e-9] * 12
    periods[2], periods[7] = (16e-9 / 33, 16e-9 / 30)[::order]
    assert inlock.dco_count(ref, tank(ref, periods)) == 30


def test_count_fails_on_missing_or_short_input():
    ref = reference()
    with pytest.raises(measure.MeasureError):
        inlock.dco_count(ref[:5], tank(ref, [0.5e-9] * 12))
    with pytest.raises(measure.MeasureError):
        inlock.dco_count(ref, np.array([]))
    with pytest.raises(measure.MeasureError, match="stop"):
        inlock.dco_count(ref, tank(ref, [0.5e-9] * 12)[:100])
    with pytest.raises(measure.MeasureError, match="increasing"):
        inlock.dco_count(ref[::-1], tank(ref, [0.5e-9] * 12))


def test_thermometer_counts_and_rejects_gaps():
    assert inlock.thermometer(np.array([1] * 9 + [0] * 7, dtype=bool)) == 9
    assert inlock.thermometer(np.zeros(16, dtype=bool)) == 0
    with pytest.raises(measure.MeasureError, match="not a thermometer"):
        inlock.thermometer(np.array([1, 1, 0, 1] + [0] * 12, dtype=bool))


def test_sample_times_are_the_slot_middles_from_cycle_one():
    ref = reference()
    times = inlock.sample_times(ref, cycles=3)
    assert times == pytest.approx([ref[1], ref[1] + 8e-9, ref[2], ref[2] + 8e-9, ref[3], ref[3] + 8e-9], rel=1e-9, abs=0)
    assert len(inlock.sample_times(ref)) == 18
    with pytest.raises(measure.MeasureError):
        inlock.sample_times(ref[:3], cycles=3)


def test_correction_known_answer():
    assert inlock.correction([5e-12, -5e-12], 7.5, [6.5, 8.5]) == pytest.approx(1.0)
    assert inlock.correction([5e-12, -5e-12], 7.5, [8.5, 6.5]) == pytest.approx(-1.0)
    assert inlock.correction([6e-12, 2e-12], 7.5, [5.5, 7.5]) == pytest.approx(1.5)


def test_correction_follows_a_drifting_dco():
    # The injected late error gets one kick down, then the DCO's own offset makes div
    # early and the code climbs.
    errors = np.array([5, -7, -19, -29, -38, -47, -56, -65, -73]) * 1e-12
    codes = [5.5, 7.0, 7.5, 7.5, 7.5, 8.0, 8.5, 8.0, 8.5]
    against = inlock.correction(errors, 6.52, codes)
    assert against == pytest.approx(513.92 / 339, abs=1e-6)
    assert inlock.correction_sign(against) == 1
    assert inlock.correction_sign(inlock.correction(errors, 6.52, [13.04 - code for code in codes])) == -1


@pytest.mark.parametrize("against, sign", [(1.0, 1), (0.3, 1), (-0.3, -1), (-2.0, -1), (0.1, 0), (-0.2, 0)])
def test_correction_sign(against, sign):
    assert inlock.correction_sign(against) == sign


def test_correction_fails_on_missing_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        inlock.correction([], 7.5, [])
    with pytest.raises(measure.MeasureError):
        inlock.correction([5e-12, 4e-12], 7.5, [6.0])
    with pytest.raises(measure.MeasureError):
        inlock.correction([0.0, 0.0], 7.5, [6.0, 6.0])
    with pytest.raises(measure.MeasureError):
        inlock.correction([float("nan"), 4e-12], 7.5, [6.0, 6.0])
    with pytest.raises(measure.MeasureError):
        inlock.correction_sign(float("nan"))


def clock(time, first_edge, rise=20e-12):
    """A 62.5 MHz clock whose rising edges pass mid-swing at first_edge and every 16 ns after it."""
    phase = (time - first_edge + rise / 2) % PERIOD
    wave = np.clip(phase / rise, 0, 1) - np.clip((phase - PERIOD / 2) / rise, 0, 1)
    return VDD * wave * (time > first_edge - 1e-9)


def pulses(time, rises, high=8e-9, edge=20e-12):
    corners = []
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (rise + high - edge / 2, VDD),
                    (rise + high + edge / 2, 0.0)]
    points = np.array(corners)
    return np.interp(time, points[:, 0], points[:, 1], left=0.0, right=0.0)


def synthetic_run(first_error, code_after, preset=7.5, periods=None, step=5e-12, drift=0.0):
    """Reference, div and tank waveforms of a run in lock, with the trk lines at code_after from the first decision on.

    div is late by first_error + k drift at reference edge k.
    """
    ref_edges = reference(13, 30e-9)
    time = np.arange(0, ref_edges[-1] + 2e-9, step)
    columns = {"time": time}
    columns["clk_ref"] = clock(time, ref_edges[0])
    if drift:
        columns["div"] = pulses(time, ref_edges + first_error + drift * np.arange(len(ref_edges)))
    else:
        columns["div"] = clock(time, ref_edges[0] + first_error)
    edges = tank(ref_edges, periods or [0.5e-9] * 13)
    phase = np.interp(time, edges, np.arange(len(edges)))
    columns["tank"] = np.sin(2 * np.pi * phase)
    for name, shift, duty in (("clk_p", 0.0, 0.47), ("clk_n", 0.5, 0.53)):
        cycle = (phase + shift) % 1
        columns[name] = VDD * (np.clip((cycle - 0.02) / 0.06, 0, 1) - np.clip((cycle - 0.03 - duty) / 0.04, 0, 1))
    code = np.where(time < ref_edges[1] - 4e-9, int(preset), code_after)
    for bit in range(16):
        columns[f"trk{bit}"] = VDD * (code > bit)
    return columns


def test_figures_of_a_locked_run():
    result = inlock.figures(synthetic_run(5e-12, 6), VDD, 7.5)
    assert result["count"] == 32
    assert result["sign"] == 1
    assert result["start_error_ps"] == pytest.approx(5, abs=0.5)
    assert result["max_phase_ps"] == pytest.approx(5, abs=0.05)
    assert result["against_units"] == pytest.approx(1.5)
    assert result["duty_pct"] == pytest.approx([47.0, 53.0], abs=0.05)


def test_figures_catch_a_swapped_sign():
    assert inlock.figures(synthetic_run(5e-12, 9), VDD, 7.5)["sign"] == -1
    assert inlock.figures(synthetic_run(-5e-12, 9), VDD, 7.5)["sign"] == 1


def test_figures_fail_without_trk_lines():
    columns = synthetic_run(5e-12, 6)
    del columns["trk7"]
    with pytest.raises(measure.MeasureError, match="trk7"):
        inlock.figures(columns, VDD, 7.5)


def test_deck_substitution_fails_on_a_changed_template(tmp_path):
    with pytest.raises(inlock.BenchError, match="expected one"):
        inlock.substitute("* no such line\n", r"^\.tran .*$", ".tran 8p 1n 0 8p", "transient")


# Largest phase error over the ten cycles

@pytest.mark.parametrize("first, drift, worst", [(5e-12, -1.5e-12, 10.0), (-12e-12, 1e-12, 12.0)])
def test_max_phase_takes_the_largest_magnitude_from_either_end(first, drift, worst):
    result = inlock.figures(synthetic_run(first, 6, drift=drift), VDD, 7.5)
    assert result["max_phase_ps"] == pytest.approx(worst, abs=0.05)
    assert result["start_error_ps"] == pytest.approx(first * 1e12, abs=0.05)


def test_max_phase_counts_the_tenth_cycle_and_no_later_one():
    # div drifts 1 ps a cycle: 10 ps at the tenth cycle, 12 ps at the twelfth edge that the run holds
    result = inlock.figures(synthetic_run(0.0, 6, drift=1e-12), VDD, 7.5)
    assert result["max_phase_ps"] == pytest.approx(10.0, abs=0.05)


def test_figures_fail_when_div_misses_an_edge_of_the_ten_cycles():
    columns = synthetic_run(5e-12, 6, drift=-0.1e-12)
    time = columns["time"]
    gap = (time > 30e-9 + 9.5 * PERIOD) & (time < 30e-9 + 10.5 * PERIOD)
    columns["div"] = np.where(gap, 0.0, columns["div"])
    with pytest.raises(measure.MeasureError, match="no edge beside"):
        inlock.figures(columns, VDD, 7.5)


# Probe before the release

def probe_columns(dco_hz=1.99986e9, first_edge=66.5e-9, error=300e-12, step=4e-12, stop=80e-9):
    time = np.arange(0.0, stop, step)
    ref = first_edge + PERIOD * np.arange(-4, 1)
    return {"time": time, "clk_ref": pulses(time, ref[ref > 0]), "div": pulses(time, [first_edge + error]),
            "tank": 0.8 * np.sin(2 * math.pi * dco_hz * time + 1.1)}


def test_release_probe_known_answer():
    release = inlock.release_probe(probe_columns(), VDD)
    assert release.first_edge == pytest.approx(66.5e-9, abs=1e-15)
    assert release.error == pytest.approx(300e-12, abs=0.05e-12)
    assert release.free_hz == pytest.approx(1.99986e9, abs=2e3)
    early = inlock.release_probe(probe_columns(error=-120e-12), VDD)
    assert early.error == pytest.approx(-120e-12, abs=0.05e-12)


def test_release_probe_fails_without_a_divided_edge_or_a_column():
    columns = probe_columns()
    columns["div"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError, match="first divided edge"):
        inlock.release_probe(columns, VDD)
    columns = probe_columns()
    del columns["tank"]
    with pytest.raises(measure.MeasureError, match="tank"):
        inlock.release_probe(columns, VDD)
    with pytest.raises(measure.MeasureError, match="too few"):
        inlock.release_probe(probe_columns(first_edge=24.5e-9, stop=30e-9), VDD)


# Deck

def test_deck_carries_the_run_and_no_numbers_of_the_template(monkeypatch, tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("* top\n")
    monkeypatch.setattr(inlock, "TOP_NETLIST", top)
    path = inlock.write_deck(tmp_path, "loop", "h.spice", "n.spice", tmp_path / "loop_ctrl_run.vvp",
                             (17, 4, 9.73), 0.256e-9, 650e-9, (0.69, 0.257), tank_common_mode=0.66,
                             extra_saves=["early"], supplies=True)
    deck = path.read_text()
    assert ".param ref_delay=2.5e-09 ref_rise=2.56e-10" in deck
    assert ".param pvt_code=17 acq_code=4 trk_units=9" in deck
    assert 'sim_args=["loop_ctrl_run.vvp"]' in deck
    assert ".ic v(xtop.xbias.pbias)=0.69000 v(xtop.xbias.nbias)=0.25700" in deck
    assert ".ic v(xtop.tank_p)=0.66500 v(xtop.tank_n)=0.65500" in deck
    assert ".tran 8p 6.5e-07 0 8p" in deck
    assert "i(vdco) i(vdiv) i(vref) i(vbias) i(vbuf)" in deck
    assert "let i_buf = vbuf#branch" in deck
    assert "wrdata loop.txt clk_ref div clk125 tank" in deck and deck.rstrip().endswith(".endc")
    assert "table_ghz" not in deck and "build/rtl" not in deck


def test_deck_without_supplies_saves_no_current(monkeypatch, tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("* top\n")
    monkeypatch.setattr(inlock, "TOP_NETLIST", top)
    deck = inlock.write_deck(tmp_path, "inlock", "h", "n", tmp_path / "c.vvp", (16, 5, 8.2), 0.0, 2e-7,
                             (0.69, 0.257)).read_text()
    assert "i(vdco)" not in deck and "#branch" not in deck


def test_stop_time_lies_between_steps():
    assert inlock.stop_time(650e-9) == pytest.approx((81250 + 0.5) * 8e-12, rel=1e-9, abs=0)
    assert inlock.stop_time(650.004e-9) == pytest.approx((81250 + 0.5) * 8e-12, rel=1e-9, abs=0)


def test_tank_common_mode_is_checked():
    assert inlock.tank_common_mode({"common_mode_v": 0.68}) == 0.68
    for bad in ({}, {"common_mode_v": True}, {"common_mode_v": 0.05}, {"common_mode_v": "0.6"}):
        with pytest.raises(settle.BenchError):
            inlock.tank_common_mode(bad)


def test_outside_signoff_the_bench_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert inlock.main([]) == 1


def test_the_tables_own_inductance_is_used_and_checked():
    assert inlock.table_inductance({"l_h": 0.9641e-9, "fit": [{"f_hz": 2e9, "f_table_hz": 2.0004e9}]}) == 0.9641e-9
    for bad in ({}, {"l_h": -1e-9}, {"l_h": "1n"}, {"l_h": float("nan")}):
        with pytest.raises(settle.BenchError):
            inlock.table_inductance(bad)

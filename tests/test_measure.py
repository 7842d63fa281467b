"""Known-answer tests of the loop bench's phase and power measurement."""

import numpy as np
import pytest

from thiloq import measure

VDD = 1.2
PERIOD = measure.REF_PERIOD


def square(time, edges_up, width, vdd=VDD, rise=20e-12):
    """A clock whose rising edges (at mid-swing) are at edges_up, high for width, with linear edges."""
    wave = np.zeros_like(time)
    for up in edges_up:
        start = up - rise / 2
        wave += np.clip((time - start) / rise, 0, 1) - np.clip((time - (start + width)) / rise, 0, 1)
    return wave * vdd


def loop_columns(errors, currents=None, step=1e-12):
    """Reference edges every 16 ns from 10 ns on; the divided edge is late by errors[k] at edge k."""
    ref_edges = 10e-9 + PERIOD * np.arange(len(errors))
    time = np.arange(0, ref_edges[-1] + PERIOD / 2, step)
    columns = {"time": time, "clk_ref": square(time, ref_edges, PERIOD / 2),
               "div": square(time, ref_edges + np.asarray(errors), PERIOD / 2)}
    for name, amps in (currents or {}).items():
        columns[name] = np.full_like(time, -amps)
    return columns


def test_crossings_interpolate_and_tell_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 1.0, 0.5, 0.0])
    assert measure.crossings(time, voltage, 0.25, True) == pytest.approx([0.25])
    assert measure.crossings(time, voltage, 0.25, False) == pytest.approx([2.5])


def test_phase_error_sign_and_size():
    times, errors = measure.phase_errors([10e-9, 26e-9], [10.040e-9, 25.970e-9])
    assert errors * 1e12 == pytest.approx([40.0, -30.0], abs=1e-6)
    assert times == pytest.approx([10e-9, 26e-9], rel=1e-9, abs=0)


def test_loop_figures_known_answer():
    errors = [45e-12, 30e-12, 12e-12] + [3e-12, -2e-12] * 4 + [1e-12] * 3
    columns = loop_columns(errors, {"i_dco": 5e-3, "i_div": 1e-3})
    figures = measure.loop_figures(columns, VDD, ["i_dco", "i_div"], settle_cycles=8, power_cycles=4)
    assert figures["start_phase_ps"] == pytest.approx(45.0, abs=0.05)
    assert figures["final_phase_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(7.2, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_final_phase_picks_the_worst_in_either_order(order):
    tail = [-6e-12, 1e-12, 2e-12, 1e-12, -1e-12, 2e-12, 1e-12, 4e-12][::order]
    columns = loop_columns([50e-12, 20e-12, 10e-12] + tail)
    figures = measure.loop_figures(columns, VDD, [], settle_cycles=8, power_cycles=1)
    assert figures["final_phase_ps"] == pytest.approx(6.0, abs=0.05)


def test_early_start_is_reported_as_magnitude():
    columns = loop_columns([-52e-12] + [1e-12] * 9)
    figures = measure.loop_figures(columns, VDD, [], power_cycles=1)
    assert figures["start_phase_ps"] == pytest.approx(52.0, abs=0.05)


def test_power_uses_only_the_last_cycles():
    columns = loop_columns([1e-12] * 12, {"i_dco": 1e-3})
    time = columns["time"]
    columns["i_dco"] = np.where(time > time[-1] - 2 * PERIOD, -2e-3, -1e-3)
    figures = measure.loop_figures(columns, VDD, ["i_dco"], power_cycles=2)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-3)


def test_stopped_divider_fails():
    columns = loop_columns([1e-12] * 12)
    time = columns["time"]
    columns["div"] = np.where(time > time[-1] - 3 * PERIOD, 0.0, columns["div"])
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(columns, VDD, [])


def test_missing_column_fails():
    columns = loop_columns([1e-12] * 12)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(columns, VDD, ["i_dco"])


def test_file_round_trip_and_cli(tmp_path, capsys):
    columns = loop_columns([41e-12, 20e-12] + [2e-12] * 18, {"i_dco": 1e-3}, step=5e-12)
    path = tmp_path / "loop.txt"
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="")
    assert measure.main(["loop", str(path), "--vdd", "1.2", "--supplies", "i_dco"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["start_phase_ps"]) == pytest.approx(41.0, abs=0.1)
    assert float(printed["final_phase_ps"]) == pytest.approx(2.0, abs=0.1)
    assert float(printed["power_mw"]) == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("text", ["", "time clk_ref div\n0 0 0\n1e-9 nan 0\n", "time clk_ref div\n0 0\n",
                                  "time clk_ref div\n0 0 0\n0 1 1\n", "time clk_ref div\n0 0 x\n1 1 1\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    assert measure.main(["loop", str(path), "--vdd", "1.2", "--supplies", "i_dco"]) == 1
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_missing_file_fails(tmp_path):
    assert measure.main(["loop", str(tmp_path / "none.txt"), "--vdd", "1.2"]) == 1


def test_repeated_last_point_is_dropped(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("time clk_ref div\n0 0 0\n1e-9 0.5 0.25\n2e-9 1 0.5\n2e-9 1.0000000001 0.5\n")
    columns = measure.read_wrdata(path)
    assert list(columns["time"]) == [0, 1e-9, 2e-9]
    assert columns["clk_ref"][-1] == pytest.approx(1.0)


def test_repeated_point_with_other_values_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("time clk_ref div\n0 0 0\n1e-9 0.5 0.25\n1e-9 1 0.5\n2e-9 1 0.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_detector_edges_start_at_the_first_compared_edge():
    columns = loop_columns([12e-12, -3e-12, 5e-12])
    ref_edges, edge_times, errors = measure.detector_edges(columns, VDD)
    assert errors[:3] * 1e12 == pytest.approx([12, -3, 5], abs=0.05)
    assert ref_edges[0] == pytest.approx(edge_times[0], rel=1e-9, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.detector_edges(columns, VDD, ["tank"])


def test_compared_errors_pick_each_reference_edge_in_order():
    ref = 10e-9 + PERIOD * np.arange(5)
    edges = np.array([ref[0], ref[1], ref[3], ref[4]])
    errors = np.array([1e-12, -2e-12, 4e-12, 5e-12])
    assert measure.compared_errors(ref, edges, errors, 2) == pytest.approx([1e-12, -2e-12], rel=1e-9, abs=0)
    with pytest.raises(measure.MeasureError, match="no edge beside"):
        measure.compared_errors(ref, edges, errors, 4)
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.compared_errors(ref[:3], edges, errors, 4)
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.compared_errors(ref, ref, [1e-12, float("nan"), 0.0, 0.0, 0.0], 3)

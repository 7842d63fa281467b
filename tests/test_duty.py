"""Known-answer tests of the duty cycle at the sampling switches in the inlock bench."""

import numpy as np
import pytest

from thiloq import inlock, measure

PERIOD = 500e-12
STEP = 1e-12


def clock(time, first_rise, duty, vdd, rise=60e-12, fall=20e-12, period=PERIOD):
    """A clock that crosses vdd/2 rising at first_rise + k * period and falling duty * period later.

    Each edge is a straight ramp centred on its crossing, so the crossings are exact
    on any grid finer than the ramps. Unequal ramps make the duty depend on the threshold.
    """
    points_t, points_v = [time[0]], [0.0]
    for up in np.arange(first_rise - period, time[-1] + period, period):
        down = up + duty * period
        points_t += [up - rise / 2, up + rise / 2, down - fall / 2, down + fall / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    points_t.append(time[-1] + period)
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def switch_columns(duty_p, duty_n, vdd=1.2, first_rise=40.1e-12, cycles=40):
    """clk_p and clk_n of opposite phase and the tank edges that drive them."""
    time = np.arange(0, (cycles + 2) * PERIOD, STEP)
    columns = {"time": time,
               "clk_p": clock(time, first_rise, duty_p, vdd),
               "clk_n": clock(time, first_rise + PERIOD / 2, duty_n, vdd)}
    tank_edges = first_rise - 30e-12 + PERIOD * np.arange(-1, cycles + 3)
    return columns, tank_edges


@pytest.mark.parametrize("duty", [0.47, 0.53])
@pytest.mark.parametrize("first_rise", [40.1e-12, 290.3e-12])
def test_known_duty_in_both_edge_orders(duty, first_rise):
    # With the window opening at 100 ps, the first edge inside it is a rise for one
    # start and a fall for the other.
    time = np.arange(0, 20 * PERIOD, STEP)
    wave = clock(time, first_rise, duty, 1.2)
    value, cycles = measure.duty_cycle(time, wave, 0.6, 100e-12, 19 * PERIOD)
    assert value == pytest.approx(100 * duty, abs=0.01)
    assert cycles in (17, 18)


def test_duty_is_taken_at_the_given_threshold():
    # 60 ps rise against 20 ps fall: 30 mV off mid-supply moves the duty by about 0.3 %.
    time = np.arange(0, 20 * PERIOD, STEP)
    wave = clock(time, 40.1e-12, 0.47, 1.14)
    assert measure.duty_cycle(time, wave, 0.57, 0, 19 * PERIOD)[0] == pytest.approx(47.0, abs=0.01)
    assert measure.duty_cycle(time, wave, 0.6, 0, 19 * PERIOD)[0] != pytest.approx(47.0, abs=0.1)


def test_duty_fails_without_edges_or_with_a_glitch():
    time = np.arange(0, 10 * PERIOD, STEP)
    with pytest.raises(measure.MeasureError, match="no whole cycle"):
        measure.duty_cycle(time, np.full_like(time, 1.2), 0.6, 0, 9 * PERIOD)
    with pytest.raises(measure.MeasureError, match="no whole cycle"):
        measure.duty_cycle(time, np.zeros_like(time), 0.6, 0, 9 * PERIOD)
    wave = clock(time, 40.1e-12, 0.5, 1.2)
    wave[(time > 2 * PERIOD + 100e-12) & (time < 2 * PERIOD + 120e-12)] = 0
    with pytest.raises(measure.MeasureError, match="median"):
        measure.duty_cycle(time, wave, 0.6, 0, 9 * PERIOD)
    lost = clock(time, 40.1e-12, 0.5, 1.2)
    lost[(time > 3 * PERIOD) & (time < 4 * PERIOD)] = 0
    with pytest.raises(measure.MeasureError, match="median"):
        measure.duty_cycle(time, lost, 0.6, 0, 9 * PERIOD)


def test_duty_fails_on_a_window_outside_the_waveform_or_bad_values():
    time = np.arange(0, 10 * PERIOD, STEP)
    wave = clock(time, 40.1e-12, 0.5, 1.2)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.duty_cycle(time, wave, 0.6, 0, 11 * PERIOD)
    wave[100] = np.nan
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.duty_cycle(time, wave, 0.6, 0, 9 * PERIOD)


def test_switch_duty_tells_the_outputs_apart():
    columns, tank_edges = switch_columns(0.47, 0.53)
    ref_edges = PERIOD * np.arange(0, 40, 4) + 1e-12
    duties = inlock.switch_duty(columns, 1.2, ref_edges, tank_edges, cycles=9)
    assert duties == pytest.approx([47.0, 53.0], abs=0.01)
    columns["clk_p"], columns["clk_n"] = columns["clk_n"], columns["clk_p"]
    assert inlock.switch_duty(columns, 1.2, ref_edges, tank_edges, cycles=9) == pytest.approx([53.0, 47.0], abs=0.01)


def test_switch_duty_fails_on_a_missing_output_or_dropped_cycles():
    columns, tank_edges = switch_columns(0.5, 0.5)
    ref_edges = PERIOD * np.arange(0, 40, 4) + 1e-12
    with pytest.raises(measure.MeasureError, match="DCO cycles"):
        inlock.switch_duty(columns, 1.2, ref_edges, np.sort(np.concatenate([tank_edges, tank_edges + PERIOD / 2])),
                           cycles=9)
    del columns["clk_n"]
    with pytest.raises(measure.MeasureError, match="clk_n"):
        inlock.switch_duty(columns, 1.2, ref_edges, tank_edges, cycles=9)
    with pytest.raises(measure.MeasureError, match="reference edges"):
        inlock.switch_duty(columns, 1.2, ref_edges[:3], tank_edges, cycles=9)


def test_switch_duty_from_a_written_waveform(tmp_path):
    columns, tank_edges = switch_columns(0.47, 0.53, cycles=12)
    path = tmp_path / "inlock.txt"
    rows = np.column_stack([columns["time"], columns["clk_p"], columns["clk_n"]])
    path.write_text(" time clk_p clk_n\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    ref_edges = PERIOD * np.arange(0, 12, 2) + 1e-12
    duties = inlock.switch_duty(measure.read_wrdata(path), 1.2, ref_edges, tank_edges, cycles=5)
    assert duties == pytest.approx([47.0, 53.0], abs=0.01)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "inlock.txt"
    path.write_text(" time clk_p clk_n\n 0.0 0.0 1.2\n 1e-12 0.1 1.1x\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_wrdata(path)
    path.write_text(" time clk_p clk_n\n 0.0 0.0 1.2\n 1e-12 0.1\n")
    with pytest.raises(measure.MeasureError, match="rows"):
        measure.read_wrdata(path)


def test_deck_saves_and_writes_both_switch_gates(tmp_path, monkeypatch):
    top = tmp_path / "thiloq_analog.spice"
    top.write_text("* top level\n")
    monkeypatch.setattr(inlock, "TOP_NETLIST", top)
    deck = inlock.write_deck(tmp_path, "inlock", "header.spice", "netlist.spice", tmp_path / "ctrl.vvp", (16, 8, 7.5),
                             1e-12, 170e-9, (0.69, 0.26), extra_saves=inlock.SWITCH_OUTPUTS).read_text()
    save = [line for line in deck.splitlines() if line.startswith(".save")]
    write = [line for line in deck.splitlines() if line.startswith("wrdata")]
    assert len(save) == 1 and len(write) == 1
    assert "v(clk_p)" in save[0].split() and "v(clk_n)" in save[0].split()
    assert write[0].split()[:2] == ["wrdata", "inlock.txt"]
    assert {"clk_p", "clk_n", "tank", "clk_ref", "div"} <= set(write[0].split()[2:])
    assert "xswp track clk_p hold_p" in deck and "xswn track clk_n hold_n" in deck


def test_each_duty_is_printed_under_the_row_figure(monkeypatch, capsys):
    monkeypatch.setattr(inlock, "run", lambda args: {"count": 32, "duty_pct": [47.25, 52.75], "sign": 1})
    assert inlock.print_figures(None) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["count = 32", "duty_pct = 47.25", "duty_pct = 52.75", "sign = 1"]


def test_a_failed_measure_prints_no_figure(monkeypatch, capsys):
    def broken(args):
        raise measure.MeasureError("waveform has no column clk_n")
    monkeypatch.setattr(inlock, "run", broken)
    assert inlock.print_figures(None) == 1
    output = capsys.readouterr()
    assert output.out == "" and "clk_n" in output.err

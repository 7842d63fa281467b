"""The controller port against recorded RTL traces."""

import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model.controller import FORCE, HOLD, NO_BAND, RUN, Controller  # noqa: E402
from test_rtl_preset_start import CASE, dout_fields, parse  # noqa: E402

LOOP_CTRL = dict(PRESET_PVT=16, PRESET_ACQ=7, PRESET_INTEGRAL=20480, PRESET_GEAR=1,
                 DITHER=1, HOLD_CYCLES=4, TAIL_FAST_CYCLES=0)


def replay(controller, rows):
    """First edge at which the port's outputs differ from the trace, or None."""
    for time, kind, early, word in rows:
        if kind == "ref_rise":
            controller.ref_rise(early)
        elif kind == "ref_fall":
            controller.ref_fall(early)
        elif kind == "clk125_rise":
            controller.clk125_rise()
        else:
            controller.clk125_fall(early)
        have = {name: getattr(controller, name) for name in dout_fields(word)}
        if have != dout_fields(word):
            return time, kind, dout_fields(word), have
    return None


def test_port_reproduces_preset_start():
    assert replay(Controller(**LOOP_CTRL), parse(CASE)) is None


def test_replay_catches_a_wrong_port():
    # A port whose preset integral is one unit higher must differ early on
    wrong = dict(LOOP_CTRL, PRESET_INTEGRAL=20480 + 2048)
    difference = replay(Controller(**wrong), parse(CASE))
    assert difference is not None and difference[2]["trk"] != difference[3]["trk"]


def run_locked(port, decisions, before=1):
    """Edges of an ideal locked loop, clk125 lagging by 250 ps; decision k is
    taken at the k-th rising reference edge after the divider release. Returns
    the tracking code of every 8 ns slot, slot 0 starting at that edge."""
    codes = []
    running = False
    k = None
    early = before
    for _ in range(len(decisions) + 40):
        port.ref_rise(early)
        if running:
            k = 0 if k is None else k + 1
            port.clk125_rise()
            codes.append(bin(port.trk).count("1"))
            port.clk125_fall(early)
        port.ref_fall(early)
        if k is not None:
            early = decisions[k] if k < len(decisions) else before
        if port.div_rst_n:
            if running:
                port.clk125_rise()
                codes.append(bin(port.trk).count("1"))
            port.clk125_fall(early)
            running = True
    return codes


def integer_port(integral, kp_shift):
    """Final gear in integer mode, with the integer gear's Kp set in the registers and their active copy."""
    port = Controller(PRESET_INTEGRAL=integral, PRESET_GEAR=3, DITHER=0, TAIL_FAST_CYCLES=0)
    gain = (5 << 3) | kp_shift
    port.registers.gain[4] = port.active.gain[4] = gain
    return port


def test_integer_kick_slots():
    # Integer mode at D = 2 from a little over 8.5 units in the final gear with
    # a half-unit kick: the odd half unit fills the first slot of every cycle,
    # and the kick lands in that slot only, two reference cycles after its
    # decision.
    codes = run_locked(integer_port(8 * 2048 + 1024 + 128, 2), [1] * 6 + [0] + [1] * 10)
    assert codes[:34] == [9, 8, 9, 8] + [10, 8] * 6 + [8, 8] + [10, 8] * 8


def test_integer_quarter_kick_every_second_cycle():
    # The reset gain's quarter-unit kick fills the first slot of every second
    # cycle only, so a run of late decisions alternates 8 and 7 in the first
    # slot while the second slot holds 8.
    port = Controller(PRESET_INTEGRAL=8 * 2048 + 512, PRESET_GEAR=3, DITHER=0, TAIL_FAST_CYCLES=0)
    codes = run_locked(port, [0] * 12)
    first_slots, second_slots = codes[4:24:2], codes[5:24:2]
    assert set(second_slots) == {8}, f"second slots {second_slots}"
    assert first_slots in ([7, 8] * 5, [8, 7] * 5), f"first slots {first_slots}"


def test_dither_kick_lands_one_cycle_later():
    # Track fast with dither from 8.0: a kick of two units, D = 1
    port = Controller(PRESET_INTEGRAL=8 * 2048, PRESET_GEAR=1, DITHER=1, TAIL_FAST_CYCLES=0)
    codes = run_locked(port, [0] * 4)
    assert codes[:2] == [8, 8] and codes[2:4] == [6, 6]


@pytest.mark.parametrize("integral, early, end", [(1.5, 0, 0), (14.5, 1, 16)])
def test_track_fast_kick_saturates(integral, early, end):
    # Track fast's two-unit kick takes the sum past either end of the tracking
    # bank; the code must stay at that end, where an 8-bit sum wrapped to the
    # other one (0 for 16.5 units, 15 for -0.5).
    port = Controller(PRESET_INTEGRAL=int(integral * 2048), PRESET_GEAR=1, DITHER=1, TAIL_FAST_CYCLES=0)
    codes = run_locked(port, [early] * 12, before=early)
    kicked = codes[2:24]
    assert all(abs(code - end) <= 1 for code in kicked), f"codes {kicked}"
    assert kicked.count(end) >= len(kicked) // 2, f"codes {kicked}"


@pytest.mark.parametrize("name", ["PRESET_GEAR", "DITHER"])
def test_parameters_are_keywords(name):
    with pytest.raises(TypeError):
        Controller(**{name.lower(): 1})


def closed_loop(port, top, cycles, lag_ps=30.0):
    """The port around a DCO whose frequency follows the codes, edges in time order."""
    ref_ps = 16000.0
    state = {"next": None, "level": 1, "rises": 0, "div": [], "early": 1}

    def frequency():
        return top - port.pvt * 12e6 - port.acq * 1.15e6 - bin(port.trk).count("1") * 125e3

    def until(time):
        while state["next"] is not None and state["next"] < time:
            if state["level"]:
                state["level"] = 0
                port.clk125_fall(state["early"])
            else:
                state["level"] = 1
                state["rises"] += 1
                port.clk125_rise()
            state["next"] += 8e12 / frequency()
            if state["level"] == 0 and state["rises"] % 2 == 0:
                state["div"] = state["div"][-1:] + [state["next"]]

    rows = []
    for cycle in range(cycles):
        rise = (cycle + 1) * ref_ps
        until(rise)
        decision = 1
        if state["div"]:
            decision = int(min(state["div"], key=lambda edge: abs(edge - rise)) < rise)
        port.ref_rise(state["early"])
        until(rise + ref_ps / 2)
        running = port.div_rst_n
        port.ref_fall(state["early"])
        if port.div_rst_n and not running:
            state.update(level=1, rises=0, div=[], next=rise + ref_ps / 2 + lag_ps + 8e12 / frequency())
        elif not port.div_rst_n:
            state.update(next=None, level=1)
        state["early"] = decision
        rows.append((port.state, port.gear, port.locked, port.no_band))
    return rows


def test_cold_start_is_cheap():
    # 30 us of cold start, about 1900 reference cycles, in well under a second
    port = Controller(COLD_START=1)
    start = time.process_time()
    rows = closed_loop(port, 2.2e9, 1900)
    elapsed = time.process_time() - start
    assert elapsed < 0.5, f"{elapsed:.2f} s of CPU for 1900 reference cycles"
    assert rows[-1][2] == 1, "no lock"


def test_no_band_both_ends():
    assert closed_loop(Controller(COLD_START=1), 1.985e9, 990)[-1][:1] == (NO_BAND,)
    assert closed_loop(Controller(COLD_START=1), 2.43e9, 990)[-1][:1] == (NO_BAND,)
    assert closed_loop(Controller(COLD_START=1), 1.995e9, 990)[-1][0] == RUN


def test_writes_wait_for_a_shift_or_restart():
    port = Controller(TAIL_FAST_CYCLES=0)
    closed_loop(port, 2.2045e9, 20)
    assert port.state == RUN and port.gear == 1
    port.write(0xE, 2)
    port.ref_rise(1)
    port.ref_fall(1)
    port.write(0xF, 0x42)
    port.ref_rise(1)
    port.ref_fall(1)
    assert port.registers.gain[2] == (4 << 3) | 2 and port.active.gain[2] == 0x2A

    # A forced code shows at the restart, with the preset value
    port.write(0x2, 9)
    port.ref_rise(1)
    port.write(FORCE, 1)
    port.ref_rise(1)
    assert port.pvt == 16
    port.write(0x0, 0b111)
    for _ in range(3):
        port.ref_rise(1)
    assert port.state == HOLD and port.pvt == 9 and port.active.gain[2] == (4 << 3) | 2

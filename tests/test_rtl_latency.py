"""Decision-to-step latency of the ctrl RTL in Icarus, and its reset state."""

import os
import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("THILOQ_BUILD", ROOT / "build")).resolve()
sys.path.insert(0, str(ROOT))

from thiloq import cocotb_runner  # noqa: E402

REF_PS = 16000
DCO_PS = 8000
CLOCK_TO_Q_PS = 200
PRESET_CODE = 8

GEAR_FAST, GEAR_MID, GEAR_FINE = 1, 2, 3
CASES = [
    # dither, gear, reference cycles from decision to step
    (1, GEAR_FAST, 1),
    (1, GEAR_MID, 1),
    (1, GEAR_FINE, 1),
    (0, GEAR_FAST, 2),
    (0, GEAR_MID, 2),
    (0, GEAR_FINE, 2),
]

OUTPUTS = ["prdata", "pvt", "acq", "trk", "div_rst_n", "bias_en", "tail_fast", "locked", "no_band"]


@dataclass
class Run:
    decisions: list
    before: int = 1
    t0: int | None = None
    release: tuple | None = None
    trace: list = field(default_factory=list)
    samples: dict = field(default_factory=dict)


def trk_code(dut):
    bits = dut.trk.value
    assert bits.is_resolvable, f"trk unknown: {bits}"
    word = int(bits)
    code = bin(word).count("1")
    assert word == (1 << code) - 1, f"trk is not a thermometer code: {word:016b}"
    return code


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


async def apb_write(dut, address, data):
    await FallingEdge(dut.clk_ref)
    dut.paddr.value = address
    dut.pwdata.value = data
    dut.pwrite.value = 1
    dut.psel.value = 1
    dut.penable.value = 0
    await FallingEdge(dut.clk_ref)
    dut.penable.value = 1
    await FallingEdge(dut.clk_ref)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def apb_read(dut, address):
    await FallingEdge(dut.clk_ref)
    dut.paddr.value = address
    dut.pwrite.value = 0
    dut.psel.value = 1
    dut.penable.value = 0
    await FallingEdge(dut.clk_ref)
    dut.penable.value = 1
    await FallingEdge(dut.clk_ref)
    value = int(dut.prdata.value)
    dut.psel.value = 0
    dut.penable.value = 0
    return value


def start_clocks(dut):
    # Both clocks rise together, as clk125 and clk_ref do in lock
    Clock(dut.clk_ref, REF_PS, unit="ps").start()
    Clock(dut.clk125, DCO_PS, unit="ps").start()


async def reset(dut):
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    await Timer(3 * REF_PS + 3000, unit="ps")
    dut.rst_n.value = 1


async def reset_settled(dut):
    """Reset, then wait until tail_fast has fallen and the divider runs."""
    await reset(dut)
    await FallingEdge(dut.tail_fast)
    await Timer(8 * REF_PS, unit="ps")


async def drive_early(dut, run):
    # The detector decides at a rising clk_ref edge and its retiming flop
    # shows the decision after the next falling edge. Decision k belongs to
    # the k-th rising edge after the divider release (t0 is k = 0).
    while True:
        await FallingEdge(dut.clk_ref)
        now = round(get_sim_time(unit="ps"))
        await Timer(CLOCK_TO_Q_PS, unit="ps")
        if run.t0 is None:
            if dut.div_rst_n.value == 1:
                run.t0 = now + REF_PS // 2
            dut.early.value = run.before
            continue
        k = (now - REF_PS // 2 - run.t0) // REF_PS
        dut.early.value = run.decisions[k] if 0 <= k < len(run.decisions) else run.before


async def watch_release(dut, run):
    await RisingEdge(dut.div_rst_n)
    run.release = (round(get_sim_time(unit="ps")), int(dut.clk_ref.value))


async def sample_trk(dut, run):
    while True:
        await RisingEdge(dut.clk125)
        run.trace.append((round(get_sim_time(unit="ps")), trk_code(dut)))


async def loop_run(dut, decisions, dither=1, gear=GEAR_FAST, before=1):
    """Restart in the given mode and gear, then feed decisions from t0."""
    await reset_settled(dut)
    await apb_write(dut, 0x6, gear)
    await apb_write(dut, 0x0, 0b100 | (dither << 1) | 1)
    await Timer(3 * REF_PS, unit="ps")
    assert dut.div_rst_n.value == 0, "restart did not reset the divider"

    run = Run(list(decisions), before)
    driver = cocotb.start_soon(drive_early(dut, run))
    sampler = cocotb.start_soon(sample_trk(dut, run))
    watcher = cocotb.start_soon(watch_release(dut, run))
    await Timer(REF_PS * (len(decisions) + 12), unit="ps")
    driver.cancel()
    sampler.cancel()
    assert run.t0 is not None and run.release is not None, "divider never released"
    watcher.cancel()
    run.samples = {(time - run.t0) // DCO_PS: code for time, code in run.trace}
    assert run.release == (run.t0 - REF_PS // 2, 0), "divider not released on a falling clk_ref edge"
    return run


@cocotb.test()
async def outputs_known_after_reset(dut):
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert not unknown_outputs(dut), f"unknown in reset: {unknown_outputs(dut)}"

    start_clocks(dut)
    await reset(dut)
    for _ in range(80):
        await RisingEdge(dut.clk125)
        assert not unknown_outputs(dut), f"unknown after reset: {unknown_outputs(dut)}"
    assert dut.bias_en.value == 1
    assert dut.tail_fast.value == 1 and dut.div_rst_n.value == 0, "divider released before tail_fast fell"
    await FallingEdge(dut.tail_fast)
    await Timer(8 * REF_PS, unit="ps")
    assert dut.div_rst_n.value == 1
    assert int(dut.pvt.value) == 16 and int(dut.acq.value) == 10
    assert dut.locked.value == 0 and dut.no_band.value == 0


@cocotb.test()
async def tail_filter_bypass(dut):
    # tail_fast holds the DCO's tail filter bypassed from reset for 127
    # reference cycles after the synchronised release, then stays low.
    start_clocks(dut)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert dut.tail_fast.value == 1, "tail filter not bypassed in reset"
    await reset(dut)
    trace = []
    for _ in range(200):
        await RisingEdge(dut.clk_ref)
        await Timer(CLOCK_TO_Q_PS, unit="ps")
        trace.append(int(dut.tail_fast.value))
    high = sum(trace)
    assert 127 <= high <= 129, f"tail_fast high for {high} reference cycles after reset, expected 127 to 129"
    assert trace == [1] * high + [0] * (len(trace) - high), "tail_fast rose again"


# Kick of each gear in units, as the reset gains give it: two units in track
# fast, half a unit in track mid, and in the final gear an eighth through the
# modulator or, in integer mode, one unit for one slot every second cycle
FIRST_STEP = {GEAR_FAST: 2, GEAR_MID: 1, GEAR_FINE: 1}


@cocotb.test()
async def first_step(dut):
    # From the 8.0 preset, a first decision of 0 lowers the code exactly D
    # reference cycles after it in every gear, and nothing acts before it
    # although early was 1 all along. The integer mode's quarter-unit kick
    # acts in every second cycle, so its first step lands D or D + 1 cycles
    # after the first decision.
    start_clocks(dut)
    for dither, gear, delay in CASES:
        run = await loop_run(dut, [0] * 8, dither, gear)
        step = 2 * delay
        expected = PRESET_CODE - FIRST_STEP[gear]
        label = f"dither {dither} gear {gear}"
        for j in range(-4, step):
            assert run.samples[j] == PRESET_CODE, f"{label}: code {run.samples[j]} at slot {j}, before the step"
        if not dither and gear == GEAR_FINE and run.samples[step] == PRESET_CODE:
            step += 2
            assert run.samples[step - 1] == PRESET_CODE, f"{label}: code {run.samples[step - 1]} before the step"
        assert run.samples[step] == expected, (
            f"{label}: code {run.samples[step]} at slot {step}, expected {expected}")


async def flipped_pair(dut, decisions, k, dither, gear):
    """Two runs that differ only in decision k, the one with early 0 first."""
    decisions = decisions.copy()
    decisions[k] = 0
    flipped = decisions.copy()
    flipped[k] = 1
    low = await loop_run(dut, decisions, dither, gear)
    high = await loop_run(dut, flipped, dither, gear)
    return low, high


@cocotb.test()
async def flipped_decision(dut):
    # Two runs that differ only in decision k must give the same codes up to
    # D reference cycles after it, and then a larger code in the run where
    # early was 1 (the DCO must slow down).
    rng = random.Random(7)
    decisions = [rng.randint(0, 1) for _ in range(40)]
    k = 14
    start_clocks(dut)
    for dither, gear, delay in CASES:
        low, high = await flipped_pair(dut, decisions, k, dither, gear)
        step = 2 * (k + delay)
        label = f"dither {dither} gear {gear}"
        for j in range(-4, step):
            assert low.samples[j] == high.samples[j], f"{label}: codes differ at slot {j}, before the step"
        difference = [high.samples[j] - low.samples[j] for j in (step, step + 1)]
        if dither and gear == GEAR_FAST:
            assert difference == [4, 4], f"{label}: kick {difference}, expected [4, 4]"
        elif dither and gear == GEAR_MID:
            assert difference == [1, 1], f"{label}: kick {difference}, expected [1, 1]"
        elif dither:
            assert difference[0] in (0, 1), f"{label}: first difference {difference[0]}"
        elif gear == GEAR_FAST:
            assert min(difference) >= 4, f"{label}: kick {difference}, expected 4 or more"
        elif gear == GEAR_MID:
            assert difference[0] >= 2 and difference[1] >= 0, f"{label}: kick {difference}"
        else:
            # The quarter-unit kick acts in every second cycle: of two
            # neighbouring decisions exactly one moves the first slot by two
            # units (one up against one down), and the other moves nothing then.
            other_low, other_high = await flipped_pair(dut, decisions, k + 1, dither, gear)
            other = [other_high.samples[j] - other_low.samples[j] for j in (step + 2, step + 3)]
            assert sorted([difference, other]) == [[0, 0], [2, 0]], f"{label}: kicks {difference} and {other}"
            if difference == [0, 0]:
                low, high, step = other_low, other_high, step + 2
        if dither and gear == GEAR_FAST:
            # The integral differs by 2 Ki = 1/8 unit from slot 2k + 4 on. Over
            # 32 slots that is 4 units of code, and the modulator can move the
            # sum by at most 3.5 units either way.
            total = sum(high.samples[j] - low.samples[j] for j in range(step + 2, step + 34))
            assert 1 <= total <= 7, f"{label}: integral adds {total} units over 32 slots, expected 4"
        later = [high.samples[j] - low.samples[j] for j in range(step, step + 16)]
        first = next((d for d in later if d != 0), None)
        assert first is not None and first > 0, f"{label}: differences {later}"


@cocotb.test()
async def presets_wait_for_restart(dut):
    start_clocks(dut)
    await reset_settled(dut)
    await Timer(20 * REF_PS, unit="ps")
    await apb_write(dut, 0x2, 5)
    await apb_write(dut, 0x3, 27)
    await Timer(4 * REF_PS, unit="ps")
    assert int(dut.pvt.value) == 16 and int(dut.acq.value) == 10, "preset applied without restart"
    assert await apb_read(dut, 0x2) == 5
    assert await apb_read(dut, 0x9) == 16

    await apb_write(dut, 0x0, 0b111)
    await FallingEdge(dut.div_rst_n)
    await RisingEdge(dut.div_rst_n)
    assert int(dut.pvt.value) == 5 and int(dut.acq.value) == 27
    assert await apb_read(dut, 0xA) == 27
    assert await apb_read(dut, 0x0) == 0b11


def test_rtl_latency():
    cocotb_runner.check("icarus", "test_rtl_latency", "preset", BUILD / "rtl" / "cocotb", [
        "outputs_known_after_reset", "tail_filter_bypass", "first_step", "flipped_decision",
        "presets_wait_for_restart"])

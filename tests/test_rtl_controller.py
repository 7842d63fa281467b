"""The ctrl RTL against its Python port, edge by edge, on set decisions and closed around the model's plant."""

import functools
import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
import pytest
from cocotb.triggers import RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("THILOQ_BUILD", ROOT / "build")).resolve()
sys.path.insert(0, str(ROOT))

from model import controller as ports, plant, runs  # noqa: E402
from model.controller import Controller  # noqa: E402
from model.params import Parameters, load as load_parameters  # noqa: E402
from thiloq import cocotb_runner, logic  # noqa: E402

REF_PS = 16000
EARLY_DELAY_PS = 200
SAMPLE_PS = 1
COMPARED = ["pvt", "acq", "trk", "div_rst_n", "bias_en", "tail_fast", "locked", "no_band"]
COLD_START = int(os.environ.get("CTRL_COLD_START", "0"))

# The RTL's preset codes, the specification's lock time from cold start, and
# the gear budgets of the acquire and three tracking gears (5, 2.1, 2.1, 3 us)
PRESET_PVT, PRESET_ACQ = 16, 10
LOCK_TIME_PS = 30_000_000
RELOCK_PS = 12_200_000

# Phase error allowed after a small step or an acquisition step in lock, far
# below the 260 ps that a step without the integral's move would drift
PHASE_PS = 50


class Divider:
    """clk125 and div every 8 ns from the divider's release, give or take jitter.

    Edge times are kept exactly (as floats) for the detector, and the edges
    are driven on the nearest picosecond clear of the reference edges."""

    def __init__(self, rng, lag_ps=250, jitter_ps=0):
        self.rng = rng
        self.lag_ps = lag_ps
        self.jitter_ps = jitter_ps
        self.next_edge = None
        self.rising = False
        self.rises = 0
        self.div_edges = []
        # set to stop clk125 and div where they are, as a DCO that stops would
        self.stopped = False

    def half_period(self):
        period = 8000.0
        if self.jitter_ps:
            period += self.rng.randint(-self.jitter_ps, self.jitter_ps)
        return period / 2

    def taken(self, event, time, port):
        if self.stopped:
            self.next_edge = None
            return
        if event == "ref_fall":
            if port.div_rst_n and self.next_edge is None:
                self.rising = False
                self.rises = 0
                self.div_edges = []
                self.next_edge = time + self.lag_ps + self.half_period()
            elif not port.div_rst_n:
                self.next_edge = None
        elif event.startswith("clk125"):
            self.rises += event == "clk125_rise"
            self.rising = event == "clk125_fall"
            self.next_edge += self.half_period()
            if self.rising and self.rises % 2 == 0:
                # the next edge is a rise that div shares
                self.div_edges = self.div_edges[-1:] + [self.next_edge]

    def early(self, time):
        """Detector decision at a rising reference edge: div came first."""
        if not self.div_edges:
            return 1
        nearest = min(self.div_edges, key=lambda edge: abs(edge - time))
        return int(nearest < time)


class ModelLoop:
    """clk125, div and early from the model's own DCO, divider and detector.

    model.plant steps the DCO edge by edge at the period that the bank tables
    give for the present codes, counts 32 edges a divided edge and decides with
    the detector's offset. Here the bench's edges drive it in place of its own
    event loop, with times in seconds from the loop's start."""

    def __init__(self, params, port, cycles, extra_f=0.0):
        self.model = plant.Plant(params, port, plant.Noise.none(params), cycles, extra_capacitance_f=extra_f)
        self.time = 0.0
        self.phase_ps = math.nan

    def _at(self, time_s):
        # A clk125 edge that the bench held clear of a reference edge acts at
        # that edge, so the plant never steps back in time.
        self.time = max(self.time, time_s)
        self.model._advance_to(self.time)
        return self.time

    def _clk125_time(self):
        loop = self.model
        return loop._edge_time(loop.release_index + loop.next_clk125) + loop.clk125_delay

    @property
    def next_edge(self):
        return self._clk125_time() * 1e12 if self.model.divider_running else None

    @property
    def rising(self):
        return self.model.next_clk125 % (2 * plant.CLK125_HALF) == 0

    def early(self, time):
        loop = self.model
        t = self._at(time * 1e-12)
        self.phase_ps = self._phase_error(t)
        return loop._divider_level(t + loop.offset)

    def taken(self, event, time, port):
        loop = self.model
        if event.startswith("clk125"):
            t = self._at(self._clk125_time())
            if self.rising:
                loop.trk_applied = port.trk
            loop.next_clk125 += plant.CLK125_HALF
        else:
            t = self._at(time * 1e-12)
        loop._apply_codes(t)
        if event == "ref_fall":
            loop._divider_reset(t)

    def shift(self, time, hz):
        """The DCO runs hz faster from time (ps) on, with its phase kept."""
        t = self._at(time * 1e-12)
        self.model.frequency_offset += hz
        self.model._change_period(t)

    def _phase_error(self, t):
        """Nearest rising div edge less the reference edge at t, in ps."""
        loop = self.model
        if not loop.divider_running:
            return math.nan
        count = plant._edges_until(loop.state, loop.index, loop.times, loop.white, loop.nominal,
                                   loop.release_index, t - loop.div_delay)
        last = plant.FIRST_DIV_EDGE + plant.DIVIDE * max((count - plant.FIRST_DIV_EDGE) // plant.DIVIDE, 0)
        edges = [loop._edge_time(loop.release_index + number) + loop.div_delay
                 for number in (last, last + plant.DIVIDE)]
        return (min(edges, key=lambda edge: abs(edge - t)) - t) * 1e12


# The RTL's active copies (ctrl_regs outputs) and the port's names for them
ACTIVE_COPIES = {"dither_active": "dither", "integer_delay_active": "integer_delay", "force_active": "force",
                 "shift_changes": "shift_changes", "shift_drift": "shift_drift", "loss_changes": "loss_changes",
                 "rail_step": "rail_step", "count_target": "count_target", "no_band_low": "no_band_low",
                 "no_band_high": "no_band_high", "forced_pvt": "forced_pvt", "forced_acq": "forced_acq",
                 "forced_level": "forced_level", "tail_fast_cycles": "tail_fast_cycles"}


def active_copies(port):
    """The port's active copies by the RTL's names, the gains packed as ctrl_regs packs them."""
    active = port.active
    copies = {rtl: getattr(active, name) for rtl, name in ACTIVE_COPIES.items() if hasattr(active, name)}
    copies["gain_active"] = sum(gain << (7 * row) for row, gain in enumerate(active.gain))
    return copies


class Bench:
    """Drives ctrl and the port with the same edges and compares every output after each."""

    def __init__(self, dut, port, divider):
        self.dut = dut
        self.port = port
        self.divider = divider
        self.now = 0
        self.clk_ref = 0
        self.early = 0
        self.edges = 0
        self.cycle = 0
        self.decision = 1
        self.stuck = None
        self.apb = None
        self.apb_read = None
        self.reads = 0
        self.rise = 0
        self.release = 0

    async def advance(self, time):
        if time > self.now:
            await Timer(time - self.now, unit="ps")
            self.now = time

    def check(self, event):
        dut, port = self.dut, self.port
        for name in COMPARED:
            value = getattr(dut, name).value
            assert value.is_resolvable, f"{event} at {self.now} ps: {name} unknown"
            assert int(value) == getattr(port, name), (
                f"{event} at {self.now} ps, reference cycle {self.cycle}: {name} is {int(value)} "
                f"in the RTL and {getattr(port, name)} in the port")
        for name in ("state", "gear"):
            value = getattr(dut.sequencer, name).value
            assert value.is_resolvable and int(value) == getattr(port, name), (
                f"{event} at {self.now} ps, reference cycle {self.cycle}: {name} is {value} "
                f"in the RTL and {getattr(port, name)} in the port")
        for name, expected in active_copies(port).items():
            value = getattr(dut.registers, name).value
            assert value.is_resolvable and int(value) == expected, (
                f"{event} at {self.now} ps, reference cycle {self.cycle}: the active copy {name} is {value} "
                f"in the RTL and {expected} in the port")
        self.edges += 1

    async def edge(self, time, event):
        await self.advance(time)
        dut, port = self.dut, self.port
        early = self.early
        if event == "ref_rise":
            dut.clk_ref.value = 1
            port.ref_rise(early)
        elif event == "ref_fall":
            dut.clk_ref.value = 0
            port.ref_fall(early)
        elif event == "clk125_rise":
            dut.clk125.value = 1
            port.clk125_rise()
        else:
            dut.clk125.value = 0
            port.clk125_fall(early)
        self.divider.taken(event, time, port)
        await self.advance(time + SAMPLE_PS)
        self.check(event)

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_ref.value = 0
        dut.clk125.value = 1
        dut.early.value = 0
        for name in ("paddr", "pwdata", "psel", "penable", "pwrite"):
            getattr(dut, name).value = 0
        for _ in range(3):
            await self.advance(self.now + REF_PS // 2)
            dut.clk_ref.value = 1
            await self.advance(self.now + REF_PS // 2)
            dut.clk_ref.value = 0
        await self.advance(self.now + 3000)
        dut.rst_n.value = 1
        self.release = self.now
        await self.advance(self.now + 1000)
        # Writes wait for the reset synchroniser
        await self.cycles(2, lambda bench: 1)

    def write(self, address, data):
        """APB write taken at the next rising clk_ref."""
        self.apb = (address, data)

    async def write_each(self, writes, decide=None):
        """One APB write a reference cycle."""
        for address, data in writes:
            self.write(address, data)
            await self.cycles(1, decide or detector)

    def read(self, address):
        """APB read whose setup phase is the next rising clk_ref, checked against the port."""
        self.apb_read = address

    async def cycles(self, count, decide):
        """count reference cycles; decide(bench) gives early after each falling edge."""
        dut, port, divider = self.dut, self.port, self.divider
        for _ in range(count):
            start = self.now - self.now % REF_PS + REF_PS
            fall = start + REF_PS // 2
            end = start + REF_PS
            if self.apb is not None:
                address, data = self.apb
                dut.paddr.value = address
                dut.pwdata.value = data
                dut.psel.value = 1
                dut.penable.value = 1
                dut.pwrite.value = 1
                port.write(address, data)
            expected = None
            if self.apb_read is not None:
                dut.paddr.value = self.apb_read
                dut.psel.value = 1
                dut.penable.value = 0
                dut.pwrite.value = 0
            await self.clk125_until(start)
            if self.apb_read is not None:
                expected = port.read(self.apb_read)
            self.rise = start
            self.decision = divider.early(start)
            await self.edge(start, "ref_rise")
            if expected is not None:
                value = int(dut.prdata.value)
                assert value == expected, (
                    f"read of {self.apb_read:#x} at reference cycle {self.cycle}: {value:#x} from the RTL, "
                    f"{expected:#x} from the port")
                self.apb_read = None
                self.reads += 1
            if self.apb is not None or expected is not None:
                self.apb = None
                dut.psel.value = 0
                dut.penable.value = 0
                dut.pwrite.value = 0
            await self.clk125_until(fall)
            running = divider.next_edge is not None
            await self.edge(fall, "ref_fall")
            if running and divider.next_edge is None:
                dut.clk125.value = 1
            await self.clk125_until(fall + EARLY_DELAY_PS)
            await self.advance(fall + EARLY_DELAY_PS)
            self.early = decide(self)
            dut.early.value = self.early
            await self.clk125_until(end - 10)
            self.cycle += 1

    async def clk125_until(self, time):
        """clk125 edges due before time, none in the 3 ps around a reference edge."""
        divider = self.divider
        while divider.next_edge is not None and divider.next_edge < time - 3:
            edge = max(round(divider.next_edge), self.now + 3)
            await self.edge(edge, "clk125_rise" if divider.rising else "clk125_fall")


def detector(bench):
    return bench.decision if bench.stuck is None else bench.stuck


async def steady_bench(dut, rng, **divider):
    """A bench on the steady divider, just out of reset."""
    bench = Bench(dut, Controller(), Divider(rng, **divider))
    await bench.reset()
    # The divider waits for tail_fast to fall after reset
    while bench.port.tail_fast:
        await bench.cycles(1, detector)
    return bench


def preset_start(integral, gear, dither=1):
    """Writes that restart the loop at a preset integral and gear."""
    return [(ports.PRESET_INT_HI, integral >> 8), (ports.PRESET_INT_LO, integral & 0xFF),
            (ports.PRESET_GEAR, gear), (ports.CONTROL, 0b101 | (dither << 1))]


# Gears and modes compared on random decisions: (gear, dither)
RANDOM_CASES = [(1, 1), (2, 1), (3, 1), (1, 0), (2, 0), (3, 0)]


@cocotb.test()
async def random_decisions_every_gear(dut):
    rng = random.Random(11)
    for gear, dither in RANDOM_CASES:
        integral = rng.randint(4 * 2048, 12 * 2048)
        bench = await steady_bench(dut, rng, jitter_ps=40)
        await bench.write_each(preset_start(integral, gear, dither))
        # Runs of equal decisions reach the integral limits now and then
        state = {"early": 1}

        def decide(b):
            if rng.random() < 0.3:
                state["early"] ^= 1
            return state["early"]

        await bench.cycles(160, decide)
        dut._log.info(f"gear {gear} dither {dither}: {bench.edges} edges agree")


@cocotb.test()
async def integer_kick_slots(dut):
    # Integer mode, final gear, D = 2, from 8.5 units plus a little: the odd
    # half unit fills the first 8 ns slot of every cycle, the half-unit kick
    # lands in that slot only, two reference cycles after its decision.
    # The gain is written to a half-unit kick, where the reset value has a quarter unit.
    rng = random.Random(3)
    integral = 8 * 2048 + 1024 + 128
    bench = await steady_bench(dut, rng)
    await bench.write_each([(ports.INDEX, 4), (ports.DATA, 0x52)] + preset_start(integral, ports.FINE, dither=0))
    codes = []
    decisions = [1] * 6 + [0] + [1] * 10
    first = {}

    def decide(b):
        if b.port.div_rst_n and "cycle" not in first:
            first["cycle"] = b.cycle + 1
        k = b.cycle - first.get("cycle", 10**9)
        return decisions[k] if 0 <= k < len(decisions) else 1

    sample = dut.trk

    async def watch():
        while True:
            await RisingEdge(dut.clk125)
            codes.append((bench.cycle, bin(int(sample.value)).count("1")))

    watcher = cocotb.start_soon(watch())
    await bench.cycles(30, decide)
    watcher.cancel()
    start = first["cycle"]
    trace = [code for cycle, code in codes if cycle >= start][: 2 * 20]
    expected = [9, 8, 9, 8] + [10, 8] * 6 + [8, 8] + [10, 8] * 10
    assert trace[:34] == expected[:34], f"slots {trace[:34]}"


async def slot_codes(dut, bench, writes, decide, cycles):
    """Tracking code at every rising clk125 edge from the divider's release, as (cycle, code)."""
    await bench.write_each(writes)
    codes = []

    async def watch():
        while True:
            await RisingEdge(dut.clk125)
            codes.append((bench.cycle, bin(int(dut.trk.value)).count("1")))

    watcher = cocotb.start_soon(watch())
    await bench.cycles(cycles, decide)
    watcher.cancel()
    return codes


@cocotb.test()
async def integer_quarter_kick(dut):
    # The integer gear's reset Kp of a quarter unit is one unit in the first
    # slot of every second reference cycle: late decisions alternate 8 and 7
    # in the first slot and hold 8 in the second.
    bench = await steady_bench(dut, random.Random(5))
    codes = await slot_codes(dut, bench, preset_start(8 * 2048 + 512, ports.FINE, dither=0),
                             lambda b: 0 if b.port.div_rst_n else 1, 30)
    trace = [code for _, code in codes][8:28]
    assert set(trace[1::2]) == {8} and trace[0::2] in ([7, 8] * 5, [8, 7] * 5), f"slots {trace}"


@cocotb.test()
async def track_fast_kick_saturates(dut):
    # Track fast's two-unit kick at integrals of 1.5 and 14.5 units takes the
    # sum past the ends of the tracking bank, and the code must stay at that
    # end, where a sum without its sign or wider bit wraps to the other end.
    for integral, early, end in ((1.5, 0, 0), (14.5, 1, 16)):
        bench = await steady_bench(dut, random.Random(6))
        codes = await slot_codes(dut, bench, preset_start(int(integral * 2048), ports.FAST),
                                 lambda b, e=early: e, 24)
        kicked = [code for _, code in codes][6:30]
        assert all(abs(code - end) <= 1 for code in kicked), f"integral {integral}: codes {kicked}"
        assert kicked.count(end) >= len(kicked) // 2, f"integral {integral}: codes {kicked}"


@cocotb.test()
async def square_wave_locks(dut):
    # An 18-cycle square wave on early holds the shift rule, so the final
    # gear asserts locked two windows after the release
    bench = await steady_bench(dut, random.Random(13), jitter_ps=20)
    port = bench.port
    await bench.write_each(preset_start(ports.START_INTEGRAL, ports.FINE))
    cycles = []

    def decide(b):
        if b.port.div_rst_n:
            cycles.append(b.cycle)
        return (len(cycles) // 9) % 2

    locked = None
    for cycle in range(200):
        await bench.cycles(1, decide)
        if port.locked and locked is None:
            locked = len(cycles)
    assert locked is not None and 129 <= locked <= 140, f"locked after {locked} decisions"


# Closed around the model's plant

@functools.cache
def parameters():
    return load_parameters(os.environ.get("THILOQ_PARAMS", ROOT / "tests" / "cases" / "model_params_tt.json"))


def scaled_banks(pvt=1.0, acquisition=1.0):
    """The same corner with the PVT and acquisition banks scaled."""
    params = parameters()
    data = json.loads(Path(params.source).read_text())
    data["dco"]["c_pvt_f"] = [pvt * value for value in data["dco"]["c_pvt_f"]]
    data["dco"]["c_acq_f"] = [acquisition * value for value in data["dco"]["c_acq_f"]]
    return Parameters(data, f"{params.source} (PVT bank x{pvt:g}, acquisition bank x{acquisition:g})")


def extra_at(frequency, pvt, acq=PRESET_ACQ, units=8, params=None):
    """Capacitance to add so that the DCO runs at frequency at these codes (pvt may be fractional)."""
    params = params or parameters()
    target = 1.0 / (params.dco["l_h"] * (2 * math.pi * frequency) ** 2)
    whole = math.floor(pvt)
    below, above = (params.capacitance(code, acq, (1 << units) - 1) for code in (whole, min(whole + 1, 31)))
    return target - below - (pvt - whole) * (above - below)


def lock_point(level):
    """Capacitance to add so that 2.000 GHz lies level tracking units in at the preset codes."""
    return runs.extra_for_level(parameters(), level, PRESET_PVT, PRESET_ACQ)


def counted(count):
    """DCO frequency whose search window counts count edges (512 at 2.000 GHz)."""
    return count * runs.TARGET_HZ / 512


async def closed_loop(dut, cycles, extra_f=0.0, writes=(), hook=None, params=None):
    """Run the loop around the model's plant; one row of outputs a reference cycle."""
    port = Controller(COLD_START=COLD_START)
    loop = ModelLoop(params or parameters(), port, cycles + len(writes) + 16, extra_f)
    bench = Bench(dut, port, loop)
    await bench.reset()
    await bench.write_each(writes)
    rows = []
    for cycle in range(cycles):
        if hook is not None:
            hook(cycle, bench, loop)
        await bench.cycles(1, detector)
        rows.append(dict(state=port.state, gear=port.gear, pvt=port.pvt, acq=port.acq,
                         locked=port.locked, no_band=port.no_band, div_rst_n=port.div_rst_n,
                         tail_fast=port.tail_fast, bias_en=port.bias_en,
                         count=port.last_count, integral=port.integral, dither=port.active.dither,
                         time=bench.rise - bench.release, phase=loop.phase_ps))
    dut._log.info(f"{bench.edges} edges and {bench.reads} reads agree; {history(rows)}")
    return bench, rows


def history(rows):
    """State, gear, locked and PVT code at each change, as cycle:state/gear/locked/pvt."""
    marks = []
    for k, row in enumerate(rows):
        mark = (row["state"], row["gear"], row["locked"], row["pvt"])
        if not marks or marks[-1][1] != mark:
            marks.append((k, mark))
    return " ".join(f"{k}:{state}/{gear}/{locked}/{pvt}" for k, (state, gear, locked, pvt) in marks)


def first(rows, **match):
    return next((k for k, row in enumerate(rows) if all(row[key] == value for key, value in match.items())),
                None)


def held_lock(rows):
    """First row from which locked holds to the end, or None."""
    lock = None
    for k, row in enumerate(rows):
        if not row["locked"]:
            lock = None
        elif lock is None:
            lock = k
    return lock


def worst_phase(rows):
    return max(abs(row["phase"]) for row in rows)


# Cold starts with the DCO as characterised and a third of a PVT step slower
COLD_START_EXTRA = [0.0, 25e-15]


async def cold_start(dut, dither):
    writes = [] if dither else [(ports.CONTROL, 0b1001)]
    for extra in COLD_START_EXTRA:
        label = f"dither {dither}, {extra * 1e15:g} fF added"
        bench, rows = await closed_loop(dut, 1950, extra, writes)
        lock = held_lock(rows)
        assert lock is not None, f"{label}: no lock"
        assert first(rows, locked=1) == lock, f"{label}: locked fell after cycle {first(rows, locked=1)}"
        assert rows[lock]["time"] <= LOCK_TIME_PS, f"{label}: locked {rows[lock]['time'] / 1e6:.2f} us after reset"
        states = [row["state"] for row in rows]
        assert states[0] == ports.BIAS and ports.SEARCH in states and ports.RUN in states, f"{label}: states"
        gears = [row["gear"] for row in rows if row["state"] == ports.RUN]
        assert gears == sorted(gears), f"{label}: gears out of order: {sorted(set(gears))}"
        assert not any(row["no_band"] for row in rows), f"{label}: no_band"
        assert rows[-1]["dither"] == dither, f"{label}: dither {rows[-1]['dither']} in lock"
        dut._log.info(f"{label}: locked {rows[lock]['time'] / 1e6:.2f} us after reset, PVT {rows[-1]['pvt']}, "
                      f"acquisition {rows[-1]['acq']}")


@cocotb.test()
async def cold_start_dither(dut):
    # Bias, settling, the PVT search, the acquire gear and three tracking
    # gears follow each other, and locked holds from within the lock time on
    await cold_start(dut, 1)


@cocotb.test()
async def cold_start_integer(dut):
    # The same with the dither off from reset on
    await cold_start(dut, 0)


@cocotb.test()
async def no_band_above_range(dut):
    # The DCO too slow at PVT 0: code 0 counts below 507 and no_band rises.
    # With 2.000 GHz in the acquisition bank's reach the loop locks at code 0.
    bench, rows = await closed_loop(dut, 1000, extra_at(counted(504.5), 0))
    last = rows[-1]
    assert last["no_band"] == 1 and last["state"] == ports.NO_BAND and last["pvt"] == 0, f"ends in {last}"
    assert last["count"] < 507
    bench, rows = await closed_loop(dut, 1950, extra_at(counted(511), 0))
    last = rows[-1]
    assert not any(row["no_band"] for row in rows) and last["pvt"] == 0, f"ends in {last}"
    assert 507 <= rows[first(rows, state=ports.HOLD)]["count"] < 512
    assert held_lock(rows) is not None, "no lock at PVT 0"


@cocotb.test()
async def no_band_below_range(dut):
    # The DCO too fast at PVT 31: code 31 counts above 520 and no_band rises.
    # With 2.000 GHz in the acquisition bank's reach the loop locks at code 31.
    bench, rows = await closed_loop(dut, 1000, extra_at(counted(522.5), 31))
    last = rows[-1]
    assert last["no_band"] == 1 and last["state"] == ports.NO_BAND and last["pvt"] == 31, f"ends in {last}"
    assert last["count"] > 520
    bench, rows = await closed_loop(dut, 1950, extra_at(counted(515.5), 31))
    last = rows[-1]
    assert not any(row["no_band"] for row in rows) and last["pvt"] == 31, f"ends in {last}"
    assert held_lock(rows) is not None, "no lock at PVT 31"


@cocotb.test()
async def no_band_beyond_acquisition_reach(dut):
    # Counts that pass the search's thresholds (507 at code 0, 520 at code 31)
    # while 2.000 GHz lies 6 MHz beyond the acquisition bank's reach: the
    # acquisition code sits at its end, there is no PVT code to move to, and
    # no_band must rise.
    missed = []
    for pvt, count in ((0, 507.5), (31, 519.5)):
        bench, rows = await closed_loop(dut, 1800, extra_at(counted(count), pvt))
        acquire = first(rows, state=ports.RUN)
        assert acquire is not None and rows[acquire]["pvt"] == pvt, f"PVT {pvt}: search ended in {rows[-1]}"
        if not rows[-1]["no_band"]:
            missed.append(f"PVT {pvt} with {count} edges: no no_band {len(rows) - acquire} cycles into the "
                          f"acquire gear, acquisition code {rows[-1]['acq']}")
    assert not missed, "; ".join(missed)


@cocotb.test()
async def acquisition_edge_moves_pvt_once(dut):
    # PVT steps of 3 MHz with 2.000 GHz midway between two codes, and an
    # acquisition bank too weak to reach it: after 256 cycles at its edge the
    # PVT code moves one step, and after 256 more no_band rises.
    params = scaled_banks(pvt=0.25, acquisition=0.04)
    bench, rows = await closed_loop(dut, 1600, extra_at(2e9, 17.5, params=params), params=params)
    acquire = first(rows, state=ports.RUN)
    start_pvt = rows[acquire]["pvt"]
    moves = [k for k in range(acquire + 1, len(rows)) if rows[k]["pvt"] != rows[k - 1]["pvt"]]
    assert len(moves) == 1 and abs(rows[moves[0]]["pvt"] - start_pvt) == 1, f"PVT moves {moves}"
    # an acquisition code at 31 (the most capacitance, a DCO still fast) asks for one PVT code
    # more, and one at 0 for one less
    edge = rows[moves[0] - 1]["acq"]
    assert edge in (0, 31) and rows[moves[0]]["pvt"] == start_pvt + (1 if edge == 31 else -1), (
        f"PVT {start_pvt} to {rows[moves[0]]['pvt']} with the acquisition code at {edge}")
    assert rows[moves[0]]["div_rst_n"] == 0, "no divider restart after the PVT step"
    assert rows[-1]["no_band"] == 1 and rows[-1]["state"] == ports.NO_BAND


@cocotb.test()
async def registers_read_back(dut):
    # Every address and table entry reads as the port says, before and after writes
    bench = await steady_bench(dut, random.Random(9), lag_ps=30)
    port = bench.port
    writes = [(0x1, 2), (0x2, 21), (0x3, 13), (0x4, 0x51), (0x5, 0xA7), (0x6, 2), (0x7, 0)]
    for index, data in enumerate([0x35, 0x72, 0x41, 0x20, 0x63, 5, 2, 1, 80, 2, 3, 1, 250, 2, 10]):
        writes += [(0xE, index), (0xF, data)]
    for address in range(16):
        bench.read(address)
        await bench.cycles(1, detector)
    for address, data in writes:
        bench.write(address, data)
        await bench.cycles(1, detector)
        bench.read(address)
        await bench.cycles(1, detector)
    for index in range(18):
        bench.write(0xE, index)
        await bench.cycles(1, detector)
        bench.read(0xF)
        await bench.cycles(1, detector)
    for address in range(16):
        bench.read(address)
        await bench.cycles(1, detector)
    assert bench.reads == 16 + len(writes) + 18 + 16

    # Forced codes, taken at a restart and compared edge by edge
    await bench.write_each([(0x7, 0b111), (0x0, 0b111)])
    await bench.cycles(40, detector)
    assert (port.pvt, port.acq, port.trk) == (21, 13, (1 << 10) - 1)


@cocotb.test()
async def register_writes_while_running(dut):
    # A track mid gain written in the track fast gear is taken at the shift
    # into track mid, never before. Writes in lock change nothing until the
    # restart that takes them, and the loop then locks in integer mode.
    # The gain is written once early changes sign again, because the silent
    # windows of the first pull-in take the registers too. The running gear's
    # own gain is written too, and the bench compares every active copy of the
    # RTL with the port's after every edge.
    seen = {}

    def hook(cycle, bench, loop):
        port = bench.port
        if "write" not in seen and port.gear == ports.FAST and port.changes >= 3:
            seen["write"] = cycle
            bench.write(ports.INDEX, 2)
        if cycle == seen.get("write", -2) + 1:
            bench.write(ports.DATA, 0x42)
        if cycle == seen.get("write", -3) + 2:
            bench.write(ports.INDEX, 1)
        if cycle == seen.get("write", -4) + 3:
            bench.write(ports.DATA, 0x62)
        if cycle > seen.get("write", cycle) + 4 and port.gear == ports.FAST and "mid" not in seen:
            assert port.active.gain[2] == ports.GAIN_RESET[2], "mid gain taken before the shift"
            assert port.active.gain[1] == ports.GAIN_RESET[1], "track fast gain taken while running"
        if port.gear == ports.MID and "mid" not in seen:
            seen["mid"] = cycle
            assert port.active.gain[2] == (4 << 3) | 2
        if port.locked and "lock" not in seen:
            seen["lock"] = cycle
        lock = seen.get("lock")
        if lock is None:
            if cycle % 50 == 0:
                bench.read(ports.STATUS)
            return
        writes = {lock + 20: (ports.CONTROL, 0b0001), lock + 21: (ports.INDEX, ports.SHIFT_CHANGES),
                  lock + 22: (ports.DATA, 4), lock + 23: (ports.INT_DELAY, 1), lock + 24: (ports.INDEX, 4),
                  lock + 25: (ports.DATA, 0x52), lock + 200: (ports.CONTROL, 0b0101)}
        if cycle in writes:
            bench.write(*writes[cycle])
        if lock + 20 < cycle <= lock + 200:
            assert port.locked and port.gear == ports.FINE and port.div_rst_n, f"lock lost at cycle {cycle}"
            assert port.active.dither == 1 and port.active.shift_changes == 3, "a write taken in lock"

    bench, rows = await closed_loop(dut, 1400, lock_point(8.3), hook=hook)
    assert "mid" in seen and "lock" in seen, f"never locked: {seen}"
    restart = first(rows[seen["lock"] + 200:], div_rst_n=0)
    assert restart is not None, "no restart"
    relock = held_lock(rows)
    assert relock is not None and relock > seen["lock"] + 200, "no lock after the restart"
    assert rows[-1]["dither"] == 0


@cocotb.test()
async def gear_shifts_keep_lock(dut):
    # From a preset start in track fast the loop shifts to track mid and to
    # the final gear once each and locks, and no shift looks like a loss
    for dither in (1, 0):
        bench, rows = await closed_loop(dut, 900, lock_point(8.4), preset_start(ports.START_INTEGRAL, ports.FAST,
                                                                               dither))
        running = rows[first(rows, div_rst_n=1):]
        gears = [row["gear"] for row in running]
        assert gears == sorted(gears) and set(gears) == {ports.FAST, ports.MID, ports.FINE}, (
            f"dither {dither}: gears {sorted(set(gears))}, out of order or missing")
        assert all(row["div_rst_n"] and row["state"] == ports.RUN for row in running), f"dither {dither}: restart"
        lock = first(rows, locked=1)
        assert lock is not None and held_lock(rows) == lock, f"dither {dither}: locked fell or never rose"


@cocotb.test()
async def small_step_keeps_divider(dut):
    # Half a unit of frequency step in lock: a silent window sends the loop
    # back to track fast without a divider restart, and it locks again
    step_cycle = 700
    half_unit = parameters().tracking_step_hz(PRESET_PVT, PRESET_ACQ) / 2

    def hook(cycle, bench, loop):
        if cycle == step_cycle:
            loop.shift(bench.now, half_unit)

    bench, rows = await closed_loop(dut, 1500, lock_point(8.0), hook=hook)
    locked = first(rows, locked=1)
    assert locked is not None and locked < step_cycle and rows[step_cycle - 1]["locked"], "not locked at the step"
    after = rows[step_cycle:]
    back = first(after, gear=ports.FAST)
    assert back is not None and not any(row["locked"] for row in after[back:back + 100]), "no silent window"
    assert all(row["div_rst_n"] for row in rows[locked:]), "divider restarted"
    assert after[-1]["locked"] == 1 and after[-1]["acq"] == PRESET_ACQ
    assert worst_phase(after) < PHASE_PS, f"phase reached {worst_phase(after):.1f} ps after the step"
    dut._log.info(f"phase within {worst_phase(after):.1f} ps after the step")


async def tracking_limit(dut, up):
    """A slow drift pushes the tracking integral to its top (up) or bottom: the acquisition code
    steps by one towards that end one reference cycle after the integral moves the other way by
    9 units, locked falls, and the loop locks again with no divider restart."""
    sign = 1 if up else -1
    level = 14.0 if up else 2.0

    def hook(cycle, bench, loop):
        if 600 <= cycle < 1200:
            loop.shift(bench.now, sign * 300.0)

    bench, rows = await closed_loop(dut, 1600, lock_point(level), preset_start(int(level * 2048), ports.FAST), hook)
    assert rows[599]["locked"], "not locked before the drift"
    steps = [k for k in range(1, len(rows)) if rows[k]["acq"] != rows[k - 1]["acq"]]
    assert steps, "acquisition code never stepped"
    step = steps[0]
    # the integral moves at the decision and the acquisition code one reference cycle later, with
    # the tracking word that the DCO's flops take then
    rail = step - 1
    assert rows[step]["acq"] == PRESET_ACQ + sign and rows[rail]["acq"] == PRESET_ACQ
    assert rows[rail]["gear"] == ports.FAST and rows[rail]["locked"] == 0
    if up:
        assert rows[rail - 1]["integral"] >= ports.NEAR_TOP
    else:
        assert rows[rail - 1]["integral"] <= ports.NEAR_BOTTOM
    # 72 eighths of a unit the other way, give or take this decision's step of Ki
    assert abs(rows[rail]["integral"] - (rows[rail - 1]["integral"] - sign * 72 * 256)) <= 256
    assert all(row["div_rst_n"] for row in rows[step - 200:]), "divider restarted"
    assert rows[-1]["locked"] == 1
    worst = worst_phase(rows[step:step + 300])
    assert worst < PHASE_PS, f"phase reached {worst:.1f} ps after the acquisition step"
    dut._log.info(f"phase within {worst:.1f} ps after the acquisition step {'up' if up else 'down'}")


@cocotb.test()
async def tracking_limit_steps_acquisition(dut):
    await tracking_limit(dut, up=True)


@cocotb.test()
async def loss_of_lock_and_relock(dut):
    # early stuck at 1: a silent window, 256 more silent cycles, then loss of
    # lock and a zero-phase restart into the acquire gear at the same PVT
    # code. With the detector working again the loop locks once more.
    stuck_cycle = 700

    def hook(cycle, bench, loop):
        if cycle == stuck_cycle:
            bench.stuck = 1
        if bench.stuck is not None and bench.port.state == ports.HOLD:
            bench.stuck = None

    bench, rows = await closed_loop(dut, 2000, lock_point(8.0), hook=hook)
    assert rows[stuck_cycle - 1]["locked"], "not locked before the detector stuck"
    restart = first(rows[stuck_cycle:], div_rst_n=0)
    assert restart is not None, "no loss of lock"
    restart += stuck_cycle
    assert rows[restart]["state"] == ports.HOLD and rows[restart]["pvt"] == PRESET_PVT
    acquire = first(rows[restart:], state=ports.RUN)
    assert acquire is not None and rows[restart + acquire]["gear"] == ports.ACQUIRE
    silent = first(rows[stuck_cycle:], gear=ports.FAST) + stuck_cycle
    assert restart - silent >= 256, f"loss of lock {restart - silent} cycles after the silent window"
    relock = held_lock(rows)
    assert relock is not None and relock > restart, "no lock after the restart"
    again = rows[relock]["time"] - rows[restart]["time"]
    assert again <= RELOCK_PS, f"locked again {again / 1e6:.2f} us after the restart"
    dut._log.info(f"locked again {again / 1e6:.2f} us after the restart")


@cocotb.test()
async def enable_waits_for_tail_fast(dut):
    # On the default power-up path and after enable goes low and high again,
    # the divider leaves reset only after tail_fast has fallen, so the DCO runs
    # on a settled tail. The loop then locks again.
    off_cycle, on_cycle = 500, 520

    def hook(cycle, bench, loop):
        if cycle == off_cycle:
            bench.write(ports.CONTROL, 0b0010)
        if cycle == on_cycle:
            bench.write(ports.CONTROL, 0b0011)

    bench, rows = await closed_loop(dut, 1100, lock_point(8.0), hook=hook)
    releases = [k for k in range(1, len(rows)) if rows[k]["div_rst_n"] and not rows[k - 1]["div_rst_n"]]
    early = [k for k in releases if rows[k - 1]["tail_fast"] or rows[k]["tail_fast"]]
    assert not early, f"divider released while tail_fast was high at cycles {early} (releases {releases})"
    # The sequencer sees the enable register one cycle after bias_en follows it
    off = [k for k in range(off_cycle, len(rows)) if not rows[k]["bias_en"]]
    running = [k for k in range(off[0] + 1, off[-1] + 1) if rows[k]["div_rst_n"]] if off else []
    assert off and not running, f"divider ran with the bias off (cycles {off[0]} to {off[-1]}) at {running}"
    again = [k for k in releases if k > off[-1]]
    assert again, "no release after enable rose again"
    fast = [k for k in range(off[-1], again[0]) if rows[k]["tail_fast"]]
    assert len(fast) >= 120, f"tail_fast high for {len(fast)} cycles before the release"
    assert rows[-1]["locked"], "no lock after enable rose again"
    dut._log.info(f"releases at cycles {releases}, tail_fast high for {len(fast)} cycles before the second")


# Register rules

# Table entry of the tail filter bypass time, in reference cycles
TAIL_FAST_INDEX = 17


def codes(dut):
    return int(dut.pvt.value), int(dut.acq.value), int(dut.trk.value)


@cocotb.test()
async def forced_codes_hold_while_running(dut):
    # Codes forced at a restart stay as they were taken while the loop runs:
    # preset writes in the run reach the outputs only at the next restart
    bench = await steady_bench(dut, random.Random(17), lag_ps=30)
    await bench.write_each([(ports.PRESET_PVT, 21), (ports.PRESET_ACQ, 13), (ports.PRESET_INT_HI, 0x51),
                            (ports.PRESET_INT_LO, 0xA7), (ports.FORCE, 0b111), (ports.CONTROL, 0b111)])
    await bench.cycles(40, detector)
    taken = codes(dut)
    assert taken == (21, 13, (1 << 10) - 1), f"forced codes {taken}"
    await bench.write_each([(ports.PRESET_PVT, 5), (ports.PRESET_ACQ, 3), (ports.PRESET_INT_HI, 0x20),
                            (ports.PRESET_INT_LO, 0x00)])
    for cycle in range(60):
        await bench.cycles(1, detector)
        assert codes(dut) == taken, f"forced codes moved to {codes(dut)} {cycle + 1} cycles after the writes"
    await bench.write_each([(ports.CONTROL, 0b111)])
    await bench.cycles(40, detector)
    assert codes(dut) == (5, 3, (1 << 4) - 1), f"codes {codes(dut)} after the restart"


@cocotb.test()
async def wide_values_taken_whole(dut):
    # A value wider than one register changes only when its last byte is
    # written: the preset integral at PRESET_INT_LO and the count target and
    # no-band limits at their low bytes. The search would otherwise run with
    # the new high bits on the old low byte.
    bench = await steady_bench(dut, random.Random(19), lag_ps=30)
    registers = dut.registers
    await bench.write_each([(ports.PRESET_INT_HI, 0x30)])
    await bench.cycles(3, detector)
    assert int(registers.preset_integral.value) == 16384, "preset integral taken half-written"
    await bench.write_each([(ports.PRESET_INT_LO, 0x11)])
    await bench.cycles(1, detector)
    assert int(registers.preset_integral.value) == 0x3011
    for high, low, name in ((ports.TARGET_HI, ports.TARGET_LO, "count_target_reg"),
                            (ports.LOW_HI, ports.LOW_LO, "no_band_low_reg"),
                            (ports.HIGH_HI, ports.HIGH_LO, "no_band_high_reg")):
        before = int(getattr(registers, name).value)
        await bench.write_each([(ports.INDEX, high), (ports.DATA, 1)])
        await bench.cycles(3, detector)
        assert int(getattr(registers, name).value) == before, f"{name} taken half-written"
        await bench.write_each([(ports.INDEX, low), (ports.DATA, 0xF3)])
        await bench.cycles(2, detector)
        assert int(getattr(registers, name).value) == 0x1F3, f"{name} is {getattr(registers, name).value}"


@cocotb.test()
async def tail_fast_time_is_a_register(dut):
    # The tail filter bypass lasts the register's count of reference cycles
    # after enable rises, 127 from reset, and the divider waits for its end
    bench = await steady_bench(dut, random.Random(23), lag_ps=30)
    await bench.write_each([(ports.INDEX, TAIL_FAST_INDEX)])
    bench.read(ports.DATA)
    await bench.cycles(1, detector)
    assert int(dut.prdata.value) == 127, f"tail_fast time reads {int(dut.prdata.value)} from reset"
    for count in (60, 200):
        await bench.write_each([(ports.DATA, count), (ports.CONTROL, 0b0010)])
        # counted from the cycle whose rising edge takes enable high again
        bench.write(ports.CONTROL, 0b0011)
        fast = 0
        for _ in range(count + 40):
            await bench.cycles(1, detector)
            fast += int(dut.tail_fast.value)
            assert not (int(dut.tail_fast.value) and int(dut.div_rst_n.value)), "divider ran while tail_fast"
        assert fast == count, f"tail_fast high for {fast} cycles with the register at {count}"
        assert int(dut.div_rst_n.value), "divider still held"


def quiet_trial(bench, alternate):
    """Decisions that alternate for alternate cycles from the release and then stay early."""
    start = {}

    def decide(b):
        if b.port.div_rst_n and "cycle" not in start:
            start["cycle"] = b.cycle
        k = b.cycle - start.get("cycle", 10**9)
        return k % 2 if 0 <= k < alternate else 1
    return decide


@cocotb.test()
async def quiet_timer_holds_at_its_end(dut):
    # Early stuck after a silent window: 256 decisions with no change end in a
    # loss of lock, even when a re-centring of the tracking integral falls on
    # the 256th and puts the loss off by one decision. A timer that wraps puts
    # it off by 256. The preset integral is trimmed, from a first trial, so that
    # a re-centring lands on that decision.
    integral = 11 * 2048
    for trial in range(4):
        bench = await steady_bench(dut, random.Random(29), lag_ps=30)
        port = bench.port
        await bench.write_each(preset_start(integral, ports.FAST))
        decide = quiet_trial(bench, 200)
        silent = rails = loss = None
        rails = []
        for cycle in range(1100):
            timer_before = port.quiet_timer
            integral_before = port.integral
            await bench.cycles(1, decide)
            if silent is None and port.quiet_active:
                silent = cycle
            # a re-centring moves the integral down by RAIL_STEP eighths (9 units) at its decision
            if silent is not None and integral_before - port.integral > 8 * 2048 and port.state == ports.RUN:
                rails.append((cycle, timer_before))
            if silent is not None and port.state == ports.HOLD:
                loss = cycle
                break
        assert silent is not None and rails, f"trial {trial}: silent window at {silent}, re-centrings {rails}"
        hits = [cycle for cycle, timer in rails if timer == 255]
        if hits:
            dut._log.info(f"integral {integral}: silent at {silent}, re-centring at {hits[0]}, loss at {loss}")
            assert loss is not None and loss - silent <= 258, (
                f"loss of lock {None if loss is None else loss - silent} decisions after the silent window")
            return
        # move the re-centring after the 255th quiet decision onto it, one cycle a 1/16 unit
        due = silent + 256
        after = min((cycle for cycle, _ in rails if cycle >= due - 200), key=lambda cycle: abs(cycle - due))
        integral += (after - due) * 128
    assert False, f"no trial put a re-centring on the 256th quiet decision (last integral {integral})"


@cocotb.test()
async def stopped_clk125_counts_nothing(dut):
    # A trial of the PVT search in which clk125 stops counts no edges. A
    # counter cleared only with the divider kept the previous trial's count.
    divider = Divider(random.Random(31), lag_ps=30)
    bench = Bench(dut, Controller(COLD_START=1), divider)
    await bench.reset()
    port = bench.port
    for _ in range(400):
        if port.state == ports.SEARCH and port.bit_index == 3:
            break
        await bench.cycles(1, detector)
    assert port.state == ports.SEARCH and port.bit_index == 3, "the search's second trial never began"
    first_count = int(dut.sequencer.last_count.value)
    assert first_count >= 500, f"the first trial counted {first_count}"
    divider.stopped = True
    for _ in range(200):
        await bench.cycles(1, detector)
        if port.bit_index != 3:
            break
    count = int(dut.sequencer.last_count.value)
    assert port.bit_index == 2 and count == 0, f"the trial without clk125 counted {count} (the first {first_count})"


@cocotb.test()
async def pvt_retry_at_each_band_edge(dut):
    # PVT steps of 3.7 MHz and an acquisition bank that spans half of one.
    # From a preset start in the acquire gear at PVT 16, where the DCO is
    # fast, the acquisition code runs to 31 and the PVT code steps up to 17,
    # where the loop locks. The DCO then speeds up by one PVT step: the loop
    # loses lock, the acquisition code runs to 31 again, and this second
    # band-edge event gets a retry of its own, up to 18, where the loop locks.
    # A retry flag kept from the first event would raise no_band instead. The
    # acquisition_edge_moves_pvt_once case steps the other way.
    params = scaled_banks(pvt=0.25, acquisition=0.04)
    pvt_step = params.frequency(17, PRESET_ACQ, 255) - params.frequency(18, PRESET_ACQ, 255)
    seen = {}

    def hook(cycle, bench, loop):
        if "lock" not in seen and bench.port.locked:
            seen["lock"] = cycle
        if cycle == seen.get("lock", -100) + 50:
            loop.shift(bench.now, pvt_step)

    writes = [(ports.PRESET_PVT, 16)] + preset_start(ports.START_INTEGRAL, ports.ACQUIRE)
    bench, rows = await closed_loop(dut, 4200, extra_at(2e9, 16.9, params=params), writes, hook, params)
    moves = [(k, rows[k - 1]["pvt"], rows[k]["pvt"], rows[k - 1]["acq"])
             for k in range(1, len(rows)) if rows[k]["pvt"] != rows[k - 1]["pvt"]]
    dut._log.info(f"PVT moves (cycle, from, to, acquisition code before): {moves}; {pvt_step / 1e6:.2f} MHz a step")
    assert "lock" in seen, "never locked at PVT 17"
    assert not any(row["no_band"] for row in rows), f"no_band rose at cycle {first(rows, no_band=1)}"
    assert [(old, new, acq) for _, old, new, acq in moves] == [(16, 17, 31), (17, 18, 31)], f"PVT moves {moves}"
    assert moves[0][0] < seen["lock"] < moves[1][0], "the second retry came before the lock"
    assert rows[-1]["locked"] and rows[-1]["pvt"] == 18, f"ends in {rows[-1]}"


@cocotb.test()
async def recentring_phase_hit(dut):
    # A re-centring steps the acquisition code one way and the tracking word
    # RAIL_STEP eighths of a unit the other. The DCO runs one acquisition step
    # off for as long as the two land apart, so the phase hit is that step over
    # 2 GHz times the time between them: 9 ps for a whole reference cycle, and
    # at most 2 ps when the acquisition code waits for the clk125 edge on which
    # the DCO's flops take the new word.
    events = []

    def hook(cycle, bench, loop):
        if not events:
            original = loop.taken

            def taken(event, time, port):
                original(event, time, port)
                events.append((time, event, port.acq, bin(loop.model.trk_applied).count("1")))
            loop.taken = taken
            events.append((bench.now, "start", bench.port.acq, 8))
        if 600 <= cycle < 1200:
            loop.shift(bench.now, 300.0)

    bench, rows = await closed_loop(dut, 1300, lock_point(14.0), preset_start(14 * 2048, ports.FAST), hook)
    changes = [k for k in range(1, len(events)) if events[k][2] != events[k - 1][2] and events[k][1] != "start"]
    assert changes, "the acquisition code never stepped"
    k = changes[0]
    t_acq, acq_before, acq_after = events[k][0], events[k - 1][2], events[k][2]
    jumps = [(time, units - before) for (_, _, _, before), (time, _, _, units) in zip(events, events[1:])
             if abs(units - before) >= 6 and abs(time - t_acq) < 40_000]
    assert jumps, f"no tracking move of 6 units or more within 40 ns of the acquisition step at {t_acq} ps"
    t_trk, moved = min(jumps, key=lambda jump: abs(jump[0] - t_acq))
    params = parameters()
    step_hz = abs(params.frequency(PRESET_PVT, acq_before, 255) - params.frequency(PRESET_PVT, acq_after, 255))
    hit_ps = step_hz / runs.TARGET_HZ * abs(t_trk - t_acq)
    dut._log.info(f"re-centring: acquisition {acq_before} to {acq_after} at {t_acq / 1e3:.3f} ns, tracking word "
                  f"{moved:+d} units at {t_trk / 1e3:.3f} ns; {step_hz / 1e6:.2f} MHz for {abs(t_trk - t_acq) / 1e3:.2f} "
                  f"ns, a phase hit of {hit_ps:.2f} ps")
    assert hit_ps <= 2.0, f"a re-centring's phase hit of {hit_ps:.2f} ps"


@cocotb.test()
async def tracking_limit_steps_acquisition_down(dut):
    # The same with the drift the other way, where the integral reaches its bottom
    await tracking_limit(dut, up=False)


# Cases that the logic bench lists as misses
# Each build's cases in two halves, each in its own build folder, so that the test runs in four processes
@pytest.mark.parametrize("build, half", [(build, half) for build in cocotb_runner.BUILDS for half in (0, 1)])
def test_rtl_controller(build, half):
    cases = logic.tests("icarus", "test_rtl_controller", build)[half::2]
    cocotb_runner.check("icarus", "test_rtl_controller", build,
                        BUILD / "rtl" / f"cocotb_controller_icarus_{build}_{half}", cases)


def test_rtl_controller_verilator():
    for build, tests in (("preset", ["random_decisions_every_gear", "registers_read_back"]),
                         ("cold", ["cold_start_dither"])):
        cocotb_runner.check("verilator", "test_rtl_controller", build,
                            BUILD / "rtl" / f"cocotb_controller_verilator_{build}", tests)

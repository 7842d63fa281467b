"""The ctrl RTL in Icarus against its Python port, edge by edge."""

import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("THILOQ_BUILD", ROOT / "build")).resolve()
sys.path.insert(0, str(ROOT))

from model.controller import Controller  # noqa: E402

REF_PS = 16000
EARLY_DELAY_PS = 200
SAMPLE_PS = 1
COMPARED = ["pvt", "acq", "trk", "div_rst_n", "bias_en", "tail_fast", "locked", "no_band"]


class Divider:
    """clk125 and div from a DCO whose period follows the codes.

    Edge times are kept exactly (as floats) for the detector, and the edges
    are driven on the nearest picosecond clear of the reference edges."""

    def __init__(self, rng, lag_ps=250, jitter_ps=0, frequency=None):
        self.rng = rng
        self.lag_ps = lag_ps
        self.jitter_ps = jitter_ps
        self.frequency = frequency
        self.next_edge = None
        self.level = 1
        self.rises = 0
        self.div_edges = []

    def half_period(self, port):
        if self.frequency is None:
            period = 8000.0
        else:
            period = 16e12 / self.frequency(port)
        if self.jitter_ps:
            period += self.rng.randint(-self.jitter_ps, self.jitter_ps)
        return period / 2

    def release(self, time, port):
        self.level = 1
        self.rises = 0
        self.div_edges = []
        self.next_edge = time + self.lag_ps + self.half_period(port)

    def stop(self):
        self.next_edge = None
        self.level = 1

    def advance(self, port):
        """Edge taken: work out the time of the next one."""
        self.next_edge += self.half_period(port)
        if self.level == 0 and self.rises % 2 == 0:
            # the next edge is a rise that div shares
            self.div_edges = self.div_edges[-1:] + [self.next_edge]

    def early(self, time):
        """Detector decision at a rising reference edge: div came first."""
        if not self.div_edges:
            return 1
        nearest = min(self.div_edges, key=lambda edge: abs(edge - time))
        return int(nearest < time)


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
        await self.advance(self.now + 1000)
        # Writes wait for the reset synchroniser
        await self.cycles(2, lambda bench: 1)

    def write(self, address, data):
        """APB write taken at the next rising clk_ref."""
        self.apb = (address, data)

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
            running = port.div_rst_n
            await self.edge(fall, "ref_fall")
            if port.div_rst_n and not running:
                divider.release(fall, port)
            elif not port.div_rst_n and divider.next_edge is not None:
                divider.stop()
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
            if divider.level:
                divider.level = 0
                await self.edge(edge, "clk125_fall")
            else:
                divider.level = 1
                divider.rises += 1
                await self.edge(edge, "clk125_rise")
            divider.advance(self.port)


def detector(bench):
    return bench.decision if bench.stuck is None else bench.stuck


# Gears and modes compared on random decisions: (gear, dither)
RANDOM_CASES = [(1, 1), (2, 1), (3, 1), (1, 0), (2, 0), (3, 0)]


@cocotb.test()
async def random_decisions_every_gear(dut):
    rng = random.Random(11)
    for gear, dither in RANDOM_CASES:
        integral = rng.randint(4 * 2048, 12 * 2048)
        port = Controller()
        bench = Bench(dut, port, Divider(rng, jitter_ps=40))
        await bench.reset()
        bench.write(0x4, integral >> 8)
        await bench.cycles(1, lambda b: 1)
        bench.write(0x5, integral & 0xFF)
        await bench.cycles(1, lambda b: 1)
        bench.write(0x6, gear)
        await bench.cycles(1, lambda b: 1)
        bench.write(0x0, 0b100 | (dither << 1) | 1)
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
    rng = random.Random(3)
    integral = 8 * 2048 + 1024 + 128
    port = Controller()
    bench = Bench(dut, port, Divider(rng))
    await bench.reset()
    for address, data in ((0x4, integral >> 8), (0x5, integral & 0xFF), (0x6, 3)):
        bench.write(address, data)
        await bench.cycles(1, lambda b: 1)
    bench.write(0x0, 0b101)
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
        from cocotb.triggers import RisingEdge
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


class Dco:
    """DCO frequency from the codes, top is the frequency with every bank out."""

    def __init__(self, top, pvt_step=12e6, acq_step=1.15e6):
        self.top = top
        self.pvt_step = pvt_step
        self.acq_step = acq_step

    def __call__(self, port):
        return (self.top - port.pvt * self.pvt_step - port.acq * self.acq_step
                - bin(port.trk).count("1") * 125e3)


async def closed_loop(dut, top, cycles, writes=(), hook=None, lag_ps=30, **steps):
    """Run the loop around a DCO model; one row of outputs a reference cycle."""
    rng = random.Random(5)
    dco = Dco(top, **steps)
    port = Controller(COLD_START=int(os.environ["CTRL_COLD_START"]))
    bench = Bench(dut, port, Divider(rng, lag_ps=lag_ps, frequency=dco))
    await bench.reset()
    for address, data in writes:
        bench.write(address, data)
        await bench.cycles(1, detector)
    rows = []
    for cycle in range(cycles):
        if hook is not None:
            hook(cycle, bench, dco)
        await bench.cycles(1, detector)
        rows.append(dict(state=port.state, gear=port.gear, pvt=port.pvt, acq=port.acq,
                         locked=port.locked, no_band=port.no_band, div_rst_n=port.div_rst_n,
                         count=port.last_count, integral=port.integral))
    dut._log.info(f"top {top / 1e9:.4f} GHz: {bench.edges} edges and {bench.reads} reads agree")
    return bench, rows


def first(rows, **match):
    return next((k for k, row in enumerate(rows) if all(row[key] == value for key, value in match.items())),
                None)


# A preset start in the final gear at 8.0 units, with the DCO at 2.000 GHz there
LOCKED_TOP = 2e9 + 16 * 12e6 + 10 * 1.15e6 + 8 * 125e3


def final_gear_start(integral=16384):
    return [(0x4, integral >> 8), (0x5, integral & 0xFF), (0x6, 3), (0x0, 0b111)]


@cocotb.test()
async def square_wave_locks(dut):
    # An 18-cycle square wave on early holds the shift rule, so the final
    # gear asserts locked two windows after the release
    rng = random.Random(13)
    port = Controller()
    bench = Bench(dut, port, Divider(rng, jitter_ps=20))
    await bench.reset()
    for address, data in final_gear_start():
        bench.write(address, data)
        await bench.cycles(1, lambda b: 1)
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


@cocotb.test()
async def cold_start_locks(dut):
    # The search, the acquire gear and three tracking gears follow each
    # other and the loop locks
    for top in (2.2e9, 2.13e9, 2.31e9):
        bench, rows = await closed_loop(dut, top, 1900)
        lock = first(rows, locked=1)
        assert lock is not None, f"no lock with the DCO top at {top / 1e9} GHz"
        states = [row["state"] for row in rows]
        assert states[0] == 1 and 3 in states and 5 in states
        gears = [row["gear"] for row in rows if row["state"] == 5]
        assert gears == sorted(gears), f"gears out of order: {sorted(set(gears))}"
        assert not any(row["no_band"] for row in rows)


@cocotb.test()
async def no_band_above_range(dut):
    # Code 0 counts 505 edges, below 507: no band. At 508 the loop goes on.
    bench, rows = await closed_loop(dut, 1.985e9, 920)
    assert rows[-1]["no_band"] == 1 and rows[-1]["state"] == 6 and rows[-1]["pvt"] == 0
    assert rows[-1]["count"] < 507
    bench, rows = await closed_loop(dut, 1.995e9, 920)
    assert rows[-1]["no_band"] == 0 and rows[-1]["state"] == 5 and rows[-1]["pvt"] == 0
    assert 507 <= rows[-1]["count"] < 512


@cocotb.test()
async def no_band_below_range(dut):
    # Code 31 counts above 520
    bench, rows = await closed_loop(dut, 2.43e9, 800)
    assert rows[-1]["no_band"] == 1 and rows[-1]["pvt"] == 31 and rows[-1]["count"] > 520


@cocotb.test()
async def acquisition_edge_moves_pvt_once(dut):
    # An acquisition bank too weak to reach the target: after 256 cycles at
    # its edge the PVT code moves one step, and after 256 more no_band rises.
    bench, rows = await closed_loop(dut, 2.054e9, 1450, pvt_step=3e6, acq_step=0.05e6)
    acquire = first(rows, state=5)
    start_pvt = rows[acquire]["pvt"]
    moves = [k for k in range(1, len(rows)) if rows[k]["pvt"] != rows[k - 1]["pvt"] and k > acquire]
    assert len(moves) == 1 and abs(rows[moves[0]]["pvt"] - start_pvt) == 1, f"PVT moves {moves}"
    assert rows[moves[0]]["div_rst_n"] == 0, "no divider restart after the PVT step"
    assert rows[-1]["no_band"] == 1 and rows[-1]["state"] == 6


@cocotb.test()
async def registers_read_back(dut):
    # Every address and table entry reads as the port says, before and after writes
    rng = random.Random(9)
    dco = Dco(LOCKED_TOP)
    port = Controller()
    bench = Bench(dut, port, Divider(rng, lag_ps=30, frequency=dco))
    await bench.reset()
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
    for address, data in ((0x7, 0b111), (0x0, 0b111)):
        bench.write(address, data)
        await bench.cycles(1, detector)
    await bench.cycles(40, detector)
    assert (port.pvt, port.acq, port.trk) == (21, 13, (1 << 10) - 1)


@cocotb.test()
async def gains_wait_for_the_shift(dut):
    # A new track mid gain written in the track fast gear is taken at the
    # shift into track mid, never before
    seen = {}

    def hook(cycle, bench, dco):
        port = bench.port
        if cycle == 10:
            bench.write(0xE, 2)
        if cycle == 11:
            bench.write(0xF, 0x42)
        if cycle > 12 and port.gear == 1:
            assert port.active.gain[2] == 0x16, "mid gain taken before the shift"
        if port.gear == 2 and "mid" not in seen:
            seen["mid"] = cycle
            assert port.active.gain[2] == (4 << 2) | 2
        if cycle % 50 == 0:
            bench.read(0x8)

    bench, rows = await closed_loop(dut, LOCKED_TOP, 400, hook=hook)
    assert "mid" in seen, "never shifted to track mid"


@cocotb.test()
async def small_step_keeps_divider(dut):
    # Half a unit of frequency step in lock: a silent window sends the loop
    # back to track fast without a divider restart, and it locks again
    def hook(cycle, bench, dco):
        if cycle == 450:
            dco.top += 62.5e3

    bench, rows = await closed_loop(dut, LOCKED_TOP, 900, writes=final_gear_start(), hook=hook)
    locked = first(rows, locked=1)
    assert locked is not None and locked < 450
    after = rows[450:]
    back = first(after, gear=1)
    assert back is not None and not any(row["locked"] for row in after[back:back + 100])
    assert all(row["div_rst_n"] for row in rows[locked:]), "divider restarted"
    assert after[-1]["locked"] == 1 and after[-1]["acq"] == 10


@cocotb.test()
async def tracking_limit_steps_acquisition(dut):
    # A slow drift pushes the tracking integral to its top: the acquisition
    # code steps up by one, the integral comes down by 9 units in the same
    # cycle, and the loop locks again without a divider restart
    def hook(cycle, bench, dco):
        if 400 <= cycle < 1000:
            dco.top += 300.0

    bench, rows = await closed_loop(dut, LOCKED_TOP + 6 * 125e3, 1250, writes=final_gear_start(28672), hook=hook)
    steps = [k for k in range(1, len(rows)) if rows[k]["acq"] != rows[k - 1]["acq"]]
    assert steps, "acquisition code never stepped"
    step = steps[0]
    assert rows[step]["acq"] == 11 and rows[step]["gear"] == 1 and rows[step]["locked"] == 0
    assert rows[step - 1]["integral"] >= 29696
    # 72 eighths of a unit down, give or take this decision's step of Ki
    assert abs(rows[step]["integral"] - (rows[step - 1]["integral"] - 72 * 256)) <= 256
    assert all(row["div_rst_n"] for row in rows[step - 200:]), "divider restarted"
    assert rows[-1]["locked"] == 1


@cocotb.test()
async def silent_detector_loses_lock(dut):
    # early stuck at 1: silent window, 256 more silent cycles, then loss of
    # lock and a zero-phase restart into the acquire gear at the same PVT code
    def hook(cycle, bench, dco):
        if cycle == 450:
            bench.stuck = 1

    bench, rows = await closed_loop(dut, LOCKED_TOP, 900, writes=final_gear_start(), hook=hook)
    restart = first(rows[450:], div_rst_n=0)
    assert restart is not None, "no loss of lock"
    restart += 450
    assert rows[restart]["state"] == 4 and rows[restart]["pvt"] == 16
    acquire = first(rows[restart:], state=5)
    assert acquire is not None and rows[restart + acquire]["gear"] == 0
    silent = first(rows[450:], gear=1) + 450
    assert restart - silent >= 256, f"loss of lock {restart - silent} cycles after the silent window"


def run(simulator, name, parameters, tests):
    from cocotb_tools.runner import get_results, get_runner

    # Verilator starts every signal at 0, so without --x-initial-edge the
    # asynchronous resets held low from time 0 never fire.
    arguments = ["-g2012"] if simulator == "icarus" else ["--timing", "--x-initial-edge"]
    build = BUILD / "rtl" / f"cocotb_controller_{simulator}_{name}"
    runner = get_runner(simulator)
    runner.build(
        sources=sorted((ROOT / "rtl").glob("*.sv")),
        hdl_toplevel="ctrl",
        build_dir=build,
        build_args=arguments,
        timescale=("1ps", "1ps"),
        parameters=parameters,
        always=True,
    )
    results = runner.test(
        hdl_toplevel="ctrl",
        test_module="test_rtl_controller",
        testcase=tests,
        test_dir=Path(__file__).parent,
        build_dir=build,
        results_xml=str(build / "results.xml"),
        extra_env={"CTRL_COLD_START": str(parameters.get("COLD_START", 0))},
    )
    count, failures = get_results(results)
    assert count == len(tests) and failures == 0, f"{simulator} {name}: {failures} of {count} cocotb tests failed"


def test_rtl_controller():
    run("icarus", "preset", {}, [
        "random_decisions_every_gear", "integer_kick_slots", "square_wave_locks", "registers_read_back",
        "gains_wait_for_the_shift", "small_step_keeps_divider", "tracking_limit_steps_acquisition",
        "silent_detector_loses_lock"])
    run("icarus", "cold", {"COLD_START": 1}, [
        "cold_start_locks", "no_band_above_range", "no_band_below_range", "acquisition_edge_moves_pvt_once"])


def test_rtl_controller_verilator():
    run("verilator", "preset", {}, ["random_decisions_every_gear", "registers_read_back"])
    run("verilator", "cold", {"COLD_START": 1}, ["cold_start_locks"])

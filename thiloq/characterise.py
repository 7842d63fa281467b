"""Block characterisation for the model, settle, inlock, agree and loop benches.

Run inside a signoff command bench: `python3 -m thiloq.characterise --parts dco,div --out FILE`.
"""

import argparse
import contextlib
import json
import math
import os
import resource
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from thiloq import char_measure as cm
from thiloq import char_tail
from thiloq.spice_runs import ROOT, SimulationError, Workspace, read_columns

PARTS = ("dco", "div", "bbpd", "noise", "tail")
MAX_STEP = 8e-12
SUPPLY_STEP = 0.03
TAIL_STEP = 0.1

# The bias cell feeds the tail in every DCO deck. A current outside this range means that
# its operating point took the cell's off state or the start-up branch's.
IB_RANGE = (50e-6, 200e-6)

# Concurrent ngspice runs. On a machine shared with other work, THILOQ_SPICE_JOBS caps them;
# unset, every run that can go side by side does.
JOBS_VARIABLE = "THILOQ_SPICE_JOBS"

# Start values of the tank's common mode for the pushing runs, per volt of supply and per
# unit change of the tail current (from tt). A poor start drags the frequency for tens of ns.
SUPPLY_COMMON_MODE = 0.9
TAIL_COMMON_MODE = -0.125
START_CODES = {"pvt": 16, "acq": 10, "trk": 8}

# The staircase and the fit runs sit at the PVT code that the start run and the coil's
# inductance point to, and FIT_SPAN codes either side.
COIL_H = 1.0e-9
FIT_SPAN = 2

# fixed-code DCO runs: clk125 rises at 2 ns and falls at 6 ns, so the window sees no clock edge
FIXED_STOP = 10e-9
FIXED_WINDOW = (6.5e-9, 9.95e-9)
FIXED_CLOCK = "v_clock clock_b 0 pulse({vdd} 0 2n 50p 50p 3.95n 8n)"

# pushing runs, shorter: the window sees no clock edge either
PUSH_STOP = 9e-9
PUSH_WINDOW = (6.5e-9, 8.95e-9)

# start run: only its common mode and amplitude are used
START_STOP = 6e-9
START_WINDOW = (3.8e-9, 5.95e-9)
START_COMMON_MODE = 0.57

# Tracking staircase: one cell more at each clock edge, measured between edges. The slot holds
# a whole number of DCO cycles (7 at 2 GHz), because a window that starts half a cycle later in
# every other slot read the cells' switching transient as steps alternating by 20 % on the drawn
# core. The clock stays high for 1.45 ns: the drawn core's flops at ss need more than the
# 0.6 ns that served the schematic (clk125 itself is high for 4 ns).
STAIR_START = 6e-9
STAIR_SLOT = 3.5e-9
STAIR_GUARD = 1.65e-9
STAIR_HIGH = 1.45e-9
STAIR_INPUT = 1.55e-9


class CharacteriseError(Exception):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def log(message):
    print(f"# {message}", flush=True)


_slots = None
_slots_lock = threading.Lock()


def spice_jobs(environ=None):
    """Concurrent ngspice runs allowed, from THILOQ_SPICE_JOBS, or None for no cap."""
    value = (os.environ if environ is None else environ).get(JOBS_VARIABLE, "").strip()
    if not value:
        return None
    try:
        jobs = int(value)
    except ValueError:
        raise CharacteriseError(f"{JOBS_VARIABLE}={value!r} is not a whole number") from None
    if jobs < 1:
        raise CharacteriseError(f"{JOBS_VARIABLE}={value!r} must be 1 or more")
    return jobs


def spice_slot():
    global _slots
    with _slots_lock:
        if _slots is None:
            jobs = spice_jobs()
            _slots = threading.BoundedSemaphore(jobs) if jobs else contextlib.nullcontext()
    return _slots


def simulate(space, name, deck, outputs=()):
    """space.run, holding one of the slots that THILOQ_SPICE_JOBS allows."""
    with spice_slot():
        return space.run(name, deck, outputs)


# DCO decks

def code_drivers(vdd, pvt, acq, trk_sources):
    lines = []
    for bank, code in (("pvt", pvt), ("acq", acq)):
        for bit in range(5):
            level = 0 if code >> bit & 1 else vdd
            lines.append(f"v_{bank}{bit} {bank}{bit}_b 0 dc {level}")
            lines.append(f"x_drive_{bank}{bit} {bank}{bit} {bank}{bit}_b vdd 0 sg13g2_inv_1")
    for cell in range(16):
        lines.append(f"v_trk{cell} trk{cell}_b 0 {trk_sources[cell]}")
        lines.append(f"x_drive_trk{cell} trk{cell} trk{cell}_b vdd 0 sg13g2_inv_1")
    return "\n".join(lines)


def flop_ic(vdd, cells_in):
    lines = []
    for cell in range(16):
        state = 0 if cell < cells_in else vdd
        node = f"xdut.trk{cell}"
        lines.append(f".ic v({node}_xs)={vdd} v({node}_x)={state} v({node}_y)={vdd} "
                     f"v({node}_ys)=0 v({node}_b)={state} v({node}_bs)=0")
    return "\n".join(lines)


def fixture(space, pvt, acq, trk_sources, cells_in, clock_source):
    vdd = space.vdd
    return space.render("dco_fixture.sp", CODE_DRIVERS=code_drivers(vdd, pvt, acq, trk_sources),
                        CLOCK_SOURCE=clock_source, FLOP_IC=flop_ic(vdd, cells_in))


def static_trk(vdd, cells_in):
    return [f"dc {0 if cell < cells_in else vdd}" for cell in range(16)]


def dco_kit(space):
    return space.kit_cells(["sg13g2_inv_1", "sg13g2_inv_2"])


def bank_capacitance(space):
    """Each bank bit's capacitance alone from the .ac admittance at 2 GHz, and every bit in."""
    vdd = space.vdd
    steps = []
    omega = 2 * math.pi * 2e9
    measure = f"ac lin 1 2e9 2e9\nlet c_run = imag(1/(v(tank_p) - v(tank_n)))/{omega!r}"
    for bank in ("pvt", "acq"):
        for bit in range(5):
            steps += [f"alter v_{bank}{bit} dc = 0", measure, f"echo c_{bank}{bit} = $&c_run",
                      "destroy all", f"alter v_{bank}{bit} dc = {vdd}"]
    steps += [f"alter v_{bank}{bit} dc = 0" for bank in ("pvt", "acq") for bit in range(5)]
    steps += [measure, "echo c_in = $&c_run", "destroy all"]
    deck = space.render("dco_ac.sp", KIT_CELLS=dco_kit(space), VCORE=vdd, IPUSH=0,
                        FIXTURE=fixture(space, 0, 0, static_trk(vdd, 0), 0, FIXED_CLOCK),
                        BIT_STEPS="\n".join(steps))
    figures = simulate(space, "dco_ac", deck)
    try:
        c_out = figures["c_out"][0]
        bits = {bank: [figures[f"c_{bank}{bit}"][0] - c_out for bit in range(5)] for bank in ("pvt", "acq")}
        c_in = figures["c_in"][0] - c_out
    except KeyError as missing:
        raise CharacteriseError(f"dco_ac: no figure {missing}") from None
    for bank, values in bits.items():
        if min(values) <= 0:
            raise CharacteriseError(f"dco_ac: a {bank} bit adds no capacitance ({values})")
    return bits, c_in


def dco_run(space, name, pvt, acq, cells_in, common_mode, stop=FIXED_STOP, vcore=None, ipush=0.0,
            trk_sources=None, clock_source=FIXED_CLOCK, kicks="", probes=""):
    vdd = space.vdd
    output = f"{name}.txt"
    deck = space.render("dco_tran.sp", KIT_CELLS=dco_kit(space), VCORE=vcore if vcore is not None else vdd,
                        IPUSH=f"{ipush:.6g}", COMMON_MODE=f"{common_mode:.6g}",
                        FIXTURE=fixture(space, pvt, acq, trk_sources or static_trk(vdd, cells_in),
                                        cells_in, clock_source),
                        KICKS=kicks, STOP=f"{stop:.6g}", OUTPUT=output, PROBES=probes)
    simulate(space, name, deck, [output])
    columns = read_columns(space.path(output))
    if columns["time"][-1] < stop * (1 - 1e-6):
        raise CharacteriseError(f"{name}: the waveform ends at {columns['time'][-1]:.4g} s, before {stop:.4g} s")
    return columns


def bias_current(name, time, sensed, start, stop):
    """Mean current from the bias cell into ib over the window, checked against IB_RANGE."""
    current = cm.window_mean(time, sensed, start, stop)
    if not IB_RANGE[0] <= current <= IB_RANGE[1]:
        raise CharacteriseError(f"{name}: the bias cell gives {current * 1e6:.2f} uA, outside "
                                f"{IB_RANGE[0] * 1e6:.0f} to {IB_RANGE[1] * 1e6:.0f} uA")
    return current


def tank_edges(columns):
    differential = columns["v(tank_p)"] - columns["v(tank_n)"]
    time = columns["time"]
    return (time, differential, cm.crossings(time, differential, 0.0, True),
            cm.crossings(time, differential, 0.0, False))


def fixed_point(space, name, pvt, acq, cells_in, common_mode, window=FIXED_WINDOW, **options):
    """Frequency, amplitude, core current and common mode of one settled run at fixed codes."""
    columns = dco_run(space, name, pvt, acq, cells_in, common_mode, **options)
    time, differential, rises, falls = tank_edges(columns)
    start, stop = window
    bias = bias_current(name, time, columns["i(vsense_ib)"], start, stop)
    result = {
        "f_hz": cm.frequency(rises, falls, start, stop),
        "amp_v": cm.amplitude(time, differential, start, stop),
        "idd_a": -cm.window_mean(time, columns["i(vcore)"], start, stop),
        "common_mode_v": cm.window_mean(time, (columns["v(tank_p)"] + columns["v(tank_n)"]) / 2, start, stop),
        "ib_a": bias + options.get("ipush", 0.0),
    }
    log(f"{name}: pvt {pvt} acq {acq} trk {cells_in}: {result['f_hz'] / 1e9:.6f} GHz, "
        f"{result['amp_v']:.3f} V, {result['idd_a'] * 1e3:.3f} mA, common mode {result['common_mode_v']:.4f} V "
        f"(started at {common_mode:.4f} V), ib {result['ib_a'] * 1e6:.2f} uA")
    return result


def staircase(space, pvt, acq, common_mode):
    """Frequency with 0 to 16 tracking cells in, one more at each clock edge.

    The first two slots hold no cell and the last three every cell, for the drift and the
    switching tail that the staircase fit takes out.
    """
    vdd = space.vdd
    starts = [STAIR_START + slot * STAIR_SLOT for slot in range(20)]
    sources = []
    # each input changes in the guard after the clock falls, so no window holds its kick
    for cell in range(16):
        edge = starts[cell + 1] + STAIR_INPUT
        sources.append(f"pwl(0 {vdd} {edge:.6g} {vdd} {edge + 50e-12:.6g} 0)")
    first = STAIR_START - math.floor(STAIR_START / STAIR_SLOT) * STAIR_SLOT
    clock_source = (f"v_clock clock_b 0 pulse({{vdd}} 0 {first:.6g} 50p 50p "
                    f"{STAIR_HIGH - 50e-12:.6g} {STAIR_SLOT:.6g})")
    stop = starts[-1] + STAIR_SLOT
    columns = dco_run(space, "dco_staircase", pvt, acq, 0, common_mode, stop=stop,
                      trk_sources=sources, clock_source=clock_source)
    _, _, rises, falls = tank_edges(columns)
    measured = [cm.frequency(rises, falls, begin + STAIR_GUARD, begin + STAIR_SLOT - 20e-12) for begin in starts]
    frequencies = cm.staircase_frequencies(measured)
    steps = np.diff(frequencies)
    log("dco_staircase: " + " ".join(f"{step / 1e3:.1f}" for step in steps) + " kHz a cell; drift "
        f"{(measured[1] - measured[0]) / 1e3:+.1f} kHz a slot at the start, {(measured[19] - measured[18]) / 1e3:+.1f} "
        f"at the end, last switching tail {(measured[18] - measured[17]) / 1e3:+.1f} kHz")
    if np.any(steps >= 0):
        raise CharacteriseError("dco_staircase: a tracking cell did not lower the frequency")
    return frequencies


def start_run(space):
    """A short run at the start codes for the tank's common mode in oscillation and its amplitude."""
    return fixed_point(space, "dco_start", START_CODES["pvt"], START_CODES["acq"], START_CODES["trk"],
                       START_COMMON_MODE * space.vdd, stop=START_STOP, window=START_WINDOW)


def dco_part(space, pushing=True):
    """Bank tables, fit and centre codes, and with pushing the supply and tail pushing runs."""
    vdd = space.vdd
    bits, c_in = bank_capacitance(space)
    c_pvt = cm.code_table(bits["pvt"])
    c_acq = cm.code_table(bits["acq"])
    log("bank bits (fF): pvt " + " ".join(f"{value * 1e15:.2f}" for value in bits["pvt"])
        + ", acq " + " ".join(f"{value * 1e15:.3f}" for value in bits["acq"])
        + f", every bit in {c_in * 1e15:.1f} against a sum of {(c_pvt[31] + c_acq[31]) * 1e15:.1f}")

    first = start_run(space)
    common_mode = first["common_mode_v"]

    # The fit runs through points near 2 GHz, where the loop works. The pair's capacitance
    # moves with the amplitude, so one L and one fixed capacitance cannot hold over the whole
    # range: a fit through both range ends missed 2 GHz by 0.4 MHz at tt.
    base = cm.estimated_pvt(first["f_hz"], START_CODES["pvt"], c_pvt, COIL_H)
    acq = START_CODES["acq"]
    log(f"staircase and fit runs at pvt {base} and {FIT_SPAN} codes either side")
    # The staircase and the two fit runs share nothing, so they run side by side.
    with ThreadPoolExecutor(max_workers=3) as pool:
        stair_run = pool.submit(staircase, space, base, acq, common_mode)
        near_runs = {pvt: pool.submit(fixed_point, space, f"dco_pvt{pvt}", pvt, acq, 0, common_mode)
                     for pvt in (base - FIT_SPAN, base + FIT_SPAN)}
        stair = stair_run.result()
        near = {pvt: run.result() for pvt, run in near_runs.items()}
    points = [(c_pvt[base] + c_acq[acq], 0, stair[0])]
    points += [(c_pvt[pvt] + c_acq[acq], 0, run["f_hz"]) for pvt, run in near.items()]
    tank = cm.tank_fit(points, stair)
    dco = {"l_h": tank["l_h"], "c_fixed_f": tank["c_fixed_f"], "c_pvt_f": c_pvt, "c_acq_f": c_acq,
           "c_trk_unit_f": tank["c_trk_unit_f"]}
    centre = cm.centre_codes(dco)
    log(f"fit: L {tank['l_h'] * 1e9:.4f} nH, fixed {tank['c_fixed_f'] * 1e12:.4f} pF, "
        f"tracking cell mean {np.mean(tank['c_trk_unit_f']) * 1e15:.3f} fF; centre {centre}")

    # Anchor the fixed capacitance on a run at the centre codes, where the loop works. The bank
    # bits' .ac capacitance differs a little from their share in oscillation, which left the
    # fit 0.2 MHz off at the major carry of the PVT bank at tt.
    visited = []
    for _ in range(3):
        nominal = fixed_point(space, "dco_centre", centre["pvt"], centre["acq"], centre["trk"], common_mode)
        untrimmed = dco["c_fixed_f"]
        trimmed = (cm.k_value(nominal["f_hz"]) / dco["l_h"]
                             - (cm.k_value(cm.tank_frequency(dco, centre["pvt"], centre["acq"], centre["trk"]))
                                / dco["l_h"] - untrimmed))
        dco["c_fixed_f"] = trimmed
        visited.append((dict(centre), nominal, trimmed))
        log(f"fixed capacitance trimmed by {(trimmed - untrimmed) * 1e15:+.3f} fF to meet the centre run")
        moved = cm.centre_codes(dco)
        if moved == centre:
            break
        if any(moved == earlier for earlier, _, _ in visited):
            # The target lies half-way between two acquisition codes, and each one's run trims the
            # table towards the other: keep the one whose run came nearer the target.
            centre, nominal, trimmed = min(visited, key=lambda item: abs(item[1]["f_hz"] - cm.TARGET_HZ))
            dco["c_fixed_f"] = trimmed
            log(f"the centre runs alternate between two codes; keeping {centre}, "
                f"{(nominal['f_hz'] - cm.TARGET_HZ) / 1e3:+.0f} kHz from the target")
            break
        log(f"the trimmed table moves the centre to {moved}")
        centre = moved
    else:
        raise CharacteriseError("the centre codes did not settle after trimming the fixed capacitance")
    checks = [("dco_staircase", base, acq, 0, stair[0]), ("dco_staircase", base, acq, 8, stair[8]),
              ("dco_staircase", base, acq, 16, stair[16])]
    checks += [(f"dco_pvt{pvt}", pvt, acq, 0, run["f_hz"]) for pvt, run in near.items()]
    checks += [("dco_centre", centre["pvt"], centre["acq"], centre["trk"], nominal["f_hz"])]
    fit = []
    for run, pvt, acq_code, trk, measured in checks:
        table = cm.tank_frequency(dco, pvt, acq_code, trk)
        fit.append({"run": run, "pvt": pvt, "acq": acq_code, "trk": trk, "f_hz": measured, "f_table_hz": table})
        log(f"check {run} ({pvt}, {acq_code}, {trk}): {measured / 1e9:.6f} GHz run, {table / 1e9:.6f} GHz table, "
            f"{(measured - table) / 1e3:+.0f} kHz")

    dco.update({
        "fit": fit,
        "centre": centre,
        "amp_v": nominal["amp_v"],
        "idd_a": nominal["idd_a"],
        "common_mode_v": nominal["common_mode_v"],
        "ib_a": nominal["ib_a"],
    })
    log(f"bias cell into the tail: {nominal['ib_a'] * 1e6:.2f} uA")
    if pushing:
        dco.update(pushing_runs(space, (centre["pvt"], centre["acq"], centre["trk"]), common_mode, nominal["ib_a"]))
    return dco


def pushing_runs(space, codes, common_mode, ib):
    """Supply and tail pushing at the codes, the tail's reference moved by TAIL_STEP of the bias cell's ib."""
    vdd = space.vdd
    # the four pushing runs, side by side
    with ThreadPoolExecutor(max_workers=4) as pool:
        supply = [pool.submit(fixed_point, space, f"dco_supply_{label}", *codes,
                              common_mode + SUPPLY_COMMON_MODE * step, vcore=vdd + step, stop=PUSH_STOP,
                              window=PUSH_WINDOW)
                  for label, step in (("low", -SUPPLY_STEP), ("high", SUPPLY_STEP))]
        tail = [pool.submit(fixed_point, space, f"dco_tail_{label}", *codes, common_mode + TAIL_COMMON_MODE * step,
                            ipush=ib * step, stop=PUSH_STOP, window=PUSH_WINDOW)
                for label, step in (("low", -TAIL_STEP), ("high", TAIL_STEP))]
        supply = [run.result() for run in supply]
        tail = [run.result() for run in tail]
    result = {
        "supply_push_hz_per_v": cm.pushing(vdd - SUPPLY_STEP, supply[0]["f_hz"], vdd + SUPPLY_STEP, supply[1]["f_hz"]),
        "tail_push_hz_per_a": cm.pushing(tail[0]["idd_a"], tail[0]["f_hz"], tail[1]["idd_a"], tail[1]["f_hz"]),
    }
    log(f"pushing: supply {result['supply_push_hz_per_v'] / 1e6:.2f} MHz/V, "
        f"tail {result['tail_push_hz_per_a'] / 1e9:.3f} MHz/mA with ib at {tail[0]['ib_a'] * 1e6:.2f} "
        f"and {tail[1]['ib_a'] * 1e6:.2f} uA")
    return result


# Divider

def div_part(space, amplitude, common_mode):
    vdd = space.vdd
    deck = space.render("div_delay.sp", KIT_CELLS=space.kit_cells(["sg13g2_buf_1"]),
                        SWING=f"{amplitude / 2:.6g}", COMMON_MODE=f"{common_mode:.6g}", OUTPUT="div_delay.txt")
    simulate(space, "div_delay", deck, ["div_delay.txt"])
    columns = read_columns(space.path("div_delay.txt"))
    for name in ("v(tank_p)", "v(tank_n)", "v(div)", "v(clk125)", "v(rst_n)", "v(xdut.q4)"):
        if name not in columns:
            raise CharacteriseError(f"div_delay: no column {name}")
    delays = cm.divider_delays(columns["time"], columns["v(tank_p)"] - columns["v(tank_n)"], columns["v(div)"],
                               columns["v(clk125)"], columns["v(rst_n)"], vdd)
    # the output cell, from the retiming flop's q4 to div
    release = cm.crossings(columns["time"], columns["v(rst_n)"], vdd / 2, True)[-1]
    out_delay = cm.stage_delay(columns["time"], columns["v(xdut.q4)"], columns["v(div)"], vdd, release)
    log(f"div: delay {delays['delay_s'] * 1e12:.1f} ps, clk125 {delays['clk125_delay_s'] * 1e12:.1f} ps, "
        f"output cell {out_delay * 1e12:.1f} ps, first edge {delays['first_delay_s'] * 1e12:.1f} ps, "
        f"driven at {amplitude:.3f} V peak differential")
    return {"delay_s": delays["delay_s"], "clk125_delay_s": delays["clk125_delay_s"], "out_delay_s": out_delay,
            "drive_amp_v": amplitude}


# Detector

BBPD_SPAN = 40e-12
BBPD_SAMPLE_SPAN = 6e-12
BBPD_RESOLUTION = 0.1e-12
BBPD_SAMPLES = 30
# Mismatch samples run three at a time, beside the DCO part when both are asked for. In the
# sign-off run every core is busy anyway, and the planted fault that reruns the model bench
# finds cores to spare. Each is its own ngspice run and deck files, so the figures do not
# depend on the order, and a failed sample still fails the part.
BBPD_WORKERS = 3
# The reference falls at 8.3 ns and the retiming flop takes the decision then.
BBPD_READ = "8.9n"
BBPD_STOP = "8.95n"
# the loop's fixed maximum step, so the threshold is the one that the loop sees
BBPD_MAX_STEP = "8p"


def mismatch_header(space, seed):
    """The corner's header with the kit's mismatch libraries and a fixed seed, as signoff writes for samples."""
    lines = []
    for line in space.header.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and "cornerDIO" not in words[1]:
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        if line.lower().startswith(".option") and "seed=" in line:
            line = " ".join(f"seed={seed}" if word.startswith("seed=") else word for word in line.split())
        lines.append(line)
    if not any("seed=" in line for line in lines):
        lines.append(f".option seed={seed}")
    path = space.path(f"header_seed{seed}.spice")
    path.write_text("\n".join(lines) + "\n")
    return path


BBPD_KIT_CELLS = ["sg13g2_inv_1", "sg13g2_buf_2"]


def bbpd_offset(space, name, header, centre, span, ends, kit_cells=None):
    """Decision threshold at the detector's pins, by bisection of the div edge's skew at its source.

    kit_cells is the include line of the kit cells, written once when samples run side by side.
    """
    halvings = math.ceil(math.log2(2 * span / BBPD_RESOLUTION))
    first_middle = 2 if ends else 0
    if kit_cells is None:
        kit_cells = space.kit_cells(BBPD_KIT_CELLS)
    deck = space.render("bbpd_offset.sp", HEADER=header, KIT_CELLS=kit_cells,
                        LOW=f"{centre - span:.6g}", HIGH=f"{centre + span:.6g}",
                        COUNT=halvings + first_middle, FIRST_MIDDLE=first_middle,
                        STOP=BBPD_STOP, READ=BBPD_READ, MAX_STEP=BBPD_MAX_STEP, VDD=space.vdd)
    figures = simulate(space, name, deck)
    try:
        sources, skews, decisions = figures["source_skew"], figures["pin_skew"], figures["early"]
    except KeyError as missing:
        raise CharacteriseError(f"{name}: no figure {missing}") from None
    count = halvings + first_middle
    if len(skews) != count or len(decisions) != count or len(sources) != count:
        raise CharacteriseError(f"{name}: {len(skews)} decisions, {count} expected")
    # The search is monotonic in the source skew. The latch's kickback moves div's crossing at
    # the pins by up to a few ps, so the threshold is found at the source and moved to the pins
    # by the delay of the two runs that bracket it.
    early = [value > 0.5 for value in decisions]
    threshold = cm.decision_threshold(list(zip(sources, early)), BBPD_RESOLUTION)
    last_early = max((index for index in range(count) if early[index]), key=lambda index: sources[index])
    first_late = min((index for index in range(count) if not early[index]), key=lambda index: sources[index])
    source_to_pin = float(np.mean([skews[index] - sources[index] for index in (last_early, first_late)]))
    return threshold + source_to_pin, source_to_pin


def bbpd_sample(space, seed, header, centre, kit_cells=None):
    """One mismatch sample's threshold.

    A sample whose threshold lies outside the narrow bracket never flips and gets the wide
    one.
    """
    for span in (BBPD_SAMPLE_SPAN, BBPD_SPAN):
        try:
            offset, _ = bbpd_offset(space, f"bbpd_seed{seed}", header, centre, span,
                                    ends=span == BBPD_SPAN, kit_cells=kit_cells)
            return offset
        except cm.FitError as error:
            if span == BBPD_SPAN:
                raise
            log(f"bbpd seed {seed}: {error}; widening the bracket")
    raise CharacteriseError(f"bbpd seed {seed}: no threshold found")


def bbpd_part(space):
    nominal, source_to_pin = bbpd_offset(space, "bbpd_nominal", space.header, 0.0, BBPD_SPAN, ends=True)
    log(f"bbpd nominal offset {nominal * 1e12:.3f} ps")
    kit_cells = space.kit_cells(BBPD_KIT_CELLS)
    seeds = range(1, BBPD_SAMPLES + 1)
    headers = [mismatch_header(space, seed) for seed in seeds]

    def sample(seed, header):
        return bbpd_sample(space, seed, header, nominal - source_to_pin, kit_cells)

    with ThreadPoolExecutor(max_workers=BBPD_WORKERS) as pool:
        samples = np.array(list(pool.map(sample, seeds, headers)))
    log(f"bbpd with mismatch: mean {samples.mean() * 1e12:.3f} ps, sigma {samples.std(ddof=1) * 1e12:.3f} ps, "
        f"from {samples.min() * 1e12:.3f} to {samples.max() * 1e12:.3f} ps")
    return {"offset_s": float(nominal), "offset_mean_s": float(samples.mean()),
            "offset_sigma_s": float(samples.std(ddof=1)), "offset_samples": len(samples),
            "resolution_s": BBPD_RESOLUTION}


# Noise

KICK_COUNT = 20
KICK_CURRENT = 5e-3
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
KICK_START = 6.5e-9
KICK_GUARD = 0.3e-9
BIAS_POINTS = 6
OFFSET_HZ = 1e6


def kick_schedule(period):
    """Kick times spread over the cycle: each gap is three periods and a golden-ratio fraction of one."""
    fraction = (math.sqrt(5) - 1) / 2
    gap = period * (3 + fraction)
    return [KICK_START + index * gap for index in range(KICK_COUNT)]


def noise_part(space, dco):
    vdd = space.vdd
    codes = (dco["centre"]["pvt"], dco["centre"]["acq"], dco["centre"]["trk"])
    period = 1 / cm.tank_frequency(dco, *codes)
    starts = kick_schedule(period)
    charge = KICK_CURRENT * (KICK_WIDTH + KICK_EDGE)
    sources = [f"i_kick{index} tank_n tank_p pulse(0 {KICK_CURRENT} {start:.6g} {KICK_EDGE} {KICK_EDGE} "
               f"{KICK_WIDTH} 1)" for index, start in enumerate(starts)]
    stop = starts[-1] + 4 * period
    # one clock edge at the start only, so that no flop kicks the tank among the charge kicks
    clock_source = "v_clock clock_b 0 pulse({vdd} 0 1n 50p 50p 3.95n 1)"
    columns = dco_run(space, "noise_kicks", *codes, dco["common_mode_v"], stop=stop, clock_source=clock_source,
                      kicks="\n".join(sources),
                      probes="v(xdut.gate_left) v(xdut.gate_right) v(xdut.tail)")
    time, differential, rises, falls = tank_edges(columns)
    amplitude = cm.amplitude(time, differential, starts[0] - 2e-9, starts[0])
    capacitance = 1 / (dco["l_h"] * (2 * math.pi / period) ** 2)
    q_max = capacitance * amplitude
    centres = np.array(starts) + KICK_EDGE + KICK_WIDTH / 2
    isf = cm.isf_from_kicks(rises, falls, centres, charge, q_max, KICK_GUARD, starts[0] - 1.5e-9)
    log(f"isf: rms {isf['isf_rms']:.4f}, dc {isf['isf_dc']:+.4f}, fit residual {isf['residual_rms']:.4f} rms "
        f"from {KICK_COUNT} kicks of {charge * 1e15:.1f} fC, q_max {q_max * 1e12:.3f} pC")

    # bias points over half a cycle before the first kick; the other half mirrors it
    rise = rises[(rises > starts[0] - 3 * period) & (rises < starts[0] - period)][0]
    phases = np.array([-math.pi / 2 + math.pi * index / BIAS_POINTS for index in range(BIAS_POINTS)])
    bias_times = rise + (phases + math.pi / 2) / (2 * math.pi) * period
    names = ("v(tank_p)", "v(tank_n)", "v(xdut.gate_left)", "v(xdut.gate_right)")
    bias = [{name: float(np.interp(moment, time, columns[name])) for name in names} for moment in bias_times]
    tail_voltage = cm.window_mean(time, columns["v(xdut.tail)"], starts[0] - 2e-9, starts[0])
    gamma = cm.isf_at(isf["coefficients"], phases)

    groups = {}
    # the bias points' .noise runs and the tail's share nothing, so they run side by side
    with ThreadPoolExecutor(max_workers=len(bias) + 1) as pool:
        points = [pool.submit(tank_noise, space, f"noise_bias{index}", codes, point, OFFSET_HZ, 1 / period)
                  for index, point in enumerate(bias)]
        tail_run = pool.submit(tail_noise, space, codes, tail_voltage)
        for run in points:
            for group, value in run.result().items():
                groups.setdefault(group, []).append(value)
        tail_density = tail_run.result()
    sources = []
    l_by_source = {}
    total = 0.0
    for group, values in groups.items():
        white = cm.weighted_density(gamma, [value["white"] for value in values], isf["isf_rms"])
        flicker = cm.weighted_density(gamma, [value["flicker"] for value in values], isf["isf_rms"])
        sources.append({"name": group, "white_a2_hz": white, "flicker_a2": flicker})
        ratio = cm.source_phase_noise(isf["isf_rms"], isf["isf_dc"], white, flicker, q_max, OFFSET_HZ)
        l_by_source[group] = cm.dbc(ratio)
        total += ratio

    tail_ratio = cm.tail_phase_noise(dco["tail_push_hz_per_a"], tail_density["at_offset_a2_hz"], OFFSET_HZ)
    l_by_source["tail_pushing"] = cm.dbc(tail_ratio)
    total += tail_ratio
    for group, value in l_by_source.items():
        log(f"L(1 MHz) {group}: {value:.1f} dBc/Hz")
    return {"isf_rms": isf["isf_rms"], "isf_dc": isf["isf_dc"], "isf_residual": isf["residual_rms"],
            "q_max_c": q_max, "kicks": KICK_COUNT,
            "sources": sources, "tail_a2_hz_1mhz": tail_density["at_offset_a2_hz"],
            "tail_white_a2_hz": tail_density["white_a2_hz"], "tail_flicker_a2": tail_density["flicker_a2"],
            "l_1mhz_dbc_hz": {"total": cm.dbc(total), "by_source": l_by_source}}


# The bias cell's own devices, each of which can move the current into the tail's diode.
# Its enable inverter sits at a rail and is left to "other".
BIAS_DEVICES = [
    "n.xbias.x_mn_diode.nsg13_lv_nmos", "n.xbias.x_mn_wide.nsg13_lv_nmos", "n.xbias.x_res.nr1",
    "n.xbias.x_mp_diode.nsg13_lv_pmos", "n.xbias.x_mp_mirror.nsg13_lv_pmos", "r.xbias.x_cfilt.r1",
    "n.xbias.x_mp_copy.nsg13_lv_pmos", "n.xbias.x_mn_vgs.nsg13_lv_nmos", "n.xbias.x_mn_follow.nsg13_lv_nmos",
    "n.xbias.x_rvgs.nr1", "n.xbias.x_mp_cdiode.nsg13_lv_pmos", "r.xbias.x_ccomp.r1",
    "n.xbias.x_mp_out_ptat.nsg13_lv_pmos", "n.xbias.x_mp_out_ctat.nsg13_lv_pmos",
    "n.xbias.x_mp_weak.nsg13_lv_pmos", "n.xbias.x_mn_sense.nsg13_lv_nmos", "n.xbias.x_mn_kick.nsg13_lv_nmos",
    "n.xbias.x_mn_kickoff.nsg13_lv_nmos", "n.xbias.x_mp_off.nsg13_lv_pmos", "n.xbias.x_mn_off.nsg13_lv_nmos",
    "n.xbias.x_mn_coff.nsg13_lv_nmos", "n.xbias.x_mp_coff.nsg13_lv_pmos",
]

# noise vectors of each source group; a name that changes makes the run fail, never drop a source
NOISE_GROUPS = {
    "pair": ["n.xdut.x_mp_left.nsg13_lv_pmos", "n.xdut.x_mp_right.nsg13_lv_pmos",
             "n.xdut.x_mn_left.nsg13_lv_nmos", "n.xdut.x_mn_right.nsg13_lv_nmos"],
    "tail": ["n.xdut.x_mn_tail.nsg13_lv_nmos", "n.xdut.x_mn_ref.nsg13_lv_nmos", "n.xdut.x_rfilter.nr1",
             *[f"r.xdut.x_cfilter{k}.r1" for k in range(9)], "n.xdut.x_mn_fast.nsg13_lv_nmos", *BIAS_DEVICES],
    "coil": ["r.xcoil.r_coil", "r.xcoil.r_sub_p", "r.xcoil.r_sub_n"],
}


def noise_vectors():
    return " ".join(["onoise_spectrum"] + [f"onoise_{name}" for names in NOISE_GROUPS.values() for name in names])


def group_densities(columns, scale):
    """Output noise density of each group, and of everything else, times scale."""
    missing = [name for names in NOISE_GROUPS.values() for name in names if f"onoise_{name}" not in columns]
    if "onoise_spectrum" not in columns or missing:
        raise CharacteriseError("the noise output lacks " + ", ".join(missing or ["onoise_spectrum"]))
    total = np.asarray(columns["onoise_spectrum"]) ** 2
    groups = {}
    for group, names in NOISE_GROUPS.items():
        groups[group] = sum(np.asarray(columns[f"onoise_{name}"]) ** 2 for name in names)
    groups["other"] = np.clip(total - sum(groups.values()), 0, None)
    return {group: density * scale for group, density in groups.items()}


def noise_fixture(space, codes):
    vdd = space.vdd
    pvt, acq, cells_in = codes
    return fixture(space, pvt, acq, static_trk(vdd, cells_in), cells_in, "v_clock clock_b 0 dc {vdd}")


def noise_columns(space, name, output):
    columns = read_columns(space.path(output), min_rows=1)
    if "onoise_spectrum" not in columns:
        raise CharacteriseError(f"{name}: {output} holds no output noise")
    return columns


def tank_noise(space, name, codes, point, offset, carrier):
    """Differential current noise into the tank, by source group, with the core held at one bias point."""
    holds = "\n".join([
        f"vhold_p hold_p 0 dc {point['v(tank_p)']:.6g} ac 1",
        "vsense_p hold_p tank_p dc 0",
        f"vhold_n hold_n 0 dc {point['v(tank_n)']:.6g}",
        "vsense_n hold_n tank_n dc 0",
        "h_p diff_p 0 vsense_p 1",
        "h_n diff_n 0 vsense_n 1",
        f"vgate_left xdut.gate_left 0 dc {point['v(xdut.gate_left)']:.6g}",
        f"vgate_right xdut.gate_right 0 dc {point['v(xdut.gate_right)']:.6g}",
    ])
    sweeps = "\n".join([
        "noise v(diff_p, diff_n) vhold_p dec 2 1e3 1e7 1", "setplot noise1",
        f"wrdata {name}_low.txt {noise_vectors()}",
        f"noise v(diff_p, diff_n) vhold_p lin 1 {carrier:.6g} {carrier:.6g} 1", "setplot noise3",
        f"wrdata {name}_carrier.txt {noise_vectors()}"])
    deck = space.render("dco_noise.sp", KIT_CELLS=dco_kit(space), VCORE=space.vdd, IPUSH=0,
                        FIXTURE=noise_fixture(space, codes), HOLDS=holds, SWEEPS=sweeps)
    simulate(space, name, deck, [f"{name}_low.txt", f"{name}_carrier.txt"])
    low = noise_columns(space, name, f"{name}_low.txt")
    high = noise_columns(space, name, f"{name}_carrier.txt")
    # the output is i_p - i_n in volts, and (i_p - i_n) / 2 is the differential current into the tank
    low_groups = group_densities(low, 0.25)
    high_groups = group_densities(high, 0.25)
    fits = {}
    for group in low_groups:
        density = low_groups[group]
        flicker = cm.white_flicker(low["frequency"], density)[1] if np.all(density > 0) else 0.0
        fits[group] = {"white": float(high_groups[group][0]), "flicker": flicker}
    return fits


def tail_noise(space, codes, tail_voltage):
    """White (A^2/Hz) and flicker (A^2) noise of the tail device's current, from the tail path alone (device,
    filter, mirror, bias cell), fitted over 1 kHz to 10 MHz.

    The tail node is held at its mean in oscillation. The held node also takes the pair's current
    as the replica moves the pair's gates, which the tail device would block, so only the tail
    path's own sources are summed.
    """
    holds = "\n".join([f"vhold_tail hold_tail 0 dc {tail_voltage:.6g} ac 1",
                       "vsense_tail hold_tail xdut.tail dc 0", "h_tail tail_sense 0 vsense_tail 1"])
    sweeps = "\n".join(["noise v(tail_sense) vhold_tail dec 2 1e3 1e7 1",
                         "setplot noise1", f"wrdata noise_tail.txt {noise_vectors()}"])
    deck = space.render("dco_noise.sp", KIT_CELLS=dco_kit(space), VCORE=space.vdd, IPUSH=0,
                        FIXTURE=noise_fixture(space, codes), HOLDS=holds, SWEEPS=sweeps)
    simulate(space, "noise_tail", deck, ["noise_tail.txt"])
    columns = noise_columns(space, "noise_tail", "noise_tail.txt")
    density = np.asarray(group_densities(columns, 1.0)["tail"], dtype=float)
    white, flicker = cm.white_flicker(columns["frequency"], density)
    at_offset = white + flicker / OFFSET_HZ
    log(f"tail current noise at 1 MHz: {math.sqrt(at_offset) * 1e12:.1f} pA/rtHz from the tail path "
        f"({math.sqrt(white) * 1e12:.1f} white, flicker corner {flicker / white / 1e3 if white else math.inf:.1f} kHz)")
    return {"white_a2_hz": white, "flicker_a2": flicker, "at_offset_a2_hz": at_offset}


# Parameters file

def corner_fields():
    env = os.environ
    try:
        return {"corner": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"],
                "temp_c": float(env["SIGNOFF_TEMP"]), "vdd_v": float(env["SIGNOFF_VDD"])}
    except (KeyError, ValueError) as error:
        raise CharacteriseError(f"corner unknown: {error}") from None


def characterise(parts, space, pushing=True):
    """The parts asked for, each run in space's folder; pushing=False leaves out the DCO's pushing runs."""
    params = {"schema": 1, **corner_fields(), "source": "schematic", "max_step_s": MAX_STEP}
    if "noise" in parts and not pushing:
        raise CharacteriseError("the noise part needs the DCO's tail pushing")
    with ThreadPoolExecutor(max_workers=2) as beside:
        # The detector's part shares nothing with the others, so it runs beside them, and the
        # noise part, which needs the DCO part alone, runs beside the divider's.
        bbpd = beside.submit(bbpd_part, space) if "bbpd" in parts else None
        noise = []

        def start_noise(dco):
            noise.append(beside.submit(noise_part, space, dco))

        characterise_tank(parts, space, params, start_noise if "noise" in parts else None, pushing)
        if "noise" in parts:
            if not noise:
                raise CharacteriseError("the noise part needs the dco part in the same run")
            params["noise"] = noise[0].result()
        if bbpd is not None:
            params["bbpd"] = bbpd.result()
            log(f"bbpd part done at {cpu_seconds():.1f} s of CPU")
    # The tail's settling after tail_fast, for the model's cold start, from the tail bench's deck
    if "tail" in parts:
        try:
            params["tail"] = char_tail.tail_part(space)
        except char_tail.TailError as error:
            raise CharacteriseError(str(error)) from None
        log(f"tail part done at {cpu_seconds():.1f} s of CPU")
    return params


def characterise_tank(parts, space, params, after_dco=None, pushing=True):
    """The DCO and divider parts, into params; after_dco, when given, gets the DCO part first."""
    dco = None
    if "dco" in parts:
        dco = dco_part(space, pushing)
        params["dco"] = dco
        log(f"dco part done at {cpu_seconds():.1f} s of CPU")
        if after_dco is not None:
            after_dco(dco)
    if "div" in parts:
        if dco is None:
            start = start_run(space)
            drive = {"amp_v": start["amp_v"], "common_mode_v": start["common_mode_v"]}
        else:
            drive = dco
        params["div"] = div_part(space, drive["amp_v"], drive["common_mode_v"])
        log(f"div part done at {cpu_seconds():.1f} s of CPU")


def summary(params):
    """The main numbers of a parameters file, as figures for the bench's log."""
    figures = {}
    dco = params.get("dco")
    if dco:
        codes = dco["centre"]
        centre_hz = cm.tank_frequency(dco, codes["pvt"], codes["acq"], codes["trk"])
        unit_hz = centre_hz - cm.tank_frequency(dco, codes["pvt"], codes["acq"], codes["trk"] + 1)
        near = [abs(point["f_hz"] - point["f_table_hz"]) for point in dco["fit"]]
        figures.update({
            "dco_l_nh": dco["l_h"] * 1e9, "dco_c_fixed_pf": dco["c_fixed_f"] * 1e12,
            "dco_centre_pvt": codes["pvt"], "dco_centre_acq": codes["acq"], "dco_centre_ghz": centre_hz / 1e9,
            "dco_trk_step_khz": unit_hz / 1e3, "dco_fit_miss_khz": max(near) / 1e3,
            "dco_ib_ua": dco["ib_a"] * 1e6})
        if "supply_push_hz_per_v" in dco:
            figures.update({"dco_supply_push_mhz_per_v": dco["supply_push_hz_per_v"] / 1e6,
                            "dco_tail_push_mhz_per_ma": dco["tail_push_hz_per_a"] / 1e9})
        figures.update({"dco_amp_v": dco["amp_v"], "dco_idd_ma": dco["idd_a"] * 1e3})
    if "div" in params:
        figures.update({"div_delay_ps": params["div"]["delay_s"] * 1e12,
                        "div_clk125_delay_ps": params["div"]["clk125_delay_s"] * 1e12})
    if "bbpd" in params:
        figures.update({"bbpd_offset_ps": params["bbpd"]["offset_s"] * 1e12,
                        "bbpd_offset_mean_ps": params["bbpd"]["offset_mean_s"] * 1e12,
                        "bbpd_offset_sigma_ps": params["bbpd"]["offset_sigma_s"] * 1e12})
    if "noise" in params:
        figures.update({"noise_isf_rms": params["noise"]["isf_rms"],
                        "noise_isf_dc": params["noise"]["isf_dc"],
                        "noise_isf_residual": params["noise"]["isf_residual"],
                        "noise_l_1mhz_dbc_hz": params["noise"]["l_1mhz_dbc_hz"]["total"]})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thiloq.characterise")
    parser.add_argument("--parts", default=",".join(PARTS), help="comma-separated: " + ", ".join(PARTS))
    parser.add_argument("--out", required=True, help="parameters file to write")
    args = parser.parse_args(argv)
    parts = [part.strip() for part in args.parts.split(",") if part.strip()]
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        print(f"characterise: unknown or no parts {unknown}", file=sys.stderr)
        return 2
    started = clock.time()
    try:
        space = Workspace.from_environment()
        params = characterise(parts, space)
    except (SimulationError, cm.FitError, CharacteriseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    params["cpu_s"] = round(cpu_seconds(), 1)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(params, indent=1) + "\n")
    for name, value in summary(params).items():
        print(f"{name} = {value:.6g}")
    print(f"char_cpu_s = {params['cpu_s']:.1f}")
    print(f"char_wall_s = {clock.time() - started:.1f}")
    print(f"char_runs = {space.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

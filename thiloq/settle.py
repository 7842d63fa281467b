"""Settling run of the loop on the behavioural DCO and divider, fitted at the corner."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from thiloq import measure

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "settle.sp"
DIVIDER_MODEL = ROOT / "circuits" / "behavioural" / "div32_xspice.sp"
LOOP_WRAPPER = ROOT / "benches" / "loop_ctrl.sv"
SETTLE_WRAPPER = ROOT / "benches" / "settle_ctrl.sv"
TARGET_HZ = 2.0e9
INTEGRAL_PER_UNIT = 2048
START_PHASE = 45e-12
T_LAND = 0.5e-12

# The run starts in the track fast gear, as the loop bench does, and must reach the dither
# gear through track mid on its own. From 45 ps and presets up to a unit off, the model enters
# the dither gear 194 to 243 cycles after the start, so 310 cycles leave the last 8 in it.
GEAR_FAST, GEAR_MID, GEAR_FINE = 1, 2, 3
GEAR_NAMES = ("acquire", "track fast", "track mid", "dither")
HOLD_CYCLES = 4
CYCLES = 310
JUDGED_CYCLES = 8
PROBE_TIME = 128e-9
SAVES = ["clk_ref", "div", "gear1", "gear0", "locked"]

# A bridged logic line reads as a level only within this share of the supply of a rail
LOGIC_MARGIN = 0.2


class BenchError(Exception):
    pass


# Block parameters file

def _number(value, where, positive=True):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BenchError(f"{where} is not a finite number")
    if positive and value <= 0:
        raise BenchError(f"{where} must be positive")
    return float(value)


def _table(values, length, where):
    if not isinstance(values, list) or len(values) != length:
        raise BenchError(f"{where} must hold {length} numbers")
    return [_number(value, f"{where}[{index}]", positive=False) for index, value in enumerate(values)]


def load_params(path, parts, pushing=True):
    """The block parameters file, checked for the parts that a bench needs."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no block parameters file")
    try:
        params = json.loads(path.read_text())
    except ValueError as error:
        raise BenchError(f"{path}: not JSON ({error})") from None
    if not isinstance(params, dict) or params.get("schema") != 1:
        raise BenchError(f"{path}: not a schema 1 block parameters file")
    for part in parts:
        if not isinstance(params.get(part), dict):
            raise BenchError(f"{path}: no '{part}' part; run the characterisation with --parts {','.join(parts)}")

    if "dco" in parts:
        dco = params["dco"]
        try:
            _number(dco["l_h"], "dco.l_h")
            _number(dco["c_fixed_f"], "dco.c_fixed_f")
            _table(dco["c_pvt_f"], 32, "dco.c_pvt_f")
            _table(dco["c_acq_f"], 32, "dco.c_acq_f")
            units = _table(dco["c_trk_unit_f"], 16, "dco.c_trk_unit_f")
            _number(dco["amp_v"], "dco.amp_v")
            _number(dco["idd_a"], "dco.idd_a", positive=False)
            if pushing:
                _number(dco["supply_push_hz_per_v"], "dco.supply_push_hz_per_v", positive=False)
                _number(dco["tail_push_hz_per_a"], "dco.tail_push_hz_per_a", positive=False)
            for key in ("pvt", "acq"):
                code = dco["centre"][key]
                if not isinstance(code, int) or not 0 <= code <= 31:
                    raise BenchError(f"dco.centre.{key} is not a code from 0 to 31")
            for point in dco.get("fit", []):
                _number(point["f_hz"], "dco.fit f_hz")
                _number(point["f_table_hz"], "dco.fit f_table_hz")
        except (KeyError, TypeError) as error:
            raise BenchError(f"{path}: dco part lacks {error}") from None
        if dco["c_pvt_f"][0] != 0 or dco["c_acq_f"][0] != 0:
            raise BenchError(f"{path}: code 0 of a bank must add no capacitance")
        if min(units) <= 0:
            raise BenchError(f"{path}: a tracking cell adds no capacitance")
    if "div" in parts:
        try:
            for key in ("delay_s", "clk125_delay_s", "out_delay_s"):
                delay = _number(params["div"][key], f"div.{key}")
                if delay >= measure.REF_PERIOD / 2:
                    raise BenchError(f"div.{key} of {delay:g} s is not a divider delay")
        except (KeyError, TypeError) as error:
            raise BenchError(f"{path}: div part lacks {error}") from None
        if params["div"]["out_delay_s"] >= params["div"]["delay_s"]:
            raise BenchError(f"{path}: div.out_delay_s is not a part of div.delay_s")
    return params


def characterise(out, parts, log):
    """Block parameters at this corner, from the characterisation."""
    command = [sys.executable, "-m", "thiloq.characterise", "--parts", ",".join(parts), "--out", str(out)]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"characterisation failed (exit {result.returncode}), see {log}")
    return out


# DCO fit and presets

def fitted_inductance(dco, target=TARGET_HZ, span=0.015):
    """l_h scaled so that the table meets, on average, the transient frequencies of the fit within span of target.

    The fit points are transients at the fixed step, so the trapezoidal rule's offset
    is in them, while the phase model of the settling run has none of its own. The
    range ends are left out because one L cannot hold over the whole range.
    """
    points = [point for point in dco.get("fit", []) if abs(point["f_hz"] / target - 1) <= span]
    if not points:
        return dco["l_h"]
    scale = np.mean([(point["f_table_hz"] / point["f_hz"]) ** 2 for point in points])
    return dco["l_h"] * float(scale)


def capacitance(dco, pvt, acq, units):
    """Tank capacitance at the codes with a real number of tracking units in."""
    cells = dco["c_trk_unit_f"]
    whole = min(int(math.floor(units)), 16)
    total = dco["c_fixed_f"] + dco["c_pvt_f"][pvt] + dco["c_acq_f"][acq] + sum(cells[:max(whole, 0)])
    if 0 <= whole < 16:
        total += (units - whole) * cells[whole]
    return total


def frequency(dco, inductance, pvt, acq, units):
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance(dco, pvt, acq, units)))


def units_for(dco, inductance, pvt, acq, target=TARGET_HZ):
    """Tracking units (a real number) that put the DCO at target with the banks at pvt and acq."""
    cells = dco["c_trk_unit_f"]
    rest = 1.0 / ((2 * math.pi * target) ** 2 * inductance) - dco["c_fixed_f"] - dco["c_pvt_f"][pvt] - dco["c_acq_f"][acq]
    if rest < 0:
        return rest / cells[0]
    units = 0.0
    for cell in cells:
        if rest < cell:
            return units + rest / cell
        rest -= cell
        units += 1
    return units + rest / cells[-1]


def presets(dco, inductance, target=TARGET_HZ):
    """PVT, acquisition and tracking units that put the DCO at target.

    The PVT code is the table's centre. The acquisition code is the one that
    leaves the tracking integral nearest 8 units, inside the modulator's 1 to 14.
    """
    pvt = dco["centre"]["pvt"]
    best = None
    for acq in range(32):
        units = units_for(dco, inductance, pvt, acq, target)
        if 1.5 <= units <= 13.5 and (best is None or abs(units - 8) < abs(best[1] - 8)):
            best = (acq, units)
    if best is None:
        raise BenchError(f"no acquisition code reaches {target / 1e9:.3f} GHz at PVT code {pvt}")
    return pvt, best[0], best[1]


def integral_word(units):
    word = int(round(units * INTEGRAL_PER_UNIT))
    if not 0 < word < 2 ** 15:
        raise BenchError(f"tracking integral of {units:.3f} units does not fit the register")
    return word


# Tools

def compile_ctrl(output, pvt, acq, integral, gear, hold_cycles, log, wrapper=LOOP_WRAPPER):
    """The controller for d_cosim, built with this run's presets inside wrapper, whose module bears the file's name."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL in rtl/")
    top = Path(wrapper).stem
    command = ["iverilog", "-g2012", "-o", str(output), "-s", top,
               f"-P{top}.PRESET_PVT={pvt}", f"-P{top}.PRESET_ACQ={acq}",
               f"-P{top}.PRESET_INTEGRAL={integral}", f"-P{top}.PRESET_GEAR={gear}",
               f"-P{top}.HOLD_CYCLES={hold_cycles}", f"-P{top}.TAIL_FAST_CYCLES=0",
               str(wrapper), *sources]
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("iverilog is not installed") from None
    if result.returncode != 0 or not Path(output).is_file():
        raise BenchError(f"the controller did not compile, see {log}")


def ngspice(deck, log):
    """Run one deck in batch mode, in its own folder, and return its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=Path(deck).parent,
                                    stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = Path(log).read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit {result.returncode}"
        raise BenchError(f"ngspice failed on {Path(deck).name}: {reason}; see {log}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def environment():
    """Corner files and supply from signoff's environment."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run this through signoff") from None


# Settling deck

def model_card(dco, inductance, vdd):
    bits = {}
    for bank, table in (("pvt", dco["c_pvt_f"]), ("acq", dco["c_acq_f"])):
        for bit in range(5):
            bits[f"c_{bank}{bit}"] = table[1 << bit]
    for cell, value in enumerate(dco["c_trk_unit_f"]):
        bits[f"c_trk{cell}"] = value
    fields = [f"l={inductance:.9g}", f"c_fixed={dco['c_fixed_f']:.9g}"]
    fields += [f"{name}={value:.9g}" for name, value in bits.items()]
    fields += [f"supply_push={dco['supply_push_hz_per_v']:.9g}", f"v_nominal={vdd:.9g}",
               f"tail_push={dco['tail_push_hz_per_a']:.9g}",
               f"amplitude={dco['amp_v']:.9g}", f"idd={dco['idd_a']:.9g}", f"t_land={T_LAND:.9g}"]
    lines, line = [], ".model dco dco_va"
    for field in fields:
        if len(line) + len(field) > 100:
            lines.append(line)
            line = "+"
        line += " " + field
    return "\n".join(lines + [line])


def binary_residual(table):
    """Largest difference between a bank table and the sum of its bit entries."""
    return max(abs(table[code] - sum(table[1 << bit] for bit in range(5) if code >> bit & 1)) for code in range(32))


def write_deck(folder, name, header, netlist, params, settings, vvp, run_time, saves):
    dco = params["dco"]
    lines = [
        f"* {name}: parameters written by thiloq.settle",
        f".include {header}",
        f".include {netlist}",
        f".include {DIVIDER_MODEL}",
        ".param " + " ".join(f"{key}={value:.9g}" for key, value in settings.items()),
        f".csparam run_time={run_time:.9g}",
        model_card(dco, settings["dco_l"], params["vdd_v"]),
        # ngspice lowercases netlist text, so the controller is named from the deck's own folder
        f'.model ctl d_cosim delay=100p simulation="ivlng" sim_args=["{Path(vvp).name}"]',
    ]
    (folder / f"{name}_params.spice").write_text("\n".join(lines) + "\n")
    deck = TEMPLATE.read_text()
    deck = substitute(deck, r"^\.include settle_params\.spice$", f".include {name}_params.spice",
                      "parameter include", TEMPLATE.name)
    deck = substitute(deck, r"^\.save .*$", ".save " + " ".join(f"v({node})" for node in saves),
                      "save line", TEMPLATE.name)
    deck = substitute(deck, r"^wrdata settle\.txt .*$", f"wrdata {name}.txt " + " ".join(saves),
                      "wrdata line", TEMPLATE.name)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return path


def substitute(text, pattern, replacement, what, source):
    """text with the one line that pattern matches replaced; a template that has changed fails."""
    new, count = re.subn(pattern, lambda match: replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{source}: expected one {what}, found {count}")
    return new


def first_error(columns, vdd):
    time = columns["time"]
    ref_edges = measure.crossings(time, columns["clk_ref"], vdd / 2)
    div_edges = measure.crossings(time, columns["div"], vdd / 2)
    return float(measure.phase_errors(ref_edges, div_edges)[1][0])


def rising_shift(error, target=START_PHASE):
    """Shift of the reference's rising edges that turns the first error into +target or -target, whichever is nearer."""
    return min((error - target, error + target), key=abs)


def run_folder(folder, name):
    """A folder of its own for the decks, away from the .spiceinit that the characterisation leaves in folder."""
    path = folder / name
    path.mkdir(exist_ok=True)
    return path


# Gears

def logic_levels(columns, name, times, vdd):
    """0 or 1 on a bridged logic line at each of times. A level away from both rails fails."""
    if name not in columns:
        raise measure.MeasureError(f"waveform has no column {name}")
    time, values = np.asarray(columns["time"]), np.asarray(columns[name])
    times = np.asarray(times, dtype=float)
    if len(values) < 2 or len(values) != len(time):
        raise measure.MeasureError(f"column {name} is empty or shorter than the time column")
    if times.size == 0:
        raise measure.MeasureError(f"no cycle to read {name} in")
    if times.min() < time[0] or times.max() > time[-1]:
        raise measure.MeasureError(f"a reading of {name} lies outside the waveform")
    levels = np.interp(times, time, values)
    high = np.abs(levels - vdd) < LOGIC_MARGIN * vdd
    low = np.abs(levels) < LOGIC_MARGIN * vdd
    odd = np.flatnonzero(~(high | low))
    if odd.size:
        raise measure.MeasureError(f"{name} reads {levels[odd[0]]:.3f} V at {times[odd[0]] * 1e9:.2f} ns, "
                                   "neither low nor high")
    return high.astype(int)


def gear_trace(columns, edge_times, vdd):
    """The controller's gear over the reference cycle that ends at each compared edge.

    The gear changes just after a rising reference edge, so it is read half a period before
    each compared edge, where it has held for 8 ns.
    """
    times = np.asarray(edge_times, dtype=float) - measure.REF_PERIOD / 2
    high, low = (logic_levels(columns, name, times, vdd) for name in ("gear1", "gear0"))
    return 2 * high + low


def gear_changes(gears):
    """(cycle, gear) at the first compared cycle and at each cycle whose gear differs from the one before."""
    gears = np.asarray(gears)
    if gears.size == 0:
        raise measure.MeasureError("no gear to read")
    changes = np.flatnonzero(np.diff(gears)) + 1
    return [(0, int(gears[0]))] + [(int(cycle), int(gears[cycle])) for cycle in changes]


def describe(changes):
    return ", ".join(f"{GEAR_NAMES[gear]} from cycle {cycle}" for cycle, gear in changes)


def judge_gears(gears, cycles=JUDGED_CYCLES):
    """Refuse a run whose last `cycles` compared cycles did not all run in the dither gear, saying why."""
    gears = np.asarray(gears)
    if len(gears) < cycles:
        raise BenchError(f"{len(gears)} compared cycles, fewer than the {cycles} judged")
    changes = describe(gear_changes(gears))
    if not np.any(gears == GEAR_FINE):
        raise BenchError(f"the run never reached the dither gear ({changes})")
    outside = np.flatnonzero(gears[-cycles:] != GEAR_FINE)
    if outside.size:
        first = len(gears) - cycles + outside[0]
        raise BenchError(f"{outside.size} of the last {cycles} compared cycles ran outside the dither gear, "
                         f"the first at cycle {first} in {GEAR_NAMES[gears[first]]} ({changes})")


def gear_figures(gears, locked):
    """Cycle of each gear shift, the cycle at which each tracking gear was first reached, and the state at the end."""
    changes = gear_changes(gears)[1:]
    figures = {"gear_start": int(gears[0])}
    for name, gear in (("gear_mid_cycle", GEAR_MID), ("gear_fine_cycle", GEAR_FINE)):
        reached = np.flatnonzero(np.asarray(gears) == gear)
        if reached.size:
            figures[name] = int(reached[0])
    figures.update({
        "gear_shift_cycle": [cycle for cycle, _ in changes],
        "gear_shift_to": [gear for _, gear in changes],
        "gear_falls": sum(1 for before, after in zip(gears[:-1], gears[1:]) if after < before),
        "gear_end": int(gears[-1]),
        "locked_end": int(locked[-1]),
    })
    if locked[-1]:
        unlocked = np.flatnonzero(np.asarray(locked) == 0)
        figures["lock_cycle"] = int(unlocked[-1] + 1) if unlocked.size else 0
    return figures


# Bench

def first_compared_edge(columns, vdd):
    """Time of the first reference edge with a divided edge beside it, and div minus reference there."""
    time = columns["time"]
    edges, errors = measure.phase_errors(measure.crossings(time, columns["clk_ref"], vdd / 2),
                                         measure.crossings(time, columns["div"], vdd / 2))
    return float(edges[0]), float(errors[0])


def run(args):
    header, netlist, signoff_dir, vdd = environment()
    params_path = characterise(signoff_dir / "params.json", ["dco", "div"], signoff_dir / "characterise.log")
    folder = run_folder(signoff_dir, "settle")
    params = load_params(params_path, ["dco", "div"])
    dco, div = params["dco"], params["div"]

    inductance = fitted_inductance(dco)
    pvt, acq, units = presets(dco, inductance)
    integral = integral_word(units)
    vvp = folder / "settle_ctrl.vvp"
    compile_ctrl(vvp, pvt, acq, integral, gear=GEAR_FAST, hold_cycles=HOLD_CYCLES, log=folder / "iverilog.log",
                 wrapper=SETTLE_WRAPPER)

    settings = {
        "dco_l": inductance,
        "ref_delay": 2.5e-9,
        "ref_rise": 0.0,
        "div_delay": div["delay_s"],
        "div_out_delay": div["out_delay_s"],
        "clk125_delay": div["clk125_delay_s"],
        "div_t_rst": 20e-12,
        "t_land": T_LAND,
        "trk_units": math.floor(integral / INTEGRAL_PER_UNIT),
    }

    # Probe to the first compared edge, then move the rising reference edges
    probe = write_deck(folder, "settle_probe", header, netlist, params, settings, vvp, PROBE_TIME, ["clk_ref", "div"])
    cpu = ngspice(probe, folder / "settle_probe.log")
    first_edge, probe_error = first_compared_edge(measure.read_wrdata(folder / "settle_probe.txt"), vdd)
    settings["ref_rise"] = rising_shift(probe_error)

    run_time = first_edge + settings["ref_rise"] + args.cycles * measure.REF_PERIOD + 0.5e-9
    deck = write_deck(folder, "settle", header, netlist, params, settings, vvp, run_time, SAVES)
    cpu += ngspice(deck, folder / "settle.log")
    columns = measure.read_wrdata(folder / "settle.txt")
    figures = measure.loop_figures(columns, vdd, [])
    time = columns["time"]
    edge_times, errors = measure.phase_errors(measure.crossings(time, columns["clk_ref"], vdd / 2),
                                              measure.crossings(time, columns["div"], vdd / 2))
    gears = gear_trace(columns, edge_times, vdd)
    locked = logic_levels(columns, "locked", edge_times - measure.REF_PERIOD / 2, vdd)
    (folder / "settle_phase.txt").write_text(
        "# cycle time_ns error_ps gear locked\n"
        + "".join(f"{index} {edge * 1e9:.3f} {error * 1e12:.2f} {gear} {lock}\n"
                  for index, (edge, error, gear, lock) in enumerate(zip(edge_times, errors, gears, locked))))

    # The row judges the dither gear holding lock, so the last cycles must all run in it
    judge_gears(gears)
    for name in ("start_phase_ps", "final_phase_ps"):
        if not math.isfinite(figures[name]):
            raise BenchError(f"{name} is not finite")
    table_ff = max(binary_residual(dco["c_pvt_f"]), binary_residual(dco["c_acq_f"])) * 1e15
    return {
        "start_phase_ps": figures["start_phase_ps"],
        "final_phase_ps": figures["final_phase_ps"],
        "compared_cycles": figures["cycles"],
        **gear_figures(gears, locked),
        "preset_pvt": pvt,
        "preset_acq": acq,
        "preset_units": units,
        "preset_mhz": frequency(dco, inductance, pvt, acq, integral / INTEGRAL_PER_UNIT) / 1e6,
        "bank_nonbinary_ff": table_ff,
        "spice_cpu_s": cpu,
    }


def print_figures(name, run_bench, args):
    """Run a command bench and print its figures, a list as one line for each value under its
    name, or say why it stopped and return 1."""
    try:
        figures = run_bench(args)
    except (BenchError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        for item in np.atleast_1d(value):
            print(f"{figure} = {item:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thiloq.settle")
    parser.add_argument("--cycles", type=int, default=CYCLES,
                        help=f"reference cycles after the first compared edge (default {CYCLES})")
    args = parser.parse_args(argv)
    if args.cycles < JUDGED_CYCLES + 1:
        print(f"settle: --cycles must be {JUDGED_CYCLES + 1} or more", file=sys.stderr)
        return 2
    return print_figures("settle", run, args)


if __name__ == "__main__":
    sys.exit(main())

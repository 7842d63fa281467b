"""Ten reference cycles of the whole transistor loop, started in lock at the corner's presets."""

import argparse
import contextlib
import json
import math
import resource
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from thiloq import characterise, measure, settle
from thiloq.char_measure import FitError
from thiloq.settle import BenchError
from thiloq.spice_runs import SimulationError, Workspace

ROOT = settle.ROOT
TEMPLATE = ROOT / "benches" / "loop.sp"
TOP_NETLIST = ROOT / "build" / "xschem" / "thiloq_analog.spice"
REF_PERIOD = measure.REF_PERIOD
CYCLES = 10
START_ERROR = 5e-12
GEAR = 1
HOLD_CYCLES = 1
# The first reference edge comes just after the controller's reset at 2 ns,
# which puts the divider's release near 59 ns and the first compared edge near 67 ns.
REF_DELAY = 2.5e-9
PROBE_TIME = 80e-9
FREE_RUN_START = 12e-9
FREE_RUN_GUARD = 9e-9
TRK_BITS = [f"trk{index}" for index in range(16)]
SWITCH_OUTPUTS = ["clk_p", "clk_n"]
SUPPLIES = {"i_dco": "vdco", "i_div": "vdiv", "i_ref": "vref", "i_bias": "vbias", "i_buf": "vbuf"}


# Measurements

def dco_count(ref_edges, tank_edges, cycles=CYCLES):
    """DCO cycles in each of `cycles` reference cycles from ref_edges[0], the one furthest from 32.

    The windows are moved by the same amount from the reference edges, so that the
    first one opens half way between two tank edges. In lock the phase moves by a few
    ps over ten cycles, so no tank edge comes near a window's boundary.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    tank_edges = np.asarray(tank_edges, dtype=float)
    if len(ref_edges) < cycles + 1:
        raise measure.MeasureError(f"{len(ref_edges)} reference edges, fewer than {cycles + 1}")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(tank_edges) <= 0):
        raise measure.MeasureError("edge times are not increasing")
    before = np.searchsorted(tank_edges, ref_edges[0], side="right") - 1
    if before < 0 or before + 1 >= len(tank_edges):
        raise measure.MeasureError("no tank edge on each side of the first reference edge")
    shift = (tank_edges[before] + tank_edges[before + 1]) / 2 - ref_edges[0]
    bounds = ref_edges[:cycles + 1] + shift
    if tank_edges[-1] < bounds[-1]:
        raise measure.MeasureError("the tank edges stop before the last counted reference cycle")
    counts = np.diff(np.searchsorted(tank_edges, bounds))
    return int(counts[np.argmax(np.abs(counts - 32))])


def thermometer(levels):
    """Number of tracking cells on, from trk0 up; a code with a gap is rejected."""
    ones = int(np.sum(levels))
    if not np.all(np.asarray(levels[:ones], dtype=bool)) or np.any(levels[ones:]):
        raise measure.MeasureError(f"tracking code {''.join(str(int(level)) for level in levels)} is not a thermometer code")
    return ones


def codes_at(columns, times, vdd):
    """Tracking code on the trk lines at each of times."""
    time = columns["time"]
    for name in TRK_BITS:
        if name not in columns:
            raise measure.MeasureError(f"waveform has no column {name}")
    if min(times) < time[0] or max(times) > time[-1]:
        raise measure.MeasureError("a code sample lies outside the waveform")
    bits = np.array([np.interp(times, time, columns[name]) > vdd / 2 for name in TRK_BITS])
    return np.array([thermometer(bits[:, index]) for index in range(len(times))])


def sample_times(ref_edges, cycles=CYCLES - 1):
    """Middle of each 8 ns slot of reference cycles 1 to cycles, two a cycle.

    The dco_core flops take trk on every rising edge of clk125, at each reference
    edge and 8 ns after it, so the code on the trk lines at those instants is the
    code that the DCO runs on for the next 8 ns.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) <= cycles:
        raise measure.MeasureError(f"{len(ref_edges)} reference edges, fewer than {cycles + 1}")
    edges = ref_edges[1:cycles + 1]
    return np.ravel(np.column_stack([edges, edges + REF_PERIOD / 2]))


def correction(errors, preset_units, cycle_codes):
    """Code movement against the phase error, in tracking units, weighted by the error.

    errors[k] is div minus reference at reference edge k (positive when div is late,
    the DCO slow), and cycle_codes[k] the mean code of reference cycle k + 1, the
    first that the decision at edge k acts on. More code means more capacitance and
    a lower frequency, so a late div must lower the code. Weighting by the error
    lets the large errors speak, whatever the DCO's own frequency offset makes of
    the injected one after a few cycles.
    """
    errors = np.asarray(errors, dtype=float)
    cycle_codes = np.asarray(cycle_codes, dtype=float)
    if len(errors) == 0 or len(errors) != len(cycle_codes):
        raise measure.MeasureError(f"{len(errors)} phase errors against {len(cycle_codes)} cycle codes")
    if not np.all(np.isfinite(errors)) or not np.any(errors):
        raise measure.MeasureError("the phase errors are zero or not numbers")
    return float(-np.sum(errors * (cycle_codes - preset_units)) / np.sum(np.abs(errors)))


def correction_sign(against, threshold=0.25):
    """1 when the code moved against the error by at least threshold units, -1 with it, 0 otherwise."""
    if not math.isfinite(against):
        raise measure.MeasureError("the code movement is not a number")
    if abs(against) < threshold:
        return 0
    return 1 if against > 0 else -1


def switch_duty(columns, vdd, ref_edges, tank_edges, cycles=CYCLES):
    """Duty cycle in percent of clk_p and clk_n at the sampling switches over `cycles` reference cycles from ref_edges[0].

    Each output must toggle once for every DCO cycle in the window, so a buffer that
    drops cycles fails rather than averaging over the ones it kept.
    """
    if len(ref_edges) < cycles + 1:
        raise measure.MeasureError(f"{len(ref_edges)} reference edges, fewer than {cycles + 1}")
    start, stop = ref_edges[0], ref_edges[cycles]
    dco_cycles = np.count_nonzero((tank_edges >= start) & (tank_edges <= stop)) - 1
    duties = []
    for name in SWITCH_OUTPUTS:
        if name not in columns:
            raise measure.MeasureError(f"waveform has no column {name}")
        duty, whole = measure.duty_cycle(columns["time"], columns[name], vdd / 2, start, stop)
        if abs(whole - dco_cycles) > 1:
            raise measure.MeasureError(f"{name} has {whole} whole cycles against {dco_cycles} DCO cycles")
        duties.append(duty)
    return duties


def figures(columns, vdd, preset_units):
    ref_edges, edge_times, errors = measure.detector_edges(columns, vdd, ["tank"])
    time = columns["time"]
    compared = measure.compared_errors(ref_edges, edge_times, errors, CYCLES + 1)
    tank_edges = measure.crossings(time, columns["tank"], 0.0)
    cycle_codes = codes_at(columns, sample_times(ref_edges), vdd).reshape(-1, 2).mean(axis=1)
    against = correction(compared[:CYCLES - 1], preset_units, cycle_codes)
    return {
        "count": dco_count(ref_edges, tank_edges),
        "duty_pct": switch_duty(columns, vdd, ref_edges, tank_edges),
        "sign": correction_sign(against),
        "start_error_ps": compared[0] * 1e12,
        "max_phase_ps": float(np.max(np.abs(compared))) * 1e12,
        "against_units": against,
    }


# Deck from the loop bench

def substitute(text, pattern, replacement, what):
    return settle.substitute(text, pattern, replacement, what, TEMPLATE.name)


def stop_time(time, step=8e-12):
    """time moved to half a step past a whole number of steps.

    A run whose end falls on a whole number of fixed steps can stop one rounding error short
    of it and then fail with a time step too small.
    """
    return (math.floor(time / step) + 0.5) * step


def write_deck(folder, name, header, netlist, vvp, codes, ref_rise, run_time, bias, tank_common_mode=None,
               extra_saves=(), supplies=False):
    """The loop deck at these codes, reference and operating point, writing NAME.txt.

    codes holds the PVT and acquisition codes and the preset in tracking units, whose whole
    units the flops hold until the first clk125 edge. supplies adds the five analog supplies'
    currents as i_dco, i_div, i_ref, i_bias and i_buf.
    """
    pvt, acq, units = codes
    if not TOP_NETLIST.is_file():
        raise BenchError(f"{TOP_NETLIST} is missing; run make netlist")
    deck = TEMPLATE.read_text()
    deck = substitute(deck, r"^\.include build/xschem/thiloq_analog\.spice$",
                      f".include {header}\n.include {netlist}\n.include {TOP_NETLIST}", "top-level include")
    deck = substitute(deck, r"^\.param ref_delay=\S+ ref_rise=\S+$",
                      f".param ref_delay={REF_DELAY:.6g} ref_rise={ref_rise:.6g}", "reference timing")
    deck = substitute(deck, r'sim_args=\["loop_ctrl\.vvp"\]', f'sim_args=["{Path(vvp).name}"]', "controller")
    deck = substitute(deck, r"^\.param pvt_code=\d+ acq_code=\d+ trk_units=\d+$",
                      f".param pvt_code={pvt} acq_code={acq} trk_units={int(math.floor(units))}", "preset codes")
    deck = substitute(deck, r"^\.ic v\(xtop\.xbias\.pbias\)=\S+ v\(xtop\.xbias\.nbias\)=\S+$",
                      f".ic v(xtop.xbias.pbias)={bias[0]:.5f} v(xtop.xbias.nbias)={bias[1]:.5f}", "bias point")
    if tank_common_mode is not None:
        # Starting at the common mode of the tank in oscillation keeps the AC-coupled gates
        # from settling for tens of ns, during which the DCO runs up to 2 MHz fast
        deck = substitute(deck, r"^\.ic v\(xtop\.tank_p\)=\S+ v\(xtop\.tank_n\)=\S+$",
                          f".ic v(xtop.tank_p)={tank_common_mode + 0.005:.5f} "
                          f"v(xtop.tank_n)={tank_common_mode - 0.005:.5f}", "tank start")
    currents = list(SUPPLIES) if supplies else []
    deck = substitute(deck, r"^\.save .*$",
                      ".save v(clk_ref) v(div) v(clk125) v(xtop.tank_p) v(xtop.tank_n) "
                      + " ".join(f"v({node})" for node in [*TRK_BITS, *extra_saves])
                      + "".join(f" i({SUPPLIES[current]})" for current in currents), "save line")
    deck = substitute(deck, r"^\.tran .*$", f".tran 8p {run_time:.6g} 0 8p", "transient")
    control = ("\n".join([
        ".control",
        "set num_threads=1",
        "run",
        "let tank = v(xtop.tank_p) - v(xtop.tank_n)",
        *[f"let {current} = {SUPPLIES[current]}#branch" for current in currents],
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt clk_ref div clk125 tank " + " ".join([*TRK_BITS, *extra_saves, *currents]),
        "rusage time",
        ".endc",
    ]))
    deck = substitute(deck, r"^\.control$(.|\n)*?^\.endc$", control, "control section")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return path


def bias_point(folder, header, netlist):
    """pbias and nbias of the bias block at this corner, settled from a supply ramp.

    The loop deck clamps them in its operating point so that the tail filter starts
    settled, and the values hold only at the corner that they come from.
    """
    deck = folder / "bias_point.sp"
    deck.write_text("\n".join([
        "Thiloq bias operating point for the in-lock deck",
        f".include {header}",
        f".include {netlist}",
        "vramp vdd 0 pwl(0 0 100n {vdd})",
        "ven en 0 pwl(0 0 100n {vdd})",
        "xbias vdd 0 en ib bias",
        "xdiode ib ib 0 0 sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u",
        ".tran 1n 3u",
        ".control",
        "set num_threads=1",
        "run",
        "let pbias_end = v(xbias.pbias)[length(time) - 1]",
        "let nbias_end = v(xbias.nbias)[length(time) - 1]",
        "echo bias_point $&pbias_end $&nbias_end",
        ".endc",
        ".end",
        ""]))
    log = folder / "bias_point.log"
    cpu = settle.ngspice(deck, log)
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "bias_point":
            try:
                pbias, nbias = float(words[1]), float(words[2])
            except ValueError:
                break
            if not (0.0 < pbias < 2.0 and 0.05 < nbias < 1.0):
                raise BenchError(f"bias point out of range: pbias {pbias} V, nbias {nbias} V; see {log}")
            return pbias, nbias, cpu
    raise BenchError(f"no bias point in {log}")


# Characterisation and presets

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def dco_tables(folder):
    """The DCO part at this corner, characterised in folder without the pushing runs, and its CPU seconds.

    The part is written to params.json and its log to characterise.log there.
    """
    before = children_cpu()
    log = folder / "characterise.log"
    try:
        space = Workspace.from_environment()
        with open(log, "w") as stream, contextlib.redirect_stdout(stream):
            params = characterise.characterise(["dco"], space, pushing=False)
    except (SimulationError, FitError, characterise.CharacteriseError) as error:
        raise BenchError(f"characterisation failed: {error}; see {log}") from None
    cpu = children_cpu() - before
    params["cpu_s"] = round(cpu, 1)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    dco = params["dco"]
    tank_common_mode(dco)
    return dco, cpu


def table_inductance(dco):
    """The tables' own inductance, with which they meet the characterisation's run at the centre codes.

    The settling run's fitted inductance suits its phase model, but it moved the table at the
    centre codes by 0.41 MHz at tt, and that is no offset of this deck's DCO.
    """
    value = dco.get("l_h")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1e-6:
        raise BenchError(f"dco.l_h of {value!r} is not an inductance")
    return float(value)


def tank_common_mode(dco):
    value = dco.get("common_mode_v")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.2 < value < 1.2:
        raise BenchError(f"dco.common_mode_v of {value!r} is not a tank common mode")
    return float(value)


def held_units(units):
    """Whole tracking units that the flops hold until the first clk125 edge."""
    return int(math.floor(units))


def corrected_units(dco, inductance, pvt, acq, offset_hz, target=settle.TARGET_HZ):
    """Tracking units that put this deck's DCO at target, its offset from the table being offset_hz.

    offset_hz is the deck's free-running frequency less the table's at the same codes, so a
    DCO slower than its table (a negative offset) gets fewer units.
    """
    if not math.isfinite(offset_hz):
        raise BenchError("the free-running offset is not a number")
    units = settle.units_for(dco, inductance, pvt, acq, target - offset_hz)
    if not 1.5 <= units <= 13.5:
        raise BenchError(f"{units:.2f} tracking units at PVT {pvt} and acquisition {acq} would hold "
                         f"{target / 1e9:.3f} GHz, outside 1.5 to 13.5")
    return units


def reference_shift(error, target, either_sign=False):
    """Shift of the reference's rising edges that turns the first error into target (div late).

    With either_sign the shift gives -target instead when that is the smaller move.
    """
    if not (math.isfinite(error) and math.isfinite(target)):
        raise BenchError("the probe's first error is not a number")
    return settle.rising_shift(error, target) if either_sign else error - target


Release = namedtuple("Release", "first_edge error free_hz")


def release_probe(columns, vdd):
    """First compared edge, its error and the free-running frequency before the divider's release.

    The divider is released on the falling reference edge 8 ns before the first compared
    edge, and the window ends FREE_RUN_GUARD before that edge.
    """
    for name in ("time", "clk_ref", "div", "tank"):
        if name not in columns:
            raise measure.MeasureError(f"probe waveform has no column {name}")
    time = columns["time"]
    ref_edges = measure.crossings(time, columns["clk_ref"], vdd / 2)
    div_edges = measure.crossings(time, columns["div"], vdd / 2)
    if len(div_edges) == 0:
        raise measure.MeasureError("the probe ends before the first divided edge")
    edge_times, errors = measure.phase_errors(ref_edges, div_edges)
    first_edge = float(edge_times[0])
    free_hz = measure.free_running_hz(time, columns["tank"], FREE_RUN_START, first_edge - FREE_RUN_GUARD)
    return Release(first_edge, float(errors[0]), free_hz)


Start = namedtuple("Start", "pvt acq units integral held table_hz offset_hz preset_error_hz first_edge ref_rise "
                            "cpu")


def preset_start(name, folder, header, netlist, dco, inductance, bias, common_mode, vdd, hold_cycles, probe_time,
                 start_error, either_sign):
    """Presets at 2.000 GHz corrected by a probe of this deck, and the reference placed from it.

    The probe runs the deck at the tables' codes to the first compared edge; the tables give
    the codes, the probe the deck's offset from the table at those codes, and the integral is
    moved by that offset. The run's flops hold the probe's whole units (held) until the first
    clk125 edge, which comes with the first divided edge, so the run's DCO matches the probe's
    up to there and the first edge lands where the probe put it whatever the correction.
    """
    pvt, acq, units = settle.presets(dco, inductance)
    # the held units are those of the integral word, which the controller holds
    held = held_units(settle.integral_word(units) / settle.INTEGRAL_PER_UNIT)
    vvp = folder / f"{name}_probe_ctrl.vvp"
    settle.compile_ctrl(vvp, pvt, acq, settle.integral_word(units), gear=GEAR, hold_cycles=hold_cycles,
                        log=folder / f"{name}_probe_iverilog.log")
    deck = write_deck(folder, f"{name}_probe", header, netlist, vvp, (pvt, acq, held), 0.0, stop_time(probe_time),
                      bias, tank_common_mode=common_mode)
    cpu = settle.ngspice(deck, folder / f"{name}_probe.log")
    release = release_probe(measure.read_wrdata(folder / f"{name}_probe.txt"), vdd)
    table_hz = settle.frequency(dco, inductance, pvt, acq, held)
    offset = release.free_hz - table_hz
    integral = settle.integral_word(corrected_units(dco, inductance, pvt, acq, offset))
    units = integral / settle.INTEGRAL_PER_UNIT
    preset_error = settle.frequency(dco, inductance, pvt, acq, units) + offset - settle.TARGET_HZ
    return Start(pvt, acq, units, integral, held, table_hz, offset, preset_error, release.first_edge,
                 reference_shift(release.error, start_error, either_sign), cpu)


def free_running(columns, first_edge):
    """The run's own free-running frequency before the divider's release."""
    return measure.free_running_hz(columns["time"], columns["tank"], FREE_RUN_START, first_edge - FREE_RUN_GUARD)


# Bench

def run(args):
    header, netlist, signoff_dir, vdd = settle.environment()
    dco, char_cpu = dco_tables(signoff_dir)
    folder = settle.run_folder(signoff_dir, "inlock")
    common_mode = tank_common_mode(dco)
    inductance = table_inductance(dco)

    pbias, nbias, cpu = bias_point(folder, header, netlist)
    bias = (pbias, nbias)

    start = preset_start("inlock", folder, header, netlist, dco, inductance, bias, common_mode, vdd,
                         HOLD_CYCLES, PROBE_TIME, START_ERROR, either_sign=True)
    cpu += start.cpu

    vvp = folder / "inlock_ctrl.vvp"
    settle.compile_ctrl(vvp, start.pvt, start.acq, start.integral, gear=GEAR, hold_cycles=HOLD_CYCLES,
                        log=folder / "iverilog.log")
    run_time = start.first_edge + start.ref_rise + CYCLES * REF_PERIOD + 1e-9
    deck = write_deck(folder, "inlock", header, netlist, vvp, (start.pvt, start.acq, start.held), start.ref_rise,
                      stop_time(run_time), bias, tank_common_mode=common_mode, extra_saves=SWITCH_OUTPUTS)
    cpu += settle.ngspice(deck, folder / "inlock.log")
    columns = measure.read_wrdata(folder / "inlock.txt")
    result = figures(columns, vdd, start.units)
    free_hz = free_running(columns, start.first_edge)
    result.update({"free_running_ghz": free_hz / 1e9, "free_running_offset_khz": (free_hz - start.table_hz) / 1e3,
                   "preset_error_khz": start.preset_error_hz / 1e3,
                   "preset_pvt": start.pvt, "preset_acq": start.acq, "preset_units": start.units,
                   "preset_held_units": start.held, "dco_ib_ua": dco["ib_a"] * 1e6,
                   "bias_pbias_v": pbias, "bias_nbias_v": nbias, "char_cpu_s": char_cpu, "spice_cpu_s": cpu})
    return result


def print_figures(args):
    """Run the bench and print its figures, the duty cycle once for each output."""
    return settle.print_figures("inlock", run, args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thiloq.inlock")
    return print_figures(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())

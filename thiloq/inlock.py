"""Ten reference cycles of the whole transistor loop, started in lock at the corner's presets."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from thiloq import measure, settle
from thiloq.settle import BenchError

ROOT = settle.ROOT
TEMPLATE = ROOT / "benches" / "loop.sp"
TOP_NETLIST = ROOT / "build" / "xschem" / "thiloq_analog.spice"
REF_PERIOD = measure.REF_PERIOD
CYCLES = 10
START_ERROR = 5e-12
# The first reference edge comes just after the controller's reset at 2 ns,
# which puts the divider's release near 59 ns and the first compared edge near 67 ns.
REF_DELAY = 2.5e-9
PROBE_TIME = 80e-9
FREE_RUN_START = 12e-9
FREE_RUN_GUARD = 9e-9
TRK_BITS = [f"trk{index}" for index in range(16)]
SWITCH_OUTPUTS = ["clk_p", "clk_n"]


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
    if len(errors) < CYCLES - 1 or np.any(np.abs(edge_times[:CYCLES - 1] - ref_edges[:CYCLES - 1]) > 1e-12):
        raise measure.MeasureError("div has no edge beside each of the first reference edges")
    tank_edges = measure.crossings(time, columns["tank"], 0.0)
    cycle_codes = codes_at(columns, sample_times(ref_edges), vdd).reshape(-1, 2).mean(axis=1)
    against = correction(errors[:CYCLES - 1], preset_units, cycle_codes)
    return {
        "count": dco_count(ref_edges, tank_edges),
        "duty_pct": switch_duty(columns, vdd, ref_edges, tank_edges),
        "sign": correction_sign(against),
        "start_error_ps": errors[0] * 1e12,
        "against_units": against,
    }


# Deck from the loop bench

def substitute(text, pattern, replacement, what):
    return settle.substitute(text, pattern, replacement, what, TEMPLATE.name)


def write_deck(folder, name, header, netlist, vvp, codes, ref_rise, run_time, bias, tank_common_mode=None,
               extra_saves=()):
    pvt, acq, units = codes
    if not TOP_NETLIST.is_file():
        raise BenchError(f"{TOP_NETLIST} is missing; run make netlist")
    deck = TEMPLATE.read_text()
    deck = substitute(deck, r"^\.include build/xschem/thiloq_analog\.spice$",
                      f".include {header}\n.include {netlist}\n.include {TOP_NETLIST}", "top-level include")
    deck = substitute(deck, r"^\.param ref_delay=\S+$", f".param ref_delay={REF_DELAY:.6g} ref_rise={ref_rise:.6g}",
                      "reference delay")
    deck = substitute(deck, r"pulse\(0 \{vdd\} \{ref_delay\} 200p 200p 7\.8n 16n\)",
                      "pulse(0 {vdd} {ref_delay+ref_rise} 200p 200p {7.8n-ref_rise} 16n)", "reference source")
    deck = substitute(deck, r'sim_args=\["\$ROOT/build/rtl/loop_ctrl\.vvp"\]', f'sim_args=["{Path(vvp).name}"]', "controller")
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
    deck = substitute(deck, r"^\.save .*$",
                      ".save v(clk_ref) v(div) v(clk125) v(xtop.tank_p) v(xtop.tank_n) "
                      + " ".join(f"v({node})" for node in [*TRK_BITS, *extra_saves]), "save line")
    deck = substitute(deck, r"^\.tran .*$", f".tran 8p {run_time:.6g} 0 8p", "transient")
    control = ("\n".join([
        ".control",
        "set num_threads=1",
        "run",
        "let tank = v(xtop.tank_p) - v(xtop.tank_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt clk_ref div clk125 tank " + " ".join([*TRK_BITS, *extra_saves]),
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


def run(args):
    header, netlist, signoff_dir, vdd = settle.environment()
    params_path = Path(args.params) if args.params else settle.characterise(signoff_dir / "params.json", ["dco", "div"], signoff_dir / "characterise.log")
    folder = settle.run_folder(signoff_dir, "inlock")
    params = settle.load_params(params_path, ["dco", "div"])
    dco = params["dco"]

    inductance = settle.fitted_inductance(dco)
    pvt, acq, units = settle.presets(dco, inductance)
    integral = settle.integral_word(units)
    preset_units = integral / settle.INTEGRAL_PER_UNIT
    vvp = folder / "inlock_ctrl.vvp"
    settle.compile_ctrl(vvp, pvt, acq, integral, gear=1, hold_cycles=1, log=folder / "iverilog.log")

    pbias, nbias, cpu = bias_point(folder, header, netlist)
    bias = (pbias, nbias)

    # Probe to the first compared edge, then move the rising reference edges
    probe = write_deck(folder, "inlock_probe", header, netlist, vvp, (pvt, acq, units), 0.0, PROBE_TIME, bias)
    cpu += settle.ngspice(probe, folder / "inlock_probe.log")
    probe_columns = measure.read_wrdata(folder / "inlock_probe.txt")
    probe_error = settle.first_error(probe_columns, vdd)
    first_edge = measure.phase_errors(measure.crossings(probe_columns["time"], probe_columns["clk_ref"], vdd / 2),
                                      measure.crossings(probe_columns["time"], probe_columns["div"], vdd / 2))[0][0]
    ref_rise = settle.rising_shift(probe_error, START_ERROR)

    # The trapezoidal rule's offset follows the step actually taken, so the loop's DCO is
    # held against the tables before the divider's release, 16 DCO cycles before its first edge
    free_hz = measure.free_running_hz(probe_columns["time"], probe_columns["tank"], FREE_RUN_START,
                                      first_edge - FREE_RUN_GUARD)
    table_hz = settle.frequency(dco, inductance, pvt, acq, math.floor(units))

    run_time = first_edge + ref_rise + CYCLES * REF_PERIOD + 0.5e-9
    deck = write_deck(folder, "inlock", header, netlist, vvp, (pvt, acq, units), ref_rise, run_time, bias,
                      extra_saves=SWITCH_OUTPUTS)
    cpu += settle.ngspice(deck, folder / "inlock.log")
    result = figures(measure.read_wrdata(folder / "inlock.txt"), vdd, preset_units)
    result.update({"free_running_ghz": free_hz / 1e9, "free_running_offset_khz": (free_hz - table_hz) / 1e3,
                   "preset_pvt": pvt, "preset_acq": acq, "preset_units": preset_units,
                   "bias_pbias_v": pbias, "bias_nbias_v": nbias, "spice_cpu_s": cpu})
    return result


def print_figures(args):
    """Run the bench and print its figures, the duty cycle once for each output."""
    return settle.print_figures("inlock", run, args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thiloq.inlock")
    parser.add_argument("--params", help="block parameters file to use instead of running the characterisation")
    return print_figures(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())

"""Response of the whole transistor loop to a phase step, against the model from the same preset."""

import argparse
import contextlib
import copy
import json
import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from model import plant, runs
from model.params import ParameterError, Parameters
from thiloq import characterise, inlock, measure, settle
from thiloq.char_measure import FitError
from thiloq.settle import BenchError
from thiloq.spice_runs import SimulationError, Workspace

REF_PERIOD = measure.REF_PERIOD
SLOT = REF_PERIOD / 2
MAX_DETECTOR_OFFSET = 50e-12

# The run starts as the loop bench does: the track fast gear, the divider held for four
# reference cycles, 44 ps off and 34 cycles long. With Kp at 2 units one differing decision
# splits the runs by 4 ps, which a 16 ps start made a quarter of the figure.
GEAR = 1
HOLD_CYCLES = 4
CYCLES = 34
START_ERROR = 44e-12
START_TOLERANCE = 4e-12

# The first compared edge comes near 115 ns
PROBE_TIME = 120e-9

# A DCO started at its tank's common mode is within about 30 kHz of its final frequency by
# then. The divider is released 8 ns before the first compared edge, and the window ends 1 ns
# before that.
FREE_RUN_START = 12e-9
FREE_RUN_GUARD = 1e-9

# Frequency fit of the model's DCO
# The fit reads the frequency over at most the first 8 cycles, in which both runs kick one way,
# so that the crossing near cycle 20, the overshoot and the limit cycle are predicted, not fitted.
FIT_CYCLES = 4
FIT_CYCLES_MAX = 8
FIT_ROUNDS = 6
FIT_TOLERANCE = 0.002e-12


# Measure

def error_pct(spice, model):
    """Largest difference between the two phase-error sequences, in percent of the start error.

    Both sequences hold the error at the start edge and at each compared edge after it, and
    both start from the same error. Returns the figure and the edge where it is reached.
    """
    try:
        spice = np.asarray(spice, dtype=float)
        model = np.asarray(model, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError("phase errors that are not numbers") from None
    if spice.ndim != 1 or spice.shape != model.shape or len(spice) < 2:
        raise measure.MeasureError(f"{spice.size} transistor errors against {model.size} model errors")
    if not (np.all(np.isfinite(spice)) and np.all(np.isfinite(model))):
        raise measure.MeasureError("a phase error is missing or not a number")
    start = spice[0]
    if abs(start) < 1e-12:
        raise measure.MeasureError(f"a start error of {start * 1e12:.3f} ps is no step")
    if abs(model[0] - start) > 0.02 * abs(start):
        raise measure.MeasureError(f"the runs start from different errors ({start * 1e12:.3f} and "
                                   f"{model[0] * 1e12:.3f} ps)")
    difference = np.abs(spice - model)
    worst = int(np.argmax(difference))
    return float(100 * difference[worst] / abs(start)), worst


def spice_errors(columns, vdd, cycles=CYCLES):
    """Reference edge times and div minus reference at the first compared edge and the cycles after it."""
    ref_edges, edge_times, errors = measure.detector_edges(columns, vdd)
    ref_edges = ref_edges[:cycles + 1]
    if len(ref_edges) < cycles + 1:
        raise measure.MeasureError(f"the run holds {len(ref_edges)} reference edges from the first compared one, "
                                   f"not {cycles + 1}")
    picked = np.searchsorted(edge_times, ref_edges - 1e-12)
    if np.any(picked >= len(edge_times)) or np.any(np.abs(edge_times[np.minimum(picked, len(edge_times) - 1)]
                                                          - ref_edges) > 1e-12):
        raise measure.MeasureError("div has no edge beside each compared reference edge")
    return ref_edges, errors[picked]


def tracking_codes(columns, ref_edges, vdd, cycles=CYCLES):
    """Tracking code that the dco_core flops take at each compared edge and 8 ns after it."""
    times = np.ravel(np.column_stack([ref_edges[:cycles], ref_edges[:cycles] + SLOT]))
    return inlock.codes_at(columns, times, vdd)


def identical_stretch(spice_codes, model_codes):
    """Whole reference cycles from the start edge in which both runs apply the same tracking codes, two slots a cycle."""
    spice_codes = np.asarray(spice_codes)
    model_codes = np.asarray(model_codes)
    if spice_codes.ndim != 1 or spice_codes.shape != model_codes.shape or len(spice_codes) % 2:
        raise measure.MeasureError(f"{spice_codes.size} transistor code slots against {model_codes.size} of the model")
    differ = np.flatnonzero(spice_codes != model_codes)
    return int((differ[0] if differ.size else len(spice_codes)) // 2)


def frequency_fit(spice, model, cycles, capacitance):
    """Capacitance to add to the model's DCO so that its phase errors meet the transistors' over edges 0 to cycles,
    by least squares, and what is left of the difference at each of those edges once it is added.

    Over a stretch of identical codes the runs differ only by their DCOs' frequencies. Adding C moves
    the model's period by C / (2 capacitance) of itself, so its divided edge k moves by k times that of
    a reference period. Edge 0 is where both runs start, and the fit leaves it where it is.
    """
    spice = np.asarray(spice, dtype=float)
    model = np.asarray(model, dtype=float)
    if spice.ndim != 1 or spice.shape != model.shape:
        raise measure.MeasureError(f"{spice.size} transistor errors against {model.size} model errors")
    if not 1 <= cycles < len(spice):
        raise measure.MeasureError(f"a fit over {cycles} cycles of {len(spice) - 1}")
    difference = (spice - model)[:cycles + 1]
    if not np.all(np.isfinite(difference)):
        raise measure.MeasureError("a phase error in the fitted stretch is not a number")
    moves = np.arange(cycles + 1) * REF_PERIOD / (2 * capacitance)
    change = float(np.dot(moves, difference) / np.dot(moves, moves))
    return change, difference - change * moves


def spice_decisions(columns, ref_edges, vdd, cycles=CYCLES):
    """The detector's decision at each compared edge but the last, 1 for early.

    early is retimed on the falling clk_ref, so it is read 12 ns after the rising edge.
    """
    if "early" not in columns:
        raise measure.MeasureError("waveform has no column early")
    times = np.asarray(ref_edges[:cycles]) + 0.75 * REF_PERIOD
    if len(times) < cycles or times[-1] > columns["time"][-1]:
        raise measure.MeasureError("the waveform ends before the last decision is read")
    return (np.interp(times, columns["time"], columns["early"]) > vdd / 2).astype(int)


def agreeing_edges(spice_decisions, model_decisions):
    """Compared edges from the start edge at which both detectors decide alike."""
    spice_decisions = np.asarray(spice_decisions)
    model_decisions = np.asarray(model_decisions)
    count = min(len(spice_decisions), len(model_decisions))
    differ = np.flatnonzero(spice_decisions[:count] != model_decisions[:count])
    return int(differ[0] if differ.size else count)


def threshold_bracket(errors, decisions):
    """Largest error decided early and smallest decided late; the detector's threshold lies between.

    Returns None for an end that no edge reached.
    """
    errors = np.asarray(errors, dtype=float)[:len(decisions)]
    decisions = np.asarray(decisions)
    if len(errors) != len(decisions):
        raise measure.MeasureError(f"{len(errors)} errors against {len(decisions)} decisions")
    early = errors[decisions == 1]
    late = errors[decisions == 0]
    return (float(early.max()) if early.size else None, float(late.min()) if late.size else None)


# Model from the same preset

Response = namedtuple("Response", "errors codes decisions")


def model_parameters(params, inductance):
    """Model parameters of the characterised blocks with the fitted inductance that the presets use."""
    data = copy.deepcopy(params)
    data.pop("bbpd", None)
    data["dco"]["l_h"] = inductance
    try:
        return Parameters(data, "agree")
    except ParameterError as error:
        raise BenchError(str(error)) from None


def table_capacitance_f(frequency_hz, inductance):
    return 1.0 / (inductance * (2 * math.pi * frequency_hz) ** 2)


def model_run(params, preset, start_error_s, offset_s, extra_capacitance_f=0.0, controller_class=None,
              cycles=CYCLES):
    """The noiseless model from the start edge: its phase errors there and at each cycle after it, the
    tracking codes and the detector's decisions.

    preset holds the PVT and acquisition codes and the integral word. The codes are those that the
    dco_core flops take at each clk125 rise from the first compared edge on, two a cycle.
    """
    if controller_class is None:
        try:
            controller_class = runs.controller_class()
        except runs.RunError as error:
            raise BenchError(f"model: {error}") from None
    pvt, acq, integral = preset

    class Recorded(controller_class):
        def clk125_rise(self):
            if self.div_rst_n:
                self.taken.append(plant.popcount(self.trk))
            super().clk125_rise()

    settings = dict(PRESET_PVT=pvt, PRESET_ACQ=acq, PRESET_INTEGRAL=integral, PRESET_GEAR=GEAR,
                    HOLD_CYCLES=HOLD_CYCLES, TAIL_FAST_CYCLES=0)

    def make():
        controller = Recorded(**settings)
        controller.taken = []
        return controller

    try:
        alignment, first = runs.aligned_start(params, make, offset_s, start_error_s - offset_s, extra_capacitance_f)
        controller = make()
        run = plant.Plant(params, controller, plant.Noise.none(params, offset_s), first + cycles + 1,
                          extra_capacitance_f=extra_capacitance_f, **alignment).run()
    except (runs.RunError, plant.PlantError) as error:
        raise BenchError(f"model: {error}") from None
    errors = run.phase_error()[first:first + cycles + 1]
    if len(errors) != cycles + 1 or not np.all(np.isfinite(errors)):
        raise BenchError("model: the divided edge is missing at a compared edge")
    return Response(errors, np.array(controller.taken[:2 * cycles]), run.log["early"][first:first + cycles].copy())


Fit = namedtuple("Fit", "response extra cycles residual")


def fitted_run(params, preset, spice, spice_codes, offset_s, extra_capacitance_f=0.0, controller_class=None,
               cycles=CYCLES):
    """The model run whose DCO runs at the transistor DCO's frequency, fitted over the leading stretch of
    cycles in which both runs apply the same tracking codes, at most FIT_CYCLES_MAX of them.

    The stretch follows the model's codes, so each round runs the model, takes the stretch and refits,
    until the fit moves the model's phase by less than FIT_TOLERANCE a cycle. A stretch shorter than
    FIT_CYCLES fails: the runs then part on gain or latency before any frequency can be read.
    """
    total = table_capacitance_f(settle.TARGET_HZ, params.dco["l_h"])
    extra = extra_capacitance_f
    for _ in range(FIT_ROUNDS):
        response = model_run(params, preset, spice[0], offset_s, extra, controller_class, cycles)
        stretch = min(identical_stretch(spice_codes, response.codes), FIT_CYCLES_MAX)
        if stretch < 1:
            break
        change, residual = frequency_fit(spice, response.errors, stretch, total)
        if abs(change) * REF_PERIOD / (2 * total) < FIT_TOLERANCE:
            if stretch < FIT_CYCLES:
                break
            return Fit(response, extra, stretch, residual)
        extra += change
    else:
        raise BenchError(f"model: the frequency fit still moved by {change / total * 1e6:.2f} ppm of the tank "
                         f"after {FIT_ROUNDS} rounds")
    raise BenchError(f"model: the runs apply the same tracking codes for only {stretch} cycles from the start "
                     f"edge, fewer than the {FIT_CYCLES} that the frequency fit needs")


# Characterisation

def block_parameters(out, log):
    """DCO and divider parts at this corner, and the detector's nominal offset."""
    try:
        space = Workspace.from_environment()
        with open(log, "w") as stream, contextlib.redirect_stdout(stream):
            params = characterise.characterise(["dco", "div"], space, pushing=False)
            offset, _ = characterise.bbpd_offset(space, "bbpd_nominal", space.header, 0.0, characterise.BBPD_SPAN,
                                                 ends=True)
    except (SimulationError, FitError, characterise.CharacteriseError) as error:
        raise BenchError(f"characterisation failed: {error}; see {log}") from None
    params["bbpd"] = {"offset_s": float(offset)}
    params["cpu_s"] = round(characterise.cpu_seconds(), 1)
    Path(out).write_text(json.dumps(params, indent=1) + "\n")
    return out


def detector_offset(path):
    try:
        offset = json.loads(Path(path).read_text())["bbpd"]["offset_s"]
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"{path}: no bbpd.offset_s") from None
    if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not abs(offset) < MAX_DETECTOR_OFFSET:
        raise BenchError(f"{path}: bbpd.offset_s of {offset!r} is not a detector offset")
    return float(offset)


# Bench

def tank_common_mode(dco):
    value = dco.get("common_mode_v")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.2 < value < 1.2:
        raise BenchError(f"dco.common_mode_v of {value!r} is not a tank common mode")
    return float(value)


def decision(decisions, index):
    return str(decisions[index]) if index < len(decisions) else "-"


def slots(codes, cycle):
    return ",".join(str(code) for code in codes[2 * cycle:2 * cycle + 2]) or "-"


def stop_time(time, step=8e-12):
    """time moved to half a step past a whole number of steps.

    A run whose end falls on a whole number of fixed steps can stop one rounding error short
    of it and then fail with a time step too small.
    """
    return (math.floor(time / step) + 0.5) * step


def run(args):
    header, netlist, signoff_dir, vdd = settle.environment()
    params_path = block_parameters(signoff_dir / "params.json", signoff_dir / "characterise.log")
    folder = settle.run_folder(signoff_dir, "agree")
    params = settle.load_params(params_path, ["dco", "div"], pushing=False)
    offset = detector_offset(params_path)
    dco = params["dco"]
    common_mode = tank_common_mode(dco)
    inductance = settle.fitted_inductance(dco)

    pbias, nbias, cpu = inlock.bias_point(folder, header, netlist)
    bias = (pbias, nbias)

    def simulate(name, preset, held, ref_rise, run_time):
        """One run of the loop deck: the controller built with preset, the tracking flops at held units."""
        nonlocal cpu
        pvt, acq, integral = preset
        vvp = folder / f"{name}_ctrl.vvp"
        settle.compile_ctrl(vvp, pvt, acq, integral, gear=GEAR, hold_cycles=HOLD_CYCLES,
                            log=folder / f"{name}_iverilog.log")
        deck = inlock.write_deck(folder, name, header, netlist, vvp, (pvt, acq, held), ref_rise,
                                 stop_time(run_time), bias, tank_common_mode=common_mode, extra_saves=["early"])
        cpu += settle.ngspice(deck, folder / f"{name}.log")
        return measure.read_wrdata(folder / f"{name}.txt")

    def table_hz(pvt, acq, units):
        return settle.frequency(dco, inductance, pvt, acq, units)

    # Banks from the tables, then a probe at them to the first compared edge. The tables miss the
    # loop's DCO by up to a few tenths of a MHz, so the tracking preset comes from this run's own
    # frequency before the release. The flops stay at the probe's whole units until the first
    # compared edge, so the new preset leaves the first edge where the probe put it.
    pvt, acq, units = settle.presets(dco, inductance)
    held = math.floor(units)
    columns = simulate("agree_probe", (pvt, acq, settle.integral_word(units)), held, 0.0, PROBE_TIME)
    first_edge, probe_error = settle.first_compared_edge(columns, vdd)
    banks_offset = measure.free_running_hz(columns["time"], columns["tank"], FREE_RUN_START,
                                           first_edge - SLOT - FREE_RUN_GUARD) - table_hz(pvt, acq, held)
    units = settle.units_for(dco, inductance, pvt, acq, settle.TARGET_HZ - banks_offset)
    if not 1.5 <= units <= 13.5:
        raise BenchError(f"{units:.2f} tracking units at PVT {pvt} and acquisition {acq} would hold 2.000 GHz")
    preset = (pvt, acq, settle.integral_word(units))
    ref_rise = settle.rising_shift(probe_error, START_ERROR)

    run_time = first_edge + ref_rise + args.cycles * REF_PERIOD + 0.5e-9
    columns = simulate("agree", preset, held, ref_rise, run_time)
    ref_edges, spice = spice_errors(columns, vdd, args.cycles)
    if abs(abs(spice[0]) - START_ERROR) > START_TOLERANCE:
        raise BenchError(f"the run starts {spice[0] * 1e12:.2f} ps off, not {START_ERROR * 1e12:.0f} ps")
    spice_codes = tracking_codes(columns, ref_edges, vdd, args.cycles)
    spice_early = spice_decisions(columns, ref_edges, vdd, args.cycles)

    # The model's DCO fitted to the transistor DCO over the cycles of identical codes, from its
    # frequency before the release
    release = ref_edges[0] - SLOT
    start_hz = measure.free_running_hz(columns["time"], columns["tank"], FREE_RUN_START, release - FREE_RUN_GUARD)
    held_f = table_capacitance_f(table_hz(pvt, acq, held), inductance)
    model_params = model_parameters(params, inductance)
    fit = fitted_run(model_params, preset, spice, spice_codes, offset,
                     table_capacitance_f(start_hz, inductance) - held_f, cycles=args.cycles)
    model = fit.response
    error, worst = error_pct(spice, model.errors)
    trim_hz = 1 / (2 * math.pi * math.sqrt(inductance * (held_f + fit.extra))) - table_hz(pvt, acq, held)
    table_preset_hz = table_hz(pvt, acq, preset[2] / settle.INTEGRAL_PER_UNIT)

    (folder / "agree_errors.txt").write_text(
        "# cycle transistor_ps model_ps transistor_early model_early transistor_units model_units\n"
        + "".join(f"{index} {spice[index] * 1e12:.3f} {model.errors[index] * 1e12:.3f} "
                  f"{decision(spice_early, index)} {decision(model.decisions, index)} "
                  f"{slots(spice_codes, index)} {slots(model.codes, index)}\n" for index in range(len(spice))))
    result = {
        "error_pct": error,
        "worst_cycle": worst,
        "start_error_ps": spice[0] * 1e12,
        "spice_final_ps": spice[-1] * 1e12,
        "model_final_ps": model.errors[-1] * 1e12,
        "decision_agree_edges": agreeing_edges(spice_early, model.decisions),
        "code_agree_cycles": identical_stretch(spice_codes, model.codes),
        "dco_table_offset_khz": banks_offset / 1e3,
        "dco_model_trim_khz": trim_hz / 1e3,
        "dco_fit_cycles": fit.cycles,
        "dco_fit_rms_ps": float(np.sqrt(np.mean(fit.residual ** 2))) * 1e12,
        "dco_fit_max_ps": float(np.max(np.abs(fit.residual))) * 1e12,
        "dco_release_shift_khz": (table_hz(pvt, acq, held) + trim_hz - start_hz) / 1e3,
        "dco_preset_error_khz": (table_preset_hz + trim_hz - settle.TARGET_HZ) / 1e3,
        "detector_offset_ps": offset * 1e12,
        "preset_pvt": pvt,
        "preset_acq": acq,
        "preset_units": preset[2] / settle.INTEGRAL_PER_UNIT,
        "preset_held_units": held,
        "spice_cpu_s": cpu,
    }

    # Where the transistor detector's threshold was seen in this run
    early_max, late_min = threshold_bracket(spice, spice_early)
    if early_max is not None and late_min is not None:
        result["spice_early_max_ps"] = early_max * 1e12
        result["spice_late_min_ps"] = late_min * 1e12
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thiloq.agree")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the start edge")
    args = parser.parse_args(argv)
    if args.cycles < FIT_CYCLES + 1:
        print(f"agree: --cycles must be {FIT_CYCLES + 1} or more", file=sys.stderr)
        return 2
    return settle.print_figures("agree", run, args)


if __name__ == "__main__":
    sys.exit(main())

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
CYCLES = 24
START_ERROR = 16e-12
START_TOLERANCE = 2e-12
MATCH_TOLERANCE = 0.01e-12
MAX_DETECTOR_OFFSET = 50e-12
PROBE_TIME = 72e-9
FREQUENCY_PROBE_TIME = 32e-9

# Track fast: a kick of one tracking unit moves the phase by about 1 ps a cycle, and the
# integral's 1/8 unit a cycle doubles that within eight cycles. A 16 ps step is crossed near
# cycle 12 and the integral carries the phase past the detector's threshold, so the 24 cycles
# hold the proportional slew, the integral's overshoot and the start of the limit cycle. In
# the finer gears the slew alone would fill the run.
GEAR = 1
HOLD_CYCLES = 1

# A DCO started at its tank's common mode is within about 30 kHz of its final frequency by
# then. The divider is released 8 ns before the first compared edge, and the window ends 1 ns
# before that.
FREE_RUN_START = 12e-9
FREE_RUN_GUARD = 1e-9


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


def agreeing_cycles(spice_codes, model_codes):
    """Whole reference cycles from the start edge in which both runs apply the same tracking codes."""
    spice_codes = np.asarray(spice_codes)
    model_codes = np.asarray(model_codes)
    count = min(len(spice_codes), len(model_codes))
    differ = np.flatnonzero(spice_codes[:count] != model_codes[:count])
    return (differ[0] if differ.size else count) // 2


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


def matched_run(params, preset, spice, offset_s, extra_capacitance_f=0.0, controller_class=None, cycles=CYCLES):
    """The model run whose DCO moves the phase as much as the transistor DCO over the first cycle.

    The first decision moves the codes one reference cycle after the start edge, so the first
    cycle's move gives the DCO's own frequency after the release, whatever the loop's gains and
    latency. The model's extra capacitance is set to give the same move. Returns the model's
    response and the extra capacitance.
    """
    total = table_capacitance_f(settle.TARGET_HZ, params.dco["l_h"])
    extra = extra_capacitance_f
    for _ in range(4):
        response = model_run(params, preset, spice[0], offset_s, extra, controller_class, cycles)
        miss = spice[1] - response.errors[1]
        if abs(miss) < MATCH_TOLERANCE:
            return response, extra
        # A late divided edge is a slow DCO, which more capacitance gives
        extra += 2 * total * miss / REF_PERIOD
    raise BenchError(f"model: the first cycle's move stays {miss * 1e12:.3f} ps off the transistors'")


# Characterisation

def block_parameters(out, log):
    """DCO and divider parts at this corner, and the detector's nominal offset."""
    try:
        space = Workspace.from_environment()
        with open(log, "w") as stream, contextlib.redirect_stdout(stream):
            params = characterise.characterise(["dco", "div"], space)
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


def held_units(integral):
    """Whole tracking units on trk before the divider's release, the integer part of the preset level."""
    return integral >> 11


def run(args):
    header, netlist, signoff_dir, vdd = settle.environment()
    params_path = Path(args.params) if args.params else block_parameters(signoff_dir / "params.json",
                                                                        signoff_dir / "characterise.log")
    folder = settle.run_folder(signoff_dir, "agree")
    params = settle.load_params(params_path, ["dco", "div"])
    offset = detector_offset(params_path)
    dco = params["dco"]
    common_mode = tank_common_mode(dco)
    inductance = settle.fitted_inductance(dco)

    pbias, nbias, cpu = inlock.bias_point(folder, header, netlist)
    bias = (pbias, nbias)

    def deck(name, preset, ref_rise, run_time):
        pvt, acq, integral = preset
        vvp = folder / f"{name}_ctrl.vvp"
        settle.compile_ctrl(vvp, pvt, acq, integral, gear=GEAR, hold_cycles=HOLD_CYCLES,
                            log=folder / f"{name}_iverilog.log")
        return inlock.write_deck(folder, name, header, netlist, vvp, (pvt, acq, integral / settle.INTEGRAL_PER_UNIT),
                                 ref_rise, stop_time(run_time), bias, tank_common_mode=common_mode,
                                 extra_saves=["early"])

    def table_hz(preset):
        pvt, acq, integral = preset
        return settle.frequency(dco, inductance, pvt, acq, held_units(integral))

    def loop_offset(name, preset):
        """The loop's DCO before the release against the table, at the whole units that the preset holds."""
        nonlocal cpu
        cpu += settle.ngspice(deck(name, preset, 0.0, FREQUENCY_PROBE_TIME), folder / f"{name}.log")
        columns = measure.read_wrdata(folder / f"{name}.txt")
        return measure.free_running_hz(columns["time"], columns["tank"], FREE_RUN_START, FREQUENCY_PROBE_TIME) \
            - table_hz(preset)

    # Presets that hold the loop's DCO at 2.000 GHz. The tables miss the loop's DCO by 1 to 3 MHz,
    # and each bank code by up to 0.2 MHz more, so the banks are set from the first probe and the
    # tracking units from a second one at those banks.
    pvt, acq, units = settle.presets(dco, inductance)
    table_preset = (pvt, acq, settle.integral_word(units))
    table_offset = loop_offset("agree_frequency", table_preset)
    pvt, acq, units = settle.presets(dco, inductance, settle.TARGET_HZ - table_offset)
    banks_offset = loop_offset("agree_frequency_banks", (pvt, acq, settle.integral_word(units)))
    units = settle.units_for(dco, inductance, pvt, acq, settle.TARGET_HZ - banks_offset)
    if not 1.5 <= units <= 13.5:
        raise BenchError(f"{units:.2f} tracking units at PVT {pvt} and acquisition {acq} would hold 2.000 GHz")
    preset = (pvt, acq, settle.integral_word(units))

    # Probe to the first compared edge, then move the rising reference edges
    cpu += settle.ngspice(deck("agree_probe", preset, 0.0, PROBE_TIME), folder / "agree_probe.log")
    columns = measure.read_wrdata(folder / "agree_probe.txt")
    probe_error = settle.first_error(columns, vdd)
    first_edge = measure.phase_errors(measure.crossings(columns["time"], columns["clk_ref"], vdd / 2),
                                      measure.crossings(columns["time"], columns["div"], vdd / 2))[0][0]
    ref_rise = settle.rising_shift(probe_error, START_ERROR)

    run_time = first_edge + ref_rise + args.cycles * REF_PERIOD + 0.5e-9
    cpu += settle.ngspice(deck("agree", preset, ref_rise, run_time), folder / "agree.log")
    columns = measure.read_wrdata(folder / "agree.txt")
    ref_edges, spice = spice_errors(columns, vdd, args.cycles)
    if abs(abs(spice[0]) - START_ERROR) > START_TOLERANCE:
        raise BenchError(f"the run starts {spice[0] * 1e12:.2f} ps off, not {START_ERROR * 1e12:.0f} ps")
    spice_codes = tracking_codes(columns, ref_edges, vdd, args.cycles)
    spice_early = spice_decisions(columns, ref_edges, vdd, args.cycles)

    # The model's DCO at the transistor DCO's frequency over the first cycle, from a first guess
    # at its frequency before the release
    release = ref_edges[0] - SLOT
    start_hz = measure.free_running_hz(columns["time"], columns["tank"], FREE_RUN_START, release - FREE_RUN_GUARD)
    held_f = table_capacitance_f(table_hz(preset), inductance)
    model_params = model_parameters(params, inductance)
    model, extra = matched_run(model_params, preset, spice, offset,
                               table_capacitance_f(start_hz, inductance) - held_f, cycles=args.cycles)
    error, worst = error_pct(spice, model.errors)
    trim_hz = 1 / (2 * math.pi * math.sqrt(inductance * (held_f + extra))) - table_hz(preset)
    table_preset_hz = settle.frequency(dco, inductance, pvt, acq, preset[2] / settle.INTEGRAL_PER_UNIT)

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
        "code_agree_cycles": agreeing_cycles(spice_codes, model.codes),
        "dco_table_offset_khz": table_offset / 1e3,
        "dco_model_trim_khz": trim_hz / 1e3,
        "dco_release_shift_khz": (table_hz(preset) + trim_hz - start_hz) / 1e3,
        "dco_preset_error_khz": (table_preset_hz + trim_hz - settle.TARGET_HZ) / 1e3,
        "detector_offset_ps": offset * 1e12,
        "preset_pvt": pvt,
        "preset_acq": acq,
        "preset_units": preset[2] / settle.INTEGRAL_PER_UNIT,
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
    parser.add_argument("--params", help="block parameters file (dco, div and bbpd.offset_s) to use instead of "
                                         "running the characterisation")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the start edge")
    args = parser.parse_args(argv)
    if args.cycles < 2:
        print("agree: --cycles must be 2 or more", file=sys.stderr)
        return 2
    return settle.print_figures("agree", run, args)


if __name__ == "__main__":
    sys.exit(main())

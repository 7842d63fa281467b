"""Model figures of one corner, both modes, as `name = number` lines: python3 -m model.bench PARAMS.json"""

import argparse
import contextlib
import io
import multiprocessing
import sys
import time

import numpy as np

from model import metrics, noise, params, plant, runs

MODES = ((True, ""), (False, "_int"))
GEAR_NAMES = ("acquire", "fast", "mid", "fine")

# Cold starts run this long before they count as failed to lock
COLD_START_CYCLES = 3750

# Jitter transfer: target fractions and the modulation's log grid. Dither is widest at odd sixteenths of a
# unit and integer tracking at whole and half units, so the set holds both kinds; a sweep over six
# fractions at tt (model on the test parameters) put the worst at 1/16 and 1/2, within 1.2 % of 9/16 and 0.
TRANSFER_FRACTIONS = (0.0, 0.0625, 0.25, 0.5)
TRANSFER_LOW_HZ = 0.1e6
TRANSFER_HIGH_HZ = 20e6

# The DJ rows are judged at the worst tracking unit as well as at the corner's own: the dco bench's rows hold
# every measured unit within 100 to 137.5 kHz, so a sweep with the cells scaled to 137.5 kHz bounds DJ for any
# unit that meets them, at every corner and crossing.
LIMIT_UNIT_HZ = 137.5e3


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cold_start_positions(count):
    """Target positions across one PVT step, ends first so that a short run still covers them."""
    if count == 1:
        return np.array([0.5])
    return np.linspace(0.0, 1.0, count)


def cold_starts(corner, dither, count, cycles=COLD_START_CYCLES, seed_base=1):
    starts = []
    for index, position in enumerate(cold_start_positions(count)):
        summary = runs.cold_start(corner, dither, position, seed_base + index, cycles)
        summary["position"] = float(position)
        summary.pop("run")
        starts.append(summary)
    return starts


def summarise_cold_starts(starts, cycles=COLD_START_CYCLES):
    failed = [start for start in starts if start["lock_s"] is None]
    # A start that never locked is the worst, and is given as the length of its run
    bound = cycles * runs.plant.REF_PERIOD
    lock_s = [start["lock_s"] if start["lock_s"] is not None else 2.0 * bound
              for start in starts]
    worst_lock, worst_index = metrics.worst(lock_s)
    worst_lock = min(worst_lock, bound) if failed else worst_lock
    gear_worst = {name: max(start["gear_cycles"][gear] for start in starts) * runs.plant.REF_PERIOD
                  for gear, name in enumerate(GEAR_NAMES)}
    return {
        "lock_s": worst_lock,
        "startup_s": max(start.get("startup_cycles", 0) for start in starts) * runs.plant.REF_PERIOD,
        "worst_position": starts[worst_index]["position"],
        "failed": len(failed),
        "gear_s": gear_worst,
        "handover_s": max(start["handover_s"] for start in starts),
        "reentries": sum(start["reentries"] for start in starts),
        "losses": sum(start["losses"] for start in starts),
    }


def worst_dj(corner, args, dither):
    """Largest noiseless DJ over the sweep's target fractions, its fraction, and the rows."""
    fractions, rows = runs.dj_sweep(corner, dither, points=args.sweep_points, cycles=2048)
    worst, at = metrics.worst([row["dj_s"] for row in rows])
    return worst, fractions[at], rows


def dj_at_limit(corner, args, dither, suffix):
    """Prints the DJ sweep with the tracking cells scaled to LIMIT_UNIT_HZ and returns its worst DJ."""
    mode = "dither" if dither else "integer tracking"
    unit = corner.tracking_step_hz()
    worst, fraction, _ = worst_dj(corner.scaled_tracking(LIMIT_UNIT_HZ / unit), args, dither)
    print(f"Noiseless model runs in lock, {mode}, the tracking cells scaled from {unit / 1e3:.1f} kHz to "
          f"{LIMIT_UNIT_HZ / 1e3:g} kHz, the largest unit that the dco bench's rows allow:")
    figure(f"dj{suffix}_limit_pp_ps", worst * 1e12)
    figure(f"dj{suffix}_limit_worst_fraction", fraction)
    return worst


def run_mode(corner, args, dither, suffix):
    """The figures of one mode but its jitter transfer and its DJ at the unit's limit, printed.

    Returns 1 if a run failed, and the worst DJ at the corner's own unit (or None)."""
    mode = "dither" if dither else "integer tracking"
    try:
        dj_own, fraction, rows = worst_dj(corner, args, dither)
        bandwidth = [row["bandwidth_hz"] for row in rows]
        print(f"Noiseless model runs in lock, {mode}, {args.sweep_points} target fractions of the corner's own "
              f"tracking unit of {corner.tracking_step_hz() / 1e3:.1f} kHz:")
        figure(f"dj{suffix}_own_pp_ps", dj_own * 1e12)
        figure(f"dj{suffix}_own_worst_fraction", fraction)
        print("The linearised bandwidth of the noiseless runs measures their limit cycle and gates nothing.")
        figure(f"bw{suffix}_noiseless_mhz", max(bandwidth) / 1e6)

        jitter = [runs.jitter_run(corner, dither, args.jitter_cycles, seed=args.seed + index, fraction=fraction)
                  for index, fraction in enumerate((0.3125, 0.5625))]
        print(f"Noisy model runs in lock, {mode}: reference crystal noise and DCO noise, the DCO's "
              "random part an estimate from the ISF and .noise")
        figure(f"jitter{suffix}_rms_ps", max(row["jitter_s"] for row in jitter) * 1e12)
        figure(f"bw{suffix}_noisy_mhz", max(row["bandwidth_hz"] for row in jitter) / 1e6)
        figure(f"sigma{suffix}_noisy_ps", max(row["sigma_s"] for row in jitter) * 1e12)

        # Shares of the first run: deterministic part in the band, reference alone, DCO alone
        shares = {
            "dj_inband": dict(reference=False, dco=False),
            "ref_only": dict(reference=True, dco=False),
            "dco_only": dict(reference=False, dco=True),
        }
        for name, setting in shares.items():
            row = runs.jitter_run(corner, dither, args.jitter_cycles, seed=args.seed, fraction=0.3125, **setting)
            figure(f"jitter{suffix}_{name}_rms_ps", row["jitter_s"] * 1e12)
            if name == "dco_only":
                figure(f"bw{suffix}_dco_only_mhz", row["bandwidth_hz"] / 1e6)

        starts = cold_starts(corner, dither, args.cold_starts, seed_base=args.seed)
        summary = summarise_cold_starts(starts)
        print(f"Model cold starts, {mode}, {len(starts)} targets across one PVT step, noisy, "
              "detector offset drawn from its spread:")
        figure(f"lock{suffix}_us", summary["lock_s"] * 1e6)
        figure(f"lock{suffix}_failed", summary["failed"])
        figure(f"startup{suffix}_us", summary["startup_s"] * 1e6)
        for name in GEAR_NAMES:
            figure(f"gear_{name}{suffix}_us", summary["gear_s"][name] * 1e6)
        figure(f"handover{suffix}_ps", summary["handover_s"] * 1e12)
        figure(f"reentries{suffix}", summary["reentries"])
    except (runs.RunError, metrics.MetricError, plant.PlantError) as error:
        print(f"model bench, {mode}: {error}", file=sys.stderr)
        return 1, None
    return 0, dj_own


def transfer_frequencies(args):
    return metrics.modulation_frequencies(TRANSFER_LOW_HZ, TRANSFER_HIGH_HZ, args.transfer_points,
                                          args.transfer_cycles)


def transfer_response(corner, args, dither, fraction):
    """The jitter transfer at one target fraction, one value a modulation frequency."""
    return runs.transfer_run(corner, dither, fraction, transfer_frequencies(args), args.transfer_cycles, args.seed)


def transfer_bandwidth(args, dither, suffix, responses):
    """Prints the bandwidth and peaking of a mode from its transfer at each target fraction."""
    mode = "dither" if dither else "integer tracking"
    frequencies = transfer_frequencies(args)
    rows = [runs.transfer_figures(frequencies, response) for response in responses]
    worst = runs.worst_transfer(TRANSFER_FRACTIONS, rows)

    (low, low_dbc), (high, high_dbc) = noise.CRYSTAL_POINTS
    print(f"Jitter transfer of the model in lock, {mode}: the reference edges moved by a "
          f"{runs.TRANSFER_AMPLITUDE_S * 1e12:g} ps sine, {len(frequencies)} frequencies from "
          f"{frequencies[0] / 1e6:.3g} to {frequencies[-1] / 1e6:.3g} MHz, {len(TRANSFER_FRACTIONS)} target "
          f"fractions, {args.transfer_cycles} cycles each. The bandwidth holds for a reference crystal with "
          f"{low_dbc:g} dBc/Hz at {low / 1e3:g} kHz, {high_dbc:g} dBc/Hz at {high / 1e3:g} kHz and a "
          f"{noise.CRYSTAL_FLOOR_DBC_HZ:g} dBc/Hz floor, and for the DCO noise that the characterisation "
          "estimates at this corner.")
    figure(f"bw{suffix}_mhz", worst["bandwidth_hz"] / 1e6)
    figure(f"bw{suffix}_peaking_db", worst["peaking_db"])
    figure(f"bw{suffix}_worst_fraction", worst["fraction"])
    figure(f"bw{suffix}_largest_peaking_db", worst["largest_peaking_db"])
    print("Bandwidth and peaking at each fraction: " + ", ".join(
        f"{fraction:g} {row['bandwidth_hz'] / 1e6:.2f} MHz {row['peaking_db']:.1f} dB"
        for fraction, row in zip(TRANSFER_FRACTIONS, rows)))
    print(f"Transfer at fraction {worst['fraction']:g}: f_m (MHz), |H| and its phase")
    response = responses[worst["position"]]
    for frequency, value in zip(frequencies, response):
        print(f"  {frequency / 1e6:7.3f}  {abs(value):6.3f}  {np.degrees(np.angle(value)):7.1f} deg")


# The two modes share nothing, nor do a mode's figures but its transfer and its DJ at the unit's limit, the
# DJ sweep at the limit and the transfer at each target fraction, so they run as twelve processes and print in
# order.
_JOB = {}
TASKS = [(mode, part) for mode in MODES for part in ("main", "dj_limit", *TRANSFER_FRACTIONS)]
ERRORS = (runs.RunError, metrics.MetricError, plant.PlantError)


def _task_report(index):
    """Printed output, errors, failures, CPU seconds and the task's result (or None) of one task: the DJ at the
    corner's own unit, the DJ at the unit's limit or the transfer response."""
    started = time.process_time()
    (dither, suffix), part = TASKS[index]
    out, err = io.StringIO(), io.StringIO()
    failed, result = 0, None
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        if part == "main":
            failed, result = run_mode(_JOB["corner"], _JOB["args"], dither, suffix)
        else:
            try:
                if part == "dj_limit":
                    result = dj_at_limit(_JOB["corner"], _JOB["args"], dither, suffix)
                else:
                    result = transfer_response(_JOB["corner"], _JOB["args"], dither, part)
            except ERRORS as error:
                mode = "dither" if dither else "integer tracking"
                print(f"model bench, {mode}: {error}", file=sys.stderr)
                failed = 1
    return out.getvalue(), err.getvalue(), failed, time.process_time() - started, result


def run_modes(corner, args):
    """Both modes' printed figures, in order; returns the number of parts that failed and their CPU time."""
    _JOB.update(corner=corner, args=args)
    with multiprocessing.get_context("fork").Pool(len(TASKS)) as pool:
        reports = pool.map(_task_report, range(len(TASKS)))
    failures, cpu = 0, 0.0
    for (dither, suffix) in MODES:
        responses, dj = [], {}
        for ((task_mode, part), (out, err, failed, seconds, result)) in zip(TASKS, reports):
            if task_mode != (dither, suffix):
                continue
            sys.stdout.write(out)
            sys.stderr.write(err)
            failures += failed
            cpu += seconds
            if part in ("main", "dj_limit"):
                dj[part] = result
            else:
                responses.append(result)
        if all(value is not None for value in dj.values()):
            worst = max(dj, key=dj.get)
            print(f"DJ of the {'dither' if dither else 'integer tracking'} mode, the worse of the corner's own "
                  "unit and the unit's limit:")
            figure(f"dj{suffix}_pp_ps", dj[worst] * 1e12)
            figure(f"dj{suffix}_at_limit", int(worst == "dj_limit"))
        if all(response is not None for response in responses):
            try:
                transfer_bandwidth(args, dither, suffix, responses)
            except ERRORS as error:
                mode = "dither" if dither else "integer tracking"
                print(f"model bench, {mode}: {error}", file=sys.stderr)
                failures += 1
        sys.stdout.flush()
    return failures, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench", description=__doc__)
    parser.add_argument("parameters", help="block parameters file of one corner (JSON)")
    parser.add_argument("--sweep-points", type=int, default=128, help="target fractions in the DJ sweep")
    parser.add_argument("--jitter-cycles", type=int, default=32768, help="reference cycles of each jitter run")
    parser.add_argument("--transfer-points", type=int, default=24,
                        help="modulation frequencies of each transfer sweep")
    parser.add_argument("--transfer-cycles", type=int, default=16384,
                        help="reference cycles that count in each transfer run")
    parser.add_argument("--cold-starts", type=int, default=16, help="cold starts in each mode")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        corner = runs.load_corner(args.parameters)
    except (params.ParameterError, runs.RunError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2

    started = time.process_time()
    print(f"Model of corner {corner.corner} from {corner.origin} block parameters, "
          f"DCO runs at a fixed {corner.max_step_s * 1e12:g} ps step")
    unit = corner.tracking_step_hz()
    figure("trk_unit_khz", unit / 1e3)
    figure("dco_l_1mhz_dbc_hz", float(noise.dco_total_dbc_hz(corner, 1e6)))
    print("The DCO phase noise above is an estimate from the ISF and .noise, not a simulation of it.")

    failures, mode_cpu = run_modes(corner, args)

    figure("model_cpu_s", time.process_time() - started + mode_cpu)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

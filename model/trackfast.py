"""Track fast gear's Ki against the loop bench's start and the hand-over: python3 -m model.trackfast PARAMS.json"""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import params as parameters, plant, runs

# Loop bench's run: preset start in track fast, four held cycles, 34 compared cycles, the last 8 judged
COMPARED = 34
JUDGED = 8
LIMIT_S = 10e-12
STARTS_S = (40e-12, 44e-12, 48e-12, -40e-12, -44e-12, -48e-12)
PRESET_UNITS = (-1.0, -0.5, 0.0, 0.5, 1.0)

# Hand-over from the acquire gear: phase and integral off, judged on the shift to track mid
HANDOVER_STARTS_S = (90e-12, -90e-12)
HANDOVER_UNITS = (-1.0, 1.0)
HANDOVER_CYCLES = 400
BUDGET_CYCLES = 200

KP_SHIFT = 4
KI_SHIFTS = (8, 7, 6, 5)
FRACTION = 0.25
LEVEL = 8


class SweepError(Exception):
    pass


def controller_factory(ki_shift, integral, pvt, acq, kp_shift=KP_SHIFT):
    """A preset start in track fast with the gear's gains set in both the registers and their active copy."""
    module = runs.controller_module()
    gain = (ki_shift << 3) | kp_shift

    def make():
        controller = module.Controller(PRESET_PVT=pvt, PRESET_ACQ=acq, PRESET_INTEGRAL=integral,
                                       PRESET_GEAR=runs.GEAR_FAST, DITHER=1, HOLD_CYCLES=4, TAIL_FAST_CYCLES=0)
        controller.registers.gain[runs.GEAR_FAST] = gain
        controller.active.gain[runs.GEAR_FAST] = gain
        return controller

    return make


def preset_run(corner, ki_shift, start_s, preset_units, cycles):
    """Phase errors from the first compared edge on, and the gear of each of those cycles.

    The DCO sits at 2.000 GHz at LEVEL + FRACTION units, and the preset integral is preset_units away
    from there, so a positive preset_units starts the DCO slow. start_s is the first edge's error from
    the detector's threshold, positive when div is late.
    """
    centre = corner.dco["centre"]
    integral = int(round((LEVEL + FRACTION + preset_units) * runs.INTEGRAL_UNIT))
    make = controller_factory(ki_shift, integral, centre["pvt"], centre["acq"])

    noise = plant.Noise.none(corner)
    extra = runs.extra_for_level(corner, LEVEL + FRACTION)
    alignment, first = runs.aligned_start(corner, make, noise.offset_s, start_s, extra)
    run = plant.Plant(corner, make(), noise, first + cycles + 1, extra_capacitance_f=extra, **alignment).run()
    errors = run.phase_error()[first:first + cycles + 1] - noise.offset_s
    if errors.size != cycles + 1 or not np.all(np.isfinite(errors)):
        raise SweepError(f"Ki shift {ki_shift}, start {start_s * 1e12:g} ps, preset {preset_units:+g} units: "
                         "a compared edge has no divided edge")
    return errors, run.log["gear"][first:first + cycles + 1]


def loop_bench_cases(corner, ki_shift):
    """Worst |phase| over the judged cycles and worst overshoot over the loop bench's starts and presets."""
    worst, worst_case, overshoot = 0.0, None, 0.0
    for start in STARTS_S:
        for preset in PRESET_UNITS:
            errors, _ = preset_run(corner, ki_shift, start, preset, COMPARED)
            judged = float(np.max(np.abs(errors[-JUDGED:])))
            if judged > worst:
                worst, worst_case = judged, (start, preset)
            overshoot = max(overshoot, float(np.max(-np.sign(start) * errors)))
    return worst, worst_case, overshoot


def handover_cases(corner, ki_shift):
    """Latest shift to track mid (cycles, None if none) and largest |phase| before it."""
    latest, peak = 0, 0.0
    for start in HANDOVER_STARTS_S:
        for preset in HANDOVER_UNITS:
            errors, gears = preset_run(corner, ki_shift, start, preset, HANDOVER_CYCLES)
            shifted = np.flatnonzero(gears >= runs.GEAR_MID)
            if shifted.size == 0:
                return None, max(peak, float(np.max(np.abs(errors))))
            latest = max(latest, int(shifted[0]))
            peak = max(peak, float(np.max(np.abs(errors[:shifted[0]]))))
    return latest, peak


def sweep(corner, ki_shifts=KI_SHIFTS):
    rows = []
    for ki_shift in ki_shifts:
        worst, case, overshoot = loop_bench_cases(corner, ki_shift)
        latest, peak = handover_cases(corner, ki_shift)
        rows.append({"ki_shift": ki_shift, "worst_s": worst, "worst_case": case, "overshoot_s": overshoot,
                     "shift_cycle": latest, "handover_peak_s": peak,
                     "passes": worst <= LIMIT_S and latest is not None and latest <= BUDGET_CYCLES})
    return rows


def chosen(rows):
    """Largest Ki whose row passes both sets of cases."""
    passing = [row for row in rows if row["passes"]]
    if not passing:
        raise SweepError("no Ki keeps the loop bench's cases within 10 ps and the hand-over within its budget")
    return max(passing, key=lambda row: row["ki_shift"])


def table(corner, rows):
    """The sweep as a reStructuredText page."""
    unit = corner.tracking_step_hz()
    lines = [
        "Track fast gear's integral gain",
        "===============================",
        "",
        "This page is written by ``make trackfast-sweep`` (``model/trackfast.py``) from the",
        f"edge-by-edge model on the block parameters of ``{Path(corner.source).name}`` (corner",
        f"{corner.corner}, {corner.origin}, tracking unit {unit / 1e3:.1f} kHz), noiseless, with the",
        "detector's nominal offset. Kp is 2 units in every row.",
        "",
        "The loop bench's cases start from preset codes in the track fast gear, with the divider",
        "held four cycles, at first edges of ±40, ±44 and ±48 ps from the detector's threshold and",
        "with the preset integral 0, ±0.5 and ±1 unit away from the one that holds 2.000 GHz. Each",
        f"runs {COMPARED} cycles, and the largest error over the last {JUDGED} is judged against",
        "10 ps. The hand-over cases start 90 ps off either way with the integral 1 unit off either",
        f"way, as the acquire gear can leave them, and must shift to track mid within {BUDGET_CYCLES}",
        "cycles (3.2 µs). We take the largest Ki that passes both.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Ki (unit)",
        "     - Worst error, last 8 cycles (ps)",
        "     - Its start (ps) and preset (units)",
        "     - Worst overshoot (ps)",
        "     - Latest shift to track mid (cycles)",
        "     - Peak error before it (ps)",
        "     - Passes",
    ]
    for row in rows:
        start, preset = row["worst_case"] if row["worst_case"] else (0.0, 0.0)
        shift = "never" if row["shift_cycle"] is None else str(row["shift_cycle"])
        lines += [
            f"   * - 1/{2048 >> row['ki_shift']}",
            f"     - {row['worst_s'] * 1e12:.2f}",
            f"     - {start * 1e12:+.0f}, {preset:+.1f}",
            f"     - {row['overshoot_s'] * 1e12:.2f}",
            f"     - {shift}",
            f"     - {row['handover_peak_s'] * 1e12:.1f}",
            f"     - {'yes' if row['passes'] else 'no'}",
        ]
    lines += ["", f"The controller's reset value is Ki = 1/{2048 >> chosen(rows)['ki_shift']} unit.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.trackfast", description=__doc__)
    parser.add_argument("parameters", help="block parameters file of one corner (JSON)")
    parser.add_argument("--out", help="write the table here as reStructuredText")
    args = parser.parse_args(argv)
    try:
        corner = runs.load_corner(args.parameters)
        rows = sweep(corner)
        text = table(corner, rows)
    except (parameters.ParameterError, runs.RunError, plant.PlantError, SweepError) as error:
        print(f"track fast sweep: {error}", file=sys.stderr)
        return 1
    for row in rows:
        shift = "never" if row["shift_cycle"] is None else row["shift_cycle"]
        print(f"Ki 1/{2048 >> row['ki_shift']}: worst {row['worst_s'] * 1e12:.2f} ps, overshoot "
              f"{row['overshoot_s'] * 1e12:.2f} ps, shift to track mid at {shift}, "
              f"peak {row['handover_peak_s'] * 1e12:.1f} ps")
    if args.out:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

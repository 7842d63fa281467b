"""Edge times, phase error and supply power from ngspice waveforms.

The loop benches write their waveforms with wrdata (one time column, named columns);
`python3 -m thiloq.measure loop FILE` prints a loop run's figures again from its waveform.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

REF_PERIOD = 16e-9


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: no header of column names")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    table = np.array(rows)
    # ngspice can write the last time point twice when the run stops on a breakpoint.
    repeated = np.flatnonzero(np.diff(table[:, 0]) == 0) + 1
    if len(repeated) and np.allclose(table[repeated], table[repeated - 1], rtol=1e-6, atol=1e-9):
        table = np.delete(table, repeated, axis=0)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: non-finite values or time not increasing")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def crossings(time, voltage, level, rising=True):
    """Times at which voltage crosses level, rising or falling, by linear interpolation."""
    above = voltage > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty_cycle(time, voltage, level, start, stop):
    """Duty cycle in percent over the whole cycles, rising edge to rising edge, that lie in [start, stop].

    Returns (duty, cycles). A cycle more than 20 % off the median length (a glitch
    or a lost edge) fails.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if len(time) < 2 or len(time) != len(voltage):
        raise MeasureError("time and voltage differ in length or hold fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("the waveform holds values that are not numbers")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"duty window {start:g} to {stop:g} s lies outside the waveform")
    rises = crossings(time, voltage, level, True)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges through {level:g} V in the duty window, no whole cycle")
    periods = np.diff(rises)
    odd = np.flatnonzero(np.abs(periods / np.median(periods) - 1) > 0.2)
    if len(odd):
        raise MeasureError(f"the cycle from {rises[odd[0]]:g} s lasts {periods[odd[0]]:g} s "
                           f"against a median of {np.median(periods):g} s")
    # Rises and falls through one level alternate, so a fall follows each rise within its cycle.
    falls = crossings(time, voltage, level, False)
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return float(100 * np.sum(high) / (rises[-1] - rises[0])), len(rises) - 1


def free_running_hz(time, tank, start, stop):
    """DCO frequency from the rising zero crossings of the tank between start and stop, by a straight-line fit."""
    edges = crossings(np.asarray(time), np.asarray(tank), 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 16:
        raise MeasureError(f"{len(edges)} tank edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                           "too few for a frequency")
    slope = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    return float(1.0 / slope)


def phase_errors(ref_edges, div_edges, window=REF_PERIOD / 2):
    """Signed div minus reference time for each reference edge that has a divided edge within half a period.

    Positive means the divided edge is late. Returns (reference edge times, errors).
    """
    ref_edges = np.asarray(ref_edges)
    div_edges = np.asarray(div_edges)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise MeasureError("no edges to compare")
    nearest = np.searchsorted(div_edges, ref_edges)
    times, errors = [], []
    for ref, index in zip(ref_edges, nearest):
        candidates = [div_edges[i] for i in (index - 1, index) if 0 <= i < len(div_edges)]
        best = min(candidates, key=lambda edge: abs(edge - ref))
        if abs(best - ref) < window:
            times.append(ref)
            errors.append(best - ref)
    if not errors:
        raise MeasureError("no divided edge lies within half a period of a reference edge")
    return np.array(times), np.array(errors)


def detector_edges(columns, vdd, extra=()):
    """Reference edges from the first compared one on, and the compared edges' times and errors at the detector."""
    for name in ("time", "clk_ref", "div", *extra):
        if name not in columns:
            raise MeasureError(f"waveform has no column {name}")
    time = columns["time"]
    ref_edges = crossings(time, columns["clk_ref"], vdd / 2)
    edge_times, errors = phase_errors(ref_edges, crossings(time, columns["div"], vdd / 2))
    return ref_edges[ref_edges >= edge_times[0] - REF_PERIOD / 4], edge_times, errors


def compared_errors(ref_edges, edge_times, errors, count):
    """The errors at the first count reference edges of ref_edges, each of which must have its divided edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    edge_times = np.asarray(edge_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(ref_edges) < count:
        raise MeasureError(f"{len(ref_edges)} reference edges from the first compared one, fewer than {count}")
    picked = np.searchsorted(edge_times, ref_edges[:count] - 1e-12)
    inside = np.minimum(picked, len(edge_times) - 1)
    if np.any(picked >= len(edge_times)) or np.any(np.abs(edge_times[inside] - ref_edges[:count]) > 1e-12):
        raise MeasureError(f"div has no edge beside each of the first {count} reference edges")
    chosen = errors[inside]
    if not np.all(np.isfinite(chosen)):
        raise MeasureError("a phase error is not a number")
    return chosen


def average(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule."""
    if stop <= start or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"averaging window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def loop_figures(columns, vdd, supplies, settle_cycles=8, power_cycles=16):
    """start_phase_ps, final_phase_ps and power_mw of a loop run."""
    for name in ["time", "clk_ref", "div", *supplies]:
        if name not in columns:
            raise MeasureError(f"waveform has no column {name}")
    time = columns["time"]
    ref_edges = crossings(time, columns["clk_ref"], vdd / 2, True)
    div_edges = crossings(time, columns["div"], vdd / 2, True)
    edge_times, errors = phase_errors(ref_edges, div_edges)
    if len(errors) < settle_cycles + 1:
        raise MeasureError(f"only {len(errors)} compared edges, fewer than {settle_cycles + 1}")
    last_ref = ref_edges[-1]
    if edge_times[-1] < last_ref - REF_PERIOD / 2:
        raise MeasureError("the divided clock stopped before the end of the run")
    stop = time[-1]
    start = stop - power_cycles * REF_PERIOD
    power = sum(-average(time, columns[name] * vdd, start, stop) for name in supplies)
    return {
        "start_phase_ps": abs(errors[0]) * 1e12,
        "final_phase_ps": float(np.max(np.abs(errors[-settle_cycles:]))) * 1e12,
        "power_mw": power * 1e3,
        "cycles": len(errors),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thiloq.measure")
    parser.add_argument("what", choices=["loop"])
    parser.add_argument("file", nargs="?", help="waveform file (default: $SIGNOFF_DIR/loop/loop.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--supplies", default="i_dco,i_div,i_ref,i_bias,i_buf")
    parser.add_argument("--errors", help="write each cycle's signed phase error here")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        path = args.file or Path(os.environ["SIGNOFF_DIR"]) / "loop" / "loop.txt"
        columns = read_wrdata(path)
        figures = loop_figures(columns, vdd, args.supplies.split(","))
        if args.errors:
            time = columns["time"]
            edge_times, errors = phase_errors(crossings(time, columns["clk_ref"], vdd / 2),
                                              crossings(time, columns["div"], vdd / 2))
            Path(args.errors).write_text("".join(f"{t * 1e9:.3f} {e * 1e12:.2f}\n" for t, e in zip(edge_times, errors)))
    except (MeasureError, KeyError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name in ("start_phase_ps", "final_phase_ps", "power_mw"):
        if not math.isfinite(figures[name]):
            print(f"measure: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {figures[name]:.4g}")
    print(f"compared_cycles = {figures['cycles']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

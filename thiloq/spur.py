"""Reference spur of the transistor DCO core driven by the model's locked code sequence."""

import argparse
import contextlib
import copy
import json
import math
import resource
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from model import plant, runs
from model.params import ParameterError, Parameters
from thiloq import char_measure as cm
from thiloq import characterise, inlock, measure, settle
from thiloq.spice_runs import SimulationError, Workspace, read_columns

REF_FREQUENCY = 62.5e6
REF_PERIOD = 1 / REF_FREQUENCY
SLOT = REF_PERIOD / 2

# Record and window
# The analysed record is a whole number of reference periods, so that 62.5 MHz is exactly
# RECORD_CYCLES bins from the carrier: 19 periods (304 ns, 3.29 MHz a bin) is the shortest that
# holds 300 ns. The window's main lobe is +-4 bins (+-13 MHz), and the carrier leaks below -120 dB
# into a bin 19 bins away wherever it sits between two bins, which window_leakage_db() prints.
RECORD_CYCLES = 19
RECORD = RECORD_CYCLES * REF_PERIOD
# The core starts at its common mode in oscillation with a kick and reaches its amplitude and
# frequency within 4 ns at tt. One reference period is discarded.
SETTLE = REF_PERIOD
# The cubic spline's error on a 2 GHz sine at 8 ps steps is near (omega h)^4 / 384, about
# -130 dB, where linear interpolation (and ngspice's own interp option) gives about -60 dB
# with a pattern that follows the step sizes, and so the clock edges.
RESAMPLE_STEP = 8e-12
# 4-term Blackman-Harris, periodic: sidelobes at -92 dB, main lobe +-4 bins
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
CARRIER_BAND = (1.0e9, 3.0e9)

# Deck
FIRST_RISE = 2e-9
SLICE = 10e-9
CLOCK_EDGE = 50e-12
# trk changes as it does in the loop deck: d_cosim's 100 ps and the input bridge's 10 ps after
# the clk125 fall, with the output bridge's 50 ps edge, into a kit inverter
DATA_DELAY = 110e-12
DATA_EDGE = 50e-12
TRK_LINES = [f"trk{cell}" for cell in range(16)]
BUFFER = ("v(xload.clk_p)", "v(xload.clk_n)")
PROBES = " ".join(["v(clk125)", *[f"v({line})" for line in TRK_LINES], *BUFFER])
MOS_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# Model
MODEL_SETTLE_CYCLES = 512
TRACKING_CELLS = 16


class SpurError(Exception):
    pass


# Spectrum

def blackman_harris(points):
    """Periodic 4-term Blackman-Harris window, so that a tone on a bin leaks into three bins either side only."""
    if points < 16:
        raise SpurError(f"a window of {points} points is too short")
    phase = 2 * math.pi * np.arange(points) / points
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(BLACKMAN_HARRIS))


def uniform_record(time, value, start, length, points):
    """value resampled by a cubic spline onto points instants from start, length / points apart.

    ngspice writes its own time points, which are not uniform even with a fixed maximum step,
    so the record is resampled before the FFT.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise SpurError("a record needs at least four samples and one value per time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpurError("the waveform holds values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise SpurError("the waveform's time does not increase")
    if not (math.isfinite(start) and math.isfinite(length) and length > 0 and points >= 16):
        raise SpurError("the record's start, length or points are not usable")
    stop = start + length
    if start < time[0] or stop > time[-1]:
        raise SpurError(f"the record from {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the waveform's "
                        f"{time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    step = length / points
    largest = float(np.max(np.diff(time[(time >= start) & (time <= stop)], prepend=start)))
    if largest > 4 * step:
        raise SpurError(f"the waveform has a gap of {largest * 1e12:.1f} ps, over four resampling steps")
    first = max(int(np.searchsorted(time, start)) - 4, 0)
    last = min(int(np.searchsorted(time, stop)) + 4, time.size)
    grid = start + np.arange(points) * step
    return grid, CubicSpline(time[first:last], value[first:last])(grid)


def amplitude_spectrum(samples, step):
    """Frequencies and peak amplitudes of a real record through the window, a tone on a bin reading its amplitude."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise SpurError("the record holds values that are not numbers")
    window = blackman_harris(samples.size)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) * 2 / window.sum()
    return np.fft.rfftfreq(samples.size, step), spectrum


Sidebands = namedtuple("Sidebands", "carrier_hz carrier lower_dbc upper_dbc worst_dbc resolution_hz bins")


def sidebands(frequencies, amplitudes, offset_hz=REF_FREQUENCY, band=CARRIER_BAND):
    """The carrier's largest bin within band and the bins offset_hz either side of it, in dBc.

    The offset must be a whole number of bins, so a carrier between two bins puts its sidebands
    between two bins by the same fraction, and the window's scalloping cancels in the ratio.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if frequencies.shape != amplitudes.shape or frequencies.size < 3:
        raise SpurError("a spectrum needs one amplitude per frequency")
    if not (np.all(np.isfinite(amplitudes)) and np.all(amplitudes >= 0)):
        raise SpurError("the spectrum holds amplitudes that are not numbers")
    resolution = frequencies[1] - frequencies[0]
    bins = offset_hz / resolution
    if abs(bins - round(bins)) > 1e-6 or round(bins) < 1:
        raise SpurError(f"{offset_hz / 1e6:g} MHz is {bins:.4f} bins of {resolution / 1e6:.4f} MHz: the record "
                        "must be a whole number of its periods")
    bins = int(round(bins))
    inside = np.flatnonzero((frequencies >= band[0]) & (frequencies <= band[1]))
    if inside.size == 0:
        raise SpurError(f"the spectrum ends at {frequencies[-1] / 1e9:.3f} GHz, below the carrier's band")
    carrier = int(inside[np.argmax(amplitudes[inside])])
    if carrier - bins < 1 or carrier + bins >= frequencies.size:
        raise SpurError("a sideband falls outside the spectrum")
    if amplitudes[carrier] <= 0:
        raise SpurError("there is no carrier")
    lower, upper = amplitudes[carrier - bins], amplitudes[carrier + bins]
    if lower <= 0 or upper <= 0:
        raise SpurError("a sideband bin reads exactly zero")
    lower_dbc = 20 * math.log10(lower / amplitudes[carrier])
    upper_dbc = 20 * math.log10(upper / amplitudes[carrier])
    return Sidebands(float(frequencies[carrier]), float(amplitudes[carrier]), lower_dbc, upper_dbc,
                     max(lower_dbc, upper_dbc), float(resolution), bins)


def reference_spur(time, value, start, length=RECORD, step=RESAMPLE_STEP, offset_hz=REF_FREQUENCY):
    """Sidebands offset_hz from the carrier of value over the record from start."""
    points = int(round(length / step))
    if abs(points * step - length) > 1e-6 * step:
        raise SpurError(f"a record of {length * 1e9:g} ns is not a whole number of {step * 1e12:g} ps steps")
    grid, samples = uniform_record(time, value, start, length, points)
    frequencies, amplitudes = amplitude_spectrum(samples, grid[1] - grid[0])
    return sidebands(frequencies, amplitudes, offset_hz)


def window_leakage_db(points, bins, fractions=11):
    """Largest level, against the carrier's own bin, that the window lets a carrier leave bins away.

    The carrier is swept over half a bin, and the level is read the way sidebands() reads it.
    """
    window = blackman_harris(points)
    index = np.arange(points)
    worst = -math.inf
    for fraction in np.linspace(0.0, 0.5, fractions):
        def response(offset):
            return abs(np.sum(window * np.exp(-2j * math.pi * offset * index / points)))
        carrier = response(fraction)
        for side in (bins - fraction, bins + fraction):
            worst = max(worst, 20 * math.log10(response(side) / carrier))
    return worst


def load_waveform(path, names):
    """Columns of a wrdata file, of which names must be present."""
    try:
        columns = read_columns(path)
    except SimulationError as error:
        raise SpurError(str(error)) from None
    missing = [name for name in names if name not in columns]
    if missing:
        raise SpurError(f"{Path(path).name} has no column " + ", ".join(missing))
    return columns


def differential(columns, positive, negative):
    for name in (positive, negative):
        if name not in columns:
            raise SpurError(f"the waveform has no column {name}")
    return columns[positive] - columns[negative]


# Model's code sequence

Sequence = namedtuple("Sequence", "rises falls codes pvt acq units phase_pp_s")


def recording(controller_class):
    class Recorded(controller_class):
        """The controller, noting the codes that the dco_core flops take at each clk125 rise."""

        def clk125_rise(self):
            if self.div_rst_n:
                self.taken.append((self.pvt, self.acq, plant.popcount(self.trk)))
            super().clk125_rise()

    return Recorded


def model_sequence(data, slots, settle_cycles=MODEL_SETTLE_CYCLES):
    """The noiseless model in the dither gear, preset at 2.000 GHz, after settle_cycles reference cycles.

    Returns slots clk125 rises from then on, each with the fall before it (seconds of the model's
    run) and the tracking code that the flops take there. The detector's offset only moves the
    phase at which the loop settles, not its codes, so the model runs with none.
    """
    try:
        params = Parameters(copy.deepcopy(data), "spur")
        controller_class = runs.controller_class()
    except (ParameterError, runs.RunError) as error:
        raise SpurError(f"model: {error}") from None
    dco = data["dco"]
    try:
        pvt, acq, units = settle.presets(dco, dco["l_h"])
        integral = settle.integral_word(units)
    except settle.BenchError as error:
        raise SpurError(f"model: {error}") from None
    settings = dict(PRESET_PVT=pvt, PRESET_ACQ=acq, PRESET_INTEGRAL=integral, PRESET_GEAR=runs.GEAR_FINE,
                    DITHER=1, INTEGER_DELAY=1, TAIL_FAST_CYCLES=0)
    recorded = recording(controller_class)

    def make():
        controller = recorded(**settings)
        controller.taken = []
        return controller

    noise = plant.Noise.none(params, offset_s=0.0)
    try:
        alignment, first = runs.aligned_start(params, make, 0.0, 0.0)
        controller = make()
        start = first + settle_cycles
        run = plant.Plant(params, controller, noise, start + slots // 2 + 4, **alignment).run()
    except (runs.RunError, plant.PlantError, ParameterError) as error:
        raise SpurError(f"model: {error}") from None

    gears = run.log["gear"][start:]
    if np.any(gears != runs.GEAR_FINE):
        raise SpurError(f"model: {np.count_nonzero(gears != runs.GEAR_FINE)} cycles outside the dither gear")
    if len(run.releases) != 1:
        raise SpurError(f"model: the divider was released {len(run.releases)} times")
    release = run.releases[0][0]
    delay = params.div["clk125_delay_s"]
    count = len(controller.taken)
    numbers = release + 16 * (np.arange(count) + 1)
    if numbers[-1] - run.first_edge >= run.edges.size:
        raise SpurError("model: a clk125 rise lies past the run's last DCO edge")
    rises = run.edges[numbers - run.first_edge] + delay
    falls = run.edges[numbers - 8 - run.first_edge] + delay
    begin = int(np.searchsorted(rises, run.t_ref[start]))
    if begin + slots > count:
        raise SpurError(f"model: {count - begin} clk125 rises after cycle {start}, fewer than {slots}")
    taken = np.array(controller.taken[begin:begin + slots])
    if np.any(taken[:, 0] != taken[0, 0]) or np.any(taken[:, 1] != taken[0, 1]):
        raise SpurError("model: the PVT or acquisition code moved in the dither gear")
    error = run.phase_error()[start:start + slots // 2]
    if not np.all(np.isfinite(error)):
        raise SpurError("model: a divided edge is missing in the dither gear")
    return Sequence(rises[begin:begin + slots], falls[begin:begin + slots], taken[:, 2].astype(int),
                    int(taken[0, 0]), int(taken[0, 1]), units, float(np.ptp(error)))


# Deck

def pwl(points):
    """A PWL source over several lines, four points a line."""
    pairs = [f"{time:.6g} {level:.6g}" for time, level in points]
    lines = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def deck_times(sequence, first_rise=FIRST_RISE):
    """The sequence's rises and falls moved so that the first rise comes at first_rise."""
    shift = first_rise - sequence.rises[0]
    return sequence.rises + shift, sequence.falls + shift


def clock_source(rises, falls, vdd, edge=CLOCK_EDGE):
    """clk125's complement for the kit inverter: clk125 starts low and follows the rises and the falls after 0."""
    events = sorted([(time, 0.0) for time in rises] + [(time, vdd) for time in falls if time > 0])
    points = [(0.0, vdd)]
    level = vdd
    for time, target in events:
        if target == level or time < points[-1][0] + 2 * edge:
            raise SpurError("clk125's edges do not alternate, or come closer than two edge times")
        points += [(time, level), (time + edge, target)]
        level = target
    return f"v_clock clock_b 0 {pwl(points)}"


def tracking_sources(rises, falls, codes, vdd, delay=DATA_DELAY, edge=DATA_EDGE):
    """Each trk line's complement, which its kit inverter turns into trk: codes[0] from the start, and
    codes[j] from delay after the clk125 fall before rise j, as the controller sets it."""
    if not (len(rises) == len(falls) == len(codes)) or len(codes) < 2:
        raise SpurError("a code sequence needs one rise and one fall a code")
    if np.any((np.asarray(codes) < 0) | (np.asarray(codes) > TRACKING_CELLS)):
        raise SpurError("a tracking code lies outside 0 to 16")
    for index in range(1, len(codes)):
        change = falls[index] + delay
        if not (rises[index - 1] < change and change + edge < rises[index]):
            raise SpurError(f"the code for rise {index} would not change between the rise before it and it")
    sources = []
    for cell in range(TRACKING_CELLS):
        def level(code):
            return 0.0 if cell < code else vdd

        points = [(0.0, level(codes[0]))]
        for index in range(1, len(codes)):
            old, new = level(codes[index - 1]), level(codes[index])
            if new != old:
                change = falls[index] + delay
                points += [(change, old), (change + edge, new)]
        sources.append(pwl(points))
    return sources


def applied_codes(columns, vdd):
    """clk125's rising crossings in the deck and the tracking code on the trk lines at each."""
    for name in ("time", "v(clk125)", *[f"v({line})" for line in TRK_LINES]):
        if name not in columns:
            raise SpurError(f"the waveform has no column {name}")
    time = columns["time"]
    rises = measure.crossings(time, columns["v(clk125)"], vdd / 2)
    levels = np.array([np.interp(rises, time, columns[f"v({line})"]) > vdd / 2 for line in TRK_LINES])
    try:
        codes = np.array([inlock.thermometer(levels[:, index]) for index in range(len(rises))], dtype=int)
    except measure.MeasureError as error:
        raise SpurError(str(error)) from None
    return rises, codes


def check_applied(columns, vdd, rises, codes, tolerance=0.2e-9):
    """The deck's clk125 rises must come where the sequence puts them, each taking the sequence's code."""
    seen, taken = applied_codes(columns, vdd)
    expected = np.asarray(rises)[np.asarray(rises) < columns["time"][-1] - tolerance]
    if len(seen) != len(expected) or np.any(np.abs(seen - expected) > tolerance):
        raise SpurError(f"the deck's clk125 rose {len(seen)} times, not at the sequence's {len(expected)} rises")
    wrong = np.flatnonzero(taken != np.asarray(codes)[:len(expected)])
    if wrong.size:
        index = int(wrong[0])
        raise SpurError(f"rise {index} took code {taken[index]} where the model gave {codes[index]}")
    return len(expected)


def statements(path, skip=()):
    """The lines of a SPICE file and of the files it includes, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise SpurError(f"{path}: no such file")
    joined = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    lines = []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".include":
            target = Path(words[1].strip("'\""))
            if target.resolve() not in {Path(item).resolve() for item in skip}:
                lines += statements(target, skip)
        else:
            lines.append(line)
    return lines


def count_devices(deck, skip=()):
    """MOS devices of the kit in a deck, every subcircuit expanded; skip lists includes not to read (models)."""
    definitions, top, body = {}, [], None
    for line in statements(deck, skip):
        words = line.lower().split()
        if words[0] == ".subckt":
            body = definitions.setdefault(words[1], [])
            body.clear()
        elif words[0] == ".ends":
            body = None
        elif words[0].startswith("x"):
            name = [word for word in words[1:] if "=" not in word][-1]
            (top if body is None else body).append(name)
    cache = {}

    def devices(name, depth=0):
        if name in MOS_DEVICES:
            return 1
        if name not in definitions:
            return 0
        if depth > 20:
            raise SpurError(f"subcircuit {name} nests too deep")
        if name not in cache:
            cache[name] = sum(devices(child, depth + 1) for child in definitions[name])
        return cache[name]

    return sum(devices(name) for name in top)


# Bench

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def block_parameters(space, log):
    """DCO and divider parts at this corner, which the model needs for its tables, delays and presets.

    The pushing runs are left out: a noiseless run uses neither pushing.
    """
    try:
        with open(log, "w") as stream, contextlib.redirect_stdout(stream):
            params = characterise.characterise(["dco", "div"], space, pushing=False)
    except (SimulationError, cm.FitError, characterise.CharacteriseError) as error:
        raise SpurError(f"characterisation failed: {error}; see {log}") from None
    (space.folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def log(message):
    print(f"# {message}", flush=True)


def run(args):
    space = Workspace.from_environment()
    vdd = space.vdd
    before = children_cpu()
    params = block_parameters(space, space.path("characterise.log"))
    char_cpu = children_cpu() - before
    dco = params["dco"]
    common_mode = dco["common_mode_v"]

    stop = inlock.stop_time(SETTLE + RECORD)
    slots = int((stop - FIRST_RISE) / SLOT) + 2
    sequence = model_sequence(params, slots)
    rises, falls = deck_times(sequence)
    codes = sequence.codes
    log(f"model: PVT {sequence.pvt}, acquisition {sequence.acq}, preset at {sequence.units:.3f} units; "
        f"{slots} slots of codes {codes.min()} to {codes.max()}, mean {codes.mean():.3f}, phase error "
        f"{sequence.phase_pp_s * 1e12:.2f} ps peak to peak")

    trk = tracking_sources(rises, falls, codes, vdd)
    clock = clock_source(rises, falls, vdd)

    def simulate(name, length):
        return characterise.dco_run(space, name, sequence.pvt, sequence.acq, int(codes[0]), common_mode,
                                    stop=length, trk_sources=trk, clock_source=clock, probes=PROBES)

    # A slice first, for the device count and the time the whole run will take
    before = children_cpu()
    simulate("spur_slice", inlock.stop_time(SLICE))
    slice_cpu = children_cpu() - before
    devices = count_devices(space.path("spur_slice.sp"), skip=[space.header])
    estimate = slice_cpu * stop / SLICE
    log(f"deck: {devices} MOS devices; a {SLICE * 1e9:g} ns slice took {slice_cpu:.1f} s of CPU, so "
        f"{stop * 1e9:.0f} ns will take about {estimate:.0f} s")

    before = children_cpu()
    columns = simulate("spur", stop)
    spice_cpu = children_cpu() - before
    applied = check_applied(columns, vdd, rises, codes)

    # The figure is the tank's, where the codes switch capacitance, with its amplitude modulation
    # as well as its phase modulation. The buffer limits and keeps the phase part only, a check.
    time = columns["time"]
    tank = differential(columns, "v(tank_p)", "v(tank_n)")
    spur = reference_spur(time, tank, SETTLE)
    buffer = reference_spur(time, differential(columns, *BUFFER), SETTLE)
    end = SETTLE + RECORD
    carrier = cm.frequency(cm.crossings(time, tank, 0.0, True), cm.crossings(time, tank, 0.0, False), SETTLE, end)
    first = cm.amplitude(time, tank, SETTLE, SETTLE + REF_PERIOD)
    last = cm.amplitude(time, tank, end - REF_PERIOD, end)
    points = int(round(RECORD / RESAMPLE_STEP))
    return {
        "ref_spur_dbc": spur.worst_dbc,
        "ref_spur_lower_dbc": spur.lower_dbc,
        "ref_spur_upper_dbc": spur.upper_dbc,
        "ref_spur_buffer_dbc": buffer.worst_dbc,
        "carrier_ghz": carrier / 1e9,
        "carrier_amp_v": first,
        "carrier_amp_change_pct": (last / first - 1) * 100,
        "record_ns": RECORD * 1e9,
        "settle_ns": SETTLE * 1e9,
        "resolution_mhz": spur.resolution_hz / 1e6,
        "window_leakage_dbc": window_leakage_db(points, spur.bins),
        "max_step_ps": characterise.MAX_STEP * 1e12,
        "codes_applied": applied,
        "code_min": codes.min(),
        "code_max": codes.max(),
        "code_mean": codes.mean(),
        "preset_units": sequence.units,
        "model_phase_pp_ps": sequence.phase_pp_s * 1e12,
        "deck_devices": devices,
        "slice_cpu_s": slice_cpu,
        "estimate_cpu_s": estimate,
        "spice_cpu_s": spice_cpu,
        "char_cpu_s": char_cpu,
        "bench_cpu_s": characterise.cpu_seconds(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thiloq.spur")
    args = parser.parse_args(argv)
    try:
        figures = run(args)
    except (SpurError, SimulationError, cm.FitError, characterise.CharacteriseError, measure.MeasureError,
            settle.BenchError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

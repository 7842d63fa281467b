"""Model runs behind the figures: in-lock runs, the DJ sweep, the jitter run and cold starts."""

import math

import numpy as np

from model import metrics, plant
from model.params import PUSHING, ParameterError, load as load_parameters

GEAR_ACQUIRE, GEAR_FAST, GEAR_MID, GEAR_FINE = 0, 1, 2, 3
INTEGRAL_UNIT = 2048
TARGET_HZ = 32 * plant.REF_FREQUENCY

# Row of the GAIN table that the final gear runs on
FINE_GAIN_ROW = {True: 3, False: 4}


class RunError(Exception):
    pass


def controller_module():
    try:
        from model import controller
    except ImportError as error:
        raise RunError(f"the controller port model.controller cannot be imported ({error})") from None
    for name in ("Controller", "RUN"):
        if not hasattr(controller, name):
            raise RunError(f"the controller port model.controller has no {name}")
    return controller


def controller_class():
    return controller_module().Controller


def target_capacitance(params):
    return 1.0 / (params.dco["l_h"] * (2.0 * math.pi * TARGET_HZ) ** 2)


def mean_unit_f(params):
    return float(np.mean(params.dco["c_trk_unit_f"]))


def extra_for_level(params, level, pvt=None, acq=None):
    """Capacitance to add so that the DCO sits at 2.000 GHz with level tracking units in (level may be fractional)."""
    centre = params.dco["centre"]
    pvt = centre["pvt"] if pvt is None else pvt
    acq = centre["acq"] if acq is None else acq
    whole = int(math.floor(level))
    cells = (1 << whole) - 1
    fraction = level - whole
    return target_capacitance(params) - params.capacitance(pvt, acq, cells) - fraction * mean_unit_f(params)


def aligned_start(params, make_controller, offset_s, start_error_s, extra_capacitance_f=0.0, writes=()):
    """DCO starting phase and divider count that put the first divided edge start_error_s after the
    detector's threshold, which lies offset_s after the reference edge.

    Short noiseless probes find where the first divided edge lands, and the alignment is moved until it
    lands where asked. Returns the Plant keywords and the index of the first compared reference edge.
    """
    alignment = {"start_phase": 0.0, "release_counted_edges": 0}
    error = None
    for _ in range(4):
        probe = plant.Plant(params, make_controller(), plant.Noise.none(params, offset_s), 24,
                            extra_capacitance_f=extra_capacitance_f, writes=writes, **alignment).run()
        errors = probe.phase_error()
        landed = np.flatnonzero(np.isfinite(errors))
        if landed.size == 0:
            raise RunError("the divider never produced an edge in the probe run")
        first = int(landed[0])
        error = errors[first] - offset_s - start_error_s
        if abs(error) < 1e-15:
            break
        # The whole periods go to the count and the rest to the phase, and a phase that wraps past a
        # whole period takes one more edge, so that a small negative error cannot swing a period.
        period = 1.0 / TARGET_HZ
        phase = alignment["start_phase"] + error / period
        counted = alignment["release_counted_edges"] + int(math.floor(phase))
        alignment = {"start_phase": phase - math.floor(phase), "release_counted_edges": counted}
    if abs(error) > 0.1e-12:
        raise RunError(f"could not line the first divided edge up with the reference ({error * 1e12:.2f} ps off)")
    return alignment, first


def locked_run(params, dither, fraction, noise, cycles, settle, level=8, gear=GEAR_FINE, start_error_s=0.0,
               writes=(), integral_offset=0):
    """A run that starts in a tracking gear (the final one by default) at the integral that holds 2.000 GHz,
    with the first divided edge start_error_s after the detector's threshold. Returns the run and the first
    cycle that counts."""
    _, run, start = locked_loop(params, dither, fraction, noise, cycles, settle, level, gear, start_error_s,
                                writes, integral_offset)
    return run, start


def locked_loop(params, dither, fraction, noise, cycles, settle, level=8, gear=GEAR_FINE, start_error_s=0.0,
                writes=(), integral_offset=0, reference_shift_s=None):
    """locked_run that also returns the plant, whose controller holds the gains the run used."""
    Controller = controller_class()
    centre = params.dco["centre"]
    integral = int(round((level + fraction) * INTEGRAL_UNIT)) + integral_offset
    settings = dict(PRESET_PVT=centre["pvt"], PRESET_ACQ=centre["acq"], PRESET_INTEGRAL=integral,
                    PRESET_GEAR=gear, DITHER=int(dither), INTEGER_DELAY=1, TAIL_FAST_CYCLES=0)
    extra = extra_for_level(params, level + fraction)

    # The first divided edge is placed where asked, since otherwise the final gear would first
    # have to pull in the divider's delay
    alignment, first = aligned_start(params, lambda: Controller(**settings), noise.offset_s, start_error_s,
                                     extra, writes)

    loop = plant.Plant(params, Controller(**settings), noise, cycles + settle, extra_capacitance_f=extra,
                       writes=writes, reference_shift_s=reference_shift_s, **alignment)
    run = loop.run()
    start = first + settle
    left = np.flatnonzero(run.log["gear"][start:] != gear)
    if left.size:
        raise RunError(f"{left.size} cycles outside gear {gear} in what should be a run in lock "
                       f"(the first at cycle {start + left[0]}, fraction {fraction:g})")
    return loop, run, start


def final_gear_step_s(params, controller, dither):
    """Phase moved in one reference cycle by the final gear's kick, from the controller's active gain entry."""
    kp_units, _ = controller_module().tracking_gains(controller.active.gain[FINE_GAIN_ROW[dither]])
    return metrics.step_per_cycle_s(params.tracking_step_hz(), kp_units)


def lock_figures(params, dither, fraction, cycles=1024, settle=512):
    """DJ (s pp of the DCO edges), sigma at the detector (s rms) and linearised bandwidth (Hz) of one
    noiseless run."""
    noise = plant.Noise.none(params)
    loop, run, start = locked_loop(params, dither, fraction, noise, cycles, settle)
    error = run.phase_error()[start:]
    if not np.all(np.isfinite(error)):
        raise RunError("lost the divided edge during a locked run")
    sigma = metrics.rms(error)
    step = final_gear_step_s(params, loop.controller, dither)
    dj = metrics.peak_to_peak(run.output_time_error(start))
    return {"dj_s": dj, "sigma_s": sigma, "bandwidth_hz": metrics.bandwidth_hz(sigma, step)}


def dj_sweep(params, dither, points=16, cycles=1024, settle=512):
    fractions = np.arange(points) / points
    rows = [lock_figures(params, dither, fraction, cycles, settle) for fraction in fractions]
    return fractions, rows


def jitter_run(params, dither, cycles, seed, fraction=0.3125, settle=2048, reference=True, dco=True):
    """Integrated jitter (s rms, 10 kHz to 31.25 MHz) and sigma at the detector of a run in lock, with the
    reference's and the DCO's noise each on or off."""
    noise = plant.Noise(params, seed=seed, reference=reference, dco=dco)
    loop, run, start = locked_loop(params, dither, fraction, noise, cycles, settle)
    error = run.phase_error()[start:]
    if not np.all(np.isfinite(error)):
        raise RunError("lost the divided edge during the jitter run")
    jitter = metrics.integrated_jitter(run.output_time_error(start))
    sigma = metrics.rms(error)
    step = final_gear_step_s(params, loop.controller, dither)
    return {"jitter_s": jitter, "sigma_s": sigma, "bandwidth_hz": metrics.bandwidth_hz(sigma, step)}


# Jitter transfer. The sine adds to the error that the detector sees and so lowers its gain: at tt, 0.5 ps
# read the bandwidth 7 to 9 % below 0.2 ps, while 0.3 ps stays within 1 % of 0.2 ps with 1.5 times the signal.
TRANSFER_AMPLITUDE_S = 0.3e-12


def transfer_run(params, dither, fraction, frequencies_hz, cycles, seed, settle=2048,
                 amplitude_s=TRANSFER_AMPLITUDE_S):
    """H from the reference's time error to the divided output's at each frequency, in lock with every noise
    source on. Each frequency is one run of settle cycles and then cycles that count, with the same seed."""
    # A few spare cycles cover where the first divided edge lands, so that exactly cycles of them count
    spare = 32

    def respond(modulation):
        noise = plant.Noise(params, seed=seed)
        _, run, start = locked_loop(params, dither, fraction, noise, cycles + spare, settle,
                                    reference_shift_s=modulation)
        window = slice(start, start + cycles)
        if start + cycles > run.t_ref.size:
            raise RunError(f"the first divided edge landed at cycle {start - settle}, past the {spare} spare cycles")
        error = run.phase_error()[window]
        if not np.all(np.isfinite(error)):
            raise RunError(f"lost the divided edge during a transfer run (fraction {fraction:g})")
        reference = run.t_ref[window] - (np.arange(start, start + cycles) + 1) * plant.REF_PERIOD
        return reference, reference + error

    return metrics.transfer_sweep(respond, frequencies_hz, amplitude_s, cycles + spare + settle)


def transfer_figures(frequencies_hz, response):
    """-3 dB bandwidth (Hz) and peaking (dB) of one transfer sweep."""
    magnitudes = np.abs(np.asarray(response))
    return {"bandwidth_hz": metrics.crossing_hz(frequencies_hz, magnitudes),
            "peaking_db": metrics.peaking_db(frequencies_hz, magnitudes)}


def worst_transfer(fractions, rows):
    """The row with the largest bandwidth, its fraction, and the largest peaking of any row."""
    if len(fractions) != len(rows) or not rows:
        raise RunError(f"{len(rows)} transfer sweeps for {len(fractions)} target fractions")
    bandwidth, position = metrics.worst([row["bandwidth_hz"] for row in rows])
    peaking, _ = metrics.worst([row["peaking_db"] for row in rows])
    return {"bandwidth_hz": bandwidth, "peaking_db": rows[position]["peaking_db"], "fraction": fractions[position],
            "position": position, "largest_peaking_db": peaking}


# Cold starts
def bank_ratio_eighths(params):
    """Acquisition LSB in eighths of a tracking unit at the centre codes, as RAIL_STEP holds it."""
    centre = params.dco["centre"]
    levels = (1 << 8) - 1
    lsb = (params.frequency(centre["pvt"], 0, levels) - params.frequency(centre["pvt"], 31, levels)) / 31
    ratio = int(round(8 * lsb / params.tracking_step_hz()))
    if not 1 <= ratio <= 255:
        raise RunError(f"a bank ratio of {ratio} eighths does not fit RAIL_STEP")
    return ratio


def tail_drift(params):
    """DCO frequency offset against the time since tail_fast fell, from the tail bench and the tail pushing."""
    tail = params.tail
    times = np.asarray(tail["after_release_s"])
    offsets = params.dco["tail_push_hz_per_a"] * (np.asarray(tail["current_a"]) - tail["settled_a"])
    return lambda after: float(np.interp(after, times, offsets))


def cold_start(params, dither, position, seed, cycles, offset_spread=True):
    """One cold start with the target at position (0 to 1) across a PVT step, with the reference and DCO noise
    and a detector offset drawn from its spread, all seeded. RAIL_STEP is written with the corner's bank
    ratio, and the tail settles as the tail bench measured it when the parameters hold that part. Returns the
    summary of summarise_start."""
    module = controller_module()
    rng = np.random.default_rng([seed, 99])
    bbpd = params.bbpd
    offset = bbpd["offset_s"] + (bbpd["offset_sigma_s"] * rng.standard_normal() if offset_spread else 0.0)
    centre = params.dco["centre"]
    pvt_step = params.dco["c_pvt_f"][centre["pvt"] + 1] - params.dco["c_pvt_f"][centre["pvt"]]
    extra = extra_for_level(params, 8.0) + (position - 0.5) * pvt_step
    # Writes wait for the reset synchroniser, two cycles
    writes = [(2, module.INDEX, module.RAIL_STEP), (3, module.DATA, bank_ratio_eighths(params))]
    drift = tail_drift(params) if params.has("tail") else None
    controller = module.Controller(DITHER=int(dither), COLD_START=1)
    noise = plant.Noise(params, seed=seed, offset_s=offset)
    run = plant.Plant(params, controller, noise, cycles, extra_capacitance_f=extra, writes=writes,
                      tail_drift_hz=drift).run()
    return summarise_start(run, run_state=module.RUN)


def summarise_start(run, run_state=5):
    """Lock cycle (None unless locked holds high to the end), reference cycles before lock in each gear while
    the loop runs and outside it (start-up, search and holds), worst phase error at a gear change, returns
    to a coarser gear and falls of locked."""
    log = run.log
    locked = log["locked"].astype(bool)
    lock_cycle = None
    if locked.size and locked[-1]:
        low = np.flatnonzero(~locked)
        lock_cycle = int(low[-1] + 1) if low.size else 0
    end = lock_cycle if lock_cycle is not None else locked.size
    running = log["state"] == run_state
    gear = log["gear"]
    gear_cycles = {g: int(np.count_nonzero((gear[:end] == g) & running[:end])) for g in range(4)}
    error = run.phase_error()
    both = running[1:] & running[:-1]
    changes = np.flatnonzero((np.diff(gear) != 0) & both) + 1
    handover = [abs(error[c]) for c in changes if np.isfinite(error[c])]
    reentries = int(np.count_nonzero((np.diff(gear) < 0) & both))
    losses = int(np.count_nonzero(locked[:-1] & ~locked[1:]))
    return {"lock_cycle": lock_cycle, "lock_s": None if lock_cycle is None else float(run.t_ref[lock_cycle]),
            "gear_cycles": gear_cycles, "startup_cycles": int(np.count_nonzero(~running[:end])),
            "handover_s": float(max(handover)) if handover else 0.0, "reentries": reentries, "losses": losses,
            "run": run}


def check_parts(params):
    for part in ("dco", "div", "bbpd", "noise", "tail"):
        if not params.has(part):
            raise ParameterError(f"{params.source}: no '{part}' part, which the model needs")
        getattr(params, part)
    for key in PUSHING:
        if key not in params.dco:
            raise ParameterError(f"{params.source}: dco: missing key '{key}', which the model's noise needs")


def load_corner(path):
    """One corner's block parameters, checked for every part the model runs on."""
    corner = load_parameters(path)
    check_parts(corner)
    controller_class()
    return corner


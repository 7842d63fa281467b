"""Measurements and fits of the block characterisation, on waveforms and tables."""

import math

import numpy as np

TARGET_HZ = 2.0e9


class FitError(Exception):
    pass


# Edges

def crossings(time, value, level=0.0, rising=True):
    """Times at which value crosses level, from a cubic through the four samples around each crossing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if len(time) != len(value) or len(time) < 4:
        raise FitError("a waveform needs at least four samples and one value per time")
    above = value > 0
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    result = np.empty(len(index))
    for n, i in enumerate(index):
        lo = min(max(i - 1, 0), len(time) - 4)
        t = time[lo:lo + 4]
        scale = t[-1] - t[0]
        poly = np.polyfit((t - time[i]) / scale, value[lo:lo + 4], 3)
        left, right = 0.0, (time[i + 1] - time[i]) / scale
        v_left = np.polyval(poly, left)
        for _ in range(60):
            middle = (left + right) / 2
            v_middle = np.polyval(poly, middle)
            if (v_middle > 0) == (v_left > 0):
                left, v_left = middle, v_middle
            else:
                right = middle
        result[n] = time[i] + (left + right) / 2 * scale
    return result


def frequency(rises, falls, start, stop):
    """Frequency of a differential waveform from its zero crossings inside [start, stop].

    Rising and falling crossings keep their own offsets (duty cycle) and share one period.
    """
    rises = np.asarray(rises)[(np.asarray(rises) >= start) & (np.asarray(rises) <= stop)]
    falls = np.asarray(falls)[(np.asarray(falls) >= start) & (np.asarray(falls) <= stop)]
    if len(rises) < 3 or len(falls) < 3:
        raise FitError(f"fewer than three rising and falling crossings between {start:.4g} and {stop:.4g} s")
    guess = np.median(np.diff(rises))
    for edges in (rises, falls):
        steps = np.diff(edges) / guess
        if np.any(steps < 0.7) or np.any(steps > 1.3):
            raise FitError("crossings are not evenly spaced: a cycle was missed or the tank is not oscillating")
    origin = rises[0]
    count_rise = np.round((rises - origin) / guess)
    count_fall = np.round((falls - origin) / guess - 0.5)
    design = np.zeros((len(rises) + len(falls), 3))
    design[:len(rises), 0] = 1
    design[len(rises):, 1] = 1
    design[:, 2] = np.concatenate([count_rise, count_fall])
    solution = np.linalg.lstsq(design, np.concatenate([rises, falls]) - origin, rcond=None)[0]
    return 1.0 / solution[2]


def drift_corrected(frequencies):
    """Slot frequencies less the drift of the slow bias nodes.

    The first two and the last two slots must hold the same codes. Each slot's drift is
    interpolated between the two measured drifts, geometrically when the drift decays
    (as a settling node's does) and linearly otherwise, and summed from the first slot on.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    count = len(frequencies)
    if count < 4:
        raise FitError("a drift correction needs four slots or more")
    first = frequencies[1] - frequencies[0]
    last = frequencies[-1] - frequencies[-2]
    share = (np.arange(1, count) - 1.0) / (count - 2)
    if first * last > 0 and abs(last) < abs(first):
        rate = first * (last / first) ** share
    else:
        rate = first + (last - first) * share
    return frequencies - np.concatenate([[0.0], np.cumsum(rate)])


def staircase_frequencies(slots, cells=16):
    """Frequency with 0 to cells tracking cells in, from a staircase run's slot frequencies.

    The run holds two slots with no cell, one more cell in each of the next slots, and three
    slots with every cell in. Drift is taken out first. A cell's switching leaves a slow tail
    that lands in the next cell's step, so each step holds one whole cell except the first;
    the last cell's tail, seen in the first settled slot, is given to the first cell.
    """
    slots = np.asarray(slots, dtype=float)
    if len(slots) != cells + 4:
        raise FitError(f"a staircase of {cells} cells needs {cells + 4} slots, not {len(slots)}")
    corrected = drift_corrected(slots)
    steps = np.diff(corrected[1:cells + 3])
    units = steps[:cells].copy()
    units[0] += steps[cells]
    return corrected[1] + np.concatenate([[0.0], np.cumsum(units)])


def amplitude(time, differential, start, stop):
    """Peak differential amplitude, half the peak-to-peak inside [start, stop]."""
    inside = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    if inside.sum() < 8:
        raise FitError("too few samples for an amplitude")
    values = np.asarray(differential)[inside]
    return float(values.max() - values.min()) / 2


def window_mean(time, value, start, stop):
    inside = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    if inside.sum() < 2:
        raise FitError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(np.asarray(value)[inside], np.asarray(time)[inside])
                 / (np.asarray(time)[inside][-1] - np.asarray(time)[inside][0]))


# Bank tables

def k_value(frequency_hz):
    """L times C for an LC tank at this frequency."""
    return 1.0 / (2 * math.pi * frequency_hz) ** 2


def code_table(bit_caps):
    """Capacitance of every code 0 to 31 from the five bits' own capacitance, bit 0 first."""
    if len(bit_caps) != 5:
        raise FitError("a bank has five bits")
    return [float(sum(bit_caps[bit] for bit in range(5) if code >> bit & 1)) for code in range(32)]


def tank_fit(points, staircase_hz):
    """Inductance, fixed capacitance and tracking cells from transient frequencies.

    points: (bank capacitance from the .ac tables, tracking cells in, measured frequency).
    staircase_hz: frequency with 0, 1, ... 16 tracking cells in at one bank setting, so that
    L times each cell's capacitance is the step of 1/(2 pi f)^2.
    """
    if len(staircase_hz) != 17:
        raise FitError("the staircase needs 17 frequencies, 0 to 16 cells in")
    k_stair = np.array([k_value(f) for f in staircase_hz])
    lc_cells = np.diff(k_stair)
    if np.any(lc_cells <= 0):
        raise FitError("a tracking cell raised the frequency: the staircase is out of order")
    lc_in = np.concatenate([[0.0], np.cumsum(lc_cells)])
    bank = np.array([point[0] for point in points], dtype=float)
    if len(points) < 2 or np.ptp(bank) <= 0:
        raise FitError("the fit needs transients at two different bank settings")
    k_adjusted = np.array([k_value(f) - lc_in[cells] for _, cells, f in points])
    slope, intercept = np.polyfit(bank, k_adjusted, 1)
    if slope <= 0 or intercept <= 0:
        raise FitError(f"unphysical tank fit: L = {slope:.3g} H, L*C0 = {intercept:.3g}")
    return {"l_h": float(slope), "c_fixed_f": float(intercept / slope),
            "c_trk_unit_f": [float(value / slope) for value in lc_cells]}


def tank_frequency(dco, pvt, acq, trk):
    """DCO frequency from the tables; trk is the number of thermometer cells in, from cell 0."""
    if not 0 <= trk <= 16:
        raise FitError(f"tracking count {trk} outside 0 to 16")
    capacitance = (dco["c_fixed_f"] + dco["c_pvt_f"][pvt] + dco["c_acq_f"][acq]
                   + sum(dco["c_trk_unit_f"][:trk]))
    return 1.0 / (2 * math.pi * math.sqrt(dco["l_h"] * capacitance))


def nearest(values, target):
    """Index of the value nearest the target; the lower index wins a tie."""
    misses = [abs(value - target) for value in values]
    return misses.index(min(misses))


def centre_codes(dco, target=TARGET_HZ, start_acq=10, trk=8):
    """PVT code nearest the target at the start acquisition code, then the acquisition code, as the search does."""
    pvt = nearest([tank_frequency(dco, code, start_acq, trk) for code in range(32)], target)
    acq = nearest([tank_frequency(dco, pvt, code, trk) for code in range(32)], target)
    return {"pvt": pvt, "acq": acq, "trk": trk}


def estimated_pvt(start_hz, start_pvt, c_pvt, inductance, target=TARGET_HZ, margin=2):
    """PVT code that should bring a run at start_pvt to the target, for an assumed inductance.

    Only places the fit runs near the centre; it stays margin codes inside the bank.
    """
    wanted = c_pvt[start_pvt] + (k_value(target) - k_value(start_hz)) / inductance
    return min(max(nearest(c_pvt, wanted), margin), len(c_pvt) - 1 - margin)


def pushing(low_input, low_hz, high_input, high_hz):
    if high_input == low_input:
        raise FitError("pushing needs two different inputs")
    return (high_hz - low_hz) / (high_input - low_input)


# Divider

def divider_delays(time, tank_differential, div, clk125, rst_n, vdd, period_count=32, first_count=16):
    """Delay from the tank's rising zero crossing that completes a divided period to div and clk125 rising.

    The first div edge after rst_n rises completes first_count rising crossings, every later one
    period_count more. The delay is taken on the second div edge, the first one of steady counting.
    """
    release = crossings(time, rst_n, vdd / 2, True)
    if len(release) == 0:
        raise FitError("rst_n never rises")
    release = release[-1]
    tank = crossings(time, tank_differential, 0.0, True)
    tank = tank[tank > release]
    div_edges = crossings(time, div, vdd / 2, True)
    div_edges = div_edges[div_edges > release]
    clk_edges = crossings(time, clk125, vdd / 2, True)
    if len(div_edges) < 2:
        raise FitError(f"{len(div_edges)} div edges after the release, two needed")
    completing = first_count + period_count
    if len(tank) < completing:
        raise FitError("the run ends before the second divided period completes")
    tank_period = float(np.median(np.diff(tank)))
    count = (div_edges[1] - div_edges[0]) / tank_period
    if abs(count - period_count) > 0.25:
        raise FitError(f"div edges {count:.2f} tank periods apart, not {period_count}")
    delay = div_edges[1] - tank[completing - 1]
    first = div_edges[0] - tank[first_count - 1]
    if not 0 < delay < 4 * tank_period:
        raise FitError(f"div delay {delay:.3g} s is not a plausible delay after its completing crossing")
    near = clk_edges[np.argmin(np.abs(clk_edges - div_edges[1]))] if len(clk_edges) else np.inf
    if abs(near - div_edges[1]) > period_count * tank_period / 4:
        raise FitError("no clk125 rising edge near the div edge")
    return {"delay_s": float(delay), "clk125_delay_s": float(near - tank[completing - 1]),
            "first_delay_s": float(first), "tank_period_s": tank_period}


def stage_delay(time, stage_in, stage_out, vdd, after):
    """Median delay from each rising edge of a non-inverting stage's input to its output's next rising edge,
    over the edges after the given time."""
    inputs = crossings(time, stage_in, vdd / 2, True)
    outputs = crossings(time, stage_out, vdd / 2, True)
    inputs = inputs[inputs > after]
    delays = []
    for edge in inputs:
        later = outputs[outputs > edge]
        if len(later):
            delays.append(later[0] - edge)
    if not delays:
        raise FitError("no output edge follows an input edge of the stage")
    delay = float(np.median(delays))
    if not 0 < delay < 0.5e-9:
        raise FitError(f"stage delay {delay:.3g} s is not the delay of one output cell")
    return delay


# Detector

def decision_threshold(records, resolution):
    """Skew at which early flips, from (skew, early) pairs: early = 1 below the threshold.

    The threshold is the middle of the last bracket, which must be narrower than resolution.
    """
    if not records:
        raise FitError("no detector decisions")
    early = [skew for skew, decision in records if decision]
    late = [skew for skew, decision in records if not decision]
    if not early or not late:
        raise FitError("the decisions never flipped inside the searched skews")
    if max(early) >= min(late):
        raise FitError("early = 1 at a later skew than a decision of 0: the decision is not monotonic")
    width = min(late) - max(early)
    if width >= resolution:
        raise FitError(f"the last bracket is {width:.3g} s wide, not below {resolution:.3g} s")
    return (min(late) + max(early)) / 2


# Impulse sensitivity

def isf_from_kicks(rises, falls, kick_times, charge, q_max, guard, start, harmonics=3, stencil=20e-12):
    """Impulse sensitivity function from charge kicks into a free-running tank.

    Crossings from start on are fitted with one period, a slow drift and a phase step after
    each kick. Crossings within guard after a kick, or within stencil before it (their
    interpolation reaches past the kick), are left out. A phase step of dphi (positive:
    earlier crossings) gives gamma = dphi q_max / charge at the kick's phase, where phase 0
    is the positive peak of the differential voltage. Returns the kicks' phases and gammas
    and the rms and mean of a Fourier series fitted to them.
    """
    rises, falls, kicks = (np.sort(np.asarray(values, dtype=float)) for values in (rises, falls, kick_times))
    rises = rises[rises >= start]
    falls = falls[falls >= start]
    if len(kicks) < 2 * harmonics + 2:
        raise FitError(f"{len(kicks)} kicks are too few for {harmonics} harmonics")
    if len(rises) < 4 or len(falls) < 4 or kicks[0] < rises[1]:
        raise FitError("the tank must oscillate for two cycles before the first kick")
    period = float(np.median(np.diff(rises[rises < kicks[0]])))
    origin = rises[0]
    times = np.concatenate([rises, falls])
    counts = np.concatenate([np.round((rises - origin) / period), np.round((falls - origin) / period - 0.5)])
    polarity = np.concatenate([np.zeros(len(rises)), np.ones(len(falls))])
    keep = np.ones(len(times), dtype=bool)
    for kick in kicks:
        keep &= ~((times > kick - stencil) & (times <= kick + guard))
    after = (times[:, None] > kicks[None, :]).astype(float)
    scaled = counts / max(counts.max(), 1)
    design = np.column_stack([1 - polarity, polarity, counts, scaled ** 2, after])[keep]
    solution = np.linalg.lstsq(design, (times - origin)[keep], rcond=None)[0]
    fitted_period = solution[2]
    if abs(fitted_period / period - 1) > 0.01:
        raise FitError("the fitted period is far from the measured one")
    steps = solution[4:]
    omega = 2 * math.pi / fitted_period
    gamma = -omega * steps * q_max / charge
    rise_before = np.array([rises[rises <= kick][-1] for kick in kicks])
    phase = np.mod(2 * math.pi * (kicks - rise_before) / fitted_period - math.pi / 2, 2 * math.pi)
    columns = [np.ones(len(phase))]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    design = np.column_stack(columns)
    coefficients = np.linalg.lstsq(design, gamma, rcond=None)[0]
    dc = coefficients[0]
    rms = math.sqrt(dc ** 2 + 0.5 * float(np.sum(coefficients[1:] ** 2)))
    residual = float(np.sqrt(np.mean((design @ coefficients - gamma) ** 2)))
    return {"phase": phase, "gamma": gamma, "coefficients": coefficients, "isf_rms": rms, "isf_dc": float(dc),
            "residual_rms": residual}


def isf_at(coefficients, phase):
    """The fitted Fourier series at these phases."""
    phase = np.asarray(phase, dtype=float)
    value = np.full(phase.shape, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * order - 1] * np.cos(order * phase) + coefficients[2 * order] * np.sin(order * phase)
    return value


# Noise

def white_flicker(frequencies, density):
    """White and flicker coefficients of density = white + flicker / f, fitted in relative error."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequencies) < 3 or len(frequencies) != len(density):
        raise FitError("the noise fit needs three frequencies or more")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise FitError("noise densities must be positive and finite")
    design = np.column_stack([np.ones(len(frequencies)), 1 / frequencies]) / density[:, None]
    white, flicker = np.linalg.lstsq(design, np.ones(len(frequencies)), rcond=None)[0]
    return max(float(white), 0.0), max(float(flicker), 0.0)


def weighted_density(gamma, densities, isf_rms):
    """Stationary density that gives, with isf_rms, the mean of gamma^2 S over the cycle's bias points."""
    gamma = np.asarray(gamma, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if len(gamma) != len(densities) or len(gamma) == 0:
        raise FitError("one gamma for every bias point")
    return float(np.mean(gamma ** 2 * densities) / isf_rms ** 2)


def tank_phase_noise(isf_rms, density, q_max, offset_hz):
    """L(df) of a current noise density into the tank (Hajimiri and Lee), as a power ratio."""
    return isf_rms ** 2 * density / (2 * q_max ** 2 * (2 * math.pi * offset_hz) ** 2)


def source_phase_noise(isf_rms, isf_dc, white, flicker, q_max, offset_hz):
    """L(df) of one source into the tank, white A^2/Hz plus flicker A^2 over f, as a power ratio.

    The white part reaches the phase through the ISF's rms value and the flicker part, which
    lies near DC, through its DC part (Hajimiri and Lee, "A General Theory of Phase Noise in
    Electrical Oscillators", section on the up-conversion of 1/f noise).
    """
    return (tank_phase_noise(isf_rms, white, q_max, offset_hz)
            + tank_phase_noise(isf_dc, flicker / offset_hz, q_max, offset_hz))


def tail_phase_noise(push_hz_per_a, tail_density, offset_hz):
    """L(df) of tail current noise through the tail pushing, as a power ratio."""
    return push_hz_per_a ** 2 * tail_density / (2 * offset_hz ** 2)


def dbc(ratio):
    if ratio <= 0:
        raise FitError("a phase-noise ratio must be positive")
    return 10 * math.log10(ratio)

"""Reference and DCO noise: phase-noise estimates and the seeded processes the loop runs with."""

import math

import numpy as np

REF_FREQUENCY = 62.5e6

# Crystal oscillator taken for the reference, (offset Hz, dBc/Hz)
CRYSTAL_POINTS = ((1e3, -130.0), (1e4, -145.0))
CRYSTAL_FLOOR_DBC_HZ = -150.0


def crystal_dbc_hz(offset_hz):
    """Reference phase noise, straight on log-log through the stated points, never below the floor."""
    offset = np.maximum(np.asarray(offset_hz, dtype=float), 1.0)
    (f1, l1), (f2, l2) = CRYSTAL_POINTS
    slope = (l2 - l1) / math.log10(f2 / f1)
    return np.maximum(l1 + slope * np.log10(offset / f1), CRYSTAL_FLOOR_DBC_HZ)


def shaped_sequence(count, rate_hz, psd, rng):
    """Gaussian sequence sampled at rate_hz whose two-sided PSD is psd(f), by filtering white noise in frequency."""
    size = 1 << max(4, int(math.ceil(math.log2(max(count, 2)))))
    frequency = np.fft.rfftfreq(size, 1.0 / rate_hz)
    shape = np.sqrt(np.asarray(psd(np.maximum(frequency, rate_hz / size)), dtype=float) * rate_hz)
    shape[0] = 0.0
    spectrum = np.fft.rfft(rng.standard_normal(size)) * shape
    return np.fft.irfft(spectrum, size)[:count]


def reference_time_error(count, rng, rate_hz=REF_FREQUENCY):
    """Time error of count reference edges (s) from the crystal's phase noise."""
    phase = shaped_sequence(count, rate_hz, lambda f: 10.0 ** (crystal_dbc_hz(f) / 10.0), rng)
    return phase / (2.0 * math.pi * rate_hz)


# DCO noise from the impulse sensitivity and the .noise sources
def dco_sources_dbc_hz(params, offset_hz):
    """L(offset) of each DCO source as a dict of arrays (dBc/Hz), tank sources and the tail, white and flicker."""
    noise = params.noise
    offset = np.asarray(offset_hz, dtype=float)
    q_max = noise["q_max_c"]
    result = {}
    for source in noise["sources"]:
        white = noise["isf_rms"] ** 2 * source["white_a2_hz"]
        flicker = noise["isf_dc"] ** 2 * source["flicker_a2"] / offset
        power = (white + flicker) / (2.0 * q_max ** 2 * (2.0 * math.pi * offset) ** 2)
        result[source["name"]] = 10.0 * np.log10(np.maximum(power, 1e-300))
    # The tail's current noise reaches the frequency through the measured tail pushing, flicker and all
    tail_density = noise["tail_white_a2_hz"] + noise["tail_flicker_a2"] / offset
    frequency_psd = params.dco["tail_push_hz_per_a"] ** 2 * tail_density
    result["tail"] = 10.0 * np.log10(np.maximum(frequency_psd / (2.0 * offset ** 2), 1e-300))
    return result


def dco_total_dbc_hz(params, offset_hz):
    parts = dco_sources_dbc_hz(params, offset_hz)
    return 10.0 * np.log10(sum(10.0 ** (value / 10.0) for value in parts.values()))


def dco_white_diffusion(params):
    """Timing diffusion c (s) of the white-FM part, so that one period of T has jitter sqrt(c T).

    L(df) = f0^2 c / df^2 for white frequency noise, and every term below is L(df) df^2 / f0^2
    at f0 = 2.000 GHz, which is where the tank's q_max and ISF were measured.
    """
    noise = params.noise
    f0 = 32 * REF_FREQUENCY
    tank = sum(noise["isf_rms"] ** 2 * source["white_a2_hz"] for source in noise["sources"])
    tank /= 2.0 * noise["q_max_c"] ** 2 * (2.0 * math.pi) ** 2
    tail = params.dco["tail_push_hz_per_a"] ** 2 * noise["tail_white_a2_hz"] / 2.0
    return (tank + tail) / f0 ** 2


def dco_flicker_coefficient(params):
    """K in L(df) = K / df^3: the tank sources' flicker, upconverted through the ISF's DC part, and the tail's
    flicker through the tail pushing."""
    noise = params.noise
    flicker = sum(noise["isf_dc"] ** 2 * source["flicker_a2"] for source in noise["sources"])
    tank = flicker / (2.0 * noise["q_max_c"] ** 2 * (2.0 * math.pi) ** 2)
    tail = params.dco["tail_push_hz_per_a"] ** 2 * noise["tail_flicker_a2"] / 2.0
    return tank + tail


def dco_flicker_frequency(count, params, rng, rate_hz=REF_FREQUENCY):
    """Frequency deviation (Hz) of the DCO in each of count reference cycles from its flicker FM.

    L = K / df^3 means a frequency deviation of two-sided PSD K / f, held for one reference cycle.
    """
    coefficient = dco_flicker_coefficient(params)
    if coefficient == 0.0:
        return np.zeros(count)
    return shaped_sequence(count, rate_hz, lambda f: coefficient / f, rng)

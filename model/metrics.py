"""Jitter, bandwidth and lock figures from the model's edge times."""

import math

import numpy as np
from scipy import signal

from model.plant import IDEAL_PERIOD, REF_FREQUENCY

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 31.25e6


class MetricError(Exception):
    pass


def _finite(values, what, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MetricError(f"{what}: need at least {least} samples, found {values.size}")
    if not np.all(np.isfinite(values)):
        raise MetricError(f"{what}: non-finite samples")
    return values


def rms(values):
    values = _finite(values, "rms")
    return float(np.sqrt(np.mean((values - np.mean(values)) ** 2)))


def peak_to_peak(values):
    values = _finite(values, "peak to peak")
    return float(np.max(values) - np.min(values))


def integrated_jitter(time_error, sample_rate_hz=1.0 / IDEAL_PERIOD, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """rms time error (s) between low_hz and high_hz from a one-sided Welch PSD of a sampled time error.

    The segments are as long as four periods of low_hz or the whole record, whichever is shorter, and
    the record must hold at least one period of low_hz so that the band's lower edge is resolved.
    """
    time_error = _finite(time_error, "integrated jitter", least=16)
    if not 0 < low_hz < high_hz <= sample_rate_hz / 2:
        raise MetricError(f"band {low_hz:g} to {high_hz:g} Hz does not fit a {sample_rate_hz:g} Hz record")
    duration = time_error.size / sample_rate_hz
    if duration * low_hz < 1.0:
        raise MetricError(f"record of {duration * 1e6:.1f} us is shorter than one period of {low_hz:g} Hz")
    segment = min(time_error.size, int(4 * sample_rate_hz / low_hz))
    frequency, psd = signal.welch(time_error, fs=sample_rate_hz, window="hann", nperseg=segment,
                                  detrend="linear", scaling="density")
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    if np.count_nonzero(inside) < 4:
        raise MetricError("fewer than four PSD bins inside the band")
    return float(math.sqrt(np.sum(psd[inside]) * (frequency[1] - frequency[0])))


def step_per_cycle_s(unit_hz, kp_units, f0_hz=32 * REF_FREQUENCY):
    """Phase moved at the divider output in one reference cycle by a kick of kp_units tracking units."""
    return kp_units * unit_hz / f0_hz / REF_FREQUENCY


def bandwidth_hz(sigma_s, step_s):
    """Linearised bang-bang bandwidth: gain sqrt(2/pi)/sigma times the step per cycle times f_ref/(2 pi)."""
    if not (sigma_s > 0 and step_s > 0):
        raise MetricError(f"bandwidth needs a positive sigma and step, found {sigma_s!r} and {step_s!r}")
    return math.sqrt(2.0 / math.pi) / sigma_s * step_s * REF_FREQUENCY / (2.0 * math.pi)


# Jitter transfer
HALF_POWER = 1.0 / math.sqrt(2.0)


def modulation_frequencies(low_hz, high_hz, points, cycles, rate_hz=REF_FREQUENCY):
    """Log grid from low_hz to high_hz, each moved to the nearest frequency with a whole number of periods
    in cycles samples."""
    if not (0 < low_hz < high_hz < rate_hz / 2 and points >= 2 and cycles >= 2):
        raise MetricError(f"no modulation grid from {low_hz:g} to {high_hz:g} Hz in {points} points "
                          f"over {cycles} cycles")
    periods = np.rint(np.geomspace(low_hz, high_hz, points) * cycles / rate_hz)
    if periods[0] < 1 or np.any(np.diff(periods) <= 0):
        raise MetricError(f"{cycles} cycles are too few to tell {points} frequencies from {low_hz:g} Hz apart")
    return periods * rate_hz / cycles


def sine(amplitude, frequency_hz, count, rate_hz=REF_FREQUENCY):
    """The modulation that a transfer run adds to the reference's edge times, one value a cycle."""
    return amplitude * np.sin(2.0 * math.pi * frequency_hz * np.arange(count) / rate_hz)


def tone(values, frequency_hz, rate_hz=REF_FREQUENCY):
    """Complex amplitude c of the tone at frequency_hz, so that values ~ Re(c exp(j 2 pi f n / rate)).

    It is a least-squares fit of the tone together with an offset and a slope, over a whole number of
    periods, so that a static phase and a slow drift do not leak into it.
    """
    values = _finite(values, "lock-in", least=4)
    periods = frequency_hz * values.size / rate_hz
    if not (periods >= 1 and abs(periods - round(periods)) < 1e-6):
        raise MetricError(f"lock-in at {frequency_hz:g} Hz: {values.size} samples hold {periods:.4f} periods, "
                          "not a whole number")
    n = np.arange(values.size, dtype=float)
    angle = 2.0 * math.pi * frequency_hz * n / rate_hz
    basis = np.column_stack((np.ones_like(n), n - n.mean(), np.cos(angle), np.sin(angle)))
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return complex(coefficients[2], -coefficients[3])


def transfer(input_values, output_values, frequency_hz, rate_hz=REF_FREQUENCY):
    """Output's tone over the input's at frequency_hz, both sampled on the same cycles."""
    input_values = _finite(input_values, "transfer input", least=4)
    output_values = _finite(output_values, "transfer output", least=4)
    if input_values.size != output_values.size:
        raise MetricError(f"transfer: {input_values.size} input samples against {output_values.size} output samples")
    reference = tone(input_values, frequency_hz, rate_hz)
    if reference == 0:
        raise MetricError(f"transfer: the input holds no tone at {frequency_hz:g} Hz")
    return tone(output_values, frequency_hz, rate_hz) / reference


def transfer_sweep(respond, frequencies_hz, amplitude, count, rate_hz=REF_FREQUENCY):
    """H at each frequency. respond(modulation) runs a system whose reference is moved by the modulation
    (count values) and returns its input and output time errors over the cycles that count."""
    result = []
    for frequency in frequencies_hz:
        input_values, output_values = respond(sine(amplitude, frequency, count, rate_hz))
        result.append(transfer(input_values, output_values, frequency, rate_hz))
    return np.array(result)


def _sweep(frequencies_hz, magnitudes):
    frequencies_hz = _finite(frequencies_hz, "transfer sweep frequencies", least=2)
    magnitudes = _finite(magnitudes, "transfer sweep magnitudes", least=2)
    if frequencies_hz.size != magnitudes.size:
        raise MetricError(f"transfer sweep: {frequencies_hz.size} frequencies against {magnitudes.size} magnitudes")
    if frequencies_hz[0] <= 0 or np.any(np.diff(frequencies_hz) <= 0):
        raise MetricError("transfer sweep: frequencies must be positive and rising")
    if np.any(magnitudes < 0):
        raise MetricError("transfer sweep: negative magnitude")
    return frequencies_hz, magnitudes


def crossing_hz(frequencies_hz, magnitudes):
    """First frequency where |H| falls below 1/sqrt(2) going up, interpolated in dB against log f."""
    frequencies_hz, magnitudes = _sweep(frequencies_hz, magnitudes)
    below = np.flatnonzero(magnitudes < HALF_POWER)
    if below.size == 0:
        raise MetricError(f"|H| never falls below -3 dB up to {frequencies_hz[-1] / 1e6:g} MHz")
    index = int(below[0])
    if index == 0:
        raise MetricError(f"|H| is already below -3 dB at {frequencies_hz[0] / 1e6:g} MHz, the lowest frequency")
    level = 20.0 * np.log10(np.maximum(magnitudes[index - 1:index + 1], 1e-9))
    target = 20.0 * math.log10(HALF_POWER)
    x0, x1 = np.log(frequencies_hz[index - 1:index + 1])
    share = (level[0] - target) / (level[0] - level[1])
    return float(math.exp(x0 + share * (x1 - x0)))


def peaking_db(frequencies_hz, magnitudes):
    """Largest |H| of a sweep in dB."""
    _, magnitudes = _sweep(frequencies_hz, magnitudes)
    if np.max(magnitudes) <= 0:
        raise MetricError("transfer sweep: |H| is zero everywhere")
    return float(20.0 * math.log10(np.max(magnitudes)))


def worst(values, larger_is_worse=True):
    """Worst of a sweep, and its position."""
    values = _finite(values, "worst", least=1)
    position = int(np.argmax(values) if larger_is_worse else np.argmin(values))
    return float(values[position]), position

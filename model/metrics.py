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


def worst(values, larger_is_worse=True):
    """Worst of a sweep, and its position."""
    values = _finite(values, "worst", least=1)
    position = int(np.argmax(values) if larger_is_worse else np.argmin(values))
    return float(values[position]), position

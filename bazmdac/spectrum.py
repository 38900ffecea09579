"""SNDR and SFDR of a coherent sine record by FFT, without a window."""
import math

import numpy as np


class SpectrumError(ValueError):
    """A record that is not a coherent sine of the stated length and bin."""


def power(record, periods, length=None):
    """One-sided power of each bin, DC removed, after checking that the record is coherent.

    The sine must complete a whole number of periods that shares no factor with the length, so it
    takes exactly one bin and every sample lands on a distinct phase.
    """
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or values.size < 64:
        raise SpectrumError(f"record of shape {values.shape}, a single column of at least 64 values needed")
    if length is not None and values.size != length:
        raise SpectrumError(f"{values.size} values, {length} expected")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("record holds values that are not finite")
    if int(periods) != periods or not 0 < periods < values.size / 2 or math.gcd(int(periods), values.size) != 1:
        raise SpectrumError(f"{periods} periods in {values.size} samples is not a coherent record")

    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    spectrum[1:] *= 2
    if values.size % 2 == 0:
        spectrum[-1] /= 2
    spectrum[0] = 0
    if int(np.argmax(spectrum)) != periods:
        raise SpectrumError(f"largest bin is {int(np.argmax(spectrum))}, the sine should be in bin {periods}")
    return spectrum


def sndr_db(record, periods, length=None):
    """Signal over everything else but DC; the signal takes its one bin."""
    spectrum = power(record, periods, length)
    signal = spectrum[periods]
    rest = spectrum.sum() - signal
    if rest <= 0:
        raise SpectrumError("no noise or distortion in the record")
    return 10 * math.log10(signal / rest)


def sfdr_db(record, periods, length=None):
    """Signal over the largest other bin but DC."""
    spectrum = power(record, periods, length)
    others = np.delete(spectrum[1:], periods - 1)
    spur = others.max()
    if spur <= 0:
        raise SpectrumError("no spur in the record")
    return 10 * math.log10(spectrum[periods] / spur)


def decibels_full_scale(record, full_scale):
    """Bins in dB against a full-scale sine of peak full_scale, for plots; bin 0 is left at -inf."""
    values = np.asarray(record, dtype=float)
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2 * 2 / values.size ** 2
    reference = full_scale ** 2 / 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(spectrum / reference)

"""Settling error of the residue against a long amplification phase, and the phase edges it is read at."""
import numpy as np

from bazmdac import waves


def error_pct(short, long, reset):
    """Worst of the polarities of |short - long| / |long - reset|, in percent.

    Each argument is a sequence with one value per polarity, in volts.
    """
    if not (len(short) == len(long) == len(reset)) or not short:
        raise ValueError("one short, long and reset value per polarity")
    worst = 0.0
    for fast, final, start in zip(short, long, reset):
        swing = abs(final - start)
        if swing < 1e-3:
            raise ValueError(f"step of {swing * 1e3:.3g} mV is too small to judge settling")
        worst = max(worst, 100 * abs(fast - final) / swing)
    return worst


def phases(time, ph2, threshold, first, count):
    """Rise and fall times of the first count amplification phases that start after first.

    A phase counts only with its fall inside the record.
    """
    rises = waves.edges(time, ph2, threshold, rising=True)
    falls = waves.edges(time, ph2, threshold, rising=False)
    rises = rises[rises > first][:count]
    ends = [falls[falls > rise] for rise in rises]
    if len(rises) < count or any(end.size == 0 for end in ends):
        raise waves.WaveError(f"{count} amplification phases after {first * 1e9:.1f} ns needed, the record has fewer")
    return rises, np.array([end[0] for end in ends])


def slope_before(time, values, instants, span=1e-9, guard=0.2e-9):
    """Mean slope of a waveform over span, ending guard before each instant, in units per second.

    The guard keeps the edge at the instant itself out of the slope.
    """
    instants = np.asarray(instants, dtype=float)
    late = waves.sample(time, values, instants - guard)
    early = waves.sample(time, values, instants - guard - span)
    return (late - early) / span


def worst_magnitude(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to compare")
    return float(values[np.argmax(np.abs(values))])

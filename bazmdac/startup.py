"""Start-up time: when a waveform enters its final band for good."""
import numpy as np


def settle_time(time, values, tolerance, start, relative=False):
    """Time after start from which values stay within tolerance of their last value.

    With relative=True the tolerance is a fraction of the last value. The last value must be the
    final one, so the record has to run well past start-up.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise ValueError("time and values must be arrays of the same length")
    if not np.all(np.isfinite(values)):
        raise ValueError("values not finite")
    final = values[-1]
    band = abs(final) * tolerance if relative else tolerance
    if band <= 0:
        raise ValueError("empty tolerance band")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= time.size - 2:
        raise ValueError("still outside the band at the end of the record")
    return max(0.0, float(time[last + 1]) - start)

"""Phase margin from a loop gain."""
import math

import numpy as np

from bazmdac import waves


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a negative-feedback loop from its return ratio T(f) (positive at DC).

    Where |T| crosses unity more than once, the worst margin is returned.
    """
    frequency, loop_gain = waves.spectrum(frequency, loop_gain, complex)

    if loop_gain[0].real <= 0:
        raise ValueError("loop gain not positive at the lowest frequency: positive feedback or a swapped probe")

    magnitude = np.log(np.abs(loop_gain))
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise ValueError("loop gain never crosses unity from above")

    margins = []
    for k in crossings:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        at_unity = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append(180 + math.degrees(at_unity))
    return min(margins)


def unity_frequency(frequency, loop_gain):
    """First frequency at which |T| falls through unity, interpolated in log frequency."""
    magnitude = np.log(np.abs(np.asarray(loop_gain, dtype=complex)))
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise ValueError("loop gain never crosses unity from above")
    k = crossings[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    return math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))

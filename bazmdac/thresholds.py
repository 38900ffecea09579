"""Sub-ADC thresholds and decision timing from a whole-stage record."""
import numpy as np

from bazmdac import waves


class ThresholdError(ValueError):
    """A record from which a threshold or a decision time cannot be read."""


def bracket(inputs, decisions, side):
    """Largest input magnitude of the side's sign not decided as side, and smallest decided as side.

    side is +1 (upper) or -1 (lower). Fails when the decisions never turn on that side, which is
    what a search gives for a threshold outside its window.
    """
    if side not in (1, -1):
        raise ThresholdError("side must be +1 or -1")
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.shape != decisions.shape or inputs.ndim != 1:
        raise ThresholdError("one decision per input")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isin(decisions, (-1, 0, 1))):
        raise ThresholdError("inputs must be finite and decisions -1, 0 or +1")

    magnitude = side * inputs
    mine = magnitude > 0
    reached = magnitude[mine & (decisions == side)]
    short = magnitude[mine & (decisions != side)]
    if reached.size == 0 or short.size == 0:
        raise ThresholdError(f"the {'upper' if side > 0 else 'lower'} threshold is never crossed")
    return float(short.max()), float(reached.min())


def threshold(inputs, decisions, side, nominal):
    """Input at which the decision turns to side (+1 upper, -1 lower), in volts.

    Only inputs of the side's sign count. The threshold lies halfway between the largest input
    magnitude that was not decided as side and the smallest that was. Where those two overlap the
    decisions are not monotonic, and the one of them farther from nominal is taken.
    """
    below, above = bracket(inputs, decisions, side)
    if below < above:
        return float(side * (below + above) / 2)
    ends = side * np.array([below, above])
    return float(ends[np.argmax(np.abs(ends - nominal))])


def first_rise(time, values, level, start, stop):
    """First upward crossing of level inside [start, stop], or nan when there is none."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ThresholdError("window holds fewer than two samples")
    t, v = time[inside], values[inside]
    if v[0] >= level:
        return np.nan
    crossings = waves.edges(t, v, level, rising=True)
    return crossings[0] if crossings.size else np.nan


def decision_done(time, outputs, level, start, stop):
    """When the slower comparator has one of its two outputs at level.

    outputs is a sequence of pairs, one pair of complementary outputs per comparator, both low
    while the comparator is reset. A comparator with no output at level inside the window has not
    decided, and that fails.
    """
    done = []
    for pair in outputs:
        rises = [first_rise(time, values, level, start, stop) for values in pair]
        if all(np.isnan(rises)):
            raise ThresholdError(f"a comparator did not decide between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        done.append(np.nanmin(rises))
    return max(done)

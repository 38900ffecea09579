"""Reading ngspice wrdata files written with wr_singlescale and wr_vecnames."""
import math

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, garbled or lacks a vector."""


def read(path, names=None):
    """Returns a dict of numpy arrays keyed by vector name, the first column under 'time' or its own name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error}") from error
    if len(lines) < 2:
        raise WaveError(f"{path}: no data")

    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: value not finite")
        rows.append(values)

    data = np.array(rows)
    waves = {name.lower(): data[:, k] for k, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in waves:
            raise WaveError(f"{path}: no vector {name}")
    return waves


def read_raw(path):
    """An ngspice ASCII rawfile of one real plot: the variable names in order and a points-by-variables array.

    Names may repeat; each keeps its own column.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        body = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise WaveError(f"{path}: not an ASCII rawfile") from error
    if any(line.startswith("Flags:") and "complex" in line for line in lines[:start]):
        raise WaveError(f"{path}: complex plot")
    names = [line.split()[1] for line in lines[start:start + count]]
    fields = " ".join(lines[body:]).split()
    if count < 1 or points < 2 or len(names) != count or len(fields) != points * (count + 1):
        raise WaveError(f"{path}: {len(fields)} values for {points} points of {count} variables")
    try:
        data = np.array(fields, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from error
    if np.any(data[:, 0] != np.arange(points)):
        raise WaveError(f"{path}: points out of order")
    data = data[:, 1:]
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: value not finite")
    return names, data


def sample(time, values, instants):
    """Linear interpolation of a waveform at the given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("sampling instant outside the record")
    if np.any(np.diff(time) < 0):
        raise WaveError("time is not monotonic")
    return np.interp(instants, time, values)


def edges(time, values, threshold, rising=True):
    """Crossing times of a threshold, interpolated, rising or falling."""
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def one_in_each(instants, bounds):
    """The single instant inside each window between consecutive bounds; any other count fails."""
    instants = np.asarray(instants, dtype=float)
    chosen = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = instants[(instants > start) & (instants < stop)]
        if inside.size != 1:
            raise WaveError(f"{inside.size} instants between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, one expected")
        chosen.append(inside[0])
    return np.array(chosen)


def spectrum(frequency, values, kind=float):
    """Checked arrays of a frequency sweep: same length, at least two points, rising frequency, finite values."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=kind)
    if frequency.size < 2 or frequency.size != values.size:
        raise WaveError("frequency and values must be arrays of the same length")
    if np.any(np.diff(frequency) <= 0):
        raise WaveError("frequency must increase")
    if not np.all(np.isfinite(values)):
        raise WaveError("values not finite")
    return frequency, values


def tagged(log, tag, count):
    """Numbers printed by a deck on a line that starts with tag; the first such line, exactly count of them."""
    for line in log.splitlines():
        if line.startswith(tag + " ") or line == tag:
            values = line[len(tag):].split()
            if len(values) != count:
                raise WaveError(f"'{tag}': {len(values)} values, {count} expected")
            try:
                return [float(value) for value in values]
            except ValueError as error:
                raise WaveError(f"'{tag}': {error}") from error
    raise WaveError(f"no '{tag}' line in the log")

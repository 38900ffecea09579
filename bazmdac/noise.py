"""Integration of .noise densities."""
import numpy as np

from bazmdac import waves


def integrate_rms(frequency, density):
    """RMS of a noise density in V/sqrt(Hz), integrated by the trapezoid rule over the given band."""
    frequency, density = waves.spectrum(frequency, density)
    if np.any(density < 0):
        raise ValueError("density must not be negative")
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def combine_rms(*parts):
    """Root sum of squares of uncorrelated contributions."""
    return float(np.sqrt(sum(p * p for p in parts)))


BOLTZMANN = 1.380649e-23


def sampled_rms(temperature, summing, sampling):
    """Differential input-referred noise of the charge frozen on both summing nodes.

    Each side freezes kT times its summing-node capacitance as charge; referred to the input through
    the sampling capacitor and added for two uncorrelated sides: sqrt(2 k T C_M) / C_x.
    """
    if temperature <= 0 or summing <= 0 or sampling <= 0:
        raise ValueError("temperature and capacitances must be positive")
    return (2 * BOLTZMANN * temperature * summing) ** 0.5 / sampling


def read_sources(path):
    """Frequency, total output density and the per-source output densities of an ngspice noise plot.

    The file is an ASCII rawfile of a noise1 plot run with per-source entries. An entry that other
    entries extend with a suffix (a device's own total) is left out, so the sources add up to the
    total in power. Returns (frequency, total, [(name, density), ...]).
    """
    names, data = waves.read_raw(path)
    names = [name.lower() for name in names]
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise waves.WaveError(f"{path}: not a noise plot")
    entries = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = set()
    for name in entries:
        for cut in range(len("onoise_"), len(name)):
            if name[cut] == "_" and name[:cut] in entries:
                totals.add(name[:cut])
    sources = [(name, data[:, k]) for k, name in enumerate(names) if name in entries and name not in totals]
    if not sources:
        raise waves.WaveError(f"{path}: no per-source entries")
    frequency, total = waves.spectrum(data[:, 0], data[:, names.index("onoise_spectrum")])
    return frequency, total, sources


def own_density(total, removed, tolerance=0.02):
    """Density left when the given per-source densities are taken out of a total, in V/sqrt(Hz).

    Independent sources add in power. Taking out more than the total, beyond the tolerance in power,
    means the entries do not belong to this total and fails.
    """
    total = np.asarray(total, dtype=float)
    power = total ** 2 - sum(np.asarray(part, dtype=float) ** 2 for part in removed)
    if np.any(power < -tolerance * total ** 2):
        raise ValueError("the removed sources exceed the total")
    return np.sqrt(np.clip(power, 0.0, None))


def check_sum(total, sources, tolerance=0.02):
    """Fails unless the per-source densities add up to the total in power, within the tolerance."""
    total = np.asarray(total, dtype=float)
    power = sum(np.asarray(part, dtype=float) ** 2 for part in sources)
    worst = float(np.max(np.abs(power - total ** 2) / total ** 2))
    if worst > tolerance:
        raise ValueError(f"per-source entries differ from the total by {100 * worst:.1f}% in power")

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

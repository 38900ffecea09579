"""Sine fit at a known frequency, and SINAD of a stage output rebuilt with fitted weights."""
import math

import numpy as np


class FitError(ValueError):
    """A record too short or too degenerate to fit."""


def fit(time, values, frequency, regressors=()):
    """Least squares of values against cos, sin, offset and any extra regressors.

    Returns (amplitude, coefficients of the extra regressors, rms of the residual with its degrees of freedom counted).
    """
    values = np.asarray(values, dtype=float)
    columns = [np.cos(2 * math.pi * frequency * np.asarray(time)),
               np.sin(2 * math.pi * frequency * np.asarray(time)),
               np.ones_like(values)]
    columns += [np.asarray(r, dtype=float) for r in regressors]
    matrix = np.column_stack(columns)
    freedom = len(values) - matrix.shape[1]
    if freedom < 1:
        raise FitError(f"{len(values)} points for {matrix.shape[1]} unknowns")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError("regressors are linearly dependent")

    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    noise = math.sqrt(float(residual @ residual) / freedom)
    return math.hypot(solution[0], solution[1]), solution[3:], noise


def sinad_db(amplitude, noise_rms):
    if noise_rms <= 0:
        raise FitError("residual is zero")
    return 20 * math.log10(amplitude / math.sqrt(2) / noise_rms)


def quantize(values, full_scale, bits):
    """Ideal mid-tread quantizer over plus and minus full_scale, returned in volts."""
    step = 2 * full_scale / 2 ** bits
    codes = np.clip(np.round(np.asarray(values) / step), -2 ** (bits - 1), 2 ** (bits - 1) - 1)
    return codes * step


def stage_sinad(time, residue, q, s, dither, frequency):
    """SINAD of the stage output rebuilt from decision, DAC choice and dither with least-squares weights.

    The rebuilt output is residue + wq q + ws s q - sum(wj pj); fitting the residue against the sine and
    these terms at once gives the same weights. Returns (sinad in dB, weights as wq, ws, w1, w2, w3).
    """
    q = np.asarray(q, dtype=float)
    regressors = [q, np.asarray(s) * q] + [np.asarray(p, dtype=float) for p in dither]
    amplitude, coefficients, noise = fit(time, residue, frequency, regressors)
    weights = np.concatenate([-coefficients[:2], coefficients[2:]])
    return sinad_db(amplitude, noise), weights

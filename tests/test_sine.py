import math

import numpy as np
import pytest

from bazmdac import sine

RATE = 20e6
FREQUENCY = 1.9e6


def record(count=200, seed=1):
    rng = np.random.default_rng(seed)
    time = np.arange(count) / RATE
    vin = 0.45 * np.sin(2 * math.pi * FREQUENCY * time + 0.3)
    return rng, time, vin


def test_known_sinad_of_added_noise():
    rng, time, vin = record(4000)
    noisy = vin + rng.normal(0, 1e-3, vin.size)
    amplitude, _, noise = sine.fit(time, noisy, FREQUENCY)
    assert amplitude == pytest.approx(0.45, rel=1e-3)
    expected = 20 * math.log10(0.45 / math.sqrt(2) / 1e-3)
    assert sine.sinad_db(amplitude, noise) == pytest.approx(expected, abs=0.2)


def test_wrong_frequency_is_caught():
    _, time, vin = record()
    amplitude, _, noise = sine.fit(time, vin, 2 * FREQUENCY)
    assert sine.sinad_db(amplitude, noise) < 10


def test_stage_weights_and_sinad():
    rng, time, vin = record(400)
    vref, delta = 0.6, 0.004
    q = np.where(vin > 0.15, 1, np.where(vin < -0.15, -1, 0))
    s = rng.choice([-1, 1], vin.size)
    dither = rng.choice([-1, 1], (3, vin.size))
    residue = 2 * vin - q * (1 + delta * s) * vref + vref / 15 * dither.sum(axis=0)
    residue = sine.quantize(residue, vref, 13)
    sinad, weights = sine.stage_sinad(time, residue, q, s, dither, FREQUENCY)
    assert weights[0] == pytest.approx(vref, rel=1e-3)
    assert weights[1] == pytest.approx(delta * vref, rel=0.1)
    assert weights[2:] == pytest.approx([vref / 15] * 3, rel=1e-3)
    # 13-bit quantization over plus and minus Vref against a 0.9 V amplitude output
    step = 2 * vref / 2 ** 13
    expected = 20 * math.log10(0.9 / math.sqrt(2) / (step / math.sqrt(12)))
    assert sinad == pytest.approx(expected, abs=1.0)


def test_dither_paired_one_cycle_late_loses_sinad():
    rng, time, vin = record(400)
    vref = 0.6
    q = np.where(vin > 0.15, 1, np.where(vin < -0.15, -1, 0))
    s = rng.choice([-1, 1], vin.size)
    dither = rng.choice([-1, 1], (3, vin.size))
    residue = 2 * vin - q * vref + vref / 15 * dither.sum(axis=0)
    late = np.roll(dither, 1, axis=1)
    sinad, _ = sine.stage_sinad(time, residue, q, s, late, FREQUENCY)
    assert sinad < 30


def test_too_short_record_fails():
    _, time, vin = record(5)
    with pytest.raises(sine.FitError):
        sine.stage_sinad(time, vin, np.zeros(5), np.ones(5), np.ones((3, 5)), FREQUENCY)


def test_constant_regressor_fails():
    _, time, vin = record(50)
    with pytest.raises(sine.FitError):
        sine.fit(time, vin, FREQUENCY, [np.ones(50)])

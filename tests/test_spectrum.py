import math

import numpy as np
import pytest

from bazmdac import spectrum

LENGTH = 16384
PERIODS = 1559


def tone(periods, amplitude, phase=0.3):
    return amplitude * np.sin(2 * math.pi * periods * np.arange(LENGTH) / LENGTH + phase)


def test_known_sndr_of_added_noise():
    noise = np.random.default_rng(1).normal(0, 1e-3, LENGTH)
    expected = 20 * math.log10(0.45 / math.sqrt(2) / 1e-3)
    assert spectrum.sndr_db(tone(PERIODS, 0.45) + noise, PERIODS, LENGTH) == pytest.approx(expected, abs=0.1)


def test_known_spur_sets_both_figures():
    record = tone(PERIODS, 0.45) + tone(3 * PERIODS % LENGTH, 0.45e-4, 1.1)
    assert spectrum.sfdr_db(record, PERIODS) == pytest.approx(80.0, abs=0.01)
    assert spectrum.sndr_db(record, PERIODS) == pytest.approx(80.0, abs=0.01)


def test_halved_spur_gains_six_db():
    large = spectrum.sfdr_db(tone(PERIODS, 0.45) + tone(2001, 1e-3), PERIODS)
    small = spectrum.sfdr_db(tone(PERIODS, 0.45) + tone(2001, 0.5e-3), PERIODS)
    assert small - large == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("low, high", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_largest_spur_is_picked_on_either_side(low, high):
    record = tone(PERIODS, 0.45) + tone(300, low) + tone(5000, high)
    assert spectrum.sfdr_db(record, PERIODS) == pytest.approx(20 * math.log10(0.45 / 2e-3), abs=0.01)


def test_nyquist_bin_counts_once():
    record = tone(PERIODS, 0.45) + 1e-3 * (-1.0) ** np.arange(LENGTH)
    assert spectrum.sndr_db(record, PERIODS) == pytest.approx(20 * math.log10(0.45 / math.sqrt(2) / 1e-3), abs=0.01)


def test_dc_is_left_out():
    clean = tone(PERIODS, 0.45) + tone(2001, 1e-3)
    assert spectrum.sndr_db(clean + 0.1, PERIODS) == pytest.approx(spectrum.sndr_db(clean, PERIODS), abs=1e-6)


def test_wrong_bin_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(PERIODS, 0.45), PERIODS + 2)


def test_wrong_length_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(PERIODS, 0.45)[:-1], PERIODS, LENGTH)


def test_periods_sharing_a_factor_with_the_length_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(tone(1558, 0.45), 1558)


@pytest.mark.parametrize("garble", ["nan", "columns", "empty"])
def test_garbled_record_fails(garble):
    record = tone(PERIODS, 0.45)
    if garble == "nan":
        record[100] = np.nan
    elif garble == "columns":
        record = np.column_stack([record, record])
    else:
        record = record[:0]
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record, PERIODS)


def test_silent_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(np.zeros(LENGTH), PERIODS)

import math

import numpy as np
import pytest

from bazmdac import loop, noise, settle


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_two_pole_loop():
    # unity near 80 MHz with the second pole at 160 MHz: margin 180 - 90 - atan(0.5) in closed form
    frequency = np.logspace(3, 10, 2000)
    gain = two_pole(frequency, 1e4, 8e3, 160e6)
    crossing = loop.unity_frequency(frequency, gain)
    expected = 180 - math.degrees(math.atan(crossing / 8e3)) - math.degrees(math.atan(crossing / 160e6))
    assert loop.phase_margin_deg(frequency, gain) == pytest.approx(expected, abs=0.2)
    assert 60 < expected < 70


def test_inverted_loop_fails():
    frequency = np.logspace(3, 10, 2000)
    with pytest.raises(ValueError):
        loop.phase_margin_deg(frequency, -two_pole(frequency, 1e4, 8e3, 160e6))


@pytest.mark.parametrize("lags", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_of_two_crossings_either_order(lags):
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    phases = []
    for lag in lags:
        phases += [-2 * lag, -2 * lag]
    gain = np.array([2.0, 0.5, 2.0, 0.5, 0.1]) * np.exp(1j * np.array([0.0, phases[0], 0.0, phases[2], phases[2]]))
    expected = 180 - math.degrees(max(lags))
    assert loop.phase_margin_deg(frequency, gain) == pytest.approx(expected, abs=0.01)


def test_garbled_loop_gain_fails():
    with pytest.raises(ValueError):
        loop.phase_margin_deg([1.0, 2.0], [1.0, np.nan])
    with pytest.raises(ValueError):
        loop.phase_margin_deg([2.0, 1.0], [2.0, 0.5])


def test_kt_over_c_of_rc():
    k, temp, resistance, capacitance = 1.380649e-23, 300.0, 1e3, 1e-12
    frequency = np.logspace(0, 13, 20000)
    density = np.sqrt(4 * k * temp * resistance) / np.abs(1 + 2j * math.pi * frequency * resistance * capacitance)
    expected = math.sqrt(k * temp / capacitance)
    assert noise.integrate_rms(frequency, density) == pytest.approx(expected, rel=0.01)


def test_noise_bad_input_fails():
    with pytest.raises(ValueError):
        noise.integrate_rms([1.0], [1.0])
    with pytest.raises(ValueError):
        noise.integrate_rms([1.0, 2.0], [1.0, -1.0])


def test_settling_worst_polarity_both_orders():
    assert settle.error_pct([0.299, -0.2995], [0.3, -0.3], [0.0, 0.0]) == pytest.approx(1 / 3)
    assert settle.error_pct([-0.2995, 0.299], [-0.3, 0.3], [0.0, 0.0]) == pytest.approx(1 / 3)


def test_settling_measures_from_reset_level():
    assert settle.error_pct([0.5994], [0.6], [0.0]) == pytest.approx(0.1)
    assert settle.error_pct([0.5994], [0.6], [0.3]) == pytest.approx(0.2)


def test_settling_bad_input_fails():
    with pytest.raises(ValueError):
        settle.error_pct([], [], [])
    with pytest.raises(ValueError):
        settle.error_pct([0.1], [0.1, 0.2], [0.0])
    with pytest.raises(ValueError):
        settle.error_pct([0.0], [0.0], [0.0])


def test_startup_time_of_exponential():
    from bazmdac import startup
    time = np.linspace(0, 5e-6, 50001)
    current = 20e-6 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 100e-9))
    # within 2% after ln(50) time constants past the 1 us start
    expected = 100e-9 * math.log(50)
    assert startup.settle_time(time, current, 0.02, 1e-6, relative=True) == pytest.approx(expected, rel=0.01)


def test_startup_band_is_two_sided():
    from bazmdac import startup
    time = np.linspace(0, 1.0, 1001)
    above = np.where(time < 0.3, 0.62, 0.6)
    below = np.where(time < 0.5, 0.58, 0.6)
    assert startup.settle_time(time, above, 0.01, 0.0) == pytest.approx(0.3, abs=0.002)
    assert startup.settle_time(time, below, 0.01, 0.0) == pytest.approx(0.5, abs=0.002)


def test_startup_never_settled_fails():
    from bazmdac import startup
    time = np.linspace(0, 1.0, 101)
    with pytest.raises(ValueError):
        startup.settle_time(time, np.sin(40 * time), 0.01, 0.0)
    with pytest.raises(ValueError):
        startup.settle_time(time, np.full(101, np.nan), 0.01, 0.0)


def test_sampled_noise_of_plan():
    # 50 fF units: CT 78 Cu and Cx 30 Cu at 95 C give the 133 uV of the budget
    unit = 50e-15
    value = noise.sampled_rms(368.15, 78 * unit, 30 * unit)
    assert value == pytest.approx(133e-6, rel=0.02)
    assert noise.sampled_rms(368.15, 4 * 78 * unit, 30 * unit) == pytest.approx(2 * value)


def test_sampled_noise_bad_input_fails():
    with pytest.raises(ValueError):
        noise.sampled_rms(300.0, -1e-12, 1e-12)

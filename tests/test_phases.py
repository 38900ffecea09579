import pathlib

import numpy as np
import pytest

from bazmdac import noise, settle, waves

CASES = pathlib.Path(__file__).parent / "cases"


def square(period=50e-9, high=25e-9, count=6, delay=5e-9):
    time = np.linspace(0, count * period, count * 2000 + 1)
    ph2 = np.where(((time - delay) % period) < high, 1.2, 0.0)
    ph2[time < delay] = 0.0
    return time, ph2


def test_phases_after_first():
    time, ph2 = square()
    rises, falls = settle.phases(time, ph2, 0.6, 100e-9, 3)
    assert rises == pytest.approx([105e-9, 155e-9, 205e-9], abs=0.1e-9)
    assert falls == pytest.approx([130e-9, 180e-9, 230e-9], abs=0.1e-9)


def test_phases_short_record_fails():
    time, ph2 = square()
    with pytest.raises(waves.WaveError):
        settle.phases(time, ph2, 0.6, 200e-9, 4)


def test_slope_before_edge_keeps_sign_and_scale():
    time = np.linspace(0, 10e-9, 10001)
    # 2 mV/ns rising until a -50 mV step at 8 ns; the guard keeps the step out
    common = 0.54 + 2e6 * time - np.where(time >= 8e-9, 0.05, 0.0)
    slopes = settle.slope_before(time, common, [8e-9])
    assert slopes[0] * 1e-6 == pytest.approx(2.0, rel=1e-3)
    falling = settle.slope_before(time, 0.6 - 3e6 * time, [5e-9, 9e-9])
    assert falling * 1e-6 == pytest.approx([-3.0, -3.0], rel=1e-3)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], -0.3), ([0.2, -0.3, 0.1], -0.3),
                                              ([0.4, -0.3], 0.4), ([-0.3, 0.4], 0.4)])
def test_worst_magnitude_either_order(values, expected):
    assert settle.worst_magnitude(values) == expected


def test_worst_magnitude_bad_input_fails():
    with pytest.raises(ValueError):
        settle.worst_magnitude([])
    with pytest.raises(ValueError):
        settle.worst_magnitude([0.1, np.nan])


def test_one_in_each_window():
    assert waves.one_in_each([1.5, 2.5, 3.5], [1.0, 2.0, 3.0, 4.0]) == pytest.approx([1.5, 2.5, 3.5])
    with pytest.raises(waves.WaveError):
        waves.one_in_each([1.2, 1.7, 2.5], [1.0, 2.0, 3.0])
    with pytest.raises(waves.WaveError):
        waves.one_in_each([2.5], [1.0, 2.0, 3.0])


def test_raw_file_keeps_repeated_names():
    names, data = waves.read_raw(CASES / "noise_sources_raw.txt")
    assert names[0] == "frequency" and names.count("onoise_n.xa.xm1.nmos_flicker") == 1
    assert data.shape == (3, 9)
    assert data[1, 0] == pytest.approx(1e6)


@pytest.mark.parametrize("name", ["noise_garbled_raw.txt", "wave_good.txt", "missing.raw"])
def test_bad_raw_files_fail(name):
    with pytest.raises(waves.WaveError):
        waves.read_raw(CASES / name)


def test_sources_leave_device_totals_out():
    frequency, total, sources = noise.read_sources(CASES / "noise_sources_raw.txt")
    names = [name for name, _ in sources]
    assert "onoise_n.xa.xm1.nmos" not in names and "onoise_n.xnext_ac.xsw.nmos" not in names
    assert "onoise_r.xb.r1" in names
    noise.check_sum(total, [density for _, density in sources])
    assert total == pytest.approx([13e-9, 12.3758e-9, 12.3693e-9], rel=1e-4)


def test_taking_out_the_next_stage():
    _, total, sources = noise.read_sources(CASES / "noise_sources_raw.txt")
    removed = [density for name, density in sources if ".xnext_ac." in name]
    own = noise.own_density(total, removed)
    assert own == pytest.approx([5e-9, np.hypot(0.4e-9, 3e-9), 3e-9], rel=1e-6)


def test_taking_out_more_than_the_total_fails():
    with pytest.raises(ValueError):
        noise.own_density([1e-9, 1e-9], [[1.5e-9, 0.5e-9]])


def test_sources_that_miss_the_total_fail():
    _, total, sources = noise.read_sources(CASES / "noise_sources_raw.txt")
    with pytest.raises(ValueError):
        noise.check_sum(total, [density for name, density in sources if "xnext_ac" not in name])

import math
import pathlib

import pytest

from bazmdac import network, waves

TRANSIENT = (0.3572, 0.3573, 1.1835e-3)


def test_held_point_within_two_percent_passes():
    held = (0.3572 * 1.019, 0.3573 * 1.019, 1.1835e-3 * 0.981)
    common, tail = network.check_held_point(TRANSIENT, held)
    assert common == pytest.approx(0.35725 * 1.019)
    assert tail == pytest.approx(1.1835e-3 * 0.981)


@pytest.mark.parametrize("scale", [1.021, 0.979])
def test_input_common_mode_off_by_more_fails_either_way(scale):
    held = (0.3572 * scale, 0.3573 * scale, 1.1835e-3)
    with pytest.raises(ValueError, match="input common mode"):
        network.check_held_point(TRANSIENT, held)


@pytest.mark.parametrize("scale", [1.021, 0.979])
def test_tail_off_by_more_fails_either_way(scale):
    held = (0.3572, 0.3573, 1.1835e-3 * scale)
    with pytest.raises(ValueError, match="tail"):
        network.check_held_point(TRANSIENT, held)


def test_differential_alone_does_not_move_the_common_mode():
    held = (0.3572 + 0.01, 0.3573 - 0.01, 1.1835e-3)
    common, _ = network.check_held_point(TRANSIENT, held)
    assert common == pytest.approx(0.35725)


@pytest.mark.parametrize("transient", [
    (0.3572, 0.3573, 1.2e-4),        # bias collapsed
    (0.3572, 0.3573, -1.2e-3),       # sign of the tail current swapped
    (-0.4442, -0.4442, 1.22e-3),     # M pushed under ground
    (0.3572, 0.3573, math.nan),
])
def test_transient_that_went_wrong_fails_even_when_held_agrees(transient):
    with pytest.raises(ValueError, match="outside"):
        network.check_held_point(transient, transient)


def test_nan_held_value_fails():
    with pytest.raises(ValueError):
        network.check_held_point(TRANSIENT, (0.3572, 0.3573, math.nan))


LOG = (pathlib.Path(__file__).resolve().parent / "cases" / "held_point.log").read_text()


def test_log_lines_are_read_and_checked():
    common, tail = network.held_point_from_log(LOG)
    assert common == pytest.approx(0.357249)
    assert tail == pytest.approx(1.18334e-3)


@pytest.mark.parametrize("log", [
    LOG.replace("operating-point held 0.357244 0.357254 0.00118334\n", ""),
    LOG.replace("operating-point held 0.357244", "operating-point held"),
    LOG.replace("0.00118334", "mn"),
])
def test_missing_or_garbled_log_line_fails(log):
    with pytest.raises(waves.WaveError):
        network.held_point_from_log(log)

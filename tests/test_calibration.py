import pathlib

import numpy as np
import pytest

from bazmdac import calibration

CASES = str(pathlib.Path(__file__).parent / "cases") + "/"


def test_estimates_are_read():
    values = calibration.read_estimates(CASES + "calibration_estimates.txt")
    assert values["delta"] == pytest.approx(3.201e-4)
    assert values["tap"] == pytest.approx(-3.851e-4)
    assert values["record"] == 16384 and values["periods"] == 1559


@pytest.mark.parametrize("name", ["calibration_estimates_garbled.txt", "calibration_estimates_short.txt", "nothing_here.txt"])
def test_bad_estimates_fail(name):
    with pytest.raises(calibration.CalibrationError):
        calibration.read_estimates(CASES + name)


def test_unfinished_logic_fails(tmp_path):
    text = open(CASES + "calibration_estimates.txt").read().replace("done 1", "done 0")
    (tmp_path / "estimates.txt").write_text(text)
    with pytest.raises(calibration.CalibrationError):
        calibration.read_estimates(tmp_path / "estimates.txt")


def test_record_is_read_in_column_order(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("corrected uncorrected\n" + "".join(f"{k} {-2 * k}.5\n" for k in range(8)))
    corrected, uncorrected = calibration.read_record(path, 8)
    assert list(corrected) == list(range(8))
    assert uncorrected[3] == -6.5


@pytest.mark.parametrize("text", ["corrected uncorrected\n1 2\n3 4\n", "corrected uncorrected\n1 2\n3\n4 5\n",
                                  "1 2\n3 4\n5 6\n", "corrected uncorrected\n1 2\n3 x\n5 6\n"])
def test_bad_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(calibration.CalibrationError):
        calibration.read_record(path, 3)


def test_trace_is_read():
    table = calibration.read_trace(CASES + "calibration_trace.txt")
    assert table.shape == (2, 4)
    assert table[1, 0] == 2097152


def test_dac_error_ratio_against_both_floors():
    assert calibration.dac_error_ratio(4.4e-3, 4e-3) == pytest.approx(1.0)
    assert calibration.dac_error_ratio(-4.4e-3, -4e-3) == pytest.approx(1.0)
    assert calibration.dac_error_ratio(1.5e-4, 0.0) == pytest.approx(0.5)
    assert calibration.dac_error_ratio(-2e-4, 1e-4) == pytest.approx(1.0)
    assert calibration.dac_error_ratio(8e-3, 4e-3) == pytest.approx(10.0)


def test_swapped_sign_of_delta_is_caught():
    assert calibration.dac_error_ratio(-4e-3, 4e-3) == pytest.approx(20.0)


def test_tap_error_divides_by_the_larger_of_tap_and_spread():
    assert calibration.tap_error_pct(0.012, 0.01, 1e-4) == pytest.approx(20.0)
    assert calibration.tap_error_pct(9e-4, 0.0, 3e-4) == pytest.approx(100.0)
    assert calibration.tap_error_pct(-4.5e-4, 0.0, 3e-4) == pytest.approx(50.0)
    assert calibration.tap_error_pct(0.02, 0.01, 1e-4) == pytest.approx(100.0)


@pytest.mark.parametrize("spread", [0.0, -1e-4, np.nan])
def test_tap_error_without_a_spread_fails(spread):
    with pytest.raises(calibration.CalibrationError):
        calibration.tap_error_pct(1e-4, 0.0, spread)

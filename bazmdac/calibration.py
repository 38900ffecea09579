"""Reading the calibration testbench's files and the figures of its estimates."""
import math
import pathlib

import numpy as np

ESTIMATES = ("done", "conversions", "record", "periods", "weight", "weight_valid", "delta", "delta_valid",
             "tap", "tap_applied", "tap_spread")
TAP_SPREADS = 3     # the tap counts as zero within three times its estimate's spread


class CalibrationError(ValueError):
    """A missing, garbled or incomplete file of the calibration testbench."""


def read_estimates(path):
    """The name and value lines of calibration_estimates.txt, with every expected name present."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise CalibrationError(f"{path}:{number}: '{line}' is not a name and a value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise CalibrationError(f"{path}:{number}: '{fields[1]}' is not a number") from None
        if not math.isfinite(values[fields[0]]):
            raise CalibrationError(f"{path}:{number}: {fields[0]} is not finite")
    missing = [name for name in ESTIMATES if name not in values]
    if missing:
        raise CalibrationError(f"{path}: no {', '.join(missing)}")
    if values["done"] != 1:
        raise CalibrationError(f"{path}: the logic did not finish")
    return values


def read_record(path, length):
    """Corrected and uncorrected codes of the coherent record, one conversion a line after a header."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["corrected", "uncorrected"]:
        raise CalibrationError(f"{path}: header 'corrected uncorrected' expected")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CalibrationError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1:] != (2,) or table.shape[0] != length:
        raise CalibrationError(f"{path}: {len(lines) - 1} lines of two columns, {length} expected")
    if not np.all(np.isfinite(table)):
        raise CalibrationError(f"{path}: values that are not finite")
    return table[:, 0], table[:, 1]


def read_trace(path):
    """Running estimates: conversions, dither weight in codes, delta and tap, one row every step."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["conversions", "weight", "delta", "tap"]:
        raise CalibrationError(f"{path}: header 'conversions weight delta tap' expected")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CalibrationError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 4:
        raise CalibrationError(f"{path}: at least two rows of four columns expected")
    return table


def dac_error_ratio(estimate, delta):
    """|estimate - delta| over the larger of 10% of delta and 3e-4 (0.03% of Vref)."""
    for value in (estimate, delta):
        if not math.isfinite(value):
            raise CalibrationError(f"delta {value} is not finite")
    return abs(estimate - delta) / max(0.1 * abs(delta), 3e-4)


def tap_error_pct(estimate, tap, spread):
    """Tap error in percent of the larger of the tap and three times the estimate's spread.

    A fully reset stage has a tap near zero, so the error is not divided by the tap alone.
    """
    for value in (estimate, tap, spread):
        if not math.isfinite(value):
            raise CalibrationError(f"tap figure {value} is not finite")
    if spread <= 0:
        raise CalibrationError(f"tap spread {spread} must be positive")
    return 100 * abs(estimate - tap) / max(abs(tap), TAP_SPREADS * spread)

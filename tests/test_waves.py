import pathlib

import numpy as np
import pytest

from bazmdac import waves

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_named_columns():
    data = waves.read(CASES / "wave_good.txt", ["v(a)", "v(b)"])
    assert data["v(a)"][1] == pytest.approx(0.6)
    assert data["time"][2] == pytest.approx(2e-9)


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(waves.WaveError):
        waves.read(CASES / name)


def test_missing_vector_fails():
    with pytest.raises(waves.WaveError):
        waves.read(CASES / "wave_good.txt", ["v(c)"])


def test_edges_keep_direction():
    time = np.linspace(0, 3.5, 351)
    square = np.where((time % 2) < 1, 0.0, 1.0)
    rising = waves.edges(time, square, 0.5, rising=True)
    falling = waves.edges(time, square, 0.5, rising=False)
    assert rising == pytest.approx([1, 3], abs=0.01)
    assert falling == pytest.approx([2], abs=0.01)


def test_sample_outside_record_fails():
    with pytest.raises(waves.WaveError):
        waves.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


def test_tagged_line_values():
    log = "noise\noperating-point held 0.3962 0.39624 0.0011814\nmore"
    assert waves.tagged(log, "operating-point held", 3) == pytest.approx([0.3962, 0.39624, 0.0011814])


@pytest.mark.parametrize("log", ["operating-point held 0.39 0.40", "operating-point held 0.39 x 0.40", "nothing here"])
def test_tagged_line_short_garbled_or_missing_fails(log):
    with pytest.raises(waves.WaveError):
        waves.tagged(log, "operating-point held", 3)

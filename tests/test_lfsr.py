import itertools
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from bazmdac import lfsr

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_reference_follows_the_recurrence():
    bits = lfsr.sequence(5000).astype(int)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])


def check_printed_bits(tmp_path, sources):
    """Runs an Icarus bench that prints p1 p2 p3 s after each rising edge and compares them with the reference."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "bench"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / name) for name in sources],
                   check=True, capture_output=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout.split()
    words = [line for line in lines if len(line) == 4 and set(line) <= {"0", "1"}]
    assert len(words) == 300
    # the bench prints after each rising edge; the LFSR has stepped once per falling edge since reset
    reference = lfsr.outputs(300)
    for cycle, word in enumerate(words, start=1):
        expected = "".join(str(reference[name][cycle]) for name in ("p1", "p2", "p3", "s"))
        assert word == expected, f"cycle {cycle}"


def test_rtl_matches_reference(tmp_path):
    check_printed_bits(tmp_path, ["rtl/dither_lfsr.sv", "tests/cases/lfsr_bench.sv"])


def test_bits_and_delays_uncorrelated_over_2_26_cycles():
    count = 2 ** 26
    bits = lfsr.sequence(count + 1)
    last = lfsr.LENGTH - 1
    streams = {}
    for name, lag in lfsr.LAGS.items():
        streams[name] = bits[last - lag + 1:last - lag + 1 + count]
        streams[name + "_delayed"] = bits[last - lag:last - lag + count]
    # correlation of the +-1 forms is 1 - 2 * (share of cycles where the bits differ)
    bound = 5 / np.sqrt(count)
    for (a, x), (b, y) in itertools.combinations(streams.items(), 2):
        assert abs(1 - 2 * np.count_nonzero(x != y) / count) < bound, f"{a} and {b}"
    for name, x in streams.items():
        assert abs(1 - 2 * np.count_nonzero(x) / count) < bound, f"{name} mean"


def test_products_of_two_bits_are_not_a_third():
    # a shift-and-add coincidence would make p_i p_j equal to another tap, which a correlator reads as gain
    count = 2 ** 20
    bits = lfsr.sequence(count + 1)
    last = lfsr.LENGTH - 1
    signs = {name: 1.0 - 2.0 * bits[last - lag + 1:last - lag + 1 + count] for name, lag in lfsr.LAGS.items()}
    for a, b in itertools.combinations(signs, 2):
        for c in signs:
            if c not in (a, b):
                assert abs(float(np.dot(signs[a] * signs[b], signs[c])) / count) < 5 / np.sqrt(count)


def test_period_is_not_short():
    bits = lfsr.sequence(2 ** 16)
    state = bits[:31].tobytes()
    assert all(bits[k:k + 31].tobytes() != state for k in range(1, 2 ** 16 - 31))


def test_calibration_wrapper_packs_the_lfsr_bits(tmp_path):
    check_printed_bits(tmp_path, ["rtl/dither_lfsr.sv", "rtl/calibration.sv", "rtl/calibration_cosim.sv",
                                  "tests/cases/cosim_bench.sv"])

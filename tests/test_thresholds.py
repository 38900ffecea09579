import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from bazmdac import thresholds

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STEPS = np.round(0.150 + 0.006 * np.arange(-10, 11), 3)


def post_script():
    spec = importlib.util.spec_from_file_location("thresholds_post", BENCHES / "thresholds_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def staircase(upper, lower):
    inputs = np.ravel(np.column_stack([STEPS, -STEPS]))
    decisions = np.where(inputs > upper, 1, np.where(inputs < lower, -1, 0))
    return inputs, decisions


# THRESHOLDS
def test_thresholds_of_known_comparator():
    inputs, decisions = staircase(0.163, -0.131)
    assert thresholds.threshold(inputs, decisions, 1, 0.15) == pytest.approx(0.165)
    assert thresholds.threshold(inputs, decisions, -1, -0.15) == pytest.approx(-0.129)


def test_side_selects_its_own_sign():
    inputs, decisions = staircase(0.115, -0.187)
    assert thresholds.threshold(inputs, decisions, 1, 0.15) == pytest.approx(0.117)
    assert thresholds.threshold(inputs, decisions, -1, -0.15) == pytest.approx(-0.189)


@pytest.mark.parametrize("side, upper, lower", [(1, 0.3, -0.15), (1, 0.05, -0.15), (-1, 0.15, -0.3), (-1, 0.15, -0.05)])
def test_staircase_that_never_crosses_fails(side, upper, lower):
    inputs, decisions = staircase(upper, lower)
    with pytest.raises(thresholds.ThresholdError):
        thresholds.threshold(inputs, decisions, side, side * 0.15)


@pytest.mark.parametrize("flip, expected", [(0.144, 0.144), (0.174, 0.174)])
def test_non_monotonic_decisions_take_the_end_farther_from_nominal(flip, expected):
    inputs, decisions = staircase(0.153, -0.15)
    decisions[inputs == flip] = 0 if flip > 0.153 else 1
    assert thresholds.threshold(inputs, decisions, 1, 0.15) == pytest.approx(expected)


@pytest.mark.parametrize("inputs, decisions", [
    ([0.1, 0.2], [0, 1, 1]),
    ([0.1, np.nan], [0, 1]),
    ([0.1, 0.2], [0, 2]),
])
def test_garbled_staircase_fails(inputs, decisions):
    with pytest.raises(thresholds.ThresholdError):
        thresholds.threshold(inputs, decisions, 1, 0.15)


# DECISION TIMES
def ramp(time, start, level=1.2, edge=50e-12):
    return np.clip((time - start) / edge, 0, 1) * level


def test_first_rise_of_a_ramp():
    time = np.linspace(0, 4e-9, 4001)
    rise = thresholds.first_rise(time, ramp(time, 1.5e-9), 0.6, 1e-9, 3e-9)
    assert rise == pytest.approx(1.525e-9, abs=2e-12)


def test_output_already_high_has_no_rise():
    time = np.linspace(0, 4e-9, 4001)
    assert np.isnan(thresholds.first_rise(time, ramp(time, 0.5e-9), 0.6, 1e-9, 3e-9))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slower_comparator_sets_the_decision_time(order):
    time = np.linspace(0, 4e-9, 4001)
    low = np.zeros_like(time)
    pairs = [(ramp(time, 1.3e-9), low), (low, ramp(time, 1.7e-9))]
    pairs = [pairs[k] for k in order]
    done = thresholds.decision_done(time, pairs, 0.96, 1e-9, 3e-9)
    assert done == pytest.approx(1.7e-9 + 40e-12, abs=2e-12)


def test_comparator_that_never_decides_fails():
    time = np.linspace(0, 4e-9, 4001)
    low = np.zeros_like(time)
    with pytest.raises(thresholds.ThresholdError):
        thresholds.decision_done(time, [(ramp(time, 1.3e-9), low), (low, low)], 0.96, 1e-9, 3e-9)


# SEARCH
CENTRE, SPAN, CONVERSIONS, LSB = 2400, 1024, 10, 62.5e-6


def bisection(upper, lower, steps=CONVERSIONS):
    """Inputs and decisions of the search logic for a comparator pair with the given thresholds."""
    brackets = {1: [CENTRE - SPAN, CENTRE + SPAN], -1: [CENTRE - SPAN, CENTRE + SPAN]}
    inputs, decisions = [], []
    for _ in range(steps):
        for side in (1, -1):
            low, high = brackets[side]
            middle = (low + high) // 2
            value = side * middle * LSB
            q = 1 if value > upper else -1 if value < lower else 0
            brackets[side] = [low, middle] if q == side else [middle, high]
            inputs.append(value)
            decisions.append(q)
    return np.array(inputs), np.array(decisions)


def test_search_logic_follows_its_decisions(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "bench"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/threshold_search.sv"),
                    str(ROOT / "tests/cases/search_bench.sv")], check=True, capture_output=True)
    printed = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    codes = [int(line) for line in printed.splitlines() if line.lstrip("-").isdigit()]
    # two warm-up conversions at zero, then the search; the bench's comparators turn at +161.3 and -138.8 mV
    inputs, _ = bisection(0.1613, -0.1388)
    assert codes[:2] == [0, 0]
    assert codes[2:] == [round(value / LSB) for value in inputs]


@pytest.mark.parametrize("upper, lower", [(0.1613, -0.1388), (0.1388, -0.1613)])
def test_search_brackets_known_thresholds(upper, lower):
    post = post_script()
    found = post.search(*bisection(upper, lower))
    assert found["upper"] == pytest.approx(upper, abs=LSB)
    assert found["lower"] == pytest.approx(lower, abs=LSB)
    assert found["upper_bracket"] == pytest.approx(2 * LSB)
    assert found["lower_bracket"] == pytest.approx(2 * LSB)


@pytest.mark.parametrize("upper, lower", [(0.230, -0.15), (0.07, -0.15), (0.15, -0.230), (0.15, -0.07)])
def test_search_that_never_turns_fails(upper, lower):
    post = post_script()
    with pytest.raises(thresholds.ThresholdError):
        post.search(*bisection(upper, lower))


def test_short_search_leaves_too_wide_a_bracket():
    post = post_script()
    with pytest.raises(thresholds.ThresholdError):
        post.search(*bisection(0.1613, -0.1388, steps=6))


def test_search_out_of_turn_fails():
    post = post_script()
    inputs, decisions = bisection(0.1613, -0.1388)
    with pytest.raises(thresholds.ThresholdError):
        post.search(inputs[1:], decisions[1:])


@pytest.mark.parametrize("order", [1, -1])
def test_margin_skips_conversions_within_the_overdrive(order):
    post = post_script()
    found = {"upper": 0.1513, "lower": -0.1487}
    inputs = np.array([0.1515, -0.1480, 0.1580, -0.1400])[::order]
    margins = np.array([-100e-12, 90e-12, 200e-12, 250e-12])[::order]
    assert inputs[post.slowest(inputs, margins, found)] == pytest.approx(-0.1480)
    with pytest.raises(thresholds.ThresholdError):
        post.slowest(np.array([0.1515, -0.1490]), np.array([-100e-12, -50e-12]), found)


# WHOLE RECORD
def record(upper, lower, decide=0.6e-9, wait=0.9e-9, warmup=2, supply=1.2, late=None):
    """A search record: CLK rises at 25 ns and every 50 ns, phic 0.5 ns after it, phi2 wait later.

    Each input is applied 1 ns after the CLK fall before its conversion, or 1 ns after the CLK
    rise for the conversion numbered late.
    """
    inputs, decisions = bisection(upper, lower)
    inputs = np.concatenate([np.zeros(warmup), inputs])
    decisions = np.concatenate([np.zeros(warmup, dtype=int), decisions])
    time = np.arange(0, 25e-9 + 50e-9 * (len(inputs) + 1), 10e-12)
    clk = np.where(((time - 25e-9) % 50e-9 < 25e-9) & (time >= 25e-9), supply, 0.0)
    data = {"time": time, "v(clk)": clk}
    vd = np.zeros_like(time)
    names = ["v(dp)", "v(xstage.xsubadc.upper_below)", "v(dm)", "v(xstage.xsubadc.lower_above)",
             "v(xstage.phic)", "v(xstage.phi2)"]
    for name in names:
        data[name] = np.zeros_like(time)
    for n, (value, q) in enumerate(zip(inputs, decisions)):
        rise = 25e-9 + 50e-9 * n
        applied = rise + 1e-9 if n == late else rise - 24e-9
        vd[time >= applied] = value
        hold = (time >= rise) & (time < rise + 26e-9)
        fire = rise + 0.5e-9
        data["v(xstage.phic)"] += np.where(hold, ramp(time, fire, supply), 0)
        data["v(xstage.phi2)"] += np.where(hold, ramp(time, fire + wait, supply), 0)
        upper_out = "v(dp)" if q > 0 else "v(xstage.xsubadc.upper_below)"
        lower_out = "v(dm)" if q < 0 else "v(xstage.xsubadc.lower_above)"
        data[upper_out] += np.where(hold, ramp(time, fire + decide, supply), 0)
        data[lower_out] += np.where(hold, ramp(time, fire + decide / 2, supply), 0)
    data["v(stair)"] = vd
    data["v(vinp)"] = 0.6 + vd / 2
    data["v(vinn)"] = 0.6 - vd / 2
    return data


def test_record_gives_thresholds_and_margin():
    post = post_script()
    inputs, decisions, clocked, margins = post.conversions(record(0.1613, -0.1388), 20, 2, 1.2)
    found = post.search(inputs, decisions)
    assert found["upper"] == pytest.approx(0.1613, abs=LSB)
    assert found["lower"] == pytest.approx(-0.1388, abs=LSB)
    # phic and phi2 are read at half the supply, 25 ps into their edges, the outputs at 80%, 40 ps in
    assert clocked.max() == pytest.approx(0.6e-9 + 15e-12, abs=5e-12)
    assert margins.min() == pytest.approx(0.3e-9 - 15e-12, abs=5e-12)


def test_decision_after_phi2_gives_negative_margin():
    post = post_script()
    _, _, _, margins = post.conversions(record(0.15, -0.15, decide=1.2e-9), 20, 2, 1.2)
    assert margins.min() == pytest.approx(-0.3e-9 - 15e-12, abs=5e-12)


def test_input_applied_after_its_clock_rise_fails():
    post = post_script()
    with pytest.raises(thresholds.ThresholdError):
        post.conversions(record(0.1613, -0.1388, late=7), 20, 2, 1.2)


def test_record_short_of_conversions_fails():
    post = post_script()
    with pytest.raises(ValueError):
        post.conversions(record(0.15, -0.15), 24, 2, 1.2)


def write_record(path, data):
    names = ["time"] + post_script().NAMES
    rows = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return lines


def run_post(folder):
    return subprocess.run([sys.executable, str(BENCHES / "thresholds_post.py"), "--conversions", "20", "--warmup", "2"],
                          cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"})


def test_post_prints_the_figures(tmp_path):
    write_record(tmp_path / "thresholds.txt", record(0.1613, -0.1388))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line and not line.startswith("#"))
    assert float(figures["upper_error_mv"]) == pytest.approx(11.3, abs=0.07)
    assert float(figures["lower_error_mv"]) == pytest.approx(11.2, abs=0.07)
    assert float(figures["decision_margin_ps"]) == pytest.approx(285, abs=6)


@pytest.mark.parametrize("change", ["garbled line", "missing column", "no record"])
def test_post_on_a_garbled_record_fails(tmp_path, change):
    lines = write_record(tmp_path / "thresholds.txt", record(0.1613, -0.1388))
    if change == "garbled line":
        lines[500] = lines[500].replace("e", "x", 1)
    elif change == "missing column":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    else:
        lines = []
    (tmp_path / "thresholds.txt").write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "thresholds bench failed" in done.stderr

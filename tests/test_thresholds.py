import importlib.util
import pathlib

import numpy as np
import pytest

from bazmdac import thresholds

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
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


# WHOLE RECORD
def record(upper, lower, decide=0.6e-9, wait=0.9e-9, warmup=2, supply=1.2):
    """A staircase record: CLK rises at 25 ns and every 50 ns, phic 0.5 ns after it, phi2 wait later."""
    inputs, decisions = staircase(upper, lower)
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
        vd[(time >= rise - 49e-9) & (time < rise + 1e-9)] = value
        hold = (time >= rise) & (time < rise + 26e-9)
        fire = rise + 0.5e-9
        data["v(xstage.phic)"] += np.where(hold, ramp(time, fire, supply), 0)
        data["v(xstage.phi2)"] += np.where(hold, ramp(time, fire + wait, supply), 0)
        upper_out = "v(dp)" if q > 0 else "v(xstage.xsubadc.upper_below)"
        lower_out = "v(dm)" if q < 0 else "v(xstage.xsubadc.lower_above)"
        data[upper_out] += np.where(hold, ramp(time, fire + decide, supply), 0)
        data[lower_out] += np.where(hold, ramp(time, fire + decide / 2, supply), 0)
    data["v(vinp)"] = 0.6 + vd / 2
    data["v(vinn)"] = 0.6 - vd / 2
    return data


def test_record_gives_thresholds_and_margin():
    post = post_script()
    inputs, decisions, clocked, margins = post.conversions(record(0.163, -0.131), 42, 2, 1.2)
    assert thresholds.threshold(inputs, decisions, 1, 0.15) == pytest.approx(0.165)
    assert thresholds.threshold(inputs, decisions, -1, -0.15) == pytest.approx(-0.129)
    # phic and phi2 are read at half the supply, 25 ps into their edges, the outputs at 80%, 40 ps in
    assert clocked.max() == pytest.approx(0.6e-9 + 15e-12, abs=5e-12)
    assert margins.min() == pytest.approx(0.3e-9 - 15e-12, abs=5e-12)


def test_decision_after_phi2_gives_negative_margin():
    post = post_script()
    _, _, _, margins = post.conversions(record(0.15, -0.15, decide=1.2e-9), 42, 2, 1.2)
    assert margins.min() == pytest.approx(-0.3e-9 - 15e-12, abs=5e-12)


def test_record_short_of_conversions_fails():
    post = post_script()
    with pytest.raises(ValueError):
        post.conversions(record(0.15, -0.15), 50, 2, 1.2)

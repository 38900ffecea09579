#!/usr/bin/env python3
"""Sub-ADC thresholds as the stage sees them, and the slowest decision against phi2, from the search record."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bazmdac import thresholds, waves  # noqa: E402

VREF = 0.6
LOGIC = 0.8
BRACKET = 0.5e-3
OVERDRIVE = 0.5e-3
NAMES = ["v(clk)", "v(stair)", "v(vinp)", "v(vinn)", "v(dp)", "v(dm)", "v(xstage.phic)", "v(xstage.phi2)",
         "v(xstage.xsubadc.upper_below)", "v(xstage.xsubadc.lower_above)"]


def conversions(record, count, warmup, supply):
    """Input at the sampling edge, decision, and decision margin to phi2 of each conversion.

    Conversion n samples at CLK rise R_n and holds its decisions until CLK falls at F_n; they are
    read 1 ns before F_n. Its input source must hold one value from 2 ns after the CLK fall before
    R_n to 0.5 ns after F_n. A decision is done when one output of each comparator is at a logic
    level, 80% of the supply; the margin runs from then to phi2's rise.
    """
    time = record["time"]
    half = supply / 2
    rises = waves.edges(time, record["v(clk)"], half, rising=True)[warmup:warmup + count]
    if len(rises) < count:
        raise waves.WaveError(f"{len(rises)} clock rises after the warm-up, {count} needed")
    all_falls = waves.edges(time, record["v(clk)"], half, rising=False)
    falls = np.array([all_falls[all_falls > r][0] if np.any(all_falls > r) else np.nan for r in rises])
    if np.any(np.isnan(falls)):
        raise waves.WaveError("the record ends before the last conversion's phase 2")
    before = np.array([all_falls[all_falls < r][-1] if np.any(all_falls < r) else np.nan for r in rises])
    if np.any(np.isnan(before)) or time[-1] < falls[-1] + 0.5e-9:
        raise waves.WaveError("the record does not hold the first input's set-up or the last one's hold")

    for start, stop in zip(before + 2e-9, falls + 0.5e-9):
        held = record["v(stair)"][(time >= start) & (time <= stop)]
        if np.ptp(held) > 1e-6:
            raise thresholds.ThresholdError(f"the input moves between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")

    inputs = waves.sample(time, record["v(vinp)"] - record["v(vinn)"], rises)
    dp = waves.sample(time, record["v(dp)"], falls - 1e-9) > half
    dm = waves.sample(time, record["v(dm)"], falls - 1e-9) > half
    decisions = dp.astype(int) - dm.astype(int)

    pairs = [(record["v(dp)"], record["v(xstage.xsubadc.upper_below)"]),
             (record["v(dm)"], record["v(xstage.xsubadc.lower_above)"])]
    clocked, margins = [], []
    for start, stop in zip(rises, falls):
        fire = thresholds.first_rise(time, record["v(xstage.phic)"], half, start, stop)
        phase2 = thresholds.first_rise(time, record["v(xstage.phi2)"], half, start, stop)
        if np.isnan(fire) or np.isnan(phase2):
            raise thresholds.ThresholdError(f"no phic or phi2 rise after {start * 1e9:.1f} ns")
        done = thresholds.decision_done(time, pairs, LOGIC * supply, fire, stop)
        clocked.append(done - fire)
        margins.append(phase2 - done)
    return inputs, decisions, np.array(clocked), np.array(margins)


def search(inputs, decisions):
    """Both thresholds and the brackets left around them, from alternating upper and lower conversions.

    Fails when the conversions do not alternate, starting with the upper one, or a bracket is wider
    than BRACKET.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size < 2 or np.any(inputs[0::2] <= 0) or np.any(inputs[1::2] >= 0):
        raise thresholds.ThresholdError("the search conversions do not alternate upper and lower")
    result = {}
    for name, side in (("upper", 1), ("lower", -1)):
        below, above = thresholds.bracket(inputs, decisions, side)
        if abs(above - below) > BRACKET:
            raise thresholds.ThresholdError(f"the {name} search left {1e3 * (above - below):.3f} mV "
                                            f"between {1e3 * below:.3f} and {1e3 * above:.3f} mV")
        result[name] = thresholds.threshold(inputs, decisions, side, side * VREF / 4)
        result[name + "_bracket"] = above - below
    return result


def slowest(inputs, margins, found):
    """Index of the smallest decision margin among conversions at least OVERDRIVE from their threshold.

    Closer to a threshold the latch's regeneration sets the decision time, which grows without
    bound as the search closes in.
    """
    inputs, margins = np.asarray(inputs, dtype=float), np.asarray(margins, dtype=float)
    distance = np.abs(inputs - np.where(inputs > 0, found["upper"], found["lower"]))
    timed = np.flatnonzero(distance >= OVERDRIVE)
    if timed.size == 0:
        raise thresholds.ThresholdError(f"no conversion {1e3 * OVERDRIVE:.1f} mV or more from its threshold")
    return int(timed[np.argmin(margins[timed])])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--warmup", type=int, required=True)
    parser.add_argument("--record", default="thresholds.txt")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    record = waves.read(folder / args.record, NAMES)
    inputs, decisions, clocked, margins = conversions(record, args.conversions, args.warmup, supply)

    found = search(inputs, decisions)
    distance = inputs - np.where(inputs > 0, found["upper"], found["lower"])
    timed = slowest(inputs, margins, found)
    last = int(np.argmin(margins))

    print(f"upper_error_mv = {1000 * (found['upper'] - VREF / 4):.2f}")
    print(f"lower_error_mv = {1000 * (found['lower'] + VREF / 4):.2f}")
    print(f"decision_margin_ps = {1e12 * margins[timed]:.1f}")
    print(f"# brackets {1e3 * found['upper_bracket']:.3f} mV (upper) and {1e3 * found['lower_bracket']:.3f} mV (lower) "
          f"after {len(inputs) // 2} conversions each")
    print(f"# slowest decision {1e3 * OVERDRIVE:.1f} mV or more from its threshold: {1e12 * clocked[timed]:.0f} ps after phic, "
          f"{1000 * distance[timed]:+.3f} mV (conversion {timed}); slowest of all: {1e12 * clocked[last]:.0f} ps after phic, "
          f"margin {1e12 * margins[last]:.1f} ps, {1000 * distance[last]:+.3f} mV (conversion {last})")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"thresholds bench failed: {error}", file=sys.stderr)
        sys.exit(1)

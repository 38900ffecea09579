#!/usr/bin/env python3
"""Sub-ADC thresholds as the stage sees them, and the slowest decision against phi2, from the staircase record."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bazmdac import thresholds, waves  # noqa: E402

VREF = 0.6
LOGIC = 0.8
NAMES = ["v(clk)", "v(vinp)", "v(vinn)", "v(dp)", "v(dm)", "v(xstage.phic)", "v(xstage.phi2)",
         "v(xstage.xsubadc.upper_below)", "v(xstage.xsubadc.lower_above)"]


def conversions(record, count, warmup, supply):
    """Input at the sampling edge, decision, and decision margin to phi2 of each conversion.

    Conversion n samples at CLK rise R_n and holds its decisions until CLK falls at F_n; they are
    read 1 ns before F_n. A decision is done when one output of each comparator is at a logic
    level, 80% of the supply; the margin runs from then to phi2's rise.
    """
    time = record["time"]
    half = supply / 2
    rises = waves.edges(time, record["v(clk)"], half, rising=True)[warmup:warmup + count]
    if len(rises) < count:
        raise waves.WaveError(f"{len(rises)} clock rises after the warm-up, {count} needed")
    falls = waves.edges(time, record["v(clk)"], half, rising=False)
    falls = np.array([falls[falls > r][0] if np.any(falls > r) else np.nan for r in rises])
    if np.any(np.isnan(falls)):
        raise waves.WaveError("the record ends before the last conversion's phase 2")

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

    upper = thresholds.threshold(inputs, decisions, 1, VREF / 4)
    lower = thresholds.threshold(inputs, decisions, -1, -VREF / 4)
    slowest = int(np.argmin(margins))

    print(f"upper_error_mv = {1000 * (upper - VREF / 4):.2f}")
    print(f"lower_error_mv = {1000 * (lower + VREF / 4):.2f}")
    print(f"decision_margin_ps = {1e12 * margins[slowest]:.1f}")
    print(f"# slowest decision {1e12 * clocked[slowest]:.0f} ps after phic, at {1000 * inputs[slowest]:.1f} mV "
          f"(conversion {slowest}); decisions +1 {int((decisions > 0).sum())}, -1 {int((decisions < 0).sum())}, "
          f"0 {int((decisions == 0).sum())}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"thresholds bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Sub-ADC thresholds from the closed-loop search record of the subadc bench."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from bazmdac import thresholds, waves  # noqa: E402
import thresholds_post  # noqa: E402

VREF = 0.6
NAMES = ["v(clk)", "v(code)", "v(dp)", "v(dm)"]


def conversions(record, count, warmup, supply):
    """Source input and decision of each search conversion.

    Conversion n samples at CLK rise R_n and holds its decisions until CLK falls at F_n. Its source
    must hold one value from 2 ns after the CLK fall before R_n to 0.5 ns after F_n, and from 10 ns
    after R_n to 1 ns before F_n each output must stay below a quarter or above three quarters of
    the supply, with at most one of them high.
    """
    time = record["time"]
    half = supply / 2
    rises = waves.edges(time, record["v(clk)"], half, rising=True)[warmup:warmup + count]
    if len(rises) < count:
        raise waves.WaveError(f"{len(rises)} clock rises after the warm-up, {count} needed")
    all_falls = waves.edges(time, record["v(clk)"], half, rising=False)
    falls = np.array([all_falls[all_falls > r][0] if np.any(all_falls > r) else np.nan for r in rises])
    before = np.array([all_falls[all_falls < r][-1] if np.any(all_falls < r) else np.nan for r in rises])
    if np.any(np.isnan(falls)) or np.any(np.isnan(before)) or time[-1] < falls[-1] + 0.5e-9:
        raise waves.WaveError("the record does not hold every search conversion from its set-up to its hold")

    inputs, decisions = [], []
    for start, rise, fall in zip(before, rises, falls):
        held = record["v(code)"][(time >= start + 2e-9) & (time <= fall + 0.5e-9)]
        if held.size == 0 or np.ptp(held) > 1e-6:
            raise thresholds.ThresholdError(f"the input moves between {(start + 2e-9) * 1e9:.1f} and "
                                            f"{(fall + 0.5e-9) * 1e9:.1f} ns")
        inputs.append(waves.sample(time, record["v(code)"], [rise])[0])

        window = (time >= rise + 10e-9) & (time <= fall - 1e-9)
        levels = []
        for name in ("v(dp)", "v(dm)"):
            values = record[name][window]
            if values.size == 0:
                raise thresholds.ThresholdError(f"no samples of {name} after {rise * 1e9:.1f} ns")
            if values.max() < 0.5 * half:
                levels.append(0)
            elif values.min() > 1.5 * half:
                levels.append(1)
            else:
                raise thresholds.ThresholdError(f"{name} is not a logic level between {(rise + 10e-9) * 1e9:.1f} "
                                                f"and {(fall - 1e-9) * 1e9:.1f} ns")
        if levels == [1, 1]:
            raise thresholds.ThresholdError(f"dp and dm both high in the conversion sampled at {rise * 1e9:.1f} ns")
        decisions.append(levels[0] - levels[1])
    return np.array(inputs), np.array(decisions)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--warmup", type=int, required=True)
    parser.add_argument("--record", default="subadc.txt")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    record = waves.read(folder / args.record, NAMES)
    inputs, decisions = conversions(record, args.conversions, args.warmup, supply)
    found = thresholds_post.search(inputs, decisions)

    print(f"upper_error_mv = {1000 * (found['upper'] - VREF / 4):.3f}")
    print(f"lower_error_mv = {1000 * (found['lower'] + VREF / 4):.3f}")
    print(f"# brackets {1e3 * found['upper_bracket']:.3f} mV (upper) and {1e3 * found['lower_bracket']:.3f} mV (lower) "
          f"after {len(inputs) // 2} conversions each")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        print(f"subadc bench failed: {error}", file=sys.stderr)
        sys.exit(1)

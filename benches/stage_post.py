#!/usr/bin/env python3
"""SINAD of the whole stage from its ngspice record, the output rebuilt with fitted weights."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bazmdac import sine, waves  # noqa: E402

VREF = 0.6
BITS = 13
PERIOD = 50e-9
HELD_DELAY = 3e-9


def conversions(record, count, warmup, supply):
    """Decision, DAC choice, dither and backend value of each conversion, paired as the logic pairs them.

    Conversion n samples at CLK rise R_n. The dither and s that the logic launched at the falling edge
    before R_n belong to it, and are read just before R_n. Its decisions are read just before phi2 ends,
    its residue from the next stage's held sample 3 ns after ph2 falls, when both of its switches are open.
    """
    time = record["time"]
    rises = waves.edges(time, record["v(clk)"], supply / 2, rising=True)
    falls = waves.edges(time, record["v(clk)"], supply / 2, rising=False)
    rises = rises[warmup:warmup + count + 1]
    if len(rises) < count + 1:
        raise waves.WaveError(f"{len(rises)} clock rises in the record, {count + 1} needed")
    falls = np.array([falls[falls > r][0] for r in rises[:-1]])

    def logic(name, instants):
        return np.where(waves.sample(time, record[name], instants) > supply / 2, 1, -1)

    before = rises[:-1] - 1e-9
    dither = [logic(f"v(p{j})", before) for j in (1, 2, 3)]
    s = logic("v(s)", before)
    dp = logic("v(dp)", falls - 1e-9)
    dm = logic("v(dm)", falls - 1e-9)
    q = (dp > 0).astype(int) - (dm > 0).astype(int)
    ends = waves.one_in_each(waves.edges(time, record["v(ph2)"], supply / 2, rising=False), rises)
    residue = waves.sample(time, record["held"], ends + HELD_DELAY)
    return rises[:-1], sine.quantize(residue, VREF, BITS), q, s, dither


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--warmup", type=int, required=True)
    parser.add_argument("--fin", type=float, required=True)
    parser.add_argument("--record", default="stage.txt")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    names = ["v(clk)", "v(dp)", "v(dm)", "v(p1)", "v(p2)", "v(p3)", "v(s)", "v(ph2)", "held"]
    record = waves.read(folder / args.record, names)
    instants, residue, q, s, dither = conversions(record, args.conversions, args.warmup, supply)
    sinad, weights = sine.stage_sinad(instants, residue, q, s, dither, args.fin)

    print(f"sinad_db = {sinad:.3f}")
    print(f"# noiseless transient; weights in V: q {weights[0]:.5f}, s q {weights[1]:.6f}, "
          f"p {weights[2]:.5f} {weights[3]:.5f} {weights[4]:.5f}; peak residue {np.abs(residue).max() / VREF:.3f} Vref; "
          f"decisions +1 {int((q > 0).sum())}, -1 {int((q < 0).sum())}")


if __name__ == "__main__":
    main()

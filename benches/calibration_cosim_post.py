#!/usr/bin/env python3
"""Partial correlations of the d_cosim window, from the transistor record, for comparison with the logic's."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bazmdac import waves  # noqa: E402
from stage_post import VREF, conversions  # noqa: E402

CODES = 4096 / VREF


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--warmup", type=int, required=True)
    args = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    names = ["v(clk)", "v(dp)", "v(dm)", "v(p1)", "v(p2)", "v(p3)", "v(s)", "v(ph2)", "held", "v(code)"]
    record = waves.read(folder / "stage.txt", names)
    rises, residue, q, s, dither = conversions(record, args.conversions, args.warmup, supply)
    codes = np.round(residue * CODES).astype(int)

    # The logic reads code n just before CLK rise n+1; it must be the held sample's.
    period = np.diff(rises).mean()
    seen = np.round(waves.sample(record["time"], record["v(code)"], rises + period - 0.1e-9)).astype(int)
    mismatches = int(np.count_nonzero(seen != codes))

    products = {f"p{j + 1}": int(codes @ dither[j]) for j in range(3)}
    products["s q"] = int(codes @ (s * q))
    products.update({f"p{j + 1} delayed": int(codes[1:] @ dither[j][:-1]) for j in range(3)})
    print(f"code_mismatches = {mismatches}")
    print(f"# transistors, {args.conversions} conversions after {args.warmup} of warm-up; sums of code times: "
          + ", ".join(f"{name} {value}" for name, value in products.items())
          + f"; decisions not 0: {int(np.count_nonzero(q))}")
    print("# codes: " + " ".join(str(code) for code in codes))
    if mismatches:
        sys.exit(f"{mismatches} codes seen by the logic differ from the held samples")


if __name__ == "__main__":
    main()

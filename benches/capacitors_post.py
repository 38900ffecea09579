#!/usr/bin/env python3
"""Capacitor ratios of the array from the charges the capacitor deck printed."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bazmdac import capacitors  # noqa: E402

UNIT = 60e-15


def main():
    log = (pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
    positive, negative = capacitors.read(log)
    result = capacitors.ratios(positive, negative)
    for name, value in result.items():
        print(f"{name} = {value:.5f}")
    units = " ".join(f"{group} {(positive[group] + negative[group]) / (2 * UNIT):.4f}" for group in capacitors.GROUPS)
    print(f"# mean units a side (60 fF): {units}")


if __name__ == "__main__":
    main()

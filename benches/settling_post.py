#!/usr/bin/env python3
"""Settling error and peak residue from the values the settling deck printed."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bazmdac import settle, waves  # noqa: E402

VREF = 0.6


def main():
    log = (pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
    short_pos, short_neg, reset_pos, reset_neg = waves.tagged(log, "settling-values short", 4)
    long_pos, long_neg = waves.tagged(log, "settling-values long", 2)
    error = settle.error_pct([short_pos, short_neg], [long_pos, long_neg], [reset_pos, reset_neg])
    print(f"error_pct = {error:.4f}")
    print(f"peak_residue_vref = {max(abs(long_pos), abs(long_neg)) / VREF:.4f}")


if __name__ == "__main__":
    main()

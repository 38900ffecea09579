#!/usr/bin/env python3
"""Settling errors, peak residue and output common mode at ph2's fall from the settling deck's records."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bazmdac import settle, waves  # noqa: E402

VREF = 0.6
HELD_DELAY = 3e-9  # after ph2 falls, both switches of the next stage are open
RESET_LEAD = 1e-9  # before ph2 rises, the output still sits at its reset level

# step order in the deck, with the residue each must reach (V)
STEPS = [("full-scale positive", 0.4, 0.6), ("small negative", -0.2, -0.05),
         ("full-scale negative", -0.6, -0.4), ("small positive", 0.05, 0.2)]


def read_run(folder, log, name, supply, columns):
    (first,) = waves.tagged(log, f"settling-first {name}", 1)
    record = waves.read(folder / f"settling_{name}.txt", columns)
    rises, falls = settle.phases(record["time"], record["v(ph2)"], supply / 2, first, len(STEPS))
    return record, rises, falls


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text()

    short, rises, falls = read_run(folder, log, "short", supply, ["held", "output", "common", "v(ph2)"])
    long, _, long_falls = read_run(folder, log, "long", supply, ["held", "v(ph2)"])
    fast = waves.sample(short["time"], short["held"], falls + HELD_DELAY)
    final = waves.sample(long["time"], long["held"], long_falls + HELD_DELAY)
    reset = waves.sample(short["time"], short["output"], rises - RESET_LEAD)

    for (name, low, high), value in zip(STEPS, final):
        if not low < value < high:
            raise SystemExit(f"{name} step ended at {value:.4f} V, outside {low} to {high} V: not the step intended")

    full = [0, 2]
    small = [1, 3]
    error = settle.error_pct([fast[k] for k in full], [final[k] for k in full], [reset[k] for k in full])
    small_error = settle.error_pct([fast[k] for k in small], [final[k] for k in small], [reset[k] for k in small])
    slopes = settle.slope_before(short["time"], short["common"], falls)
    common = waves.sample(short["time"], short["common"], falls - 0.2e-9)

    print(f"error_pct = {error:.4f}")
    print(f"small_error_pct = {small_error:.4f}")
    print(f"peak_residue_vref = {max(abs(final[k]) for k in full) / VREF:.4f}")
    print(f"cm_slope_mv_per_ns = {settle.worst_magnitude(slopes) * 1e-6:.3f}")
    print("# residues at 200 ns (V): " + ", ".join(f"{name} {value:+.4f}" for (name, _, _), value in zip(STEPS, final)))
    print("# output common mode at ph2's fall (V): " + " ".join(f"{value:.4f}" for value in common)
          + f"; VCMO is nominally {supply / 2:.3f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Figures of the small-signal benches, after checking that their operating point is the transient's."""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bazmdac import loop, noise, waves  # noqa: E402

INPUT_UNITS = 30
ALLOWED = 0.02


def check_operating_point(log):
    """Input common mode and tail current of the held network against the transient's, within 2%."""
    mp, mn, tail = waves.tagged(log, "operating-point transient", 3)
    held_mp, held_mn, held_tail = waves.tagged(log, "operating-point held", 3)
    common, held_common = (mp + mn) / 2, (held_mp + held_mn) / 2
    print(f"input_cm_v = {held_common:.4f}")
    print(f"tail_ua = {held_tail * 1e6:.1f}")
    for name, want, got in (("input common mode", common, held_common), ("tail current", tail, held_tail)):
        if abs(got - want) > ALLOWED * abs(want):
            raise SystemExit(f"{name} {got:.6g} differs from the transient's {want:.6g} by more than 2%")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["ota", "loop", "noise"])
    args = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    check_operating_point(log)

    if args.bench == "ota":
        (gain,) = waves.tagged(log, "gain-db", 1)
        print(f"dc_gain_db = {gain:.2f}")

    elif args.bench == "loop":
        for name, figure in (("differential", "phase_margin_deg"), ("common", "cm_phase_margin_deg")):
            data = waves.read(folder / f"loop_{name}.txt", ["frequency", "loop_real", "loop_imag"])
            gain = data["loop_real"] + 1j * data["loop_imag"]
            print(f"{figure} = {loop.phase_margin_deg(data['frequency'], gain):.2f}")
            print(f"# {name} loop: unity at {loop.unity_frequency(data['frequency'], gain) / 1e6:.1f} MHz")

    else:
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        (unit,) = waves.tagged(log, "input-capacitor-unit", 1)
        (summing,) = waves.tagged(log, "summing-node-capacitance", 1)
        if not 1e-12 < summing < 20e-12:
            raise SystemExit(f"summing-node capacitance {summing:.3g} F is not plausible")
        phase2 = waves.read(folder / "noise_phi2.txt", ["frequency", "onoise_spectrum"])
        amplified = noise.integrate_rms(phase2["frequency"], phase2["onoise_spectrum"]) / 2
        sampled = noise.sampled_rms(temperature, summing, INPUT_UNITS * unit)
        total = noise.combine_rms(sampled, amplified)
        print(f"input_uvrms = {total * 1e6:.1f}")
        print(f"# estimate: sampled {sampled * 1e6:.1f} uV from kT and {summing * 1e12:.2f} pF on M, "
              f"amplification phase {amplified * 1e6:.1f} uV from .noise")


if __name__ == "__main__":
    main()

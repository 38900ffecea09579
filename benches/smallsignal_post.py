#!/usr/bin/env python3
"""Figures of the small-signal benches, after checking that their held operating point is the transient's."""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bazmdac import loop, network, noise, waves  # noqa: E402

INPUT_UNITS = 30
NEXT_STAGE = ".xnext_ac."


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["ota", "loop", "noise"])
    args = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    common, tail = network.held_point_from_log(log)
    print(f"input_cm_v = {common:.4f}")
    print(f"tail_ua = {tail * 1e6:.1f}")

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
        frequency, total, sources = noise.read_sources(folder / "noise_phi2.raw")
        noise.check_sum(total, [density for _, density in sources])
        removed = [density for name, density in sources if NEXT_STAGE in name]
        if not removed:
            raise SystemExit("no noise entry of the next stage's input network in the noise record")
        own = noise.own_density(total, removed)
        amplified = noise.integrate_rms(frequency, own) / 2
        held = noise.integrate_rms(frequency, total) / 2
        sampled = noise.sampled_rms(temperature, summing, INPUT_UNITS * unit)
        total_rms = noise.combine_rms(sampled, amplified)
        print(f"input_uvrms = {total_rms * 1e6:.1f}")
        print(f"# estimate: sampled {sampled * 1e6:.1f} uV from kT and {summing * 1e12:.2f} pF on M, "
              f"amplification phase {amplified * 1e6:.1f} uV from .noise of the next stage's held sample")
        print(f"# the next stage's own noise is taken out: {len(removed)} per-source entries of every device "
              f"of its input network (input switches, plate-a clamps, bootstraps, delay gates, capacitor plates); "
              f"with them the held sample carries {held * 1e6:.1f} uV")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Model against transistors: the model's residue on the whole-stage run's inputs, bits and decisions."""
import os
import pathlib
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bazmdac import model  # noqa: E402

BINARY = ROOT / "build/model/stage_model_bench"


def run_model(folder, parameters, conversions, dp, dm):
    """Residues of the model on the given conversions, with the transistors' decisions."""
    if not BINARY.is_file():
        raise SystemExit(f"{BINARY} is missing; make model builds it")
    stimulus = folder / "model_stimulus.txt"
    results = folder / "model_results.txt"
    lines = [f"{vin:.9g} {bits[0]} {bits[1]} {bits[2]} {bits[3]} {p} {m}"
             for (vin, bits), p, m in zip(conversions, dp, dm)]
    stimulus.write_text("\n".join(lines) + "\n")
    results.unlink(missing_ok=True)
    subprocess.run([str(BINARY), f"+parameters={parameters}", f"+stimulus={stimulus}", f"+results={results}",
                    "+decisions", "+seed=1"], check=True, cwd=folder, stdout=subprocess.DEVNULL)
    rows = [line.split() for line in results.read_text().splitlines() if line.strip()]
    if len(rows) != len(conversions) or any(len(row) != 4 for row in rows):
        raise SystemExit(f"the model wrote {len(rows)} results for {len(conversions)} conversions")
    residue = np.array([float(row[0]) for row in rows])
    decisions = np.array([[int(row[2]), int(row[3])] for row in rows])
    if np.any(decisions != np.column_stack([dp, dm])):
        raise SystemExit("the model's decisions differ from the transistors' it was given")
    return residue


def children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    start = time.process_time()
    result = model.extract(folder, noise=False)
    measured = result["conversions"]
    conversions = result["schedule"]

    residue = run_model(folder, folder / "model_parameters.txt", conversions, measured["dp"], measured["dm"])
    record = list(result["parts"]["record"])
    error = model.residue_error_pct(residue[record], measured["residue"][record])
    worst = record[int(np.argmax(np.abs(residue[record] - measured["residue"][record])))]

    turns = result["thresholds"]
    fit = result["steps"]
    print(f"residue_error_pct = {error:.4f}")
    parameters = model.read_parameters(folder / "model_parameters.txt")[0]
    print(f"dither_ratio = {parameters['dither_ratio']:.5f}")
    print(f"hold_gain = {parameters['hold_gain']:.5f}")
    print(f"upper_threshold_mv = {turns['upper'] * 1e3:.2f}")
    print(f"nearest_sample_mv = {turns['upper_gap'] * 1e3:.2f}")
    print(f"# the nearest record sample lay within {turns['upper_gap'] * 1e3:.2f} mV of where q turns to +1 "
          f"({turns['upper'] * 1e3:.2f} mV); q turns to -1 at {turns['lower'] * 1e3:.2f} mV, "
          f"bracketed within {turns['lower_gap'] * 1e3:.2f} mV")
    print(f"# worst conversion: vin {conversions[worst][0]:+.3f} V, q {measured['q'][worst]:+d}, transistors "
          f"{measured['residue'][worst]:+.5f} V, model {residue[worst]:+.5f} V")
    print(f"# record residues from {measured['residue'][record].min():+.4f} to {measured['residue'][record].max():+.4f} V")
    print(f"# steps on the extracted stage: gain {fit['gain']:.5f}, DAC {fit['dac']:.5f} V, s q {fit['dac_delta'] * 1e3:.3f} mV, "
          f"dither {' '.join(f'{step * 1e3:.3f}' for step in fit['dither'])} mV, offset {fit['offset'] * 1e3:.3f} mV, "
          f"fit residual {fit['rms'] * 1e6:.1f} uV rms")
    print(f"# delta {result['delta'] * 100:.4f} %, first tap {result['first_tap']:.3g}, capacitance on M {result['summing'] * 1e12:.3f} pF; "
          f"open-loop gain " + ", ".join(f"{s:+.2f} V: {a:.0f}" for s, a in result["gain"]))
    print(f"# transistor view: array extracted, rest schematic; noiseless transient; "
          f"CPU {time.process_time() - start:.1f} s in the script and {children():.1f} s in ngspice and the model")


if __name__ == "__main__":
    main()

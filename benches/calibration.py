#!/usr/bin/env python3
"""Calibration bench: model parameters from the block benches, then the model with the logic to convergence."""
import os
import pathlib
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bazmdac import calibration, model, spectrum  # noqa: E402

BINARY = ROOT / "build/model/calibration"


def run_testbench(folder, seed):
    if not BINARY.is_file():
        raise calibration.CalibrationError(f"{BINARY} is missing: run make model")
    command = [str(BINARY), f"+parameters={folder / 'model_parameters.txt'}", f"+seed={seed}", f"+out={folder}"]
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / "testbench.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if result.returncode != 0:
        raise calibration.CalibrationError(f"testbench exited with {result.returncode}, see {folder / 'testbench.log'}")
    return cpu, time.time() - started


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0) or 1

    # MODEL PARAMETERS
    # The whole stage runs only the conversions that give the dither ratio and the hold gain, so the
    # model's comparators keep the design thresholds.
    values = model.extract(folder, noise=True, record=False)
    for name in ("delta", "first_tap"):
        if name not in values:
            raise calibration.CalibrationError(f"extract() gave no {name}")

    # MODEL WITH THE LOGIC
    cpu, wall = run_testbench(folder, seed)
    estimates = calibration.read_estimates(folder / "calibration_estimates.txt")
    for flag in ("weight_valid", "delta_valid"):
        if estimates[flag] != 1:
            raise calibration.CalibrationError(f"the logic left {flag} low")
    length, periods = int(estimates["record"]), int(estimates["periods"])
    corrected, uncorrected = calibration.read_record(folder / "calibration_record.txt", length)
    calibration.read_trace(folder / "calibration_trace.txt")

    # FIGURES
    ratio = calibration.dac_error_ratio(estimates["delta"], values["delta"])
    tap_error = calibration.tap_error_pct(estimates["tap"], values["first_tap"], estimates["tap_spread"])
    print(f"dac_error_ratio = {ratio:.4f}")
    print(f"sndr_db = {spectrum.sndr_db(corrected, periods, length):.2f}")
    print(f"sfdr_db = {spectrum.sfdr_db(corrected, periods, length):.2f}")
    print(f"tap_error_pct = {tap_error:.1f}")
    print(f"# model, seed {seed}: delta {values['delta']:.3e} from the capacitor bench, estimate {estimates['delta']:.3e}; "
          f"tap {values['first_tap']:.3e}, estimate {estimates['tap']:.3e} (applied {int(estimates['tap_applied']):03b}), "
          f"spread {estimates['tap_spread']:.2e}; dither weight {estimates['weight']:.3f} codes; "
          f"comparator thresholds at the design values, {1e3 * values['upper']:+.0f} and {1e3 * values['lower']:+.0f} mV, not measured")
    print(f"# before calibration (nominal weights): sndr {spectrum.sndr_db(uncorrected, periods, length):.2f} dB, "
          f"sfdr {spectrum.sfdr_db(uncorrected, periods, length):.2f} dB; {length} conversions, {periods} periods, no window")
    print(f"# testbench {int(estimates['conversions'])} conversions of calibration: {cpu:.1f} s cpu, {wall:.1f} s wall")


if __name__ == "__main__":
    try:
        main()
    except (calibration.CalibrationError, spectrum.SpectrumError, KeyError, OSError) as error:
        print(f"calibration bench: {error}", file=sys.stderr)
        sys.exit(1)

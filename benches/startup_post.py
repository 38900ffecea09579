#!/usr/bin/env python3
"""Start-up time: bias currents within 2% and output common mode within 10 mV of their final values."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bazmdac import startup, waves  # noqa: E402

RAMP_END = 200e-9


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    record = waves.read(folder / "startup.txt", ["v(clk)", "v(outp)", "v(outn)", "tail", "output_source"])
    time = record["time"]

    # every figure at the end of each phi2, where the next stage takes the residue
    ends = waves.edges(time, record["v(clk)"], supply / 2, rising=False) - 1e-9
    ends = ends[ends > 0]
    currents = [startup.settle_time(ends, waves.sample(time, record[name], ends), 0.02, RAMP_END, relative=True)
                for name in ("tail", "output_source")]
    common = (waves.sample(time, record["v(outp)"], ends) + waves.sample(time, record["v(outn)"], ends)) / 2
    common_time = startup.settle_time(ends, common, 0.010, RAMP_END)

    print(f"time_ns = {max(currents + [common_time]) * 1e9:.1f}")
    print(f"# tail {currents[0] * 1e9:.0f} ns, output source {currents[1] * 1e9:.0f} ns, "
          f"output common mode {common_time * 1e9:.0f} ns, final {common[-1]:.3f} V")


if __name__ == "__main__":
    main()

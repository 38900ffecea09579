#!/usr/bin/env python3
"""Start-up time: bias currents within 2% and output common mode within 10 mV of their final values."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bazmdac import startup, waves  # noqa: E402

RAMP_END = 200e-9


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    design_tail = startup.design_tail(*waves.tagged((folder / "run.log").read_text(), "startup-design", 3))
    record = waves.read(folder / "startup.txt", ["v(clk)", "v(outp)", "v(outn)", "v(xstage.vcmo)", "tail", "output_source"])
    times, final = startup.measure(record, supply, design_tail, RAMP_END)

    print(f"time_ns = {max(times.values()) * 1e9:.1f}")
    print(f"# tail {times['tail'] * 1e9:.0f} ns, output source {times['output_source'] * 1e9:.0f} ns, "
          f"output common mode {times['common'] * 1e9:.0f} ns")
    print(f"# final: tail {final['tail'] * 1e6:.1f} uA against {design_tail * 1e6:.1f} uA of design, "
          f"output common mode {final['reset_common']:.4f} V at the end of phase 1 and {final['common']:.4f} V "
          f"at the end of phase 2, against VCMO {final['vcmo']:.4f} V")


if __name__ == "__main__":
    main()

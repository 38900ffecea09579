#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the last signoff run of signoff/bazmdac.toml."""
import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from bazmdac import calibration, settle, spectrum, waves  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNERS = ["tt_1v20_27c", "ss_1v08_95c", "ss_1v08_m40c", "ff_1v32_m40c"]
TYPICAL = "tt_1v20_27c"
VREF = 0.6
AMPLITUDE = 0.44563
FIN = 1.9e6

# VIEWS
# The array is drawn and extracted, and every whole-stage transient simulates it so, as do the
# small-signal benches on the phase-2 network; the block benches subadc and clockgen run the
# schematic alone, and the calibration rows run the model.
VIEWS = {
    "stage_typ": "extracted array", "stage": "extracted array", "settling": "extracted array",
    "thresholds": "extracted array", "startup": "extracted array", "offset": "extracted array",
    "capacitors": "extracted array", "ota": "phase-2 network, extracted array",
    "loop": "phase-2 network, extracted array", "noise": "phase-2 network, extracted array",
    "subadc": "schematic", "clockgen": "schematic", "calibration": "model", "model": "model against the extracted array",
    "logic": "RTL", "reset": "RTL", "flow": "RTL through the flow",
}


class DatasheetError(RuntimeError):
    """A run folder or file that the datasheet needs is missing or unreadable."""


def need(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run signoff first")
    return path


# ROWS
def rows_of(config):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    data = tomllib.loads(need(ROOT / config).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    rows += data.get("spec", [])
    return rows


def read_values(path):
    values = {}
    with open(need(path), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: columns row, where, value expected")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: '{line['value']}' is not a number") from None
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def statuses(path):
    """Status column of table.md, by the row's about text."""
    found = {}
    for line in need(path).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            found[cells[0]] = cells[7].replace(" on the schematic", "")
    return found


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts)


def summary(row, values):
    """Least, typical and greatest over the corners, or mean and 3 sigma over the samples."""
    found = values.get(row["name"], [])
    if not found:
        return None
    if "samples" in row:
        numbers = np.array([value for _, value in found])
        if row.get("statistic") == "3sigma" and numbers.size == 2:
            mean, spread = numbers.mean(), abs(numbers[1] - numbers[0]) / 2
        else:
            mean, spread = numbers.mean(), 3 * numbers.std(ddof=1) if numbers.size > 1 else 0.0
        return {"mismatch": f"{number(mean)} +- {number(spread)} ({row['samples']} samples)"}
    by_corner = {where: value for where, value in found if where in CORNERS}
    if not by_corner:
        return None
    numbers = list(by_corner.values())
    return {"least": min(numbers), "typical": by_corner.get(TYPICAL), "greatest": max(numbers),
            "corners": len(by_corner)}


def results_table(rows, values, status):
    lines = ["| row | limit | least | typical | greatest | unit | mismatch, mean +- 3 sigma | view | bench | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        result = summary(row, values)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        least = typical = greatest = mismatch = ""
        if result and "mismatch" in result:
            mismatch = result["mismatch"]
        elif result:
            least, typical, greatest = number(result["least"]), number(result["typical"]), number(result["greatest"])
        lines.append(f"| {name} | {limit_text(row)} | {least} | {typical} | {greatest} | {row.get('unit', '')} | "
                     f"{mismatch} | {VIEWS.get(bench, 'schematic')} | {bench} | {status.get(row.get('about', ''), 'not run')} |")
    return "\n".join(lines)


def array_area(log):
    match = re.search(r"array area: ([\d.]+) x ([\d.]+) um = (\d+) um2", need(log).read_text())
    if not match:
        raise DatasheetError(f"{log}: no 'array area' line")
    return match.groups()


# PLOTS
def small_figure(height=2.6):
    figure, axes = pyplot.subplots(figsize=(5.2, height), dpi=100)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    if path.stat().st_size > 100_000:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over 100 kB")


def plot_spectrum(folder, path):
    estimates = calibration.read_estimates(need(folder / "calibration_estimates.txt"))
    length, periods = int(estimates["record"]), int(estimates["periods"])
    corrected, uncorrected = calibration.read_record(need(folder / "calibration_record.txt"), length)
    full_scale = 2 * 4096 * 0.5 / VREF   # 1 Vpp differential input, rebuilt at twice the gain in codes
    figure, axes = small_figure(3.0)
    frequency = np.arange(length // 2 + 1) / length * 20
    for record, label, width in ((uncorrected, "before calibration", 0.5), (corrected, "after calibration", 0.5)):
        axes.plot(frequency, spectrum.decibels_full_scale(record, full_scale), linewidth=width,
                  label=f"{label}: SNDR {spectrum.sndr_db(record, periods, length):.1f} dB, "
                        f"SFDR {spectrum.sfdr_db(record, periods, length):.1f} dB")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 10)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, path)
    return estimates


def plot_convergence(folder, path):
    trace = calibration.read_trace(need(folder / "calibration_trace.txt"))
    parameters = {}
    for line in need(folder / "model_parameters.txt").read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2:
            parameters[fields[0]] = float(fields[1])
    delta = (parameters["cdp"] - parameters["cdm"]) / (parameters["cdp"] + parameters["cdm"])
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(5.2, 3.6), dpi=100, sharex=True)
    top.semilogx(trace[:, 0], trace[:, 1], linewidth=0.8)
    top.axhline(4096 / 15, color="grey", linewidth=0.5, linestyle="--")
    top.set_ylabel("dither weight\n(codes)", fontsize=8)
    bottom.semilogx(trace[:, 0], 100 * trace[:, 2], linewidth=0.8, label="estimate")
    bottom.axhline(100 * delta, color="grey", linewidth=0.5, linestyle="--", label="model's delta")
    bottom.set_ylabel("delta (%)", fontsize=8)
    bottom.set_xlabel("conversions")
    bottom.legend(fontsize=7)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    save(figure, path)


def plot_residue(folder, path):
    import stage_post
    supply = 1.2
    names = ["v(clk)", "v(dp)", "v(dm)", "v(p1)", "v(p2)", "v(p3)", "v(s)", "v(ph2)", "held"]
    record = waves.read(need(folder / "stage.txt"), names)
    rises, residue, q, s, dither = stage_post.conversions(record, 200, 8, supply)
    vin = AMPLITUDE * np.sin(2 * math.pi * FIN * rises)
    dithered = VREF / 15 * np.sum(dither, axis=0)
    figure, axes = small_figure(3.0)
    for value, label in ((1, "q = +1"), (0, "q = 0"), (-1, "q = -1")):
        chosen = q == value
        axes.plot(vin[chosen], residue[chosen] - dithered[chosen], ".", markersize=2.5, label=label)
    axes.set_xlabel("input at the CLK rise (V, differential)")
    axes.set_ylabel("residue less dither (V)")
    axes.legend(fontsize=7)
    save(figure, path)


def plot_settling(folder, path):
    log = need(folder / "run.log").read_text()
    supply = 1.08
    (first,) = waves.tagged(log, "settling-first short", 1)
    (first_long,) = waves.tagged(log, "settling-first long", 1)
    short = waves.read(need(folder / "settling_short.txt"), ["held", "output", "common", "v(ph2)"])
    long = waves.read(need(folder / "settling_long.txt"), ["held", "v(ph2)"])
    rises, falls = settle.phases(short["time"], short["v(ph2)"], supply / 2, first, 4)
    _, long_falls = settle.phases(long["time"], long["v(ph2)"], supply / 2, first_long, 4)
    final = waves.sample(long["time"], long["held"], long_falls + 3e-9)
    figure, axes = small_figure(3.0)
    chosen = (short["time"] > rises[0] - 5e-9) & (short["time"] < falls[-1] + 5e-9)
    axes.plot(1e9 * short["time"][chosen], short["output"][chosen], linewidth=0.8, label="output, 25 ns phase")
    for start, stop, value in zip(rises, falls, final):
        axes.hlines(value, 1e9 * start, 1e9 * stop, colors="grey", linestyles="--", linewidth=0.6)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("output (V, differential)")
    axes.plot([], [], color="grey", linestyle="--", linewidth=0.6, label="held value after a 200 ns phase")
    axes.legend(fontsize=7)
    save(figure, path)


# DOCUMENT
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/bazmdac", help="signoff's folder of the last run")
    parser.add_argument("--calibration", help="run folder of the calibration bench at tt_1v20_27c, if not the run's")
    parser.add_argument("--layout-log", default="build/layout/magic.log")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    run = ROOT / args.run
    spec = run / "spec"
    out = ROOT / args.out
    calibration_folder = pathlib.Path(args.calibration) if args.calibration else spec / "calibration" / TYPICAL

    rows = rows_of("signoff/bazmdac.toml")
    values = read_values(spec / "values.csv")
    status = statuses(spec / "table.md")
    width, height, area = array_area(ROOT / args.layout_log)

    estimates = plot_spectrum(calibration_folder, out / "spectrum.png")
    plot_convergence(calibration_folder, out / "convergence.png")
    plot_residue(spec / "stage_typ" / TYPICAL, out / "residue.png")
    plot_settling(spec / "settling" / "ss_1v08_95c", out / "settling.png")

    text = TEMPLATE.format(table=results_table(rows, values, status), width=width, height=height, area=area,
                           weight=estimates["weight"], delta=100 * estimates["delta"], run=args.run)
    (out / "datasheet.md").write_text(text)
    print(f"wrote {out / 'datasheet.md'} and four plots from {run}")


TEMPLATE = """# bazmdac datasheet

This file is generated by doc/datasheet.py (`make datasheet`) from the last signoff run in {run}. Edit the script, not this file.

bazmdac is the first residue stage of a 12-bit, 20 MS/s pipelined ADC on IHP SG13G2, built with sg13_lv devices for 1.08 to 1.32 V and -40 to 95 C. It samples a 1 Vpp differential input, resolves 1.5 bits with two comparators and amplifies the residue by two in a fixed-feedback switched-capacitor MDAC. Two equal DAC capacitors stay on the summing node and a pseudo-random bit picks the one that serves a nonzero decision, while three dither capacitors inject Vref/15 each. At start-up the calibration logic correlates the 13-bit backend codes with the dither and with the DAC choice times the decision over 2^26 conversions, and corrects the codes with the stage gain and the DAC mismatch it finds.

The transfer in differential volts is out = 2 vin - q (1 + delta s) Vref + (Vref / 15) (p1 + p2 + p3), with Vref = 0.6 V and thresholds at plus and minus Vref/4.

## Results

Least, typical and greatest are taken over the four corners (tt_1v20_27c, ss_1v08_95c, ss_1v08_m40c, ff_1v32_m40c), and the status is that of these four corners: dc_gain and input_noise miss at ff_1v08_95c and ff_1v32_95c, which stand in signoff/pending. A row with mismatch samples gives their mean and 3 sigma at tt_1v20_27c instead. The view says what was simulated: the extracted array with the rest of the stage as schematic, the schematic alone, or the real-number model with its parameters from the block benches at the same corner and sample. Transient benches are noiseless, and the noise row is an estimate from .noise with the sampled kT/C; the model adds that noise to the calibration record. The results hold with the benches' next stage on outp and outn: 15 Cu a side sampled on its bottom plate through a bootstrapped 10 um NMOS switch, plate a clamped to 0.3 V by a 4 um NMOS until ph2 falls. A lighter next stage, or one sampled on its top plate without the clamp, misses the noise row at typical transistors when hot.

{table}

## Calibration

After 2^26 conversions of the 1.9 MHz, -1 dBFS sine at typical the logic gave a dither weight of {weight:.2f} codes (4096/15 = 273.07 nominal) and delta = {delta:.4f} %. The spectra below are 16384 conversions with 1559 sine periods, taken without a window, so the sine takes one bin.

![output spectrum before and after calibration, model, tt_1v20_27c](spectrum.png)

![running estimates every 2^20 conversions, model, tt_1v20_27c](convergence.png)

## Residue and settling

The residue of the 200-conversion record at typical, with the dither taken out, against the input at the sampling edge:

![residue against input, extracted array, tt_1v20_27c](residue.png)

Four steps of the settling bench at ss_1v08_95c (full scale of both signs and small residues after them), with the held value after a 200 ns phase for each:

![settling at ss_1v08_95c, extracted array](settling.png)

## Array

The capacitor array and its switches measure {width} x {height} um, {area} um2.

![array layout](array.png)
"""


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, calibration.CalibrationError, spectrum.SpectrumError, waves.WaveError) as error:
        sys.exit(f"datasheet: {error}")

"""Parameters of the stage's real-number model, extracted from block benches at one corner."""
import math
import os
import pathlib
import resource
import subprocess

import numpy as np

from bazmdac import capacitors, network, noise as noise_estimate, waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
VREF = 0.6
FULL_SCALE = 2 * VREF
PERIOD = 50e-9
FIRST_RISE = 25e-9
HELD_DELAY = 3e-9
EDGE = 100e-12

REQUIRED = ("vref", "cx", "cf", "cdp", "cdm", "cp1", "cp2", "cp3", "cm",
            "rho_x", "rho_f", "rho_dp", "rho_dm", "rho_p1", "rho_p2", "rho_p3",
            "offset", "upper", "lower", "noise", "dither_ratio")
OPTIONAL = ("hold_gain",)

# INPUT SCHEDULE
# Bits are (p1, p2, p3, s) as logic levels. The warm-up takes the small-signal network's bits.
IDLE_BITS = (1, 0, 1, 1)
WARMUP = 2
STEP_LEVELS = (
    (-0.3, ((1, 1, 1, 1), (0, 1, 1, 1), (1, 0, 1, 0))),
    (-0.1, ((1, 1, 0, 0), (1, 0, 1, 1), (0, 1, 0, 1))),
    (0.1, ((0, 0, 1, 1), (1, 1, 0, 1), (0, 1, 1, 0))),
    (0.3, ((1, 1, 1, 0), (0, 1, 0, 0), (1, 0, 1, 1))),
)
# Eight samples 1 mV apart span where q turns to +1 (within 3 mV of +150 mV at every corner), three
# bracket -150 mV, and the rest give large and small residues of both signs.
RECORD = (
    (0.45, (1, 0, 1, 1)), (0.149, (1, 1, 1, 0)), (-0.148, (0, 0, 1, 1)), (0.150, (0, 1, 0, 1)),
    (0.30, (1, 0, 0, 0)), (0.151, (0, 0, 0, 1)), (-0.45, (0, 1, 1, 0)), (0.152, (1, 1, 0, 1)),
    (-0.152, (1, 0, 1, 0)), (0.153, (0, 1, 1, 1)), (-0.30, (1, 1, 0, 0)), (0.154, (0, 0, 1, 0)),
    (0.155, (1, 1, 1, 1)), (-0.156, (0, 1, 0, 0)), (0.156, (1, 0, 0, 1)), (0.50, (0, 0, 0, 0)),
)


def schedule(record=True):
    """Input and bits of every conversion of the whole-stage run, and where its parts start.

    Returns (conversions, parts) with conversions a list of (vin, bits) and parts a dict of
    index ranges: warmup, steps and record. Without the record, that range is empty.
    """
    conversions = [(0.0, IDLE_BITS)] * WARMUP
    steps_start = len(conversions)
    for level, patterns in STEP_LEVELS:
        conversions += [(level, bits) for bits in patterns]
    record_start = len(conversions)
    if record:
        conversions += list(RECORD)
    parts = {"warmup": range(0, steps_start), "steps": range(steps_start, record_start),
             "record": range(record_start, len(conversions))}
    return conversions, parts


def pwl(values):
    """PWL points of a value that changes 1 ns after each CLK fall, conversion k sampled at the kth CLK rise."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        start = k * PERIOD + 1e-9
        points += [(start, values[k - 1]), (start + EDGE, values[k])]
    return " ".join(f"{time:.5g} {value:.6g}" for time, value in points)


def write_inputs(path, conversions, supply):
    """The whole-stage run's input sources, bit sources and times, as model_stage.sp includes them."""
    vin = [value for value, _ in conversions]
    lines = [f".csparam tstop={FIRST_RISE + (len(conversions) + 0.5) * PERIOD:.6g}",
             f"Vinp inp_source 0 pwl({pwl([0.6 + v / 2 for v in vin])})",
             "Rinp inp_source vinp 25",
             f"Vinn inn_source 0 pwl({pwl([0.6 - v / 2 for v in vin])})",
             "Rinn inn_source vinn 25"]
    # the drivers invert, so a logic 1 is a low source
    for index, name in enumerate(("bit1", "bit2", "bit3", "bits")):
        levels = [0.0 if bits[index] else supply for _, bits in conversions]
        lines.append(f"V{name} {name}_source 0 pwl({pwl(levels)})")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_conversions(record, count, supply):
    """Input, decisions, bits and held residue of each of the first count conversions of a record.

    Conversion k samples at the kth CLK rise. Its bits are read 1 ns before that rise, its decisions
    1 ns before the CLK fall that ends its phi2, and its residue from the next stage's held sample
    3 ns after ph2 falls, and the output it tracked 0.2 ns before ph2 fell, while its plate-a clamps
    were still closed. Also returns the mean time from ph2's fall to the next CLK rise (the reset).
    """
    time = record["time"]
    rises = waves.edges(time, record["v(clk)"], supply / 2, rising=True)
    falls = waves.edges(time, record["v(clk)"], supply / 2, rising=False)
    if len(rises) < count + 1:
        raise waves.WaveError(f"{len(rises)} clock rises in the record, {count + 1} needed")
    rises = rises[:count + 1]
    falls = np.array([falls[falls > rise][0] for rise in rises[:-1]])

    def logic(name, instants):
        values = waves.sample(time, record[name], instants)
        if np.any(np.abs(values - supply / 2) < 0.3 * supply):
            raise waves.WaveError(f"{name} is between logic levels when it is read")
        return (values > supply / 2).astype(int)

    before = rises[:-1] - 1e-9
    bits = np.stack([logic(name, before) for name in ("v(p1)", "v(p2)", "v(p3)", "v(s)")], axis=1)
    dp = logic("v(dp)", falls - 1e-9)
    dm = logic("v(dm)", falls - 1e-9)
    if np.any(dp & dm):
        raise waves.WaveError("both decisions high in one conversion")
    ends = waves.one_in_each(waves.edges(time, record["v(ph2)"], supply / 2, rising=False), rises)
    residue = waves.sample(time, record["held"], ends + HELD_DELAY)
    tracked = waves.sample(time, record["held"], ends - 0.2e-9)
    vin = waves.sample(time, record["vin"], rises[:-1])
    reset = float(np.mean(rises[1:] - ends))
    return {"vin": vin, "bits": bits, "dp": dp, "dm": dm, "q": dp - dm, "residue": residue,
            "tracked": tracked, "reset": reset}


def step_fit(vin, q, s, dither, residue):
    """Stage gain, DAC step, its s part, dither steps and output offset by least squares.

    residue = gain vin - dac q - dac_delta s q + sum_j dither_j p_j + offset, with s and p as +-1 and
    q in -1, 0, 1. Fails unless the conversions determine every term.
    """
    vin, q, s, residue = (np.asarray(x, dtype=float) for x in (vin, q, s, residue))
    dither = np.asarray(dither, dtype=float)
    if dither.ndim != 2 or dither.shape[1] != 3 or not (len(vin) == len(q) == len(s) == len(residue) == len(dither)):
        raise ValueError("step fit needs one vin, q, s, three dither bits and a residue per conversion")
    if not (np.all(np.isin(s, (-1, 1))) and np.all(np.isin(dither, (-1, 1))) and np.all(np.isin(q, (-1, 0, 1)))):
        raise ValueError("s and dither must be +-1 and q in -1, 0, 1")
    columns = np.column_stack([vin, -q, -s * q, dither, np.ones_like(vin)])
    if np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise ValueError("the step conversions do not determine every term")
    solution, _, _, _ = np.linalg.lstsq(columns, residue, rcond=None)
    error = residue - columns @ solution
    return {"gain": solution[0], "dac": solution[1], "dac_delta": solution[2],
            "dither": solution[3:6], "offset": solution[6], "rms": float(np.sqrt(np.mean(error ** 2)))}


def hold_gain(tracked, held):
    """Slope through zero of the held sample against the output tracked before it, by least squares."""
    tracked, held = np.asarray(tracked, dtype=float), np.asarray(held, dtype=float)
    if tracked.size < 2 or tracked.shape != held.shape or not np.all(np.isfinite(tracked * held)):
        raise ValueError("hold gain needs pairs of finite samples")
    if np.max(np.abs(tracked)) < 0.05:
        raise ValueError("hold gain needs samples away from zero")
    gain = float(np.dot(tracked, held) / np.dot(tracked, tracked))
    if abs(gain - 1) > 0.02:
        raise ValueError(f"held sample is {gain:.4f} of the tracked output, not near 1")
    return gain


def check_steps(fit):
    """Fails when a fitted step is far from its design value, which means the measure went wrong."""
    if abs(fit["gain"] / 2 - 1) > 0.05:
        raise ValueError(f"stage gain {fit['gain']:.4f} is not near 2")
    if abs(fit["dac"] / VREF - 1) > 0.05:
        raise ValueError(f"DAC step {fit['dac']:.4f} V is not near Vref")
    for step in fit["dither"]:
        if abs(step / (VREF / 15) - 1) > 0.05:
            raise ValueError(f"dither step {step:.5f} V is not near Vref/15")


def large_signal_gain(swing, incremental):
    """Output over input of the open loop at each swing, from the incremental gain at each swing.

    The state equation needs B = -A m with m the whole input for B, which is the integral of dB / a(B)
    from zero, with a interpolated linearly between the points. Zero swing must lie in the table.
    """
    swing, incremental = np.asarray(swing, dtype=float), np.asarray(incremental, dtype=float)
    if swing.size < 3 or swing.size != incremental.size or np.any(np.diff(swing) <= 0):
        raise ValueError("at least three ascending swings with one gain each")
    if not np.all(np.isfinite(incremental)) or np.any(incremental <= 0):
        raise ValueError("gains must be positive")
    if not swing[0] <= 0 <= swing[-1]:
        raise ValueError("zero swing must lie in the table")
    result = []
    for end, gain in zip(swing, incremental):
        if end == 0:
            result.append(float(np.interp(0.0, swing, incremental)))
            continue
        grid = np.linspace(0.0, end, 401)
        inverse = 1 / np.interp(grid, swing, incremental)
        inputs = np.sum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(grid))
        result.append(float(end / inputs))
    return np.array(result)


def reset_residue(resistance, capacitance, shared, reset):
    """exp(-T / tau) of one capacitor, tau its plate switch's RC plus the summing node's own RC."""
    if resistance <= 0 or capacitance <= 0 or shared < 0 or reset <= 0:
        raise ValueError("resistance, capacitance and reset time must be positive")
    return math.exp(-reset / (resistance * capacitance + shared))


def thresholds(vin, q):
    """Where q turns to +1 and to -1 along the inputs, each with half the gap that brackets it.

    Fails when the decisions do not order with the input or a turn is not bracketed.
    """
    vin, q = np.asarray(vin, dtype=float), np.asarray(q)
    result = {}
    for name, inner, outer, sign in (("upper", 0, 1, 1), ("lower", 0, -1, -1)):
        inside = sign * vin[(q == inner) & (sign * vin > 0)]
        beyond = sign * vin[q == outer]
        if inside.size == 0 or beyond.size == 0:
            raise ValueError(f"the {name} threshold is not bracketed")
        if inside.max() >= beyond.min():
            raise ValueError(f"decisions at the {name} threshold do not order with the input")
        result[name] = sign * (inside.max() + beyond.min()) / 2
        result[name + "_gap"] = (beyond.min() - inside.max()) / 2
    return result


def residue_error_pct(model, transistor):
    """Largest |model - transistor| residue, in percent of the 1.2 V output range."""
    model, transistor = np.asarray(model, dtype=float), np.asarray(transistor, dtype=float)
    if model.size == 0 or model.shape != transistor.shape:
        raise ValueError("model and transistor residues must pair one to one")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ValueError("residue not finite")
    return float(100 * np.max(np.abs(model - transistor)) / FULL_SCALE)


def write_parameters(path, values, gain):
    """The model's parameter file: one name and value a line, then one line a gain point."""
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    if len(gain) < 3:
        raise ValueError("at least three gain points")
    lines = [f"{name} {values[name]:.9g}" for name in REQUIRED + OPTIONAL if name in values]
    lines += [f"gain {swing:.6g} {aol:.6g}" for swing, aol in gain]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Values and gain points of a parameter file, failing on a garbled, repeated or missing entry."""
    values, gain = {}, []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
        if words[0] == "gain":
            if len(numbers) != 2:
                raise ValueError(f"{path}:{number}: gain needs a swing and a gain")
            gain.append(tuple(numbers))
        elif words[0] not in REQUIRED + OPTIONAL or len(numbers) != 1:
            raise ValueError(f"{path}:{number}: '{line.strip()}' is not a parameter line")
        elif words[0] in values:
            raise ValueError(f"{path}:{number}: {words[0]} given twice")
        else:
            values[words[0]] = numbers[0]
    missing = [name for name in REQUIRED if name not in values]
    if missing or len(gain) < 3:
        raise ValueError(f"{path}: missing {', '.join(missing) or 'gain points'}")
    return values, gain


def first_tap(values, gain_at_zero):
    """The first delayed-dither tap as a fraction of the dither weight: gamma - rho_p at zero swing."""
    total = sum(values[name] for name in ("cx", "cf", "cdp", "cdm", "cp1", "cp2", "cp3", "cm"))
    held = sum(values[name] * values["rho_" + suffix] for name, suffix in
               (("cx", "x"), ("cf", "f"), ("cdp", "dp"), ("cdm", "dm"), ("cp1", "p1"), ("cp2", "p2"), ("cp3", "p3")))
    loop = values["cf"] + total / gain_at_zero
    gamma = (values["cf"] * values["rho_f"] + held / gain_at_zero) / loop
    return gamma - (values["rho_p1"] + values["rho_p2"] + values["rho_p3"]) / 3


# SIMULATION
def simulate(folder, name, deck, retry=None):
    """Runs one deck of benches/ at the corner in folder, with the corner's header and netlist.

    Returns the log. Fails when ngspice fails or reports an error. Prints the run's CPU time. With
    retry, a pair of option lines, a run that stops on 'timestep too small' is run once more with the
    second line in place of the first, and the log says so.
    """
    folder = pathlib.Path(folder)
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    if not pathlib.Path(netlist).is_file():
        raise FileNotFoundError(netlist)
    pdk = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {pdk / model}" for model in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    init.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    body = (ROOT / "benches" / deck).read_text()
    if retry is not None and body.count(retry[0] + "\n") != 1:
        raise ValueError(f"{deck} has no single line '{retry[0]}' to tighten")
    failed = run_deck(folder, name, header + f".include {netlist}\n" + body)
    if failed and retry is not None and any("timestep too small" in line.lower() for line in failed):
        print(f"# {name}: stopped on timestep too small; run again with '{retry[1]}'")
        failed = run_deck(folder, name, header + f".include {netlist}\n" + body.replace(retry[0] + "\n", retry[1] + "\n"))
    if failed:
        raise RuntimeError(f"{name}: ngspice failed: {'; '.join(failed[:3])}")
    return (folder / f"{name}.log").read_text()


def run_deck(folder, name, text):
    """One ngspice run of text in folder; returns the lines that show it failed, none when it ran."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    # ngspice's notes go to stderr and would split the printed lines if both shared a file
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out, open(notes, "w") as err:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err,
                                env={**os.environ, "HOME": str(folder)})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"# {name}: ngspice {cpu:.1f} s of CPU")
    failed = [line for line in (log.read_text() + notes.read_text()).splitlines()
              if "timestep too small" in line.lower() or "aborted" in line.lower() or line.lower().startswith("error")]
    if result.returncode != 0 and not failed:
        failed = [f"exit {result.returncode}"]
    return failed


def extract(folder, noise=True, record=True):
    """Runs the block benches at the corner into folder and writes folder/model_parameters.txt.

    Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP. Returns the values, the gain
    points and, besides, delta, first_tap, the step fit, the thresholds and the transistor
    conversions of the whole-stage run. Without the record the whole stage runs the warm-up and
    the steps alone, and the model's thresholds are the design values (thresholds is then None).
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    supply = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # CAPACITORS
    log = simulate(folder, "model_capacitors", "capacitors.sp")
    positive, negative = capacitors.read(log)
    values = {group: (positive[group] + negative[group]) / 2 for group in capacitors.GROUPS}
    ratios = capacitors.ratios(positive, negative)
    delta = ratios["delta_pct"] / 100

    # WHOLE STAGE
    conversions, parts = schedule(record)
    write_inputs(folder / "model_inputs.spi", conversions, supply)
    # At reltol=2e-3 one mismatch sample stopped on 'timestep too small' at vrefp as phase 2 started,
    # and the same deck at 1e-3 ran through. reltol=2e-3 moved no held residue by more than 0.025 mV
    # against 1e-3 (doc/notes.md, Simulation time), so such a stop is run again at 1e-3.
    log = simulate(folder, "model_stage", "model_stage.sp",
                   retry=(".option method=gear reltol=2e-3 klu", ".option method=gear reltol=1e-3 klu"))
    stage_record = waves.read(folder / "model_stage.txt", ["v(clk)", "v(dp)", "v(dm)", "v(p1)", "v(p2)", "v(p3)",
                                                            "v(s)", "v(ph2)", "held", "vin"])
    measured = read_conversions(stage_record, len(conversions), supply)
    wanted = np.array([bits for _, bits in conversions])
    if np.any(measured["bits"] != wanted):
        raise ValueError("the bits read in the record differ from the bits driven")
    if np.max(np.abs(measured["vin"] - np.array([v for v, _ in conversions]))) > 1e-4:
        raise ValueError("the sampled input differs from the driven input by more than 0.1 mV")

    steps = list(parts["steps"])
    signs = 2 * measured["bits"][steps] - 1
    fit = step_fit(measured["vin"][steps], measured["q"][steps], signs[:, 3], signs[:, :3], measured["residue"][steps])
    check_steps(fit)
    dac = (values["cdp"] + values["cdm"]) / 2
    dither = (values["cp1"] + values["cp2"] + values["cp3"]) / 3
    values["dither_ratio"] = (fit["dac"] / np.mean(fit["dither"])) / (dac / dither)

    # The next stage's own input switches open after its clamps, and their charge moves the voltage across
    # its capacitors by a part of it (0.45% at tt_1v20_27c), so what it keeps is scaled from the output.
    values["hold_gain"] = hold_gain(measured["tracked"][steps], measured["residue"][steps])

    # SWITCHES
    log = simulate(folder, "model_switches", "model_switches.sp")
    r_mshort, r_oshort, r_dac, r_dither, r_input = waves.tagged(log, "model-switches", 5)

    # PHI2 NETWORK
    # The network finds its own phase-2 operating point from a transient of its own; its devices draw
    # their own mismatch, and its bias is not trimmed to the stage's.
    (folder / "model_network.spi").write_text(f".param with_noise={1 if noise else 0}\n")
    log = simulate(folder, "model_network", "model_network.sp")
    network.held_point_from_log(log)
    mp, mn, tail = waves.tagged(log, "operating-point transient", 3)
    points = [line.split()[1:] for line in log.splitlines() if line.startswith("model-point ")]
    gains = [line.split()[1:] for line in log.splitlines() if line.startswith("model-gain ")]
    if len(points) != 1 or len(gains) != 3 or any(len(fields) != 2 for fields in gains):
        raise waves.WaveError(f"{len(points)} held points and {len(gains)} gains, 1 and 3 expected")
    for target, od, common, held_tail in points:
        if abs(float(od) - float(target)) > 2e-3:
            raise ValueError(f"held swing {float(od):.4f} V missed its target {target} V")
        network.check_held_point((mp, mn, tail), (common, common, held_tail))
    swing = [float(target) for target, _ in gains]
    incremental = [float(gain) for _, gain in gains]
    aol = large_signal_gain(swing, incremental)
    (summing,) = waves.tagged(log, "model-summing", 1)
    parts_on_m = sum(values[group] for group in capacitors.GROUPS)
    values["cm"] = summing - parts_on_m
    if not 0 < values["cm"] < summing:
        raise ValueError(f"capacitance on M {summing:.4g} F is not above the array's {parts_on_m:.4g} F")

    # RESET RESIDUES
    # tau is estimated from the switches' on-resistance: the plate switch into its capacitor plus the
    # summing nodes' short into everything on M, taken per side.
    shared = r_mshort / 2 * summing
    reset = measured["reset"]
    plate = {"x": (r_input, "cx"), "f": (r_oshort / 2, "cf"), "dp": (r_dac, "cdp"), "dm": (r_dac, "cdm"),
             "p1": (r_dither, "cp1"), "p2": (r_dither, "cp2"), "p3": (r_dither, "cp3")}
    for suffix, (resistance, group) in plate.items():
        values["rho_" + suffix] = reset_residue(resistance, values[group], shared, reset)

    # OFFSET
    # The fitted output offset, back before the hold, is what the model's offset term gives at zero swing.
    loop = values["cf"] + summing / np.interp(0.0, swing, aol)
    values["offset"] = fit["offset"] / values["hold_gain"] * loop / summing

    # THRESHOLDS AND NOISE
    turns = None
    values["upper"], values["lower"] = VREF / 4, -VREF / 4
    if record:
        turns = thresholds(measured["vin"], measured["q"])
        values["upper"], values["lower"] = turns["upper"], turns["lower"]
    values["vref"] = VREF
    values["noise"] = 0.0
    if noise:
        frequency, total, sources = noise_estimate.read_sources(folder / "model_noise.raw")
        noise_estimate.check_sum(total, [density for _, density in sources])
        removed = [density for source, density in sources if ".xnext_ac." in source]
        if not removed:
            raise ValueError("no noise entry of the next stage's input network in the noise record")
        amplified = noise_estimate.integrate_rms(frequency, noise_estimate.own_density(total, removed)) / 2
        sampled = noise_estimate.sampled_rms(temperature, summing, values["cx"])
        values["noise"] = noise_estimate.combine_rms(sampled, amplified)

    gain = list(zip(swing, aol))
    write_parameters(folder / "model_parameters.txt", values, gain)
    result = dict(values)
    result.update({"delta": delta, "first_tap": first_tap(values, float(np.interp(0.0, swing, aol))),
                   "gain": gain, "incremental_gain": list(zip(swing, incremental)), "steps": fit,
                   "thresholds": turns, "summing": summing, "conversions": measured, "parts": parts,
                   "schedule": conversions})
    return result

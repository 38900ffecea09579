import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bazmdac import thresholds, waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = "ihp-sg13g2"
SUPPLY = 1.2


def post_script():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("subadc_post", ROOT / "benches" / "subadc_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# RECORD READING
def record(inputs, decisions, warmup=2, step=0.1e-9):
    """A bench record with CLK as in the deck, the input set 1 ns after each fall and the decision
    held from 1 ns after each rise to 2 ns after the fall."""
    count = warmup + len(inputs)
    time = np.arange(0, 4.5e-9 + 50e-9 * count + 1e-9, step)
    phase = (time - 4.5e-9) % 50e-9
    clk = np.where((time >= 4.5e-9) & (phase < 25e-9), SUPPLY, 0.0)
    code, dp, dm = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for index, (value, decision) in enumerate(zip(inputs, decisions)):
        rise = 4.5e-9 + 50e-9 * (warmup + index)
        code[(time >= rise - 24e-9) & (time < rise + 26e-9)] = value
        held = (time >= rise + 1e-9) & (time < rise + 27e-9)
        dp[held] = SUPPLY if decision > 0 else 0.0
        dm[held] = SUPPLY if decision < 0 else 0.0
    return {"time": time, "v(clk)": clk, "v(code)": code, "v(dp)": dp, "v(dm)": dm}


INPUTS = [0.2, -0.1, 0.12, -0.17]


def test_conversions_read_inputs_and_decisions():
    post = post_script()
    inputs, decisions = post.conversions(record(INPUTS, [1, 0, 0, -1]), 4, 2, SUPPLY)
    assert inputs == pytest.approx(INPUTS, abs=1e-12)
    assert list(decisions) == [1, 0, 0, -1]


def test_warmup_conversions_are_skipped():
    post = post_script()
    inputs, decisions = post.conversions(record([0.0] + INPUTS, [0, 1, 0, 0, -1], warmup=1), 4, 2, SUPPLY)
    assert inputs == pytest.approx(INPUTS, abs=1e-12)
    assert list(decisions) == [1, 0, 0, -1]


def test_input_that_moves_before_its_sampling_edge_fails():
    post = post_script()
    wave = record(INPUTS, [1, 0, 0, -1])
    rise = 4.5e-9 + 50e-9 * 3
    wave["v(code)"][(wave["time"] > rise - 5e-9) & (wave["time"] < rise - 3e-9)] += 1e-3
    with pytest.raises(thresholds.ThresholdError):
        post.conversions(wave, 4, 2, SUPPLY)


@pytest.mark.parametrize("level", [0.5, 0.7])
def test_decision_between_logic_levels_fails(level):
    post = post_script()
    wave = record(INPUTS, [1, 0, 0, -1])
    rise = 4.5e-9 + 50e-9 * 2
    wave["v(dp)"][(wave["time"] > rise + 15e-9) & (wave["time"] < rise + 16e-9)] = level * SUPPLY
    with pytest.raises(thresholds.ThresholdError):
        post.conversions(wave, 4, 2, SUPPLY)


def test_both_outputs_high_fails():
    post = post_script()
    wave = record(INPUTS, [1, 0, 0, -1])
    wave["v(dm)"] = wave["v(dp)"].copy()
    with pytest.raises(thresholds.ThresholdError):
        post.conversions(wave, 4, 2, SUPPLY)


def test_record_that_ends_early_fails():
    post = post_script()
    wave = record(INPUTS, [1, 0, 0, -1])
    kept = wave["time"] < 4.5e-9 + 50e-9 * 5 + 20e-9
    with pytest.raises(waves.WaveError):
        post.conversions({name: values[kept] for name, values in wave.items()}, 4, 2, SUPPLY)


@pytest.mark.parametrize("name", ["subadc_garbled.txt", "no_such_record.txt"])
def test_garbled_or_missing_record_fails(name):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "subadc_post.py"), "--conversions", "4",
                          "--warmup", "2", "--record", name], capture_output=True, text=True,
                         env=dict(os.environ, SIGNOFF_DIR=str(CASES), SIGNOFF_VDD=str(SUPPLY)))
    assert run.returncode != 0
    assert "upper_error_mv" not in run.stdout


# WHOLE BENCH ON A STAND-IN
def kit_setup(folder):
    """The kit's OSDI models and typical corner, as signoff gives them to a deck."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    spice = pathlib.Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice"
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for line in (spice / ".spiceinit").read_text().splitlines():
        if line.startswith("osdi"):
            path = line.split(None, 1)[1].strip().strip("'\"")
            init.append("osdi " + path.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", KIT))
    if len(init) < 4:
        pytest.fail(f"no osdi models in {spice / '.spiceinit'}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    models = spice / "models"
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        ".temp 27",
        f".param vdd={SUPPLY}",
    ])


def bench(folder, upper, lower):
    """Runs the subadc deck and its post script on the stand-in; returns the post's exit code and figures."""
    if not (ROOT / "build" / "rtl" / "subadc").exists():
        pytest.fail("build/rtl/subadc is missing; run make rtl")
    folder.mkdir()
    header = kit_setup(folder)
    title, body = (ROOT / "benches" / "subadc.sp").read_text().split("\n", 1)
    if ".include cells/subadc.spice" not in body:
        pytest.fail("the subadc bench no longer includes cells/subadc.spice")
    body = body.replace(".include cells/subadc.spice", f".include {CASES / 'subadc_standin.spice'}")
    body = body.replace("$ROOT", str(ROOT))
    cells = "\n".join(f".include {ROOT / 'cells' / name}.spice" for name in ("clockgen", "bootstrap"))
    params = f".param upper_threshold={upper} lower_threshold={lower}"
    (folder / "run.sp").write_text("\n".join([title, header, params, cells, body]))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                   env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "subadc_post.py"), "--conversions", "20",
                           "--warmup", "2"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY)))
    figures = dict(re.findall(r"^(upper_error_mv|lower_error_mv) = (\S+)", post.stdout, re.M))
    return post.returncode, {name: float(value) for name, value in figures.items()}


def test_bench_finds_known_thresholds_and_fails_outside_its_window(tmp_path):
    # the window is 22 to 278 mV on either side
    inside = [(0.1731, -0.1623), (0.1289, -0.0402)]
    outside = [(0.2850, -0.15), (0.15, -0.0150)]
    cases = inside + outside
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda case: bench(tmp_path / f"case{case[0]}_{case[1]}", *case), cases))
    for (upper, lower), (code, figures) in zip(inside, results):
        assert code == 0
        assert figures["upper_error_mv"] == pytest.approx(1000 * (upper - 0.15), abs=0.13)
        assert figures["lower_error_mv"] == pytest.approx(1000 * (lower + 0.15), abs=0.13)
    for code, figures in results[len(inside):]:
        assert code != 0
        assert not figures

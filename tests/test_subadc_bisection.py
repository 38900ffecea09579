import os
import pathlib
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = "ihp-sg13g2"


def kit_setup(folder):
    """The kit's OSDI models and typical corner, as signoff gives them to a deck."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    spice = pathlib.Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice"
    init = ["set num_threads=1", "set ng_nomodcheck"]
    for line in (spice / ".spiceinit").read_text().splitlines():
        if line.startswith("osdi"):
            path = line.split(None, 1)[1].strip().strip("'\"")
            init.append("osdi " + path.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", KIT))
    if len(init) < 3:
        pytest.fail(f"no osdi models in {spice / '.spiceinit'}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    models = spice / "models"
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        ".temp 27",
        ".param vdd=1.2",
    ])


def bisect(folder, upper, lower):
    """Runs the subadc bench, its control code as it stands, on the stand-in; returns its printed errors."""
    folder.mkdir()
    header = kit_setup(folder)
    title, body = (ROOT / "benches" / "subadc.sp").read_text().split("\n", 1)
    if ".include cells/subadc.spice" not in body:
        pytest.fail("the subadc bench no longer includes cells/subadc.spice")
    body = body.replace(".include cells/subadc.spice", f".include {CASES / 'subadc_standin.spice'}")
    cells = "\n".join(f".include {ROOT / 'cells' / name}.spice" for name in ("clockgen", "bootstrap"))
    params = f".param upper_threshold={upper} lower_threshold={lower}"
    (folder / "run.sp").write_text("\n".join([title, header, params, cells, body]))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    figures = dict(re.findall(r"^(upper_error_mv|lower_error_mv) = (\S+)", run.stdout, re.M))
    return run.returncode, {name: float(value) for name, value in figures.items()}


def test_bisection_finds_known_thresholds(tmp_path):
    cases = [(0.1731, -0.1623), (0.1289, -0.1402)]
    with ThreadPoolExecutor(len(cases)) as pool:
        results = list(pool.map(lambda case: bisect(tmp_path / f"case{case[0]}", *case), cases))
    for (upper, lower), (code, figures) in zip(cases, results):
        assert code == 0
        assert figures["upper_error_mv"] == pytest.approx(1000 * (upper - 0.15), abs=0.5)
        assert figures["lower_error_mv"] == pytest.approx(1000 * (lower + 0.15), abs=0.5)

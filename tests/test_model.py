import math
import os
import pathlib
import subprocess

import numpy as np
import pytest

from bazmdac import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BINARY = ROOT / "build/model/stage_model_bench"


# SCHEDULE
def test_schedule_without_record_keeps_warmup_and_steps():
    full, parts = model.schedule()
    short, short_parts = model.schedule(record=False)
    assert len(parts["record"]) == len(model.RECORD) and len(short_parts["record"]) == 0
    assert [full[k] for k in parts["steps"]] == [short[k] for k in short_parts["steps"]]
    assert list(short_parts["warmup"]) == list(parts["warmup"]) == list(range(model.WARMUP))
    assert full[-1] == model.RECORD[-1] and short[-1] == full[parts["steps"][-1]]
    assert len(short) == model.WARMUP + 12


# STEP FIT
def step_case(dac=0.6, dac_delta=0.0015, dither=(0.040, 0.041, 0.039), offset=0.002, gain=1.996):
    conversions, parts = model.schedule()
    steps = [conversions[k] for k in parts["steps"]]
    vin = np.array([v for v, _ in steps])
    q = np.where(vin > 0.15, 1, np.where(vin < -0.15, -1, 0))
    signs = 2 * np.array([bits for _, bits in steps]) - 1
    residue = gain * vin - dac * q - dac_delta * signs[:, 3] * q + signs[:, :3] @ np.array(dither) + offset
    return vin, q, signs[:, 3], signs[:, :3], residue


def test_step_fit_recovers_known_steps():
    fit = model.step_fit(*step_case())
    assert fit["gain"] == pytest.approx(1.996, abs=1e-9)
    assert fit["dac"] == pytest.approx(0.6, abs=1e-9)
    assert fit["dac_delta"] == pytest.approx(0.0015, abs=1e-9)
    assert fit["dither"] == pytest.approx([0.040, 0.041, 0.039], abs=1e-9)
    assert fit["offset"] == pytest.approx(0.002, abs=1e-9)
    assert fit["rms"] < 1e-9


def test_step_fit_keeps_signs_of_s_and_dither():
    fit = model.step_fit(*step_case(dac_delta=-0.0015, dither=(-0.04, 0.04, 0.04)))
    assert fit["dac_delta"] == pytest.approx(-0.0015, abs=1e-9)
    assert fit["dither"][0] == pytest.approx(-0.04, abs=1e-9)


def test_step_fit_rejects_what_it_cannot_determine():
    vin, q, s, dither, residue = step_case()
    with pytest.raises(ValueError):
        model.step_fit(vin, q, np.ones_like(s), dither, residue)
    with pytest.raises(ValueError):
        model.step_fit(vin[:-1], q, s, dither, residue)
    with pytest.raises(ValueError):
        model.step_fit(vin, q, s, (dither + 1) // 2, residue)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_gain_is_the_slope_through_zero(order):
    tracked = np.array([0.4, -0.3, 0.04, -0.04, 0.2])[::order]
    assert model.hold_gain(tracked, 0.9955 * tracked) == pytest.approx(0.9955)
    with pytest.raises(ValueError):
        model.hold_gain(tracked, 0.5 * tracked)
    with pytest.raises(ValueError):
        model.hold_gain(tracked, -0.9955 * tracked)
    with pytest.raises(ValueError):
        model.hold_gain(tracked[:2], tracked)
    with pytest.raises(ValueError):
        model.hold_gain([0.001, 0.002], [0.001, 0.002])


def test_step_check_catches_half_a_step():
    fit = model.step_fit(*step_case(dac=0.3))
    with pytest.raises(ValueError):
        model.check_steps(fit)
    model.check_steps(model.step_fit(*step_case()))


# GAIN TABLE
def test_constant_gain_is_its_own_large_signal_gain():
    swing = [-0.6, -0.3, 0.0, 0.3, 0.6]
    assert model.large_signal_gain(swing, [3000] * 5) == pytest.approx([3000] * 5)


def test_large_signal_gain_of_a_falling_gain():
    # a(B) = a0 (1 - k |B|) integrates to m = -ln(1 - k |B|) / (a0 k), so A = B a0 k / -ln(1 - k B)
    a0, k = 3000.0, 1.0
    swing = np.linspace(-0.6, 0.6, 121)
    incremental = a0 * (1 - k * np.abs(swing))
    expected = a0 * k * 0.6 / -math.log(1 - k * 0.6)
    result = model.large_signal_gain(swing, incremental)
    assert result[-1] == pytest.approx(expected, rel=1e-4)
    assert result[0] == pytest.approx(expected, rel=1e-4)
    assert result[60] == pytest.approx(a0)
    assert incremental[-1] < result[-1] < a0


def test_gain_table_garbled_fails():
    with pytest.raises(ValueError):
        model.large_signal_gain([0.3, 0.0, 0.6], [1, 2, 3])
    with pytest.raises(ValueError):
        model.large_signal_gain([0.1, 0.3, 0.6], [1, 2, 3])
    with pytest.raises(ValueError):
        model.large_signal_gain([-0.3, 0.0, 0.6], [1, float("nan"), 3])
    with pytest.raises(ValueError):
        model.large_signal_gain([-0.3, 0.0], [1, 2])


# RESIDUE COMPARISON
@pytest.mark.parametrize("order", [1, -1])
def test_residue_error_takes_the_worst_in_either_order(order):
    transistor = np.array([0.1, -0.2, 0.3])
    model_residue = transistor + np.array([0.0012, -0.0024, 0.0006])[::order]
    assert model.residue_error_pct(model_residue, transistor) == pytest.approx(0.2)


def test_residue_error_bad_input_fails():
    with pytest.raises(ValueError):
        model.residue_error_pct([0.1, 0.2], [0.1])
    with pytest.raises(ValueError):
        model.residue_error_pct([], [])
    with pytest.raises(ValueError):
        model.residue_error_pct([0.1, float("nan")], [0.1, 0.2])


# THRESHOLDS
@pytest.mark.parametrize("order", [1, -1])
def test_thresholds_from_where_q_turns(order):
    vin = np.array([0.149, 0.150, 0.151, 0.152, -0.148, -0.152, 0.3, -0.3])[::order]
    q = np.array([0, 0, 1, 1, 0, -1, 1, -1])[::order]
    turns = model.thresholds(vin, q)
    assert turns["upper"] == pytest.approx(0.1505)
    assert turns["upper_gap"] == pytest.approx(0.0005)
    assert turns["lower"] == pytest.approx(-0.150)
    assert turns["lower_gap"] == pytest.approx(0.002)


def test_thresholds_unordered_or_unbracketed_fail():
    with pytest.raises(ValueError):
        model.thresholds([0.149, 0.150, -0.2], [1, 0, -1])
    with pytest.raises(ValueError):
        model.thresholds([0.149, 0.150, 0.2], [0, 0, 1])


# PARAMETER FILE
def test_parameter_file_round_trip(tmp_path):
    values, gain = model.read_parameters(CASES / "model_nominal.txt")
    assert values["cx"] == pytest.approx(1.8e-12)
    assert gain == [(0.0, 3000.0), (0.3, 2500.0), (0.6, 1500.0)]
    model.write_parameters(tmp_path / "p.txt", values, gain)
    again, again_gain = model.read_parameters(tmp_path / "p.txt")
    assert again == pytest.approx(values)
    assert again_gain == gain


@pytest.mark.parametrize("change", ["drop cf", "garble cx", "repeat vref", "two gains"])
def test_parameter_file_garbled_fails(tmp_path, change):
    lines = (CASES / "model_nominal.txt").read_text().splitlines()
    if change == "drop cf":
        lines = [line for line in lines if not line.startswith("cf ")]
    elif change == "garble cx":
        lines = [("cx 1.8e-12x" if line.startswith("cx ") else line) for line in lines]
    elif change == "repeat vref":
        lines.append("vref 0.6")
    else:
        lines = [line for line in lines if not line.startswith("gain 0.6")]
    (tmp_path / "p.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model.read_parameters(tmp_path / "p.txt")
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "q.txt", {"vref": 0.6}, [(0, 1), (1, 2), (2, 3)])


def test_first_tap_with_feedback_residue_only():
    # gamma = rho_f Cf (1 + 1 / A) / L for residue on the feedback capacitor alone
    values, _ = model.read_parameters(CASES / "model_nominal.txt")
    assert model.first_tap(values, 3000.0) == pytest.approx(0.0)
    values = dict(values, rho_f=0.01)
    expected = 0.01 * 0.9 * (1 + 1 / 3000) / (0.9 + 5.18 / 3000)
    assert model.first_tap(values, 3000.0) == pytest.approx(expected, rel=1e-9)
    values = dict(values, rho_p1=0.02, rho_p2=0.02, rho_p3=0.02)
    gamma = (0.9 * 0.01 + (0.9 * 0.01 + 0.18 * 0.02) / 3000) / (0.9 + 5.18 / 3000)
    assert model.first_tap(values, 3000.0) == pytest.approx(gamma - 0.02, rel=1e-9)


def test_reset_residue():
    assert model.reset_residue(100.0, 1e-12, 0.0, 1e-9) == pytest.approx(math.exp(-10))
    with pytest.raises(ValueError):
        model.reset_residue(-1.0, 1e-12, 0.0, 1e-9)


# THE MODEL ITSELF
def run_model(tmp_path, parameters, rows, decisions=True):
    stimulus = tmp_path / "stimulus.txt"
    results = tmp_path / "results.txt"
    stimulus.write_text("".join(f"{vin} {p1} {p2} {p3} {s} {dp} {dm}\n" for vin, p1, p2, p3, s, dp, dm in rows))
    args = [str(BINARY), f"+stimulus={stimulus}", f"+results={results}"]
    if parameters is not None:
        args.append(f"+parameters={parameters}")
    if decisions:
        args.append("+decisions")
    done = subprocess.run(args, capture_output=True, text=True)
    if done.returncode != 0:
        return None
    return [line.split() for line in results.read_text().splitlines()]


def ideal_parameters(tmp_path, **changes):
    values, _ = model.read_parameters(CASES / "model_nominal.txt")
    values.update(noise=0.0, cm=0.0)
    values.update(changes)
    path = tmp_path / "ideal.txt"
    model.write_parameters(path, values, [(0.0, 1e13), (0.3, 1e13), (0.6, 1e13)])
    return path


def ideal_rows():
    rng = np.random.default_rng(3)
    rows = []
    for vin in np.linspace(-0.5, 0.5, 41):
        bits = [int(b) for b in rng.integers(0, 2, 4)]
        rows.append((round(float(vin), 4), *bits, int(vin > 0.15), int(vin < -0.15)))
    return rows


def test_model_binary_is_built():
    assert BINARY.is_file(), "make model builds build/model/stage_model_bench"


def test_model_gives_the_ideal_transfer(tmp_path):
    rows = ideal_rows()
    results = run_model(tmp_path, ideal_parameters(tmp_path, cdp=0.9e-12 * 1.03, cdm=0.9e-12 * 0.97), rows)
    assert results is not None and len(results) == len(rows)
    for (vin, p1, p2, p3, s, dp, dm), (residue, code, out_dp, out_dm) in zip(rows, results):
        q = dp - dm
        sign = 1 if s else -1
        dither = sum(1 if p else -1 for p in (p1, p2, p3))
        ideal = 2 * vin - q * (1 + 0.03 * sign) * 0.6 + 0.6 / 15 * dither
        assert float(residue) == pytest.approx(ideal, abs=1e-6)
        assert int(code) == max(-4096, min(4095, round(ideal / 0.6 * 4096)))
        assert (int(out_dp), int(out_dm)) == (dp, dm)


def test_model_own_thresholds_and_offset(tmp_path):
    rows = [(0.16, 1, 1, 1, 1, 0, 0), (0.14, 1, 1, 1, 1, 1, 0), (-0.16, 0, 0, 0, 0, 0, 0)]
    results = run_model(tmp_path, ideal_parameters(tmp_path, offset=1e-3, cm=0.0), rows, decisions=False)
    assert [(int(r[2]), int(r[3])) for r in results] == [(1, 0), (0, 0), (0, 1)]
    total = (1.8 + 0.9 * 3 + 0.18) / 0.9
    assert float(results[1][0]) == pytest.approx(0.28 + 0.12 + total * 1e-3, abs=1e-6)


def test_model_dither_ratio_and_residue(tmp_path):
    rows = [(0.1, 1, 1, 1, 1, 0, 0), (0.0, 0, 0, 0, 1, 0, 0)]
    results = run_model(tmp_path, ideal_parameters(tmp_path, dither_ratio=1.01, rho_f=0.01, hold_gain=0.99), rows)
    first = 0.2 + 0.12 / 1.01
    assert float(results[0][0]) == pytest.approx(0.99 * first, abs=1e-6)
    assert float(results[1][0]) == pytest.approx(0.99 * (-0.12 / 1.01 + 0.01 * first), abs=1e-6)


def test_garbled_stimulus_fails(tmp_path):
    parameters = ideal_parameters(tmp_path)
    assert run_model(tmp_path, parameters, [(0.1, 1, 1, 1, 1, 0, 0)]) is not None
    assert run_model(tmp_path, parameters, [(0.1, 1, 1, 1, 1, 0, "")]) is None
    assert run_model(tmp_path, parameters, [(0.1, 1, 1, 1, 2, 0, 0)]) is None


def test_model_without_parameter_file_fails(tmp_path):
    assert run_model(tmp_path, None, ideal_rows()) is None
    assert run_model(tmp_path, tmp_path / "missing.txt", ideal_rows()) is None
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((CASES / "model_nominal.txt").read_text().replace("cx 1.8e-12", "cx 1.8e-12x"))
    assert run_model(tmp_path, garbled, ideal_rows()) is None
    short = tmp_path / "short.txt"
    short.write_text((CASES / "model_nominal.txt").read_text().replace("offset 0\n", ""))
    assert run_model(tmp_path, short, ideal_rows()) is None


# SIMULATION RETRY
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in that stops on 'timestep too small' unless the deck runs at reltol=1e-3."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "if grep -q 'reltol=1e-3' \"$2\"; then echo ran; exit 0; fi\n"
                      "echo 'doAnalyses: TRAN:  Timestep too small; time = 5.26e-07' >&2\n"
                      "echo 'tran simulation(s) aborted' >&2\n"
                      "exit 1\n")
    script.chmod(0o755)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    run = tmp_path / "run"
    run.mkdir()
    return run


RETRY = (".option method=gear reltol=2e-3 klu", ".option method=gear reltol=1e-3 klu")


def test_timestep_stop_is_run_again_tighter(fake_ngspice, capsys):
    log = model.simulate(fake_ngspice, "model_stage", "model_stage.sp", retry=RETRY)
    assert log.strip() == "ran"
    assert "reltol=1e-3" in (fake_ngspice / "model_stage.sp").read_text()
    assert "run again" in capsys.readouterr().out


def test_timestep_stop_without_retry_fails(fake_ngspice):
    with pytest.raises(RuntimeError, match="imestep too small"):
        model.simulate(fake_ngspice, "model_stage", "model_stage.sp")


def test_retry_line_missing_from_the_deck_fails(fake_ngspice):
    with pytest.raises(ValueError):
        model.simulate(fake_ngspice, "model_stage", "model_stage.sp", retry=(".option nothing", ".option other"))

import math

import numpy as np
import pytest

from bazmdac import startup

SUPPLY = 1.08
VCMO = 0.54
DESIGN_TAIL = 1.115e-3
RAMP_END = 200e-9
PERIOD = 50e-9


def record(tail_tau=40e-9, common_tau=60e-9, tail_final=DESIGN_TAIL, common_final=VCMO - 0.003, stop=1.36e-6):
    """A start-up record like the deck's: CLK falls every 50 ns, exponential approach from the ramp's end."""
    time = np.arange(0, stop, 0.5e-9)
    clk = np.where(np.mod(time, PERIOD) >= PERIOD / 2, SUPPLY, 0.0)
    rising = 1 - np.exp(-np.maximum(time - RAMP_END, 0) / tail_tau)
    common = common_final * (1 - np.exp(-np.maximum(time - RAMP_END, 0) / common_tau))
    return {
        "time": time,
        "v(clk)": clk,
        "v(outp)": common + 0.05,
        "v(outn)": common - 0.05,
        "v(xstage.vcmo)": np.full(time.size, VCMO),
        "tail": tail_final * rising,
        "output_source": 0.405e-3 * rising,
    }


def first_end_after(delay):
    # CLK crosses mid-supply 0.25 ns before each 50 ns mark, between its samples, and every figure is read
    # 1 ns before that; the time is the first such instant inside the band
    lead = 1.25e-9
    return math.ceil((RAMP_END + delay + lead) / PERIOD) * PERIOD - lead - RAMP_END


def test_clean_start():
    # tail within 2% after ln(50) tau, common mode within 10 mV after ln(537 mV / 10 mV) tau
    times, final = startup.measure(record(), SUPPLY, DESIGN_TAIL, RAMP_END)
    assert times["tail"] == pytest.approx(first_end_after(40e-9 * math.log(50)), abs=1e-12)
    assert times["common"] == pytest.approx(first_end_after(60e-9 * math.log(0.537 / 0.010)), abs=1e-12)
    assert times["tail"] == pytest.approx(198.75e-9, abs=1e-12)
    assert final["common"] == pytest.approx(VCMO - 0.003, abs=1e-6)


def test_slower_tail_doubles_its_time():
    fast, _ = startup.measure(record(tail_tau=40e-9), SUPPLY, DESIGN_TAIL, RAMP_END)
    slow, _ = startup.measure(record(tail_tau=80e-9), SUPPLY, DESIGN_TAIL, RAMP_END)
    assert slow["tail"] == pytest.approx(first_end_after(80e-9 * math.log(50)), abs=1e-12)
    assert slow["tail"] > fast["tail"] + 100e-9


@pytest.mark.parametrize("tail_tau, common_tau", [(30e-9, 120e-9), (120e-9, 30e-9)])
def test_both_orders_of_the_slowest(tail_tau, common_tau):
    times, _ = startup.measure(record(tail_tau=tail_tau, common_tau=common_tau), SUPPLY, DESIGN_TAIL, RAMP_END)
    slowest = max(first_end_after(tail_tau * math.log(50)), first_end_after(common_tau * math.log(53.7)))
    assert max(times.values()) == pytest.approx(slowest, abs=1e-12)


def test_latched_common_mode_fails():
    # settles quickly and stays, but at 0.14 V
    with pytest.raises(startup.StartupError):
        startup.measure(record(common_final=0.14), SUPPLY, DESIGN_TAIL, RAMP_END)


@pytest.mark.parametrize("offset", [-0.012, 0.012])
def test_common_mode_just_outside_vcmo_fails(offset):
    with pytest.raises(startup.StartupError):
        startup.measure(record(common_final=VCMO + offset), SUPPLY, DESIGN_TAIL, RAMP_END)


@pytest.mark.parametrize("ratio", [0.97, 1.03])
def test_tail_off_its_design_value_fails(ratio):
    with pytest.raises(startup.StartupError):
        startup.measure(record(tail_final=ratio * DESIGN_TAIL), SUPPLY, DESIGN_TAIL, RAMP_END)


def test_band_not_held_to_the_end_fails():
    # the common mode enters its band at 1298.75 ns, two samples before the record ends
    with pytest.raises(startup.StartupError):
        startup.measure(record(common_tau=270e-9), SUPPLY, DESIGN_TAIL, RAMP_END)


def test_design_copy_off_its_working_point_fails():
    assert startup.design_tail(1.115e-3, VCMO - 0.003, VCMO) == 1.115e-3
    with pytest.raises(startup.StartupError):
        startup.design_tail(1.115e-3, 0.03, VCMO)
    with pytest.raises(startup.StartupError):
        startup.design_tail(0.0, VCMO, VCMO)


def test_record_without_vcmo_fails():
    broken = record()
    del broken["v(xstage.vcmo)"]
    with pytest.raises(KeyError):
        startup.measure(broken, SUPPLY, DESIGN_TAIL, RAMP_END)


def test_start_just_inside_the_limit_is_measured():
    # the common mode steps into its band at 1190 ns, so the last sample inside 1000 ns is the first one
    # within the band, and the band holds for the three samples the record has left
    late = record()
    common = np.where(late["time"] < 1190e-9, 0.3, VCMO - 0.003)
    late["v(outp)"], late["v(outn)"] = common + 0.05, common - 0.05
    times, _ = startup.measure(late, SUPPLY, DESIGN_TAIL, RAMP_END)
    assert times["common"] == pytest.approx(998.75e-9, abs=1e-12)


def test_landing_is_judged_in_phase_1():
    # the switched-capacitor feedback leaves phase 2 up to 11 mV under VCMO, while the loop holds the
    # shorted outputs at VCMO in phase 1; the landing is judged there, the time on the phase-2 samples
    shifted = record(common_final=VCMO)
    phase2 = shifted["v(clk)"] > SUPPLY / 2
    for name in ("v(outp)", "v(outn)"):
        shifted[name] = shifted[name] - 0.011 * phase2
    times, final = startup.measure(shifted, SUPPLY, DESIGN_TAIL, RAMP_END)
    assert final["reset_common"] == pytest.approx(VCMO, abs=1e-6)
    assert final["common"] == pytest.approx(VCMO - 0.011, abs=1e-6)
    wrong = record(common_final=VCMO)
    for name in ("v(outp)", "v(outn)"):
        wrong[name] = wrong[name] - 0.012 * ~phase2
    with pytest.raises(startup.StartupError):
        startup.measure(wrong, SUPPLY, DESIGN_TAIL, RAMP_END)

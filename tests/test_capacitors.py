import pytest

from bazmdac import capacitors

UNIT = 50e-15


def array(cdp=15, cdm=15, cx=30, dither=(1, 1, 1)):
    side = {"cx": cx * UNIT, "cf": 15 * UNIT, "cdp": cdp * UNIT, "cdm": cdm * UNIT}
    side.update({f"cp{k}": units * UNIT for k, units in enumerate(dither, start=1)})
    return side


def test_ideal_array_has_no_error():
    result = capacitors.ratios(array(), array())
    assert result["delta_pct"] == pytest.approx(0, abs=1e-12)
    assert result["dac_dither_error_pct"] == pytest.approx(0, abs=1e-12)
    assert result["cx_dac_error_pct"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("larger, sign", [("cdp", 1), ("cdm", -1)])
def test_delta_of_one_unit_more_keeps_its_sign(larger, sign):
    # one Cu more on both sides: delta = 1 / 31 exactly, with the sign of the larger capacitor
    side = array(**{larger: 16})
    result = capacitors.ratios(side, side)
    assert result["delta_pct"] == pytest.approx(sign * 100 / 31, rel=1e-9)


def test_delta_adds_both_sides():
    result = capacitors.ratios(array(cdp=16), array())
    assert result["delta_pct"] == pytest.approx(100 / 61, rel=1e-9)


def test_dither_ratio_uses_the_mean_of_three():
    # one dither capacitor 3% large raises their mean by 1%
    result = capacitors.ratios(array(dither=(1.03, 1, 1)), array(dither=(1.03, 1, 1)))
    assert result["dac_dither_error_pct"] == pytest.approx(100 * (1 / 1.01 - 1), rel=1e-9)


def test_input_ratio_against_twice_the_dac():
    result = capacitors.ratios(array(cx=30.3), array(cx=30.3))
    assert result["cx_dac_error_pct"] == pytest.approx(1.0, rel=1e-9)


def test_missing_group_fails():
    side = array()
    del side["cp2"]
    with pytest.raises(ValueError):
        capacitors.ratios(array(), side)


def test_zero_capacitance_fails():
    with pytest.raises(ValueError):
        capacitors.ratios(array(), array(cdm=0))

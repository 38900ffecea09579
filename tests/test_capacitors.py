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



# READING THE DECK
# Couplings in femtofarads from the other half's plates to a side's summing node, as the extracted
# array has them, the same on both halves.
COUPLINGS = {"cx": 0.168, "cf": 0.084, "cdp": 0.168, "cdm": 0.084, "cp1": 0, "cp2": 0, "cp3": 0.042}
DECK_NAMES = {"cx": "cx", "cf": "cf", "cdp": "dacp", "cdm": "dacm", "cp1": "dith1", "cp2": "dith2", "cp3": "dith3"}


def deck_log(side, couplings, in_phase=()):
    """The deck's lines for plates driven +1 V and -1 V, or +1 V and +1 V for the groups in in_phase."""
    lines = ["Circuit: capacitors"]
    for group, name in DECK_NAMES.items():
        other = 1 if group in in_phase else -1
        coupling = couplings[group] * 1e-15
        on_mp = side[group] + other * coupling
        on_mn = coupling + other * side[group]
        lines.append(f"capacitors-{name} {on_mp:.9E} {on_mn:.9E}")
    return "\n".join(lines) + "\n"


def test_read_counts_couplings_from_the_other_half_against_the_group():
    # CD+ totals 2 (750 - 0.168) fF and CD- 2 (750 - 0.084) fF, so delta = -0.168 / 2999.496
    positive, negative = capacitors.read(deck_log(array(), COUPLINGS))
    assert positive["cdp"] == pytest.approx((750 - 0.168) * 1e-15, rel=1e-9)
    assert negative["cdm"] == pytest.approx((750 - 0.084) * 1e-15, rel=1e-9)
    result = capacitors.ratios(positive, negative)
    assert result["delta_pct"] == pytest.approx(-100 * 0.168 / 2999.496, rel=1e-6)


def test_read_dither_ratio_with_one_coupled_dither_unit():
    # the DAC mean loses 2 x 0.126 fF of 1500 fF and the dither mean 2 x 0.014 fF of 100 fF
    positive, negative = capacitors.read(deck_log(array(), COUPLINGS))
    result = capacitors.ratios(positive, negative)
    expected = (1500 - 0.252) / (15 * (100 - 0.028)) - 1
    assert result["dac_dither_error_pct"] == pytest.approx(100 * expected, rel=1e-6)


@pytest.mark.parametrize("group", ["cdp", "cp3"])
def test_in_phase_coupling_fails(group):
    # the group's coupling then adds, with the wrong sign for the differential transfer
    with pytest.raises(ValueError):
        capacitors.read(deck_log(array(), COUPLINGS, in_phase=(group,)))


def test_read_missing_group_fails():
    log = "\n".join(line for line in deck_log(array(), COUPLINGS).splitlines() if "dith2" not in line)
    with pytest.raises(ValueError):
        capacitors.read(log)


def test_read_garbled_line_fails():
    lines = deck_log(array(), COUPLINGS).splitlines()
    lines = [line + " 1.0E-13" if line.startswith("capacitors-dacm ") else line for line in lines]
    with pytest.raises(ValueError):
        capacitors.read("\n".join(lines))

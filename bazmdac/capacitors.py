"""Ratios of the array's capacitor groups, from the charge a differential drive puts on the summing nodes."""
from bazmdac import waves

GROUPS = ("cx", "cf", "cdp", "cdm", "cp1", "cp2", "cp3")
DECK_GROUPS = {"cx": "cx", "cf": "cf", "cdp": "dacp", "cdm": "dacm", "cp1": "dith1", "cp2": "dith2", "cp3": "dith3"}


def read(log):
    """Each group's capacitance on either side, as the differential transfer sees it, from the capacitor deck.

    The deck drives a group's positive plates with +1 V and its negative plates with -1 V and prints the
    charge on mp and on mn. The charge on mp is then the positive side's capacitance less the couplings
    from the negative plates, and minus the charge on mn is the negative side's. Returns two dicts of
    farads, positive and negative. A charge on mn of the same sign as on mp means the plates were driven
    in phase, and fails.
    """
    positive, negative = {}, {}
    for group in GROUPS:
        on_mp, on_mn = waves.tagged(log, f"capacitors-{DECK_GROUPS[group]}", 2)
        if not (on_mp > 0 and on_mn < 0):
            raise ValueError(f"{group}: {on_mp:.4g} C/V on mp and {on_mn:.4g} C/V on mn, "
                             "so the two sides were not driven in antiphase")
        positive[group], negative[group] = on_mp, -on_mn
    return positive, negative


def ratios(positive, negative):
    """delta, the mean DAC capacitor over 15 Cp and Cx over twice the mean DAC capacitor.

    positive and negative map each group to its capacitance on that side, in farads. Both sides
    add, as the differential transfer sees them. delta = (CD+ - CD-) / (CD+ + CD-); Cp is the mean
    of the three dither capacitors. The last two come back as errors from their ideal of 1, and all
    three in percent.
    """
    total = {}
    for group in GROUPS:
        values = [side.get(group) for side in (positive, negative)]
        if any(value is None for value in values):
            raise ValueError(f"no capacitance for {group}")
        if any(not value > 0 for value in values):
            raise ValueError(f"capacitance of {group} is not positive")
        total[group] = sum(values)

    dac = (total["cdp"] + total["cdm"]) / 2
    dither = (total["cp1"] + total["cp2"] + total["cp3"]) / 3
    return {
        "delta_pct": 100 * (total["cdp"] - total["cdm"]) / (total["cdp"] + total["cdm"]),
        "dac_dither_error_pct": 100 * (dac / (15 * dither) - 1),
        "cx_dac_error_pct": 100 * (total["cx"] / (2 * dac) - 1),
    }

"""Ratios of the array's capacitor groups, from the capacitances seen at the summing nodes."""

GROUPS = ("cx", "cf", "cdp", "cdm", "cp1", "cp2", "cp3")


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

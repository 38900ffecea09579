"""Settling error of the residue against a long amplification phase."""


def error_pct(short, long, reset):
    """Worst of the polarities of |short - long| / |long - reset|, in percent.

    Each argument is a sequence with one value per polarity, in volts.
    """
    if not (len(short) == len(long) == len(reset)) or not short:
        raise ValueError("one short, long and reset value per polarity")
    worst = 0.0
    for fast, final, start in zip(short, long, reset):
        swing = abs(final - start)
        if swing < 1e-3:
            raise ValueError(f"step of {swing * 1e3:.3g} mV is too small to judge settling")
        worst = max(worst, 100 * abs(fast - final) / swing)
    return worst

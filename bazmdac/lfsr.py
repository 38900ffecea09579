"""Reference model of the dither LFSR in rtl/dither_lfsr.sv."""
import numpy as np

LENGTH = 31
LONG, SHORT = 31, 28       # s(n) = s(n - 31) xor s(n - 28), from x^31 + x^28 + 1
LAGS = {"p1": 0, "p2": 7, "p3": 14, "s": 21}   # state bit k holds s(n - k)
SEED = 0x5A5A1234


def sequence(count, seed=SEED):
    """s(-30) .. s(count), with state bit k holding s(-k) at reset.

    Squaring the polynomial over GF(2) gives s(n) = s(n - 31 m) xor s(n - 28 m) for every power of
    two m, so a block of 28 m bits follows at once from bits already known.
    """
    bits = np.zeros(LENGTH + count, dtype=np.uint8)
    bits[:LENGTH] = [(seed >> k) & 1 for k in reversed(range(LENGTH))]
    start = LENGTH
    while start < bits.size:
        span = 1
        while LONG * span * 2 <= start and span < 4096:
            span *= 2
        stop = min(start + SHORT * span, bits.size)
        bits[start:stop] = bits[start - LONG * span:stop - LONG * span] ^ bits[start - SHORT * span:stop - SHORT * span]
        start = stop
    return bits


def outputs(count, seed=SEED):
    """p1, p2, p3 and s for cycles 0 .. count after reset, as arrays of 0 and 1."""
    bits = sequence(count, seed)
    last = LENGTH - 1
    return {name: bits[last - lag:last - lag + count + 1] for name, lag in LAGS.items()}

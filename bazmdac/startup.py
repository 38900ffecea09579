"""Start-up time: when a waveform enters its final band for good, once the final state is the working one."""
import numpy as np

from bazmdac import waves

COMMON_BAND = 0.010  # V, output common mode against VCMO and its own final value
CURRENT_BAND = 0.02  # of the current, tail against its design value and both currents against final
HOLD = 3  # samples that must stay inside every band after it is entered


class StartupError(ValueError):
    """A start-up that ends away from the working point, or does not settle inside the record."""


def settle_time(time, values, tolerance, start, relative=False, hold=1):
    """Time after start from which values stay within tolerance of their last value.

    With relative=True the tolerance is a fraction of the last value. The band must hold for at least
    hold samples after the one where it is entered, so the record has to run past start-up.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise ValueError("time and values must be arrays of the same length")
    if not np.all(np.isfinite(values)):
        raise ValueError("values not finite")
    final = values[-1]
    band = abs(final) * tolerance if relative else tolerance
    if band <= 0:
        raise ValueError("empty tolerance band")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 + hold > time.size - 1:
        raise StartupError(f"not inside the band for {hold} samples before the end of the record")
    return max(0.0, float(time[last + 1]) - start)


def design_tail(tail, common, vcmo):
    """The tail's design value, from the deck's copy of the bias and OTA at its working point.

    Fails unless that copy's outputs sit within COMMON_BAND of its own VCMO.
    """
    if not tail > 0:
        raise StartupError(f"design tail current {tail:.4g} A is not positive")
    if not abs(common - vcmo) <= COMMON_BAND:
        raise StartupError(f"the design copy's output common mode {common:.4f} V is "
                           f"{1e3 * (common - vcmo):+.1f} mV from its VCMO, so it is not at its working point")
    return tail


def measure(record, supply, design_tail, start):
    """Start-up times of the tail, the output source and the output common mode, in seconds.

    record holds time, v(clk), v(outp), v(outn), v(xstage.vcmo), tail and output_source. Every figure is
    taken 1 ns before each fall of CLK, at the end of phase 2. No time is taken unless the output common
    mode at the end of the last phase 1 (1 ns before the last CLK rise), where the common-mode loop holds
    the shorted outputs, is within COMMON_BAND of VCMO, and the last tail current within CURRENT_BAND of
    design_tail. Returns the three times and the final values, the phase-2 common mode among them.
    """
    time = record["time"]
    ends = waves.edges(time, record["v(clk)"], supply / 2, rising=False) - 1e-9
    ends = ends[ends > time[0]]
    if ends.size < HOLD + 2:
        raise StartupError(f"{ends.size} clock falls in the record")
    resets = waves.edges(time, record["v(clk)"], supply / 2, rising=True) - 1e-9
    resets = resets[resets > ends[-2]]
    if resets.size == 0:
        raise StartupError("no clock rise after the last phase 2 but one")
    tail = waves.sample(time, record["tail"], ends)
    source = waves.sample(time, record["output_source"], ends)
    common = (waves.sample(time, record["v(outp)"], ends) + waves.sample(time, record["v(outn)"], ends)) / 2
    vcmo = waves.sample(time, record["v(xstage.vcmo)"], ends)
    landing = resets[-1:]
    reset_common = float((waves.sample(time, record["v(outp)"], landing)
                          + waves.sample(time, record["v(outn)"], landing))[0] / 2)
    reset_vcmo = float(waves.sample(time, record["v(xstage.vcmo)"], landing)[0])
    final = {"common": common[-1], "vcmo": vcmo[-1], "tail": tail[-1], "output_source": source[-1],
             "reset_common": reset_common, "reset_vcmo": reset_vcmo}

    if not design_tail > 0:
        raise ValueError("design tail current must be positive")
    if not abs(reset_common - reset_vcmo) <= COMMON_BAND:
        raise StartupError(f"output common mode ends phase 1 at {reset_common:.4f} V, "
                           f"{1e3 * (reset_common - reset_vcmo):+.1f} mV from VCMO ({reset_vcmo:.4f} V)")
    if not abs(tail[-1] - design_tail) <= CURRENT_BAND * design_tail:
        raise StartupError(f"tail ends at {tail[-1] * 1e6:.1f} uA, "
                           f"{100 * (tail[-1] / design_tail - 1):+.2f}% from its design {design_tail * 1e6:.1f} uA")

    times = {
        "tail": settle_time(ends, tail, CURRENT_BAND, start, relative=True, hold=HOLD),
        "output_source": settle_time(ends, source, CURRENT_BAND, start, relative=True, hold=HOLD),
        "common": settle_time(ends, common, COMMON_BAND, start, hold=HOLD),
    }
    return times, final

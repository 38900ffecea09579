"""The phase-2 network's held operating point against the transient that set it."""
from bazmdac import waves

ALLOWED = 0.02
# A transient that went wrong (bias collapsed, M pushed past a rail) still agrees with its own held
# point, so the transient's values must also lie where the working OTA puts them at every corner
# (M at 0.27 to 0.42 V, tail 1.1 to 1.3 mA).
INPUT_RANGE = (0.1, 0.7)
TAIL_RANGE = (0.5e-3, 2.5e-3)


def check_held_point(transient, held, allowed=ALLOWED):
    """Input common mode and tail current of a held point against the transient's.

    transient and held are (mp, mn, tail) in V and A. Fails when the transient's input common mode or
    tail lies outside INPUT_RANGE or TAIL_RANGE, or when a held value differs from the transient's by
    more than allowed of it. Returns the held point's input common mode and tail current.
    """
    mp, mn, tail = (float(value) for value in transient)
    held_mp, held_mn, held_tail = (float(value) for value in held)
    common, held_common = (mp + mn) / 2, (held_mp + held_mn) / 2
    for name, value, (low, high) in (("input common mode", common, INPUT_RANGE), ("tail current", tail, TAIL_RANGE)):
        if not low <= value <= high:
            raise ValueError(f"transient's {name} {value:.6g} is outside {low:g} to {high:g}")
    for name, want, got in (("input common mode", common, held_common), ("tail current", tail, held_tail)):
        if not abs(got - want) <= allowed * abs(want):
            raise ValueError(f"held {name} {got:.6g} differs from the transient's {want:.6g} "
                             f"by more than {100 * allowed:g}%")
    return held_common, held_tail


def held_point_from_log(log):
    """The 'operating-point transient' and 'operating-point held' lines of a log, checked."""
    transient = waves.tagged(log, "operating-point transient", 3)
    held = waves.tagged(log, "operating-point held", 3)
    return check_held_point(transient, held)

# ----------------------------------------------------------------------------
# kobrel/ring.py  damping of a ringing step response
# ----------------------------------------------------------------------------
"""A damped ring c + A exp(-sigma t) cos(w t + phi) turns every pi / w, and each swing
between turns is r = exp(-sigma pi / w) times the one before, whatever c is; a second-
order pair of poles with damping ratio zeta rings with r = exp(-pi zeta / sqrt(1 - zeta^2))."""

import numpy as np


def cycle_mean(t, v, period):
    """The mean of v over the last period before each time (the first period's points
    over what they have)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time must rise and match the values, 2 or more samples")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period!r}")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    back = np.interp(t - period, t, integral)
    span = np.minimum(period, t - t[0])
    return np.where(span > 0, (integral - back) / np.where(span > 0, span, 1), v)


def turns(v, dead_band):
    """Indices of the turns of v: a running extreme counts once v has moved back from it
    by more than dead_band, so jitter smaller than that makes no turn."""
    v = np.asarray(v, dtype=float)
    if not dead_band > 0:
        raise ValueError(f"dead band must be positive, not {dead_band!r}")
    found, direction, extreme = [], 0, 0
    for i in range(1, v.size):
        if direction == 0:
            if abs(v[i] - v[0]) > dead_band:
                direction, extreme = (1 if v[i] > v[0] else -1), i
        elif (v[i] - v[extreme]) * direction > 0:
            extreme = i
        elif (v[extreme] - v[i]) * direction > dead_band:
            found.append(extreme)
            direction, extreme = -direction, i
    return found


def ring_ratio(values):
    """r from the first three turns' values: (v3 - v2) / (v1 - v2)."""
    if len(values) < 3:
        raise ValueError(f"{len(values)} turns: a ring needs 3")
    v1, v2, v3 = values[:3]
    if v1 == v2:
        raise ValueError("the first two turns are equal")
    return (v3 - v2) / (v1 - v2)


def damping(ratio):
    """zeta of a pole pair whose ring keeps ratio of each swing: negative if it grows."""
    if not ratio > 0:
        raise ValueError(f"a ring's swing ratio must be positive, not {ratio!r}")
    log = np.log(ratio)
    return float(-log / np.sqrt(np.pi ** 2 + log ** 2))


def swing_ratio(zeta):
    """The inverse of damping() for 0 <= zeta < 1."""
    if not 0 <= zeta < 1:
        raise ValueError(f"zeta must lie in [0, 1), not {zeta!r}")
    return float(np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)))

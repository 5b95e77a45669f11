# ----------------------------------------------------------------------------
# kobrel/clock.py  runts, duty cycle and edges of a sampled clock
# ----------------------------------------------------------------------------
"""Clock-pin measurements on sampled waveforms (t, v arrays in s and V).

A pulse is the stretch between two consecutive crossings of VDD/2. A runt is
  - a complete pulse, high or low, narrower than 40% of the crystal period;
  - a complete high pulse whose maximum stays under 90% of VDD, or a complete
    low pulse whose minimum stays over 10% of VDD;
  - a glitch: inside any pulse, complete or not, an excursion that leaves the
    rail band (rises over 10% of VDD within a low pulse, or falls under 90%
    within a high pulse) and returns without crossing VDD/2. The band
    crossings that belong to the pulse's own edges are not glitches. Each
    glitch counts once, also inside a pulse that is a runt already.
The first and the last pulse of a record are partial (their outer edge lies
outside the record): only their glitches are judged, not their width or
level. A record that starts or ends between the rails gives no glitch there.
Levels are compared with strict inequalities; crossings are interpolated
linearly between samples.
"""

import numpy as np

RUNT_WIDTH = 0.4  # of the crystal period
HIGH_LEVEL = 0.9  # of VDD
LOW_LEVEL = 0.1  # of VDD


def _wave(t, v):
    """Checked float arrays of one waveform; ValueError on garbled input."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and voltage must be 1-D arrays")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples, voltage {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if t[-1] <= t[0]:
        raise ValueError("waveform spans no time")
    return t, v


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value}")
    return value


def crossings(t, v, level):
    """Times and directions (+1 rising, -1 falling) where v crosses level."""
    t, v = _wave(t, v)
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[k], v[k + 1]
    frac = (level - v0) / (v1 - v0)
    times = t[k] + frac * (t[k + 1] - t[k])
    return times, np.where(above[k + 1], 1, -1)


def edges(t, v, level):
    """Rising and falling crossing times of level, as two arrays."""
    times, dirs = crossings(t, v, level)
    return times[dirs > 0], times[dirs < 0]


def _excursions(t, v, start, stop, level, high):
    """Sub-intervals of [start, stop] on the wrong side of a rail level.

    Returns a list of (t0, t1, touches_start, touches_stop). For a low
    pulse (high False) the wrong side is v > level; for a high pulse v < level.
    """
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    vv = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    wrong = vv < level if high else vv > level
    found = []
    k = 0
    n = len(wrong)
    while k < n:
        if not wrong[k]:
            k += 1
            continue
        j = k
        while j + 1 < n and wrong[j + 1]:
            j += 1
        found.append((tt[k], tt[j], k == 0, j == n - 1))
        k = j + 1
    return found


def runts(t, v, vdd, period):
    """Number of runt pulses in a clock waveform (module docstring rules)."""
    t, v = _wave(t, v)
    vdd = _positive("vdd", vdd)
    period = _positive("period", period)
    times, dirs = crossings(t, v, vdd / 2)
    edges = np.concatenate(([t[0]], times, [t[-1]]))
    # level of each pulse: high after a rising crossing, or from the first sample
    first_high = bool(v[0] > vdd / 2)
    count = 0
    for k in range(len(edges) - 1):
        start, stop = edges[k], edges[k + 1]
        high = first_high if k == 0 else bool(dirs[k - 1] > 0)
        level = HIGH_LEVEL * vdd if high else LOW_LEVEL * vdd
        complete = 0 < k < len(edges) - 2
        parts = _excursions(t, v, start, stop, level, high)
        # excursions that touch a real edge are that edge's transition
        interior = [p for p in parts if not (p[2] or p[3])]
        spans_all = any(p[2] and p[3] for p in parts)
        if complete and (stop - start < RUNT_WIDTH * period or spans_all):
            count += 1
        count += len(interior)
    return count


def duty(t, v, vdd, start, stop):
    """Duty cycle in percent at VDD/2 over the whole periods in [start, stop].

    The window runs from the first to the last rising crossing inside
    [start, stop]; it must hold at least one whole period.
    """
    t, v = _wave(t, v)
    vdd = _positive("vdd", vdd)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError(f"empty window {start} to {stop}")
    times, dirs = crossings(t, v, vdd / 2)
    keep = (times >= start) & (times <= stop)
    times, dirs = times[keep], dirs[keep]
    rises = times[dirs > 0]
    if len(rises) < 2:
        raise ValueError("fewer than two rising crossings in the window")
    first, last = rises[0], rises[-1]
    high = 0.0
    inner = (times >= first) & (times <= last)
    times, dirs = times[inner], dirs[inner]
    for k in range(len(times) - 1):
        if dirs[k] > 0:
            high += times[k + 1] - times[k]
    return 100.0 * high / (last - first)


def edge_times(t, v, vdd):
    """10-90% rise times and 90-10% fall times of the complete edges (s)."""
    t, v = _wave(t, v)
    vdd = _positive("vdd", vdd)
    lo_t, lo_d = crossings(t, v, LOW_LEVEL * vdd)
    hi_t, hi_d = crossings(t, v, HIGH_LEVEL * vdd)
    mid_t, mid_d = crossings(t, v, vdd / 2)
    bounds = np.concatenate(([t[0]], mid_t, [t[-1]]))
    rise, fall = [], []
    for k, (tm, d) in enumerate(zip(mid_t, mid_d)):
        prev, following = bounds[k], bounds[k + 2]
        # an edge is complete when both band crossings lie between its neighbours
        start_t, start_d = (lo_t, lo_d) if d > 0 else (hi_t, hi_d)
        end_t, end_d = (hi_t, hi_d) if d > 0 else (lo_t, lo_d)
        before = start_t[(start_t > prev) & (start_t <= tm) & (start_d == d)]
        after = end_t[(end_t >= tm) & (end_t < following) & (end_d == d)]
        if len(before) and len(after):
            (rise if d > 0 else fall).append(after[0] - before[-1])
    return np.array(rise), np.array(fall)


def worst_edges(t, v, vdd):
    """Slowest 10-90% rise and 90-10% fall time (s); error if either is missing."""
    rise, fall = edge_times(t, v, vdd)
    if not len(rise) or not len(fall):
        raise ValueError("no complete rising or falling edge")
    return float(rise.max()), float(fall.max())

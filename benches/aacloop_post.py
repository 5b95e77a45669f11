#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/aacloop_post.py  the regulator's inner loop from the aacloop runs
# ----------------------------------------------------------------------------
"""Reads $SIGNOFF_DIR/{closed,closed_ref,open,open_ref}.txt (wrdata of XI and the
regulator's current; benches/aacloop.spice). Each step run less its run without the step
is the step response alone, with what the start left ringing taken out. XI's mean over
each 16 MHz cycle rings after the step: its damping ratio with the loop closed (zeta_c)
and opened at PG (zeta_o, the amplifier's own self-bias loop in large signal) gives
damping_cut = 1 - zeta_c / zeta_o, the share of the amplifier's damping that the
regulator's loop takes away."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import ring, spice  # noqa: E402

PERIOD = 1 / 16e6  # s: the drive's
STEP_AT = 10e-6  # s: the step, as the deck has it
SKIP = 0.3e-6  # s after the step: XCf's charge and the fast poles, before the ring
DEAD_BAND = 0.002  # of the response's largest excursion: smaller moves make no turn; at
# fast, open, the third turn moves back 0.4 % of it (0.5 % found only two turns)


def fail(message):
    print(f"aacloop_post: error: {message}", file=sys.stderr)
    sys.exit(1)


def response(folder, kind):
    """(time after the step, XI's cycle mean and the regulator's cycle-mean current, each
    less the run without the step)."""
    t, xi, inj = spice.read_wrdata(folder / f"{kind}.txt", 2)
    t_ref, xi_ref, inj_ref = spice.read_wrdata(folder / f"{kind}_ref.txt", 2)
    if t.shape != t_ref.shape or not np.allclose(t, t_ref, rtol=0, atol=1e-12):
        raise ValueError(f"{kind}.txt and {kind}_ref.txt have different time points")
    if t[-1] < STEP_AT + 5e-6:
        raise ValueError(f"{kind}.txt ends at {t[-1] * 1e6:.4g} us, under 5 us after the step")
    after = t >= STEP_AT + SKIP
    return (t[after] - STEP_AT, ring.cycle_mean(t, xi - xi_ref, PERIOD)[after],
            ring.cycle_mean(t, inj - inj_ref, PERIOD)[after])


def ring_of(t, v, kind):
    """(swing ratio, damping ratio, period) of the first three turns of v."""
    excursion = np.max(np.abs(v - v[0]))
    if not excursion > 0:
        raise ValueError(f"XI's mean does not move after the step ({kind})")
    found = ring.turns(v, DEAD_BAND * excursion)
    if len(found) < 3:
        raise ValueError(f"XI's mean turns {len(found)} times after the step ({kind}): the "
                         "bench needs 3 to measure the ring")
    ratio = ring.ring_ratio(v[found])
    return ratio, ring.damping(ratio), float(t[found[2]] - t[found[0]])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR must be set")
    folder = Path(folder)
    try:
        rings = {}
        for kind in ("closed", "open"):
            t, xi, inj = response(folder, kind)
            rings[kind] = ring_of(t, xi, kind)
            if kind == "closed":
                inj_peak = float(np.max(np.abs(inj)))
        ratio_c, zeta_c, period_c = rings["closed"]
        ratio_o, zeta_o, period_o = rings["open"]
        if not zeta_o > 0:
            raise ValueError(f"with the loop open XI's mean rings with a swing ratio of "
                             f"{ratio_o:.4g}: the amplifier alone is unstable")
    except (OSError, ValueError, spice.SpiceError) as err:
        fail(str(err))
    cut = 1 - zeta_c / zeta_o
    figures = {
        "ring_ratio_closed": ratio_c,
        "ring_ratio_open": ratio_o,
        "damping_closed": zeta_c,
        "damping_open": zeta_o,
        "damping_cut": cut,
        "ring_period_closed_us": period_c * 1e6,
        "ring_period_open_us": period_o * 1e6,
        "i_inj_peak_ua": inj_peak * 1e6,
    }
    if cut > 0:
        figures["gain_margin_db"] = -20 * np.log10(cut)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

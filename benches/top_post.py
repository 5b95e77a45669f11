#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/top_post.py  clock-pin figures of the top bench
# ----------------------------------------------------------------------------
"""Reads $SIGNOFF_DIR/top.txt (wrdata of CLK, RDY, EN, XI, supply current, XO and the
node between the crystal's Lm and Rm)."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import clock, drive, loopgain, spice  # noqa: E402

PERIOD = 62.5e-9
DUTY_SETTLE = 20  # periods after release before the duty window opens
SWING_WINDOW = 5e-6  # amplitude and drive window, ending a period before EN falls


def fail(message):
    print(f"top_post: error: {message}", file=sys.stderr)
    sys.exit(1)


def crystal_figures(t, xi, xo, arm, off, rm):
    """Steady amplitudes and drive level over the window before EN falls, and the
    change of the XI amplitude from the window before it."""
    stop = off - PERIOD
    start = stop - SWING_WINDOW
    xi_amp = drive.amplitude(t, xi, start, stop)
    earlier = drive.amplitude(t, xi, start - SWING_WINDOW, start)
    return {
        "xi_amp_v": xi_amp,
        "xo_amp_v": drive.amplitude(t, xo, start, stop),
        "drive_uw": drive.drive_level(t, arm - xo, rm, start, stop) * 1e6,
        "xi_amp_drift_pct": (xi_amp - earlier) / xi_amp * 100,
    }


def figures(t, clk, rdy, en, supply, vdd):
    half = vdd / 2
    en_up, en_down = clock.edges(t, en, half)
    if len(en_up) != 2 or len(en_down) != 1:
        raise ValueError(f"expected EN to rise twice and fall once, saw {len(en_up)} and {len(en_down)}")
    off, again = en_down[0], en_up[1]
    rdy_up, rdy_down = clock.edges(t, rdy, half)
    clk_up, _ = clock.edges(t, clk, half)
    if len(rdy_up) == 0 or rdy_up[0] > off:
        raise ValueError("RDY never rose in the first run: the clock was not qualified")
    release = rdy_up[0]
    # a CLK edge before RDY, or after the second EN rise, is an unqualified pulse
    early = int(np.sum(clk_up < release - PERIOD) + np.sum(clk_up > again))
    window = (release + DUTY_SETTLE * PERIOD, off - PERIOD)
    run = (t >= window[0]) & (t <= window[1])
    if window[1] - window[0] < 20 * PERIOD:
        raise ValueError("less than 20 periods between release and EN falling")
    return {
        "runts": clock.runts(t, clk, vdd, PERIOD),
        "duty_pct": clock.duty(t, clk, vdd, *window),
        "i_run_ua": float(-np.trapezoid(supply[run], t[run]) / (t[run][-1] - t[run][0]) * 1e6),
        "clk_unqualified": early,
        "rdy_after_reenable": int(np.sum(rdy_up > again)),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        fail("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        t, clk, rdy, en, xi, supply, xo, arm = spice.read_wrdata(Path(folder) / "top.txt", 7)
        found = figures(t, clk, rdy, en, supply, float(vdd))
        _, en_down = clock.edges(t, en, float(vdd) / 2)
        found |= crystal_figures(t, xi, xo, arm, en_down[0], loopgain.read_crystal().rm)
    except (OSError, ValueError, spice.SpiceError, loopgain.LoopGainError) as err:
        fail(str(err))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

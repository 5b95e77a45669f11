#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/enable_post.py  clock-pin figures of the enable bench
# ----------------------------------------------------------------------------
"""Reads $SIGNOFF_DIR/enable.txt (wrdata of CLK, RDY, EN, CLKR, ANAEN).

An EN-low pulse that a CLKR rising edge samples must shut the macro down
(ANAEN falls) and clear the qualification: no CLK or RDY edge may then come
before 1,024 CLKR periods after EN rises again. A pulse that no edge samples
is ignored and the clock runs on. Either way the clock must run again at the
end of the record.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import clock, spice  # noqa: E402

PERIOD = 62.5e-9
COUNT = 1024
RUNNING = 2e-6  # the last stretch of the record, where CLK must toggle


def fail(message):
    print(f"enable_post: error: {message}", file=sys.stderr)
    sys.exit(1)


def figures(t, clk, rdy, en, clkr, ana_en, vdd):
    half = vdd / 2
    en_up, en_down = clock.edges(t, en, half)
    if len(en_up) != 2 or len(en_down) != 1:
        raise ValueError(f"expected EN to rise twice and fall once, saw {len(en_up)} and {len(en_down)}")
    fall, again = en_down[0], en_up[1]
    clkr_up, _ = clock.edges(t, clkr, half)
    clk_up, _ = clock.edges(t, clk, half)
    rdy_up, _ = clock.edges(t, rdy, half)
    ana_up, ana_down = clock.edges(t, ana_en, half)
    if len(rdy_up) == 0 or rdy_up[0] > fall:
        raise ValueError("RDY never rose before EN fell: the clock was not qualified")
    before = clkr_up[clkr_up <= fall]
    if len(before) == 0:
        raise ValueError("no CLKR edge before EN fell")
    qualify = clkr_up[clkr_up <= rdy_up[0]][-1]

    # shutdown: ANAEN falling after EN fell
    off = ana_down[ana_down > fall]
    found = {
        "en_fall_after_qualify_ns": (fall - qualify) * 1e9,
        "en_fall_phase_ns": (fall - before[-1]) * 1e9,
        "runts": clock.runts(t, clk, vdd, PERIOD),
        "shutdown": int(len(off) > 0),
    }
    if len(off):
        back = ana_up[ana_up > off[0]]
        if len(back) == 0:
            raise ValueError("ANAEN never rose again after the shutdown")
        window = (off[0], again + COUNT * PERIOD)
        found["ana_off_us"] = (back[0] - off[0]) * 1e6
        found["en_rise_after_off_ns"] = (again - off[0]) * 1e9
        found["release_early"] = int(np.sum((clk_up > window[0]) & (clk_up < window[1]))
                                     + np.sum((rdy_up > window[0]) & (rdy_up < window[1])))
        later = clk_up[clk_up > off[0]]
        if len(later):
            found["requalify_cycles"] = int(np.sum((clkr_up > off[0]) & (clkr_up < later[0])))
    else:
        found["release_early"] = 0
    found["restarted"] = int(np.sum(clk_up > t[-1] - RUNNING) > 0)
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        fail("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        t, clk, rdy, en, clkr, ana_en = spice.read_wrdata(Path(folder) / "enable.txt", 5)
        found = figures(t, clk, rdy, en, clkr, ana_en, float(vdd))
    except (OSError, ValueError, spice.SpiceError) as err:
        fail(str(err))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

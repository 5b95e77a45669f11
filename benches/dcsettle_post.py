#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/dcsettle_post.py  settle_us from the dcsettle run
# ----------------------------------------------------------------------------
"""Reads $SIGNOFF_DIR/dcsettle.txt (wrdata of EN and the DC nodes)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import clock, settle, spice  # noqa: E402

NODES = ["xi", "xo", "ibamp", "bias_vn", "bias_vp", "slicer_input", "vref", "vpk",
         "aac_th", "aac_vset", "aac_vb"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("dcsettle_post: error: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        t, en, *waves = spice.read_wrdata(Path(folder) / "dcsettle.txt", 1 + len(NODES))
        times, dirs = clock.crossings(t, en, float(vdd) / 2)
        if len(times) != 1 or dirs[0] <= 0:
            raise ValueError("EN must rise exactly once")
        worst, node = settle.worst(t, dict(zip(NODES, waves)), times[0])
    except (OSError, ValueError, spice.SpiceError) as err:
        print(f"dcsettle_post: error: {err}", file=sys.stderr)
        return 1
    print(f"settle_us = {worst * 1e6:.4g}")
    print(f"settle_node = {NODES.index(node)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/top_plot.py  plot of a top-bench run (make demo)
# ----------------------------------------------------------------------------
"""Usage: python3 benches/top_plot.py RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import spice  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        t, clk, rdy, en, xi, *_ = spice.read_wrdata(Path(argv[1]) / "top.txt", 7)
    except (OSError, ValueError, spice.SpiceError) as err:
        print(f"top_plot: error: {err}", file=sys.stderr)
        return 1
    us = t * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True, dpi=90)
    axes[0].plot(us, xi, lw=0.3, color="tab:blue")
    axes[0].set_ylabel("XI (V)")
    axes[1].plot(us, en, lw=0.8, label="EN")
    axes[1].plot(us, rdy, lw=0.8, label="RDY")
    axes[1].legend(loc="center left", fontsize=8)
    axes[1].set_ylabel("V")
    axes[2].plot(us, clk, lw=0.3, color="tab:red")
    axes[2].set_ylabel("CLK (V)")
    axes[2].set_xlabel("time (us)")
    figure.suptitle("Kobrel top bench at tt (1.8 V, 27 C): crystal started at 0.72 mA motional,\n"
                    "first count shortened to its last 64 cycles; qualify, run, EN low at 24 us, "
                    "EN high again at 26 us", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

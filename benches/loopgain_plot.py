#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/loopgain_plot.py  the datasheet's loop gain over corners and mismatch
# ----------------------------------------------------------------------------
"""Plot the loop-gain rows of one `signoff run signoff/kobrel.toml` from its
values.csv (build/signoff/kobrel/spec/values.csv): loop_gain at each corner and
temperature, loop_gain_mismatch and its _fast and _tt rows per sample, against
the specification's 3.

  python3 benches/loopgain_plot.py VALUES_CSV OUT_PNG
"""

import csv
import re
import sys
from pathlib import Path

LIMIT = 3.0
ROWS = {"loop_gain": "corners", "loop_gain_mismatch": "mismatch",
        "loop_gain_mismatch_fast": "mismatch", "loop_gain_mismatch_tt": "mismatch"}


def fail(message):
    print(f"loopgain_plot: error: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    """{(row, corner): [values]} of the loop-gain rows; where keeps its label."""
    path = Path(path)
    if not path.is_file():
        fail(f"missing {path}")
    found = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") not in ROWS:
                continue
            corner = (record.get("where") or "").split(" ")[0]
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                fail(f"{path}: row {record.get('row')} at {record.get('where')} has no number")
            found.setdefault((record["row"], corner), []).append((record["where"], value))
    if not any(row == "loop_gain" for row, _ in found):
        fail(f"{path} holds no loop_gain row")
    return found


def main():
    if len(sys.argv) != 3:
        fail("usage: loopgain_plot.py VALUES_CSV OUT_PNG")
    found = read(sys.argv[1])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = ["slow", "tt", "fast"]
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for x, corner in enumerate(corners):
        for where, value in found.get(("loop_gain", corner), []):
            temp = re.search(r"temp=(-?\d+)", where)
            cold = temp is not None and int(temp.group(1)) < 0
            ax.plot(x - 0.15, value, "v" if cold else "^", color="tab:blue" if cold else "tab:red",
                    ms=7)
        samples = [sample for row, kind in ROWS.items() if kind == "mismatch"
                   for sample in found.get((row, corner), [])]
        if samples:
            values = [v for _, v in samples]
            offsets = [x + 0.15 + 0.12 * ((n * 0.618) % 1 - 0.5) for n in range(len(values))]
            ax.plot(offsets, values, ".", color="0.4", ms=4)
    ax.axhline(LIMIT, color="k", lw=1, ls="--")
    ax.text(2.45, LIMIT + 0.1, "limit 3", ha="right", fontsize=8)
    ax.plot([], [], "v", color="tab:blue", label="corner, -40 C")
    ax.plot([], [], "^", color="tab:red", label="corner, 85 C")
    ax.plot([], [], ".", color="0.4", label="mismatch samples")
    ax.set_xticks(range(len(corners)), corners)
    ax.set_xlim(-0.5, len(corners) - 0.5)
    ax.set_ylim(0, None)
    ax.set_ylabel("loop gain at 1.5 V")
    ax.set_title("Loop gain (y-parameter return ratio) over corners and mismatch")
    ax.grid(True, axis="y", lw=0.3)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()

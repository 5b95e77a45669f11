# ----------------------------------------------------------------------------
# benches/gate_post.py  runts and sweep coverage of the gate bench
# ----------------------------------------------------------------------------
"""Reads gate_waves.txt from $SIGNOFF_DIR (v(clk), v(clkr), v(clken), v(vdd)).

Prints runts by kobrel.clock (the product definition), the CLKEN edge offsets
after the CLKR rising crossing that the run really swept, and the largest step
between them. Exits non-zero on missing or garbled data, or on a sweep that
does not cover the CLKR high phase in steps of 1 ns or less.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kobrel import clock  # noqa: E402
from kobrel.spice import SpiceError, read_wrdata  # noqa: E402

PERIOD = 62.5e-9
MAX_STEP = 1e-9
SWEEP_END = 10.4e-6  # the hold segment after it is not part of the sweep


def offsets(t, clkr, clken, vdd):
    """Offset of each CLKEN crossing after the nearest CLKR rising crossing, by direction."""
    ref_t, ref_d = clock.crossings(t, clkr, vdd / 2)
    rises = ref_t[ref_d > 0]
    found = {1: [], -1: []}
    edge_t, edge_d = clock.crossings(t, clken, vdd / 2)
    for te, de in zip(edge_t, edge_d):
        if te > SWEEP_END:
            continue
        before = rises[rises <= te]
        if len(before):
            offset = te - before[-1]
            # an edge just ahead of a CLKR rise belongs to that rise
            found[int(de)].append(offset - PERIOD if offset > PERIOD - 2e-9 else offset)
    return {d: np.sort(np.array(v)) for d, v in found.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SpiceError("SIGNOFF_DIR is not set")
    t, clk, clkr, clken, supply = read_wrdata(Path(folder) / "gate_waves.txt", 4)
    if len(t) < 1000:
        raise SpiceError(f"only {len(t)} samples in gate_waves.txt")
    if not np.all(np.isfinite(supply)):
        raise SpiceError("gate_waves.txt: supply holds NaN")
    vdd = float(np.mean(supply))
    if not 1.2 < vdd < 2.2 or np.ptp(supply) > 1e-3:
        raise SpiceError(f"supply of {vdd} V (spread {np.ptp(supply)} V) is not a corner's")
    runts = clock.runts(t, clk, vdd, PERIOD)
    rise, fall = clock.worst_edges(t, clk, vdd)
    swept = offsets(t, clkr, clken, vdd)
    pulses = int(np.sum(clock.crossings(t, clk, vdd / 2)[1] > 0))
    lines = [f"runts = {runts}", f"clk_pulses = {pulses}"]
    for name, direction in (("rise", 1), ("fall", -1)):
        found = swept[direction]
        if len(found) < 10:
            raise SpiceError(f"only {len(found)} CLKEN {name} edges in the sweep")
        step = float(np.max(np.diff(found)))
        if found[0] > 0.5e-9 or found[-1] < PERIOD / 2 or step > MAX_STEP:
            raise SpiceError(f"CLKEN {name} offsets {found[0] * 1e9:.2f} to "
                             f"{found[-1] * 1e9:.2f} ns in steps up to {step * 1e9:.2f} ns "
                             "do not cover the CLKR high phase")
        lines += [f"{name}_offset_min_ns = {found[0] * 1e9:.4f}",
                  f"{name}_offset_max_ns = {found[-1] * 1e9:.4f}",
                  f"{name}_offset_step_ns = {step * 1e9:.4f}"]
    lines += [f"clk_rise_worst_ns = {rise * 1e9:.4f}", f"clk_fall_worst_ns = {fall * 1e9:.4f}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as err:
        print(f"gate_post: {err}", file=sys.stderr)
        sys.exit(1)

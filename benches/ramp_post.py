#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/ramp_post.py  settle time and outputs of the ramp runs
# ----------------------------------------------------------------------------
"""Reads the four wrdata files of benches/ramp.spice from $SIGNOFF_DIR.

settle_us is the worst, over the EN-high ramps, of the time from VDD reaching
its final value until every node in NODES (XI, XO, IBAMP, the bias's VN and VP,
the slicer's input, VREF, and the regulator's TH, VSET and VB) stays within 5%
of its own final value. outputs_high counts each ramp and pin (CLK, RDY) that
rises above 10% of the final VDD at any time of the run; the bench loads each
pin with 50 fF to ground.

A run is an error, not a figure, when it is no physical solution: a saved node
away from 0 V at the start, where VDD is 0, or beyond RAIL_MARGIN outside the
rails at any time. The kit's res_xhigh_po can give such solutions (tool notes):
with one logic netlist the operating point at VDD 0 put XI at 1.1 V and the 1 us
ramp ended with XI at 2.9 V against a 1.8 V supply, and with another the 1 ms
ramp's slicer input ran to -1.6 MV; both had printed a settle time.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import settle, spice  # noqa: E402

NODES = ["xi", "xo", "ibamp", "bias_vn", "bias_vp", "slicer_input", "vref", "aac_th", "aac_vset",
         "aac_vb"]
RAMPS = {"1us_en_high": True, "1ms_en_high": True, "1ms_en_low": False, "1us_en_low": False}
OUTPUT_LEVEL = 0.1  # of VDD
SUPPLY_TOLERANCE = 1e-6  # VDD is up once within this share of its final value
GRID = 10e-9  # nodes are judged on this even grid, by linear interpolation
START_LEVEL = 0.05  # V: every node at the start, where VDD is 0
RAIL_MARGIN = 0.5  # V: no node further outside 0 to VDD (a junction clamps at about 0.6 V)


def supply_up(t, supply):
    """Time at which VDD first comes within SUPPLY_TOLERANCE of its final value."""
    final = supply[-1]
    if not final > 0:
        raise ValueError(f"the supply ends at {final:.4g} V")
    near = np.nonzero(np.abs(supply - final) <= SUPPLY_TOLERANCE * final)[0]
    if near[0] == 0:
        raise ValueError("the supply does not ramp")
    if np.any(np.abs(supply[near[0]:] - final) > SUPPLY_TOLERANCE * final):
        raise ValueError("the supply leaves its final value after reaching it")
    return float(t[near[0]]), float(final)


def check_physical(name, t, waves, vdd):
    """ValueError unless every node starts at 0 V and stays within the rails, give or take
    RAIL_MARGIN (a res_xhigh_po false solution fails this)."""
    for node, wave in waves.items():
        if abs(wave[0]) > START_LEVEL:
            raise ValueError(f"ramp {name}: {node} at {wave[0]:.4g} V at the start, where VDD is 0: "
                             "a false operating point")
        low, high = float(np.min(wave)), float(np.max(wave))
        if low < -RAIL_MARGIN or high > vdd + RAIL_MARGIN:
            worst = low if -low > high - vdd else high
            when = t[int(np.argmin(wave) if worst == low else np.argmax(wave))]
            raise ValueError(f"ramp {name}: {node} at {worst:.4g} V at {when * 1e6:.4g} us, "
                             f"beyond {RAIL_MARGIN:g} V outside the rails: no physical solution")


def outputs_high(clk, rdy, vdd):
    """Pins of one run that rise above OUTPUT_LEVEL of vdd at any time."""
    return int(np.max(clk) > OUTPUT_LEVEL * vdd) + int(np.max(rdy) > OUTPUT_LEVEL * vdd)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("ramp_post: error: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    settles = {}
    high = 0
    try:
        vdd = float(vdd)
        for name, enabled in RAMPS.items():
            columns = 3 + (len(NODES) if enabled else 0)
            t, supply, clk, rdy, *waves = spice.read_wrdata(Path(folder) / f"ramp_{name}.txt",
                                                            columns)
            start, final = supply_up(t, supply)
            if abs(final / vdd - 1) > 1e-3:
                raise ValueError(f"ramp {name} ends at {final:.4g} V, not the corner's {vdd:g} V")
            check_physical(name, t, {"clk": clk, "rdy": rdy} | dict(zip(NODES, waves)), final)
            high += outputs_high(clk, rdy, vdd)
            if enabled:
                # the simulator's steps after a slow ramp are up to 0.2 us long
                grid = np.append(np.arange(start, t[-1], GRID), t[-1])
                nodes = {node: np.interp(grid, t, wave) for node, wave in zip(NODES, waves)}
                settles[name] = settle.worst(grid, nodes, start)
    except (OSError, ValueError, spice.SpiceError) as err:
        print(f"ramp_post: error: {err}", file=sys.stderr)
        return 1

    for name, (seconds, node) in settles.items():
        ramp = name.split("_")[0]
        print(f"settle_{ramp}_ramp_us = {seconds * 1e6:.4g}")
        print(f"settle_{ramp}_ramp_node = {NODES.index(node)}")
    print(f"settle_us = {max(seconds for seconds, _ in settles.values()) * 1e6:.4g}")
    print(f"outputs_high = {high}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

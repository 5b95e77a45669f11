#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/wakeup.py  wake-up from a small amplitude, whole macro
# ----------------------------------------------------------------------------
"""Standalone run outside signoff: the whole macro on transistors with the logic
in d_cosim, as in the top bench, and the crystal started charge-neutral at under
50 mV peak on XI. The run stops 2 us after RDY rises (or at T_MAX). One ngspice
process a corner, all corners at once; each writes build/wakeup/CORNER.

    python3 benches/wakeup.py [--out docs/wakeup.md] [CORNER ...]   (default: slow tt)

Prints, per corner, when DET and RDY rise after EN, the runts at the clock pin
and the CLK edges before RDY over the whole growth; with --out it also writes
them, failures too, as a markdown record of the run. The blocks are their
schematics (cells/), not the extracted views that signoff simulates.
"""

import argparse
import datetime
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import clock, drive, spice  # noqa: E402

ROOT = spice.ROOT
OUT = ROOT / "build" / "wakeup"
LOGIC = ROOT / "build" / "logic" / "kobrel_ctrl.vvp"
CELLS = ("bias", "amp", "caps", "slicer", "peakdet", "cmp", "aac", "clkgate")
PERIOD = 62.5e-9
T_ON = 0.2e-6
T_MAX = 600e-6
T_AFTER = 2e-6
ISTART = 0.1e-3  # motional current at the start: about 41 mV peak on XI at tt
START_WINDOW = (4e-6, 5e-6)  # after EN: DC settled, growth not yet begun
LIMIT_MV = 50.0

DECK = """\
Kobrel wake-up from a small amplitude, corner {corner}
{header}
.include {kit}
{cells}
.include {root}/cells/kobrel_top.spice
{ctrl}
.include {root}/benches/xtal16m.spice

* supply and enable
Vsupply VDD 0 {{vdd}}
Vhost HOST 0 {{vdd}}
Ven en_source 0 pwl(0 0 {t_on:g} 0 {t_on_1:g} {{vdd}})
XENBUF en_source 0 0 HOST HOST EN sky130_fd_sc_hd__buf_1

* macro, crystal and loads
XDUT VDD 0 EN XI XO CLK RDY kobrel_top
* operating point: first guess of a power-down start
.nodeset v(XDUT.ANAEN)=0
XXTAL XI XO 0 xtal16m_board istart={istart:g}
CCLK CLK 0 50f
CRDY RDY 0 50f

* trapezoidal integration, 125 points a cycle, as in the top bench
.options method=trap
.control
set num_threads=1
save v(CLK) v(RDY) v(EN) v(XI) v(XDUT.DET)
stop when v(RDY) > {half:g}
tran 0.5n {t_max:g}
let t_last = time[length(time)-1]
if t_last < {t_early:g}
  let t_more = t_last + {t_after:g}
  delete all
  stop when time > $&t_more
  resume
end
wrdata wakeup.txt v(CLK) v(RDY) v(EN) v(XI) v(XDUT.DET)
.endc
.end
"""


def deck(corner):
    table = spice.corner(corner)
    kit = spice.pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not kit.is_file():
        raise spice.SpiceError(f"missing standard cells {kit}")
    if not LOGIC.is_file():
        raise spice.SpiceError(f"missing {LOGIC}: run make logic")
    # the whole count: the RTL itself, not the fast-forwarded view of top and enable
    cosim = (ROOT / "benches" / "ctrl_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    cosim += f'.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["{LOGIC}"]\n'
    cells = "\n".join(f".include {ROOT}/cells/kobrel_{name}.spice" for name in CELLS)
    vdd = float(table["vdd"])
    return DECK.format(corner=corner, header=spice.header(corner), kit=kit, cells=cells,
                       root=ROOT, ctrl=cosim, t_on=T_ON, t_on_1=T_ON + 1e-9, istart=ISTART,
                       half=vdd / 2, t_max=T_MAX, t_early=T_MAX * 0.999, t_after=T_AFTER)


def figures(t, clk, rdy, en, xi, det, vdd):
    """Figures of one wake-up; what could not be measured is left out."""
    half = vdd / 2
    en_up, _ = clock.edges(t, en, half)
    if len(en_up) != 1:
        raise ValueError(f"expected EN to rise once, saw {len(en_up)}")
    on = en_up[0]
    found = {"xi_start_mv": drive.amplitude(t, xi, on + START_WINDOW[0], on + START_WINDOW[1]) * 1e3}
    det_up, det_down = clock.edges(t, det, half)
    rdy_up, _ = clock.edges(t, rdy, half)
    clk_up, _ = clock.edges(t, clk, half)
    found["runts"] = clock.runts(t, clk, vdd, PERIOD)
    if len(det_up):
        found["t_det_us"] = (det_up[0] - on) * 1e6
        found["xi_det_mv"] = drive.amplitude(t, xi, det_up[0] - 1e-6, det_up[0]) * 1e3
        found["det_falls"] = int(np.sum(det_down > det_up[0]))
    if len(rdy_up):
        release = rdy_up[0]
        found["t_rdy_us"] = (release - on) * 1e6
        found["clk_unqualified"] = int(np.sum(clk_up < release - PERIOD))
        if len(det_up):
            found["det_to_rdy_cycles"] = (release - det_up[0]) / PERIOD
    else:
        found["clk_unqualified"] = len(clk_up)
    return found


def one(corner):
    """Run one corner; returns (figures, error message or None)."""
    folder = OUT / corner
    try:
        (folder / "wakeup.txt").unlink(missing_ok=True)
        spice.run(deck(corner), folder, name="wakeup", timeout=4 * 3600)
        t, clk, rdy, en, xi, det = spice.read_wrdata(folder / "wakeup.txt", 5)
        found = figures(t, clk, rdy, en, xi, det, float(spice.corner(corner)["vdd"]))
    except (OSError, ValueError, spice.SpiceError) as err:
        return {}, str(err)
    problems = []
    if "t_rdy_us" not in found:
        problems.append(f"RDY never rose within {T_MAX * 1e6:g} us")
    if found["xi_start_mv"] > LIMIT_MV:
        problems.append(f"the start was {found['xi_start_mv']:.1f} mV peak, over {LIMIT_MV:g} mV")
    if found["runts"] or found["clk_unqualified"]:
        problems.append("runts or unqualified CLK edges")
    return found, "; ".join(problems) or None


FIGURES = (("xi_start_mv", "XI at the start (mV peak)"), ("t_det_us", "DET rises (us after EN)"),
           ("xi_det_mv", "XI when DET rises (mV peak)"), ("det_falls", "DET falls after rising"),
           ("t_rdy_us", "RDY rises (us after EN)"), ("det_to_rdy_cycles", "DET to RDY (CLKR cycles)"),
           ("runts", "runts at CLK"), ("clk_unqualified", "CLK edges before RDY"))


def record(path, corners, results, seconds, command):
    """Markdown record of one run, failures included."""
    lines = ["# Kobrel wake-up from under 50 mV", "",
             f"Written by benches/wakeup.py (`{command}`), run of "
             f"{datetime.date.today().isoformat()}, {seconds / 60:.0f} min on one ngspice "
             "process a corner. The whole macro on transistors, its blocks as their "
             "schematics (cells/), the logic as RTL in d_cosim, the supported crystal "
             f"started charge-neutral with {ISTART * 1e3:g} mA of motional current, EN rising "
             f"at {T_ON * 1e6:g} us; each run stops 2 us after RDY rises or at "
             f"{T_MAX * 1e6:g} us. XI's start is its peak between 4 and 5 us after EN.", "",
             "| figure | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for key, label in FIGURES:
        cells = [f"{found[key]:.4g}" if key in found else "-" for found, _ in results]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("| verdict | " + " | ".join("fail: " + problem if problem else "pass"
                                            for _, problem in results) + " |")
    lines.append("")
    Path(path).write_text("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(description="wake-up from a small amplitude")
    parser.add_argument("corners", nargs="*", default=["slow", "tt"])
    parser.add_argument("--out", help="markdown record of the run")
    args = parser.parse_args(argv[1:])
    corners = args.corners
    try:
        for corner in corners:
            spice.corner(corner)
    except spice.SpiceError as err:
        print(f"wakeup: error: {err}", file=sys.stderr)
        return 1
    start = time.monotonic()
    with ThreadPoolExecutor(len(corners)) as pool:
        results = list(pool.map(one, corners))
    status = 0
    for corner, (found, problem) in zip(corners, results):
        print(f"# wakeup {corner}: {OUT / corner}")
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        if problem:
            print(f"wakeup: {corner}: error: {problem}", file=sys.stderr)
            status = 1
    if args.out:
        command = "python3 benches/wakeup.py " + " ".join(argv[1:])
        record(args.out, corners, results, time.monotonic() - start, command)
    return status


if __name__ == "__main__":
    os.environ.setdefault("PYTHONHASHSEED", "0")
    sys.exit(main(sys.argv))

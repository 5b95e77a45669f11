#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/en_fall_gates.py  EN falling around the qualifying edge, gate logic
# ----------------------------------------------------------------------------
"""Standalone run outside CI (make en-fall-gates): the whole macro on
transistors with the logic as its gate netlist in d_cosim, EN falling at
several phases around the qualifying CLKR edge (the CLKR rising edge on which
CLKEN first rises). Closes the case of review finding S3 that the enable bench
runs on the RTL only (pending row en_fall_at_qualify).

    python3 benches/en_fall_gates.py [--vdd 1.5] [--phases a,b] [--jobs 3]
                                     [--budget-min M] [--out docs/en_fall_gates.md]
                                     [CORNER ...]          (default: tt)

Per corner:
  1. `signoff sim` of a generated configuration (build/en_fall_gates/capture.toml,
     the cells and layouts of signoff/kobrel.toml, one command bench) extracts
     the drawn blocks as signoff does and hands this script, called back with
     --capture, the corner's model header ($SIGNOFF_HEADER, at --vdd) and the
     leaf blocks' netlist ($SIGNOFF_NETLIST), which it keeps in
     build/en_fall_gates/netlist/CORNER/.
  2. The reference run: EN falls en_fall_ns = 10 ns after RDY rises, as in the
     enable bench. It gives the qualifying edge's time t_q and the CLKR period.
  3. The other phases: EN falls at an absolute time, t_q plus an offset. Up to
     the fall each such run is the reference run again (the same deck but for
     the time of the fall), so the qualifying edge comes at the same time; each
     run measures where its fall landed against its own CLKR edges.
Each run has its own folder build/en_fall_gates/CORNER/PHASE (deck run.sp, log
run.log, waveforms en_fall.txt, figures result.json). At most --jobs (3)
ngspice processes run at once, one thread each.

Per run it judges: runts at CLK (kobrel.clock.runts against the CLKR period,
as benches/enable_post.py counts them); RDY, which leaves a flop on CLKR
rising (rtl/kobrel_ctrl.sv): every RDY edge on a CLKR rising edge (or at the
clear), no RDY rise on a CLKR edge after the one that first samples EN low, an
RDY fall on the CLKR edge after that sample, and no RDY high pulse shorter
than a CLKR period; CLK rising after EN falls (at most 3: the logic shuts
CLKEN on the third CLKR edge that samples EN low), CLK and RDY low at the end,
and ANAEN falling after EN. An RDY rise after EN's fall from an edge up to the
first that samples EN low (the synchroniser has not seen the fall yet) is
shown, not judged. Bad input (unknown corner or phase, missing netlist or
logic view) and failed simulations give an error and a non-zero exit; with
--out the record is still written, failures included.
"""

import argparse
import datetime
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import clock, spice  # noqa: E402
from kobrel.command import toml_value  # noqa: E402

ROOT = spice.ROOT
OUT = ROOT / "build" / "en_fall_gates"
DECK = ROOT / "benches" / "en_fall_gates.spice"
CONFIG = ROOT / "signoff" / "kobrel.toml"
VVP = ROOT / "build" / "logic" / "kobrel_ctrl_gates.vvp"
GATES = ROOT / "build" / "logic" / "kobrel_ctrl_gates.v"
ME = "benches/en_fall_gates.py"

PERIOD = 62.5e-9  # the crystal's nominal period, for the runt width (enable_post.py)
T_AFTER = 5e-6  # run on after EN falls
T_MAX = 120e-6  # the latest end of a run; the qualifying edge comes near 70 us
MAX_CLK_AFTER = 3  # CLK rising edges after EN falls: the third CLKR edge that samples EN low shuts CLKEN
# RDY leaves a flop on CLKR rising, through the bridge, buf_2 and 50 fF: each of its
# crossings comes within this time of the CLKR rising edge that launched it (2.6 to
# 2.7 ns in the runs of 1f5ab5f)
RDY_LAUNCH_MAX = 5e-9
# an EN fall this close to a CLKR rising edge may be sampled by that edge or the next
# (the sample is undefined there; d_cosim sees both crossings at its own time points)
EDGE_TOL = 0.2e-9
# an RDY high pulse must last a CLKR period less this (its rise and fall delays differ)
PULSE_TOL = 1e-9
FAR = 1.0  # s: a fall mechanism put beyond the run
NEVER_NS = 1e6  # ns: the RDY-timed fall put beyond the run
MAX_JOBS = 3
CELLS_KEPT = ("kobrel_bias", "kobrel_amp", "kobrel_caps", "kobrel_slicer",
              "kobrel_peakdet", "kobrel_cmp", "kobrel_aac", "kobrel_clkgate")

# name: (kind, value, what). kind "rdy": EN falls value ns after RDY rises
# (the reference; needs no other run). The other kinds: EN falls value ns after
# a CLKR rising edge of the reference run: "edge" the qualifying edge t_q,
# "next" the one after it (t_q plus the measured period; negative values lie in
# the low phase), "prev" and "prev2" one and two before it.
PHASES = {
    "rdy_10":       ("rdy", 10.0, "10 ns after RDY rises, the enable bench's fall (reference)"),
    "before_2":     ("edge", -2.0, "2 ns before the qualifying edge"),
    "late_low_5":   ("next", -5.0, "late in CLKR's low phase, 5 ns before the next rising edge"),
    "after_1":      ("edge", 1.0, "1 ns after the qualifying edge, before RDY rises"),
    "before_0p3":   ("edge", -0.3, "0.3 ns before the qualifying edge"),
    "mid_low":      ("next", -20.0, "mid low phase, 20 ns before the next rising edge"),
    "prev_before_2": ("prev", -2.0, "2 ns before the CLKR edge before the qualifying one"),
    "prev2_before_2": ("prev2", -2.0, "2 ns before the CLKR edge two before the qualifying one"),
    "after_2":      ("edge", 2.0, "2 ns after the qualifying edge, as RDY rises"),
    "after_3":      ("edge", 3.0, "3 ns after the qualifying edge, just after RDY rises"),
}
CYCLES = {"edge": 0, "next": 1, "prev": -1, "prev2": -2}
DEFAULT_PHASES = ("rdy_10", "prev2_before_2", "prev_before_2", "before_2", "before_0p3", "after_1",
                  "after_2", "after_3", "mid_low", "late_low_5")
REFERENCE = "rdy_10"


class BenchError(RuntimeError):
    pass


# ---- Netlist capture through signoff ----------------------------------------------

def table_lines(header, entry):
    return [header] + [f"{key} = {toml_value(value)}" for key, value in entry.items()] + [""]


def capture_config(corner):
    """A configuration with the corner, the library and drawn cells of
    signoff/kobrel.toml and one command bench that captures the netlist."""
    if not CONFIG.is_file():
        raise BenchError(f"missing {CONFIG}")
    config = tomllib.loads(CONFIG.read_text())
    lines = ['kind = "models"', 'kit = "sky130"', 'name = "en_fall_gates"', "",
             "[models]", 'no_liberty = "a netlist capture for benches/en_fall_gates.py"', ""]
    lines += table_lines("[[corner]]", spice.corner(corner))
    lines += table_lines("[library]", config["library"])
    for cell in config.get("cell", []):
        lines += table_lines("[[cell]]", cell)
    if "spice" in config:
        lines += table_lines("[spice]", config["spice"])
    lines += table_lines("[[bench]]", {"name": "capture", "command": f"python3 {ME} --capture",
                                        "cell": list(config["library"]["cells"])})
    lines += table_lines("[[spec]]", {"name": "captured", "figure": "capture.captured", "min": 1,
                                      "about": "header and netlist copied"})
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"capture_{corner}.toml"
    path.write_text("\n".join(lines))
    return path


def capture_here():
    """--capture, run by signoff: keep its header and netlist for this corner."""
    names = {key: os.environ.get(f"SIGNOFF_{key}", "") for key in ("HEADER", "NETLIST", "CORNER")}
    missing = [key for key, value in names.items() if not value]
    if missing:
        print(f"en_fall_gates: error: SIGNOFF_{', SIGNOFF_'.join(missing)} not set", file=sys.stderr)
        return 1
    folder = OUT / "netlist" / names["CORNER"]
    folder.mkdir(parents=True, exist_ok=True)
    for key in ("HEADER", "NETLIST"):
        source = Path(names[key])
        if not source.is_file():
            print(f"en_fall_gates: error: missing {source}", file=sys.stderr)
            return 1
        # an unchanged file keeps its time, by which --reuse judges earlier runs
        target = folder / f"{key.lower()}.spice"
        if not target.is_file() or target.read_bytes() != source.read_bytes():
            shutil.copyfile(source, target)
    (folder / "captured").write_text(datetime.datetime.now().isoformat() + "\n")
    print("captured = 1")
    return 0


def capture(corner, vdd):
    """Header and netlist of one corner at vdd, from signoff; returns their paths."""
    folder = OUT / "netlist" / corner
    (folder / "captured").unlink(missing_ok=True)
    path = capture_config(corner)
    log = OUT / f"capture_{corner}.log"
    command = ["signoff", "sim", str(path.relative_to(ROOT)), "capture", "--corner", corner,
               "--at", f"vdd={vdd:g}", "--out", str((OUT / "signoff" / corner).relative_to(ROOT))]
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("signoff is not installed") from None
    header, netlist = folder / "header.spice", folder / "netlist.spice"
    if done.returncode != 0 or not (folder / "captured").is_file() or not header.is_file() \
            or not netlist.is_file():
        raise BenchError(f"netlist capture at {corner} failed (signoff exit {done.returncode}); "
                         f"see {log.relative_to(ROOT)}")
    text = header.read_text()
    if f".param vdd={vdd:g}" not in text:
        raise BenchError(f"{header}: the header does not set vdd={vdd:g}")
    if "extracted by Magic" not in netlist.read_text():
        raise BenchError(f"{netlist}: no extracted block in the netlist")
    return header, netlist


# ---- Decks and runs -----------------------------------------------------------------

def kit_cells():
    path = spice.pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"missing standard cells {path}")
    return path


def deck(corner, phase, header, netlist, en_fall_ns, t_fall_abs):
    if not DECK.is_file():
        raise BenchError(f"missing {DECK}")
    body = DECK.read_text().split("\n", 1)[1]
    fields = {"ROOT": str(ROOT), "VVP": str(VVP), "T_MAX": f"{T_MAX:g}", "T_MAX_US": f"{T_MAX * 1e6:g}",
              "T_EARLY": f"{T_MAX * 0.999:g}", "T_AFTER": f"{T_AFTER:g}", "T_AFTER_US": f"{T_AFTER * 1e6:g}"}
    for key, value in fields.items():
        body = body.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", body)
    if left:
        raise BenchError(f"{DECK}: unknown fields {', '.join(sorted(set(left)))}")
    lines = [f"Kobrel EN fall with the gate logic, corner {corner}, phase {phase}",
             header.read_text().rstrip(),
             f".param en_fall_ns={en_fall_ns:.6g}",
             f".param t_fall_abs={t_fall_abs:.12g}",
             f".include {netlist}",
             f".include {kit_cells()}",
             body]
    return "\n".join(lines)


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FATAL = ("simulation(s) aborted", "timestep too small", "singular matrix", "no such vector",
         "could not find a valid modelname", "unable to find definition")


def simulate(folder, text, timeout):
    """Run one deck; returns (cpu seconds, wall seconds). BenchError on failure."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        try:
            proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed") from None
        timer = threading.Timer(timeout, proc.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text(errors="replace")
    lowered = text.lower()
    fatal = next((word for word in FATAL if word in lowered), None)
    if wall >= timeout:
        raise BenchError(f"ngspice ran past {timeout:.0f} s and was stopped", cpu, wall)
    if proc.returncode != 0 or fatal:
        why = fatal or f"exit {proc.returncode}"
        raise BenchError(f"ngspice failed: {why} (see {(folder / 'run.log').relative_to(ROOT)})", cpu, wall)
    if not (folder / "en_fall.txt").is_file():
        raise BenchError("ngspice wrote no en_fall.txt", cpu, wall)
    return cpu, wall


# ---- Figures --------------------------------------------------------------------------

def figures(folder, vdd, reference=None):
    """Figures of one run; reference holds t_q and the period from the reference run."""
    return wave_figures(*spice.read_wrdata(folder / "en_fall.txt", 7), vdd, reference)


def launch_edge(clkr_up, when):
    """Index in clkr_up of the CLKR rising edge that launched a crossing at when (the
    last one before it, no more than RDY_LAUNCH_MAX earlier), or -1."""
    k = int(np.searchsorted(clkr_up, when)) - 1
    return k if k >= 0 and when - clkr_up[k] <= RDY_LAUNCH_MAX else -1


def rdy_figures(t, rdy, clkr_up, ana_down, fall, half):
    """RDY against its CLKR edges and EN's fall: the edge that samples EN low (the
    first after the fall, or either neighbour within EDGE_TOL), RDY rises after that
    sample, the fall on the edge after it, crossings away from any CLKR edge, and the
    width of every high pulse (rise to fall at VDD/2)."""
    rdy_up, rdy_down = clock.edges(t, rdy, half)
    found = {}
    first = int(np.searchsorted(clkr_up, fall))  # the first CLKR edge after EN's fall
    samples = {first}
    if first < len(clkr_up) and clkr_up[first] - fall < EDGE_TOL:
        samples.add(first + 1)
    if first > 0 and fall - clkr_up[first - 1] < EDGE_TOL:
        samples.add(first - 1)
    clear = ana_down[ana_down > fall]

    def at_clear(when):
        return len(clear) > 0 and 0 <= when - clear[0] <= RDY_LAUNCH_MAX

    off_edge = 0
    for when in np.concatenate((rdy_up, rdy_down)):
        if launch_edge(clkr_up, when) < 0 and not at_clear(when):
            off_edge += 1
    found["rdy_off_edge"] = off_edge

    # rises after EN's fall: from an edge up to the first that samples EN low is
    # allowed (the synchroniser has not seen the fall), from a later one is not
    late = rdy_up[rdy_up > fall]
    found["rdy_rise_after_sample"] = int(sum(launch_edge(clkr_up, r) > max(samples) for r in late))
    if len(late):
        k = launch_edge(clkr_up, late[0])
        found["rdy_late_rise_after_en_ns"] = (late[0] - fall) * 1e9
        found["rdy_late_rise_edge"] = k - first + 1 if k >= 0 else -1
        ends = rdy_down[rdy_down > late[0]]
        if len(ends):
            found["rdy_late_high_ns"] = (ends[0] - late[0]) * 1e9

    # every high pulse, rise to fall
    widths = []
    for rise in rdy_up:
        ends = rdy_down[rdy_down > rise]
        if len(ends):
            widths.append(ends[0] - rise)
    found["rdy_pulses"] = len(widths)
    if widths:
        found["rdy_shortest_ns"] = min(widths) * 1e9

    # the fall of RDY high at EN's fall or risen after it: on the edge after the
    # first EN-low sample, or at the clear
    high_at_fall = bool(np.interp(fall, t, rdy) > half)
    if high_at_fall or len(late):
        ends = rdy_down[rdy_down > (fall if high_at_fall else late[0])]
        if len(ends):
            k = launch_edge(clkr_up, ends[0])
            found["rdy_fall_after_en_ns"] = (ends[0] - fall) * 1e9
            found["rdy_fall_edge"] = k - first + 1 if k >= 0 else -1
            found["rdy_fall_wrong"] = int(k - 1 not in samples and not at_clear(ends[0]))
    return found


def wave_figures(t, clk, rdy, en, clkr, ana, clken, stop, vdd, reference=None):
    """Figures of one run's waveforms (see figures)."""
    half = vdd / 2
    en_up, en_down = clock.edges(t, en, half)
    if len(en_up) != 1 or len(en_down) != 1:
        raise BenchError(f"expected EN to rise once and fall once, saw {len(en_up)} and {len(en_down)}")
    fall = en_down[0]
    clkr_up, clkr_down = clock.edges(t, clkr, half)
    clk_up, _ = clock.edges(t, clk, half)
    rdy_up, _ = clock.edges(t, rdy, half)
    clken_up, _ = clock.edges(t, clken, half)
    stop_up, _ = clock.edges(t, stop, half)
    _, ana_down = clock.edges(t, ana, half)
    found = {"t_en_fall_us": fall * 1e6, "t_end_us": t[-1] * 1e6}
    if len(clken_up):
        qualify = clkr_up[clkr_up <= clken_up[0]][-1]
        found["clken_rose"] = 1
    elif reference is not None:
        qualify = clkr_up[np.argmin(np.abs(clkr_up - reference["t_q"]))]
        found["clken_rose"] = 0
    else:
        raise BenchError("CLKEN never rose: no qualifying edge")
    found["t_q_us"] = qualify * 1e6
    after = clkr_up[clkr_up > qualify]
    period = (after[0] - qualify) if len(after) else PERIOD
    found["clkr_period_ns"] = period * 1e9
    high = clkr_down[clkr_down > qualify]
    if len(high):
        found["clkr_high_ns"] = (high[0] - qualify) * 1e9
    if reference is not None:
        found["edge_shift_ps"] = (qualify - reference["t_q"]) * 1e12
    found["en_fall_vs_edge_ns"] = (fall - qualify) * 1e9
    found["rdy_rose"] = int(len(rdy_up) > 0)
    found["rdy_max_v"] = float(rdy[t > 1e-6].max())
    if len(rdy_up):
        found["rdy_rise_vs_edge_ns"] = (rdy_up[0] - qualify) * 1e9
    found["runts"] = clock.runts(t, clk, vdd, PERIOD)
    found["clk_edges_after_en"] = int(np.sum(clk_up > fall))
    found["rdy_edges_after_en"] = int(np.sum(rdy_up > fall))
    found |= rdy_figures(t, rdy, clkr_up, ana_down, fall, half)
    _, rdy_down = clock.edges(t, rdy, half)
    if len(rdy_up):
        ends = rdy_down[rdy_down > rdy_up[0]]
        if len(ends):
            found["rdy_first_high_ns"] = (ends[0] - rdy_up[0]) * 1e9
    later = clk_up[clk_up > fall]
    if len(later):
        found["last_clk_edge_after_en_ns"] = (later[-1] - fall) * 1e9
    stops = stop_up[stop_up > fall]
    if len(stops):
        found["stop_after_en_ns"] = (stops[0] - fall) * 1e9
    found["clk_end_low"] = int(clk[-1] < 0.1 * vdd)
    found["rdy_end_low"] = int(rdy[-1] < 0.1 * vdd)
    off = ana_down[ana_down > fall]
    found["ana_fell"] = int(len(off) > 0)
    if len(off):
        found["ana_off_after_en_ns"] = (off[0] - fall) * 1e9
    found["ana_end_low"] = int(ana[-1] < 0.1 * vdd)
    return found


def notes(found, vdd):
    """What the checks do not judge but a reader should see."""
    seen = []
    if not found["rdy_rose"] and found["rdy_max_v"] > 0.1 * vdd:
        seen.append(f"RDY glitch to {found['rdy_max_v']:.2f} V without crossing VDD/2")
    if not found["rdy_rose"] and found["clk_edges_after_en"]:
        seen.append(f"CLK released for {found['clk_edges_after_en']} cycle(s) with RDY never high")
    if found["rdy_edges_after_en"] and not found["rdy_rise_after_sample"]:
        edge = found.get("rdy_late_rise_edge", -1)
        where = ("on the CLKR edge before the fall" if edge == 0 else
                 "on the first CLKR edge after the fall, which samples EN low" if edge == 1 else
                 "on a CLKR edge next to the fall")
        high = (f", high for {found['rdy_late_high_ns']:.2f} ns" if "rdy_late_high_ns" in found else "")
        seen.append(f"RDY rose {found['rdy_late_rise_after_en_ns']:.2f} ns after EN fell, {where}{high}")
    return seen


def problems(found):
    wrong = []
    if found["runts"]:
        wrong.append(f"{found['runts']} runt(s) at CLK")
    if found["rdy_rise_after_sample"]:
        wrong.append(f"RDY rose {found['rdy_rise_after_sample']} time(s) on a CLKR edge after the one "
                     "that sampled EN low")
    if found["rdy_off_edge"]:
        wrong.append(f"RDY moved {found['rdy_off_edge']} time(s) away from a CLKR rising edge and the clear")
    if "rdy_shortest_ns" in found and found["rdy_shortest_ns"] < found["clkr_period_ns"] - PULSE_TOL * 1e9:
        wrong.append(f"short RDY pulse: high for {found['rdy_shortest_ns']:.2f} ns, under a CLKR period "
                     f"({found['clkr_period_ns']:.2f} ns)")
    if found.get("rdy_fall_wrong"):
        wrong.append(f"RDY fell {found['rdy_fall_after_en_ns']:.2f} ns after EN, on CLKR edge "
                     f"{found['rdy_fall_edge']} after it: not on the edge after the first EN-low sample")
    if found["clk_edges_after_en"] > MAX_CLK_AFTER:
        wrong.append(f"{found['clk_edges_after_en']} CLK rising edges after EN fell (at most {MAX_CLK_AFTER})")
    if not found["clk_end_low"]:
        wrong.append("CLK not low at the end")
    if not found["rdy_end_low"]:
        wrong.append("RDY not low at the end")
    if not found["ana_fell"]:
        wrong.append("ANAEN did not fall after EN")
    return wrong


# ---- One run ---------------------------------------------------------------------------

def reusable(folder, text, files):
    """The earlier run in folder, if it ran this very deck after every file that the
    deck includes last changed and finished without error; else None."""
    try:
        old = json.loads((folder / "result.json").read_text())
        ran = (folder / "run.sp").stat().st_mtime
        same = (folder / "run.sp").read_text() == text
    except (OSError, ValueError):
        return None
    inputs = [files[0], files[1], VVP, kit_cells(), ROOT / "cells" / "kobrel_top.spice",
              ROOT / "benches" / "ctrl_cosim.spice", ROOT / "benches" / "xtal16m.spice"]
    newer = [p for p in inputs if not p.is_file() or p.stat().st_mtime > ran]
    if not same or newer or "error" in old or "cpu_s" not in old \
            or not (folder / "en_fall.txt").is_file():
        return None
    if "finished" not in old:
        old["finished"] = datetime.datetime.fromtimestamp(
            (folder / "result.json").stat().st_mtime).isoformat(timespec="seconds")
    return old


def one(corner, phase, vdd, files, reference, timeout, reuse=False):
    """Run one phase; returns a result dict (never raises)."""
    kind, value, _ = PHASES[phase]
    folder = OUT / corner / phase
    result = {"corner": corner, "phase": phase, "folder": str(folder.relative_to(ROOT))}
    try:
        if kind == "rdy":
            en_fall_ns, t_fall_abs = value, FAR
        else:
            if reference is None:
                raise BenchError(f"no reference run ({REFERENCE}) at {corner} to place the fall")
            base = reference["t_q"] + CYCLES[kind] * reference["period"]
            # the kit's and2 that drives EN adds about 0.1 ns: measured per run
            en_fall_ns, t_fall_abs = NEVER_NS, base + value * 1e-9
            result["t_fall_abs_us"] = t_fall_abs * 1e6
        text = deck(corner, phase, files[0], files[1], en_fall_ns, t_fall_abs)
        result["deck_sha"] = hashlib.sha256(text.encode()).hexdigest()[:12]
        earlier = reusable(folder, text, files) if reuse else None
        if earlier:
            result["reused"] = earlier["finished"]
            cpu, wall = earlier["cpu_s"], earlier["wall_s"]
        else:
            cpu, wall = simulate(folder, text, timeout)
        result["cpu_s"], result["wall_s"] = cpu, wall
        result["finished"] = result.get("reused") or datetime.datetime.now().isoformat(timespec="seconds")
        found = figures(folder, vdd, reference)
        result["figures"] = found
        result["problems"] = problems(found)
        result["notes"] = notes(found, vdd)
    except BenchError as err:
        result["error"] = str(err.args[0])
        if len(err.args) == 3:
            result["cpu_s"], result["wall_s"] = err.args[1], err.args[2]
    except (OSError, ValueError, spice.SpiceError) as err:
        result["error"] = str(err)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


# ---- Record ----------------------------------------------------------------------------

def git(*args):
    try:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    except OSError:
        return ""


def cell(found, key, fmt):
    return format(found[key], fmt) if key in found else "-"


def verdict(result):
    if "error" in result:
        return "error: " + result["error"]
    if result.get("problems"):
        return "FAIL: " + "; ".join(result["problems"] + result.get("notes", []))
    if result.get("notes"):
        return "pass; seen: " + "; ".join(result["notes"])
    return "pass"


def record(path, args, corners, results, not_run, elapsed, command):
    commit = git("rev-parse", "--short", "HEAD")
    dirty = " (with uncommitted changes)" if git("status", "--porcelain", "--untracked-files=no") else ""
    vvp_sha = hashlib.sha256(VVP.read_bytes()).hexdigest()[:12] if VVP.is_file() else "missing"
    gates_sha = hashlib.sha256(GATES.read_bytes()).hexdigest()[:12] if GATES.is_file() else "missing"
    lines = [
        "# EN falling around the qualifying edge, logic as its gate netlist",
        "",
        f"Written by {ME} (`{command}`) on {datetime.date.today().isoformat()} at commit "
        f"{commit}{dirty}; this invocation took {elapsed / 60:.0f} min wall with at most {args.jobs} "
        "ngspice processes at once, one thread each"
        + (" (runs kept by --reuse ran earlier: see the list of runs at the end)"
           if any("reused" in r for r in results) else "")
        + ". Outside CI and signoff: this record closes no row by itself.",
        "",
        "## What was run",
        "",
        "- The whole macro on transistors (cells/kobrel_top.spice), its leaf blocks as signoff "
        "simulates them (kobrel_amp, kobrel_bias and kobrel_slicer extracted by Magic from "
        "build/gds, capacitance only; the others their schematics), taken through `signoff sim` "
        "of a generated one-bench configuration (build/en_fall_gates/capture_CORNER.toml), which "
        "also gives the corner's model header.",
        "- The crystal benches/xtal16m.spice started charge-neutral with 0.54 mA of motional "
        "current (as the enable bench), 50 fF on CLK and RDY, trapezoidal integration, 1 ns "
        f"maximum step; EN rises at 0.2 us, falls once and stays low; each run ends "
        f"{T_AFTER * 1e6:g} us after EN falls.",
        "- The logic as its gate netlist: build/logic/kobrel_ctrl_gates.v (written by yosys in "
        f"rtl/synth.tcl, sha256 {gates_sha}), compiled by Icarus with the kit's cell models "
        "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v and sky130_fd_sc_hd.v, "
        "defines FUNCTIONAL and UNIT_DELAY=#1 (functional models, 1 ns clock-to-Q on every "
        "flip-flop, no delay in the combinational cells; no USE_POWER_PINS), "
        f"into build/logic/kobrel_ctrl_gates.vvp (sha256 {vvp_sha}), run in d_cosim (ivlng) "
        "behind the bridges and kit buffers of benches/ctrl_cosim.spice. The first count of "
        "1,024 CLKR cycles runs whole: no fast-forward view.",
        f"- Supply {args.vdd:g} V at every corner (VDD and the host's supply). Corners: "
        + "; ".join(f"{name} = {describe(name)}" for name in corners) + ".",
        f"- The qualifying edge t_q is the CLKR rising edge on which CLKEN first rises. The "
        f"reference phase {REFERENCE} drops EN 10 ns after RDY rises (the enable bench's fall) "
        "and gives t_q and the CLKR period; the other phases drop EN at an absolute time, t_q "
        "or the next CLKR rising edge plus an offset. Up to the fall such a run is the reference "
        "run again, so its edges come at the same times; each run measures its own fall against "
        "its own CLKR edges (edge shift: its t_q less the reference's).",
        "- Judged per run: runts at CLK (kobrel.clock.runts against the 62.5 ns period: a pulse "
        "narrower than 40% of it, short of the rails, or a glitch; as benches/enable_post.py), "
        "RDY as the flop on CLKR rising that it leaves (rtl/kobrel_ctrl.sv): each RDY crossing "
        f"within {RDY_LAUNCH_MAX * 1e9:g} ns after a CLKR rising edge (or after ANAEN falls, the "
        "clear); no RDY rise on a CLKR edge after the one that first samples EN low (the first "
        f"after EN's fall, or either edge when EN falls within {EDGE_TOL * 1e9:g} ns of one); "
        "RDY, if high at EN's fall or risen after it, falling on the CLKR edge after that "
        f"sample (RDY fall edge 2: the second CLKR edge after EN's fall) or at the clear; no "
        f"RDY high pulse shorter than the CLKR period less {PULSE_TOL * 1e9:g} ns (shortest RDY "
        f"high). CLK rising after EN falls (at most "
        f"{MAX_CLK_AFTER}: the logic drops CLKEN on the third CLKR edge that samples EN low), CLK "
        "and RDY low at the end, ANAEN falling after EN. Shown, not judged: the highest RDY "
        "voltage after the first microsecond (RDY peak), and, in the verdict after 'seen:', an "
        "RDY rise after EN's fall from an edge up to the first that samples EN low (the "
        "synchroniser has not seen the fall yet; the pulse is then judged as any other), a "
        "glitch on RDY that stays under VDD/2 and CLK pulses in a run where RDY never rose.",
        "",
        "Phases (where EN's fall was aimed; the table gives where it landed, at EN's VDD/2 "
        "crossing against CLKR's):",
        "",
    ]
    for name in args.phase_list:
        lines.append(f"- {name}: {PHASES[name][2]}")
    errors = [r for r in results if "error" in r]
    failed = [r for r in results if r.get("problems") and "error" not in r]
    seen = [r for r in results if r.get("notes") and not r.get("problems") and "error" not in r]
    passed = len(results) - len(errors) - len(failed)
    lines += ["", "## Results", "",
              f"{len(results)} runs: {passed} pass, {len(failed)} fail, {len(errors)} could not be "
              f"judged (error), {len(not_run)} not run. Runs with something shown but not judged: "
              + (", ".join(f"{r['corner']}/{r['phase']}" for r in seen) or "none") + ".", ""]
    head = ("| corner | phase | EN fall vs t_q (ns) | edge shift (ps) | CLKEN rose | RDY rose | runts "
            "| CLK edges after EN | last CLK edge after EN (ns) | RDY edges after EN | RDY fall after EN (ns) "
            "| RDY fall edge | shortest RDY high (ns) | RDY peak (V) | STOP after EN (ns) "
            "| ANAEN off after EN (ns) | CLK, RDY low at end | CPU (s) | verdict |")
    lines += [head, "|" + "---|" * (head.count("|") - 1)]
    for result in results:
        found = result.get("figures", {})
        ends = ("-" if not found else
                ("yes" if found["clk_end_low"] and found["rdy_end_low"] else
                 f"CLK {'low' if found['clk_end_low'] else 'HIGH'}, RDY {'low' if found['rdy_end_low'] else 'HIGH'}"))
        lines.append("| " + " | ".join([
            result["corner"], result["phase"], cell(found, "en_fall_vs_edge_ns", ".2f"),
            cell(found, "edge_shift_ps", ".1f"), cell(found, "clken_rose", "d"), cell(found, "rdy_rose", "d"),
            cell(found, "runts", "d"), cell(found, "clk_edges_after_en", "d"),
            cell(found, "last_clk_edge_after_en_ns", ".1f"), cell(found, "rdy_edges_after_en", "d"),
            cell(found, "rdy_fall_after_en_ns", ".2f"), cell(found, "rdy_fall_edge", "d"),
            cell(found, "rdy_shortest_ns", ".2f"), cell(found, "rdy_max_v", ".3f"),
            cell(found, "stop_after_en_ns", ".1f"), cell(found, "ana_off_after_en_ns", ".1f"), ends,
            f"{result['cpu_s']:.0f}" if "cpu_s" in result else "-", verdict(result)]) + " |")
    for corner, phase, why in not_run:
        lines.append(f"| {corner} | {phase} | " + "- | " * 16 + f"not run: {why} |")
    lines += ["", "Per corner, from the reference run:", ""]
    for result in results:
        found = result.get("figures", {})
        if result["phase"] == REFERENCE and found:
            lines.append(f"- {result['corner']}: qualifying edge at {found['t_q_us']:.4f} us, CLKR period "
                         f"{found['clkr_period_ns']:.3f} ns, high for {cell(found, 'clkr_high_ns', '.2f')} ns "
                         f"after it, RDY {cell(found, 'rdy_rise_vs_edge_ns', '.2f')} ns after it.")
    lines += ["", "Runs (folders build/en_fall_gates/CORNER/PHASE, not kept in git; CPU and wall "
              "time of the ngspice process, Icarus inside it):", ""]
    for r in results:
        when = r.get("finished", "-")
        kept = (" (kept by --reuse: the same deck, every included file older than the run)"
                if "reused" in r else "")
        lines.append(f"- {r['corner']}/{r['phase']}: finished {when}, "
                     f"{r.get('cpu_s', 0):.0f} CPU s, {r.get('wall_s', 0) / 60:.1f} min wall{kept}")
    lines.append("")
    Path(path).write_text("\n".join(lines))


def describe(name):
    c = spice.corner(name)
    parts = [f"process {c['process']}", f"{c['temp']} C"]
    parts += [f"res {c[key]}" if key == "res" else f"cap {c[key]}" for key in ("res", "cap") if key in c]
    return ", ".join(parts)


# ---- Main ------------------------------------------------------------------------------

def main(argv):
    if argv[1:] == ["--capture"]:
        return capture_here()
    parser = argparse.ArgumentParser(description="EN falling around the qualifying edge, gate logic")
    parser.add_argument("corners", nargs="*", default=["tt"])
    parser.add_argument("--vdd", type=float, default=1.5, help="supply at every corner (V)")
    parser.add_argument("--phases", default=",".join(DEFAULT_PHASES),
                        help=f"comma-separated, from: {', '.join(PHASES)}")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once (at most {MAX_JOBS})")
    parser.add_argument("--budget-min", type=float, default=0,
                        help="start no run after this many minutes (0: no limit)")
    parser.add_argument("--timeout-min", type=float, default=120, help="stop a run after this long")
    parser.add_argument("--reuse", action="store_true",
                        help="keep an earlier run of the very same deck whose included files are older")
    parser.add_argument("--out", help="markdown record of the runs")
    args = parser.parse_args(argv[1:])
    command = "python3 " + " ".join([ME] + argv[1:])

    try:
        if not 1 <= args.jobs <= MAX_JOBS:
            raise BenchError(f"--jobs must be 1 to {MAX_JOBS}")
        if not 1.0 <= args.vdd <= 2.0:
            raise BenchError(f"--vdd {args.vdd:g} V is outside 1.0 to 2.0 V")
        args.phase_list = [p.strip() for p in args.phases.split(",") if p.strip()]
        unknown = [p for p in args.phase_list if p not in PHASES]
        if unknown or not args.phase_list:
            raise BenchError(f"unknown phase(s) {', '.join(unknown) or '(none)'} (known: {', '.join(PHASES)})")
        if REFERENCE not in args.phase_list:
            args.phase_list.insert(0, REFERENCE)
        for corner in args.corners:
            spice.corner(corner)
        for path in (VVP, GATES, DECK):
            if not path.is_file():
                raise BenchError(f"missing {path.relative_to(ROOT)}: run make en-fall-gates "
                                 "(it builds the logic views)")
        kit_cells()
        files = {}
        for corner in args.corners:
            files[corner] = capture(corner, args.vdd)
    except (BenchError, spice.SpiceError, ValueError) as err:
        print(f"en_fall_gates: error: {err.args[0]}", file=sys.stderr)
        return 1

    start = time.monotonic()
    timeout = args.timeout_min * 60
    # queue in priority order: each corner's reference first, then the phases of the
    # corners in the order given
    queue = [(c, REFERENCE) for c in args.corners]
    queue += [(c, p) for c in args.corners for p in args.phase_list if p != REFERENCE]
    references, results, not_run, running = {}, [], [], {}
    failed_reference = set()
    with ThreadPoolExecutor(args.jobs) as pool:
        while queue or running:
            while queue and len(running) < args.jobs:
                ready = [item for item in queue
                         if PHASES[item[1]][0] == "rdy" or item[0] in references or item[0] in failed_reference]
                if not ready:
                    break
                item = ready[0]
                queue.remove(item)
                corner, phase = item
                if args.budget_min and time.monotonic() - start > args.budget_min * 60:
                    not_run.append((corner, phase, f"time budget of {args.budget_min:g} min spent"))
                    continue
                if corner in failed_reference and PHASES[phase][0] != "rdy":
                    not_run.append((corner, phase, f"the reference run {REFERENCE} failed"))
                    continue
                print(f"en_fall_gates: start {corner} {phase}", flush=True)
                future = pool.submit(one, corner, phase, args.vdd, files[corner], references.get(corner),
                                     timeout, args.reuse)
                running[future] = item
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                corner, phase = running.pop(future)
                result = future.result()
                results.append(result)
                again = f", reused from {result['reused']}" if "reused" in result else ""
                print(f"en_fall_gates: {corner} {phase}: {verdict(result)}"
                      f" ({result.get('cpu_s', 0):.0f} CPU s{again})", flush=True)
                if phase == REFERENCE:
                    found = result.get("figures")
                    if found and "error" not in result:
                        references[corner] = {"t_q": found["t_q_us"] * 1e-6,
                                              "period": found["clkr_period_ns"] * 1e-9}
                    else:
                        failed_reference.add(corner)
    elapsed = time.monotonic() - start
    order = {(c, p): n for n, (c, p) in enumerate((c, p) for c in args.corners for p in args.phase_list)}
    results.sort(key=lambda r: order[(r["corner"], r["phase"])])

    status = 0
    for result in results:
        print(f"# {result['corner']} {result['phase']}: {result['folder']}")
        for name, value in result.get("figures", {}).items():
            print(f"{name} = {value:.6g}")
        if "cpu_s" in result:
            print(f"cpu_s = {result['cpu_s']:.1f}")
        if "error" in result or result.get("problems"):
            print(f"en_fall_gates: {result['corner']} {result['phase']}: {verdict(result)}", file=sys.stderr)
            status = 1
    for corner, phase, why in not_run:
        print(f"en_fall_gates: {corner} {phase}: not run: {why}", file=sys.stderr)
        status = 1
    if args.out:
        record(args.out, args, args.corners, results, not_run, elapsed, command)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/regulation.py  the regulated amplitude on transistors
# ----------------------------------------------------------------------------
"""Regulated runs: network (a) of benches/loopgain.py (bias, amplifier, slicer,
peak detector, comparator and the amplitude regulator kobrel_aac), its feedback
(kobrel_caps and the pin strays), the clock gate driving CLK into 50 fF, and a
crystal, in one transient to a settled amplitude (issue 13).

settled_run(): the crystal's Q divided by Q_SCALE (20) at the same Rm, C0 and load
frequency, started near the set amplitude: for a bench inside signoff (its
includes are $SIGNOFF_HEADER and $SIGNOFF_NETLIST).

Run as a script (`make regulation`, outside CI and make check): the same network
with the supported crystal at full Q, schematic cells (cells/) on the kit's
models of one corner, from about 0.25 V peak on XI to a settled amplitude:

    python3 benches/regulation.py [--corner tt] [--t-end SECONDS]
                                  [--out docs/regulation.md] [--plot docs/regulation_envelope.png]

It writes its run in build/regulation/CORNER and exits non-zero on any failure.
"""

import argparse
import datetime
import importlib.util
import json
import math
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kobrel import drive, loopgain, model, spice  # noqa: E402

# the loopgain bench's network (a), its operating-point strategy and its feedback
_spec = importlib.util.spec_from_file_location("loopgain_bench", ROOT / "benches" / "loopgain.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


class RegulationError(model.ModelError):
    """A run that cannot be measured; a ModelError, so that the model bench's own
    error handling reports it."""


# With Q/200 (the old amplitude bench) the envelope's crossover reaches the
# regulator's poles and the bench squegs (architecture, plan review P4); Q/20
# leaves the crossover 10 times lower and settles in tens of microseconds.
Q_SCALE = 20
# charge-neutral start near the set amplitude: a scratch run at tt from 0.65 mA
# reached 0.299 V on XI by 55 us, XI's mean still settling with about 10 us
ISTART = 0.65e-3  # A of motional current at t = 0
T_END = 70e-6  # s
WINDOW = 15e-6  # s: the settled test (ripple, DET) over the last 15 us
LAST = 5e-6  # s: amplitude, XO, drive and supply current over the last 5 us
STEP = 0.5e-9  # s: trapezoidal, 125 points a cycle, as the top bench
C_CLK = 50e-15  # F: the CLK pin's load, as the top bench's
MIN_AMPLITUDE = 0.02  # V: below this XI is taken not to oscillate
MIN_CYCLES = 10  # per-cycle amplitudes in the last window, at least

DECK = """\
* regulated amplitude on transistors: network (a) with the regulator, the caps and
* strays, the clock gate, and the crystal with its Q divided by {scale}
{includes}
{network_a}
{feedback}
* clock gate with its enable high (CLKEN and EN high, STOP low), CLK into 50 fF, so
* that the supply current is the macro's as the top bench measures it. The logic is
* not simulated here; in the top bench it is d_cosim, which draws no supply current
* either. ANA_EN, the sequencer's output, drives only gates in the macro: no static
* current, so it is left unloaded (the blocks' enables are tied high in network (a))
Xgate vdd 0 clkr vdd clk gateq vdd 0 anaen_gate kobrel_clkgate
Cclk clk 0 {c_clk:.6g}
* the minimum-off-time node WAIT sits at VDD while running (OFF low: its pull-up
* on, its drain off): without this first guess the operating point put WAIT and
* its res_xhigh_po at -1465 V, and the supply drew 16 mA
{gate_starts}
* crystal: Lm, Cm for Q/{scale}; Rm, C0 and the load frequency as supported;
* Vim, 0 V in series with Rm, reads the motional current (XI to XO)
Cm_reg xi motional {cm:.10g}
Lm_reg motional arm {lm:.10g}
Rm_reg arm im {rm:.6g}
Vim im xo 0
C0_reg xi xo {c0:.6g}
* charge-neutral start: {istart_ma:.4g} mA through Lm at the operating point, then
* zero, so the crystal starts with that motional current and no charge on XI or XO
Istart motional arm pwl(0 {istart:.6g} 10p 0)
* trapezoidal: gear damps the crystal (tool notes)
.options method=trap
.control
set num_threads=1
save v(xi) v(xo) v(det) i(Vsupply) i(Vim)
tran {step:.6g} {t_end:.6g} 0 {step:.6g}
set filetype=binary
write regulation.raw v(xi) v(xo) v(det) i(Vsupply) i(Vim)
.endc
.end
"""
RAW_VECTORS = ("time", "v(xi)", "v(xo)", "v(det)", "i(vsupply)", "i(vim)")


@dataclass
class Settled:
    amplitude_v: float  # mean per-cycle XI amplitude over the last 5 us
    ripple_pct: float  # (max - min) / mean of the per-cycle amplitude over the window
    xo_min_v: float  # lowest XO over the last 5 us
    xi_mean_v: float  # XI's time average over the last 5 us
    drive_w: float  # Rm mean(i_m^2) over the last 5 us
    i_supply_a: float  # mean supply current over the last 5 us
    freq_hz: float  # over the last 5 us
    det_low: int  # 1 if DET was below VDD/2 at any time in the window
    t_end: float
    envelope_t: np.ndarray = field(repr=False)  # s: middle of each cycle
    envelope_a: np.ndarray = field(repr=False)  # V: half XI's peak-to-peak in that cycle


# ---- Post-processing (pure functions, tested on made-up waveforms) -------------

def _extreme(t, v, k, sign):
    """Vertex of the parabola through samples k-1, k, k+1 (sign +1 a maximum)."""
    if k == 0 or k == v.size - 1:
        return v[k]
    x = t[k - 1:k + 2] - t[k]
    y = v[k - 1:k + 2]
    a, b, c = np.polyfit(x, y, 2)
    if sign * a >= 0:  # not a proper peak: keep the sample
        return v[k]
    return c - b * b / (4 * a)


def _local_mean(t, v, period):
    """v averaged over one period centred on each sample (trapezoidal integral)."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    lo = np.clip(t - period / 2, t[0], t[-1])
    hi = np.clip(t + period / 2, t[0], t[-1])
    span = hi - lo
    return (np.interp(hi, t, integral) - np.interp(lo, t, integral)) / np.where(span > 0, span, 1)


def _rising(t, v):
    """Times where v crosses zero upwards, linearly interpolated."""
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def cycles(t, v):
    """Per-cycle (t_mid, amplitude, mean) of an oscillation: cycles run between
    rising crossings of v through its one-period moving mean, so a drifting mean
    (XI's falls by about 0.8 A as the amplifier conducts for less of each cycle)
    does not lose cycles; the amplitude is half the peak-to-peak in the cycle, the
    peaks refined by a parabola through the three samples around each."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 8:
        raise RegulationError("the waveform must be two 1-D arrays of one length, 8 samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise RegulationError("the waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise RegulationError("time is not strictly increasing")
    # a first period from crossings of the median over the last quarter (the
    # settled part, where the mean has stopped moving)
    tail = t >= t[0] + 0.75 * (t[-1] - t[0])
    rough = _rising(t[tail], v[tail] - np.median(v[tail]))
    if rough.size < 3:
        raise RegulationError("XI does not oscillate: fewer than 3 rising crossings in the "
                              "last quarter of the run")
    period = (rough[-1] - rough[0]) / (rough.size - 1)
    cross = _rising(t, v - _local_mean(t, v, period))
    # a ripple at a crossing must not split a cycle: at least half a period apart
    keep = [cross[0]]
    for c in cross[1:]:
        if c - keep[-1] > period / 2:
            keep.append(c)
    cross = np.array(keep)
    if cross.size < 3:
        raise RegulationError("XI does not oscillate: fewer than 2 whole cycles")
    index = np.searchsorted(t, cross)
    mids, amps, means = [], [], []
    for a, b in zip(index[:-1], index[1:]):
        if b - a < 4:
            continue
        seg_t, seg_v = t[a:b], v[a:b]
        top = _extreme(t, v, a + int(np.argmax(seg_v)), +1)
        bottom = _extreme(t, v, a + int(np.argmin(seg_v)), -1)
        mids.append((seg_t[0] + seg_t[-1]) / 2)
        amps.append((top - bottom) / 2)
        means.append(np.trapezoid(seg_v, seg_t) / (seg_t[-1] - seg_t[0]))
    return np.array(mids), np.array(amps), np.array(means)


def _time_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop]."""
    tt, vv = drive._window(t, start, stop, v)
    return float(np.trapezoid(vv, tt) / (stop - start))


def measure(t, xi, xo, im, isupply, det, rm, vdd, window=WINDOW, last=LAST, f_nominal=None):
    """Figures of a settled run (see Settled) from its waveforms: isupply is the
    current into the circuit from the supply (positive), im the motional current.
    Raises RegulationError when XI does not oscillate."""
    t = np.asarray(t, dtype=float)
    if t.size < 8 or not t[-1] - t[0] >= window >= last > 0:
        raise RegulationError(f"the run ({(t[-1] - t[0]) * 1e6 if t.size else 0:.3g} us) is "
                              f"shorter than the {window * 1e6:.3g} us window")
    env_t, env_a, _ = cycles(t, xi)
    end = t[-1]
    in_window = env_t >= end - window
    in_last = env_t >= end - last
    if np.count_nonzero(in_window) < MIN_CYCLES or np.count_nonzero(in_last) < 2:
        raise RegulationError(f"XI does not oscillate: {np.count_nonzero(in_window)} cycles in "
                              f"the last {window * 1e6:.3g} us")
    amplitude = float(np.mean(env_a[in_last]))
    if not amplitude >= MIN_AMPLITUDE:
        raise RegulationError(f"XI does not oscillate: {amplitude * 1e3:.3g} mV peak over the "
                              f"last {last * 1e6:.3g} us, under {MIN_AMPLITUDE * 1e3:g} mV")
    span = env_a[in_window]
    ripple = float((span.max() - span.min()) / np.mean(span) * 100)
    xs = _rising(t[t >= end - last], np.asarray(xi, float)[t >= end - last]
                 - _time_mean(t, xi, end - last, end))
    freq = float((xs.size - 1) / (xs[-1] - xs[0])) if xs.size >= 3 else float("nan")
    if f_nominal is not None and not abs(freq / f_nominal - 1) < 0.05:
        raise RegulationError(f"XI oscillates at {freq * 1e-6:.6g} MHz, not near "
                              f"{f_nominal * 1e-6:.6g} MHz")
    _, xo_last = drive._window(t, end - last, end, xo)
    _, det_win = drive._window(t, end - window, end, det)
    return Settled(
        amplitude_v=amplitude,
        ripple_pct=ripple,
        xo_min_v=float(xo_last.min()),
        xi_mean_v=_time_mean(t, xi, end - last, end),
        drive_w=drive.drive_level(t, np.asarray(im, float) * rm, rm, end - last, end),
        i_supply_a=_time_mean(t, isupply, end - last, end),
        freq_hz=freq,
        det_low=int(det_win.min() < vdd / 2),
        t_end=float(end),
        envelope_t=env_t,
        envelope_a=env_a,
    )


def settling_time(env_t, env_a, final, tolerance=0.01):
    """The time after which every per-cycle amplitude stays within tolerance of
    final; None if the last cycle is outside it."""
    outside = np.nonzero(np.abs(np.asarray(env_a) / final - 1) > tolerance)[0]
    if outside.size == 0:
        return float(env_t[0])
    if outside[-1] == len(env_a) - 1:
        return None
    return float(env_t[outside[-1] + 1])


# ---- Simulation -------------------------------------------------------------

def read_raw(path, names=RAW_VECTORS):
    """Vectors of an ngspice binary raw file of real data, in the order of names."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"missing simulation output {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spice.SpiceError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    count = points = None
    variables = []
    for n, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise spice.SpiceError(f"{path}: complex data, expected real")
        elif line.startswith("Variables:"):
            variables = [row.split()[1].lower() for row in header[n + 1:n + 1 + count]]
    if count is None or points is None or len(variables) != count:
        raise spice.SpiceError(f"{path}: unreadable raw header")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size < count * points:
        raise spice.SpiceError(f"{path}: {values.size} values, expected {count * points}")
    table = values[:count * points].reshape(points, count)
    missing = [name for name in names if name not in variables]
    if missing:
        raise spice.SpiceError(f"{path}: no vector {', '.join(missing)} (has {', '.join(variables)})")
    return [table[:, variables.index(name)].copy() for name in names]


def _gate_starts(includes):
    """.nodeset lines for the clock gate's WAIT node, its resistor's segments if
    drawn, and the node below the resistor, all at VDD while running."""
    nodes = ["WAIT", "WAIT_DRAIN"]
    for path in includes:
        text = Path(path).read_text()
        if ".subckt kobrel_clkgate" in text.lower():
            nodes += spice.resistor_chain(text, "kobrel_clkgate", "WAIT")
    return "".join(f".nodeset v(xgate.{node.lower()})={{vdd}}\n" for node in nodes)


def check_op(log, vdd, margin=0.5):
    """Every node voltage of the transient's initial solution within the rails
    (by margin): res_xhigh_po can give a false operating point of hundreds of volts."""
    table = log.split("Initial Transient Solution", 1)
    if len(table) < 2:
        raise RegulationError("the log has no initial transient solution to check")
    bad, rows = [], 0
    for line in table[1].splitlines():
        fields = line.split()
        if not fields:
            if rows:
                break  # the table ends at its first blank line after the rows
            continue
        try:
            value = float(fields[1]) if len(fields) == 2 else None
        except ValueError:
            value = None
        if value is None:
            if rows:
                break
            continue  # the table's headings
        rows += 1
        if "#branch" not in fields[0] and not -margin <= value <= vdd + margin:
            bad.append(f"{fields[0]} = {value:.4g} V")
    if not rows:
        raise RegulationError("the log's initial transient solution has no node voltages")
    if bad:
        raise RegulationError("false operating point: " + ", ".join(bad[:5]))


def _deck(network_a, feedback, crystal, includes, q_scale, istart, t_end):
    lm, cm, _ = model.scaled_crystal(crystal, q_scale)
    return DECK.format(includes="\n".join(f".include {p}" for p in includes),
                       network_a=network_a.strip(), feedback=feedback.strip(),
                       scale=f"{q_scale:g}", cm=cm, lm=lm, rm=crystal.rm, c0=crystal.c0,
                       istart=istart, istart_ma=istart * 1e3, c_clk=C_CLK, step=STEP,
                       t_end=t_end, gate_starts=_gate_starts(includes).strip())


def _run(network_a, feedback, crystal, folder, includes, vdd, q_scale, istart, t_end,
         window=WINDOW, last=LAST, timeout=7200, simulate=True):
    for path in includes:
        if not Path(path).is_file():
            raise RegulationError(f"missing include {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if simulate:
        (folder / "regulation.raw").unlink(missing_ok=True)
        deck = _deck(network_a, feedback, crystal, includes, q_scale, istart, t_end)
        log = spice.run(deck, folder, name="regulation", timeout=timeout)
    else:
        log = (folder / "regulation.log").read_text()
    check_op(log, vdd)
    t, xi, xo, det, i_vsupply, i_m = read_raw(folder / "regulation.raw")
    if not t[-1] >= t_end * (1 - 1e-6):
        raise RegulationError(f"the transient stopped at {t[-1] * 1e6:.4g} us, before "
                              f"{t_end * 1e6:.4g} us")
    # the source's branch current flows into its + terminal: the supply delivers -i
    return measure(t, xi, xo, i_m, -i_vsupply, det, crystal.rm, vdd, window=window, last=last,
                   f_nominal=crystal.fl)


def settled_run(network_a, feedback, crystal, folder, includes, vdd, q_scale=Q_SCALE,
                t_end=T_END, istart=ISTART):
    """Network (a) (loopgain.py's AMPLIFIER and strategy, the regulator included),
    its feedback, the clock gate into 50 fF and the crystal with its Q divided by
    q_scale, from istart to t_end; the figures of the last WINDOW (Settled).
    At slow (1.5 V, -40 C) 70 us was not enough: the envelope still rose 1 mV in
    its last 5 us (ripple 1.14 %, drift included), so t_end can be given."""
    return _run(network_a, feedback, crystal, folder, includes, vdd, q_scale, istart, t_end)


# ---- make regulation: the supported crystal at full Q ---------------------------

OUT = ROOT / "build" / "regulation"
CELLS = ("bias", "amp", "caps", "slicer", "peakdet", "cmp", "aac", "clkgate")
# about 0.25 V peak on XI: the motional current per volt of XI is the same as with
# Q/20 (same Rm and loads): 0.1 mA gave 41 mV at tt in the wake-up record
FULL_ISTART = 0.6e-3  # A
# picked from a 20 us trial at tt (1.1 to 1.8 min of wall time): the envelope rose
# from 0.245 to 0.254 V between 4 and 20 us at about 0.5 mV/us, falling, so about
# 0.1 ms to reach 0.3 V; then a loop crossing over at 5 to 8 krad/s comes within 1%
# in about 4.6 / (5 to 8 krad/s) = 0.6 to 0.9 ms; 1 ms at about 2 min of wall time
# per 20 us is about 100 min, the most this first cut could afford
FULL_T_END = 1.0e-3  # s
FULL_WINDOW = 100e-6  # s: ripple over the last 100 us


def _git_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, text=True, capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" (with uncommitted changes)" if dirty.strip() else "")


def full_run(corner, t_end, folder, simulate=True):
    """The script's run: schematic cells on this corner's models, full-Q crystal."""
    table = spice.corner(corner)
    vdd = float(table["vdd"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    cells = [ROOT / "cells" / f"kobrel_{name}.spice" for name in CELLS]
    for path in cells:
        if not path.is_file():
            raise RegulationError(f"missing cell {path}")
    netlist = "\n".join(path.read_text() for path in cells)
    network_a = bench.AMPLIFIER + bench.strategy(netlist)
    crystal = loopgain.read_crystal()
    feedback = bench.FEEDBACK.format(cstray=crystal.cstray)
    return _run(network_a, feedback, crystal, folder, [header, *cells], vdd, 1, FULL_ISTART,
                t_end, window=min(FULL_WINDOW, t_end / 2), last=LAST, timeout=6 * 3600,
                simulate=simulate)


def plot(path, result, settle, corner, model_envelope=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.5, 3.2), dpi=80)
    axis.plot(result.envelope_t * 1e6, result.envelope_a * 1e3, lw=0.8,
              label=f"XI, transistors ({corner})")
    if model_envelope is not None:
        axis.plot(result.envelope_t * 1e6,
                  np.array([model_envelope(x) for x in result.envelope_t]) * 1e3, "--", lw=0.8,
                  label="model")
    for k in (0.99, 1.01):
        axis.axhline(result.amplitude_v * k * 1e3, color="grey", lw=0.5, ls=":")
    if settle is not None:
        axis.axvline(settle * 1e6, color="grey", lw=0.5, ls="--", label="within 1%")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("XI amplitude (mV peak)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def record(path, corner, command, seconds, commit, t_end, result=None, settle=None,
           error=None, model_given=False, reused=None):
    """Markdown record of one run, a failure included."""
    lines = ["# Kobrel regulated amplitude with the supported crystal", "",
             f"Written by benches/regulation.py (`{command}`), run of "
             f"{datetime.date.today().isoformat()} at git commit {commit}: "
             f"{seconds / 60:.1f} min of wall time for the one ngspice process "
             "(its .lib load included), sharing the machine with other runs."
             + (f" This record was written again by `--reuse` on "
                f"{datetime.date.today().isoformat()} at commit {reused}: the same "
                "run's output measured again, not simulated again." if reused else ""), "",
             f"What ran: network (a) of benches/loopgain.py (bias, amplifier, slicer, peak "
             f"detector, comparator and the amplitude regulator kobrel_aac, every enable "
             f"high), kobrel_caps and the 2 pF pin strays, the clock gate enabled driving CLK "
             f"into 50 fF; the blocks as their schematics (cells/), not extracted; corner "
             f"{corner} (kit models as kobrel/spice.py's header writes them). The crystal is "
             "the supported one of benches/xtal16m.spice at full Q, its arm written out with "
             "a 0 V source in series with Rm, started charge-neutral with "
             f"{FULL_ISTART * 1e3:g} mA of motional current; trapezoidal integration, "
             f"{STEP * 1e9:g} ns steps, {t_end * 1e6:g} us. The logic is not simulated (in "
             "the top bench it is d_cosim and draws no supply current).", "",
             "The run's length (1 ms by default) was picked from a 20 us trial at tt: the "
             "envelope rose from 0.245 to 0.254 V between 4 and 20 us at about 0.5 mV/us, so "
             "about 0.1 ms to reach 0.3 V, then about 4.6 / (5 to 8 krad/s) = 0.6 to 0.9 ms "
             "for a loop crossing over there to come within 1%.", "",
             "The envelope is half XI's peak-to-peak in each cycle. Settled amplitude, lowest "
             "XO, drive level and supply current are over the last 5 us; the ripple is "
             "(max - min) / mean of the envelope over the last "
             f"{min(FULL_WINDOW, t_end / 2) * 1e6:g} us, drift included; the settling time "
             "is when the envelope enters 1% of the settled amplitude for good.", ""]
    if error:
        lines += [f"**The run failed:** {error}", ""]
    if result is not None:
        start = float(np.mean(result.envelope_a[:16]))
        rows = [
            ("XI amplitude in the first 1 us (V peak)", f"{start:.4g}"),
            ("settled XI amplitude (V peak)", f"{result.amplitude_v:.4g}"),
            ("settling time to within 1% (us)",
             f"{settle * 1e6:.4g}" if settle is not None else "not settled within the run"),
            ("ripple over the last window (%)", f"{result.ripple_pct:.3g}"),
            ("XI mean (V)", f"{result.xi_mean_v:.4g}"),
            ("lowest XO (V)", f"{result.xo_min_v:.4g}"),
            ("drive level (uW)", f"{result.drive_w * 1e6:.4g}"),
            ("supply current (uA)", f"{result.i_supply_a * 1e6:.4g}"),
            # trapezoidal integration at step h turns w into (2 / h) atan(w h / 2): at 0.5 ns
            # a 16 MHz resonance runs 211 ppm slow, less where the simulator took shorter steps
            ("frequency offset from 16 MHz as simulated (ppm; trapezoidal integration at "
             f"steps of up to {STEP * 1e9:g} ns lowers it by up to "
             f"{(1 - math.atan(math.pi * 16e6 * STEP) / (math.pi * 16e6 * STEP)) * 1e6:.0f} ppm"
             ", so it is not the crystal's frequency)",
             f"{(result.freq_hz / 16e6 - 1) * 1e6:.4g}"),
            ("DET low in the window", f"{result.det_low}"),
        ]
        lines += ["| figure | value |", "|---|---|"] + [f"| {a} | {b} |" for a, b in rows]
        lines += ["", "![XI envelope](regulation_envelope.png)", ""]
    lines.append("The plot draws the model's envelope beside the transistors' when the script "
                 "is given one (its model_envelope argument); "
                 + ("this run was given one." if model_given else "this run was not."))
    lines.append("")
    Path(path).write_text("\n".join(lines))


def model_curve(npz, t0, a0, t1, steps=20000):
    """The model's regulated envelope, dA/dt = sigma(A) A, from (t0, a0) to t1: sigma(A)
    tabulated by the model bench (model_inputs.npz: sigma_a, sigma_per_s; the
    regulator's static law, no lag), interpolated in log A; Heun steps. A callable t -> A."""
    data = np.load(npz)
    if "sigma_a" not in data or "sigma_per_s" not in data:
        raise ValueError(f"{npz} holds no sigma_a and sigma_per_s: run the model bench first")
    log_a, rate = np.log(data["sigma_a"]), data["sigma_per_s"]
    if not log_a[0] <= np.log(a0) <= log_a[-1]:
        raise ValueError(f"the run starts at {a0:.4g} V, outside the model's table "
                         f"({data['sigma_a'][0]:.3g} to {data['sigma_a'][-1]:.3g} V)")

    def slope(a):
        return np.interp(np.log(a), log_a, rate) * a

    times = np.linspace(t0, t1, steps + 1)
    amps = np.empty_like(times)
    amps[0] = a0
    h = times[1] - times[0]
    for n in range(steps):
        k1 = slope(amps[n])
        k2 = slope(amps[n] + h * k1)
        amps[n + 1] = amps[n] + h * (k1 + k2) / 2
    return lambda t: float(np.interp(t, times, amps))


def main(argv, model_envelope=None):
    parser = argparse.ArgumentParser(description="regulated amplitude, supported crystal")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--t-end", type=float, default=FULL_T_END, help="seconds")
    parser.add_argument("--out", help="markdown record of the run")
    parser.add_argument("--plot", help="PNG of the envelope")
    parser.add_argument("--model", help="the model bench's model_inputs.npz at this corner: "
                        "its regulated envelope is drawn beside the transistors'")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the last run's build/regulation/CORNER/regulation.raw "
                             "again, no simulation (its wall time and commit kept)")
    args = parser.parse_args(argv[1:])
    try:
        spice.corner(args.corner)
    except spice.SpiceError as err:
        print(f"regulation: error: {err}", file=sys.stderr)
        return 1
    if not args.t_end >= 20e-6:
        print(f"regulation: error: --t-end {args.t_end:g} s is under 20 us", file=sys.stderr)
        return 1
    command = "python3 benches/regulation.py " + " ".join(argv[1:])
    folder = OUT / args.corner
    result = settle = error = None
    # the checkout's commit before this script writes its plot or record
    commit, start, seconds = _git_commit(), time.monotonic(), 0.0
    here = commit
    try:
        if args.reuse:
            # the simulated run's own facts, written when its simulation ended
            facts = json.loads((folder / "run.json").read_text())
            command, commit, seconds = facts["command"], facts["commit"], facts["seconds"]
            args.t_end = facts["t_end"]
        else:
            (folder / "run.json").unlink(missing_ok=True)
        result = full_run(args.corner, args.t_end, folder, simulate=not args.reuse)
        if not args.reuse:
            seconds = time.monotonic() - start
            (folder / "run.json").write_text(json.dumps(
                {"command": command, "commit": commit, "seconds": seconds, "t_end": args.t_end,
                 "date": datetime.date.today().isoformat()}))
        settle = settling_time(result.envelope_t, result.envelope_a, result.amplitude_v)
        if args.model:
            model_envelope = model_curve(args.model, result.envelope_t[0],
                                         result.envelope_a[0], result.envelope_t[-1])
    except (OSError, ValueError, KeyError, loopgain.LoopGainError, spice.SpiceError) as err:
        error = str(err)
        if not args.reuse:
            seconds = time.monotonic() - start
    if result is not None:
        np.savez(OUT / args.corner / "envelope.npz", t=result.envelope_t, a=result.envelope_a)
        print(f"# regulation {args.corner}: {OUT / args.corner}")
        for name in ("amplitude_v", "ripple_pct", "xo_min_v", "xi_mean_v", "drive_w",
                     "i_supply_a", "freq_hz", "det_low", "t_end"):
            print(f"{name} = {getattr(result, name):.6g}")
        print(f"settle_us = {settle * 1e6:.6g}" if settle is not None else "settle_us = nan")
        print(f"wall_min = {seconds / 60:.4g}")
        if args.plot:
            plot(args.plot, result, settle, args.corner, model_envelope)
    if args.out:
        record(args.out, args.corner, command, seconds, commit, args.t_end, result, settle,
               error, model_given=model_envelope is not None,
               reused=here if args.reuse else None)
    if error:
        print(f"regulation: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

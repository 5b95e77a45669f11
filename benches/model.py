#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/model.py  the oscillator model fed by this corner's block simulations
# ----------------------------------------------------------------------------
"""Command bench: one corner a run, every simulation through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR; nothing is shared with other benches or cached.

Network (a) is the loopgain bench's: bias, amplifier, slicer, peak detector and
comparator, enabled. The model's inputs, each a block simulation at this corner:
  1. ylow: the y-parameters of network (a) at 1 MHz, each port held at its
     operating point, turned into conductances and capacitances (kobrel.model.lumped),
     and the MIM capacitors of kobrel_caps;
  2. large: the current that the amplifier (with its bias) sinks from XO on a grid
     of XI and XO voltages (DC): the large-signal characteristic; then, XI low, one
     XO sweep for each share of I_b sourced into ibamp: the load's change;
  3. detector: the detector's threshold on a 16 MHz envelope at XI rising at 8 and
     at 16 mV/us, extrapolated to zero rate, with the real bias and amplifier.
The model's references, on transistors at the same corner:
  4. probe: Re(Zc) and the loop gain from the return-ratio probe at f0, as the
     loopgain bench runs it (row model_rneg);
  5. amplitude: network (a) with the regulator, the caps, strays, the clock gate into
     50 fF and a crystal of Q / 20, to a settled envelope (benches/regulation.py); run
     by the bench "amplitude" (`model.py amplitude`), which repeats 1, 2, 3 and 7 and
     prints the model's settled figures (model_*) beside the transistors' run-mode
     figures (rows model_amplitude, amplitude_window, detector_margin, drive_level,
     xo_min, amplitude_ripple, run_current_regulated).
And the noise:
  6. noise: the circuit side's noise emf across XI-XO at f0 from .noise (default
     solver), each kind of kit poly resistor checked to make its 4kTR and given a
     thermal-noise stand-in where it makes none, as a noise factor F against 4kTRm.
     It runs before the start-up time: F sets the start of the growth,
     (1 + F Rm / (Rneg - Rm)) kT / Lm (kobrel.model.start_variance), and the bench
     prints the F it used and the start (start_noise_factor, v_start_uv). Then
     Leeson's form on the same F, an estimate. The bench "amplitude" gives F at the
     settled bias with the regulator's own devices at their settled current (its trough
     hold held at DC by a source through 1 H, found by a DC sweep: regulator_noise),
     beside F with an ideal current in their place.

The amplitude regulator (kobrel_aac):
  7. forced: its static law I_inj(A), XI forced by a staircase of 16 MHz amplitudes
     with no crystal (forced_law), and tau_reg from it; the set amplitude where
     I_inj = I_b / 2 (set_amplitude, also the bench "aacset" alone);
  8. mean: tau_m, XI's mean self-bias time constant after a small step of an ideal
     current into ibamp (bias, amplifier, caps; no crystal);
  9. probe_inj0, probe_inj1: the return-ratio probe at I_inj(A_ss) -+ 10 % of I_b,
     the small-signal dsigma/dI_inj, a cross-check of the model's.
The amplitude loop's margin (row regulation_margin) is the model's, with the real
crystal: L(s) = (w_c / s) / ((1 + s tau_reg) (1 + s tau_m)).

Stated, not simulated here: the DC settle, taken as the 10 us bound of row
dc_settle (measured 2.8 to 3.7 us), read from the configuration so that it follows
the row; the whole-macro transient that measures it takes minutes a corner, and
it is under 1 % of the start-up time.
"""

import importlib.util
import re
import sys
import tomllib
import types
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kobrel import command, loopgain, model, spice  # noqa: E402

_BENCH = command.Bench("model")
fail, setting, number = _BENCH.fail, _BENCH.setting, _BENCH.number

# the loopgain bench's network (a), its operating-point strategy and network (b)
_spec = importlib.util.spec_from_file_location("loopgain_bench", ROOT / "benches" / "loopgain.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
# the regulated transistor run (a crystal of Q / 20 to a settled envelope)
_spec = importlib.util.spec_from_file_location("regulation_bench", ROOT / "benches" / "regulation.py")
regulation = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(regulation)

CAPS = "Xcaps xi xo 0 kobrel_caps\n"
# the model's small-signal amplifier: y-parameters at 1 MHz, 16 times below f0,
# where every device is quasi-static, turned into conductances and capacitances
F_LOW = 1e6
# the large-signal characteristic: XI and XO each swept over the rails and 0.5 V
# beyond (XO bottoms out below ground at the fast corner), in 50 mV steps: the
# cubic surface through them gave the steady amplitude within 0.01 % of a 20 mV
# grid's at tt (0.5702 V both), at a sixth of its 5 minutes
SWEEP_STEP = 0.05  # V
SWEEP_MARGIN = 0.5  # V
# the load's change with I_inj: shares of I_b up to 0.95 (at I_b the load's diode
# would carry nothing and ibamp would be held by the bias's sink alone); the model
# interpolates linearly between them and holds the last beyond
LOAD_SHARES = (0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95)

LARGE = """\
* large-signal characteristic: XI and XO held, each swept; the bias and the
* amplifier alone, since the other blocks on XI draw no DC from XO
{includes}
Vsupply vdd 0 {vdd}
Xbias    vdd 0 vdd ib_bias ibdet ibcmp biasok kobrel_bias
* I_b, the bias's sink, flows from ibamp through Vi_bias; Iinj stands in for the
* regulator, at rest (0 A) for the characteristic
Vi_bias  ibamp ib_bias 0
Iinj     vdd ibamp dc 0
Xamp     vdd 0 xi xo ibamp vdd biasok       kobrel_amp
{strategy}
Rhold_xi xi hold_xi 1e12
Vhold_xi hold_xi 0 dc 0
Rhold_xo xo hold_xo 1e12
Vhold_xo hold_xo 0 dc 0
.control
set num_threads=1
op
let v_xi_op = v(xi)
let v_xo_op = v(xo)
let i_supply_op = -i(Vsupply)
let i_bias_op = i(Vi_bias)
echo "large_v_xi = $&v_xi_op"
echo "large_v_xo = $&v_xo_op"
echo "large_i_supply = $&i_supply_op"
echo "large_i_bias = $&i_bias_op"
set i_bias = $&i_bias_op
alter Vhold_xi dc = v_xi_op
alter Vhold_xo dc = v_xo_op
alter Rhold_xi = 1e-3
alter Rhold_xo = 1e-3
dc Vhold_xo {low} {high} {step} Vhold_xi {low} {high} {step}
wrdata large.txt i(Vhold_xo)
* the load's change with I_inj into ibamp: XI at the sweep's low end, NMOS off;
* one XO sweep for each share of I_b, appended to load.txt
alter Vhold_xi dc = {low}
set appendwrite
foreach share {shares}
  let inj = $share * $i_bias
  alter Iinj dc = inj
  dc Vhold_xo {low} {high} {step}
  wrdata load.txt i(Vhold_xo)
end
.endc
.end
"""

DETECTOR = """\
* detector threshold: the real bias and amplifier, a 16 MHz sine through C1 on XI
{includes}
Vsupply vdd 0 {vdd}
Xbias    vdd 0 vdd ibamp ibdet ibcmp biasok kobrel_bias
Xamp     vdd 0 xi xo ibamp vdd biasok       kobrel_amp
Xpeakdet vdd 0 xi vpk vref ibdet vdd        kobrel_peakdet
Xcmp     vdd 0 vpk vref ibcmp det vdd       kobrel_cmp
Cxo xo 0 {c2:.6g}
* 100 mV held from 1 to 4 us, then up at {rate_mv} mV/us
Venvelope envelope 0 pwl(0 0 1u 0.1 4u 0.1 {t_end:.6g} {top:.6g})
Bdrive drive 0 v = v(envelope)*sin(2*3.141592653589793*{f0:.10g}*time)
Cdrive drive xi {c1:.6g}
.control
set num_threads=1
save v(det) v(envelope) v(xi)
tran 2n {t_end:.6g} 0 2n
linearize v(det) v(envelope) v(xi)
let step = time[1] - time[0]
let xi = v(xi)
let xihold = xi[floor(3u/step),floor(4u/step)]
let xiac = xihold - mean(xihold)
let xigain = sqrt(2*mean(xiac*xiac))/0.1
let amp = xigain*v(envelope)
let high = v(det) gt ({vdd}/2)
let rest = vecmax(high[floor(2u/step),floor(4u/step)])
echo "det_rest_at_100mv = $&rest"
let up = amp + 1e4*(1 - high)
let first = vecmin(up[floor(4u/step),length(up)-1])
echo "det_threshold = $&first"
.endc
.end
"""
# the detector lags the envelope by about 0.7 us, so a ramp reads the threshold
# high by the rate times the lag (design log row 38): two runs, at 8 and 16 mV/us,
# extrapolated to zero rate (2 x slow - fast), as the detector bench does
DET_RATES = (8e3, 16e3)  # V/s
DET_TOP = 0.3  # V of envelope at the end


NOISE = """\
* phase-noise estimate: open-circuit noise emf of the circuit side across XI-XO,
* the motional arm removed (C0 kept)
{includes}
{network_a}
{feedback}
Cmodel_c0 xi xo {c0:.6g}
* the noise analysis's input: a current across the arm's terminals, no DC
Imodel_in xi xo dc 0 ac 1
{checks}
{standins}
* the default solver: KLU breaks .noise (tool-notes.md)
.option sparse
.control
set num_threads=1
op
{check_values}
noise v(xi,xo) Imodel_in lin 2 {f0:.10g} {f1:.10g}
setplot noise1
let emf = onoise_spectrum[0]
echo "noise_emf = $&emf"
{check_noise}
.endc
.end
"""
PN_OFFSET = 1e3  # Hz
POLY = re.compile(r"sky130_fd_pr__res_x?high_po\w*$", re.I)


def instances(network_a):
    """{instance: (cell, [nets])} of the X lines of network (a)."""
    found = {}
    for line in spice.logical_lines(network_a):
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            found[fields[0].lower()] = (fields[-1], [net.lower() for net in fields[1:-1]])
    return found


def poly_resistors(netlist, network_a):
    """Every kit poly resistor of network (a)'s cells: (name, node, node, kind), nodes
    as the top level names them (a port's net, or instance.node inside the cell), kind
    the model and its parameters."""
    lines = spice.logical_lines(netlist)
    found = []
    for instance, (cell, nets) in instances(network_a).items():
        first, end, ports = spice.subckt_span(lines, cell)
        if len(ports) != len(nets):
            raise model.ModelError(f"{instance} connects {len(nets)} nets to {cell}'s "
                                   f"{len(ports)} ports")
        outside = dict(zip(ports, nets))
        for line in lines[first + 1:end]:
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            words = [word for word in fields[1:] if "=" not in word]
            if not words or not POLY.match(words[-1]):
                continue
            if len(words) != 4:
                raise model.ModelError(f"{cell}: poly resistor {fields[0]} has "
                                       f"{len(words) - 1} nodes, not 3")
            params = " ".join(sorted(word.lower() for word in fields[1:] if "=" in word))
            nodes = [outside.get(node.lower(), f"{instance}.{node.lower()}")
                     for node in words[:2]]
            found.append((f"{instance}.{fields[0].lower()}", nodes[0], nodes[1],
                          f"{words[-1]} {params}"))
    return found


CHECK = """\
* each kind of kit poly resistor alone, carrying 1 uA: its value, and whether
* .noise gives it its 4kTR
{includes}
{lines}
.option sparse
.control
set num_threads=1
op
{values}
{noises}
.endc
.end
"""


def resistor_kinds(kinds, folder, includes, temp):
    """{kind: (ohms, makes_noise)}: a lone instance of each kind at this corner."""
    kinds = sorted(kinds)
    lines, values, noises = [], [], []
    for n, kind in enumerate(kinds):
        cell, params = kind.split(" ", 1) if " " in kind else (kind, "")
        lines.append(f"Icheck{n} 0 check{n} dc 1u ac 1\n"
                     f"Xcheck{n} check{n} 0 0 {cell} {params}")
        values.append(f"let r{n} = v(check{n}) / 1u\necho \"check{n}_ohm = $&r{n}\"")
        # at 1 kHz, below the corner of the resistor's own capacitance to its body;
        # the n-th noise analysis writes plot noise(2n+1)
        noises.append(f"noise v(check{n}) Icheck{n} lin 2 1e3 1.001e3\n"
                      f"setplot noise{2 * n + 1}\nlet s{n} = onoise_spectrum[0]\n"
                      f"echo \"check{n}_noise = $&s{n}\"")
    deck = CHECK.format(includes="\n".join(f".include {p}" for p in includes),
                        lines="\n".join(lines), values="\n".join(values),
                        noises="\n".join(noises))
    found = spice.figures(spice.run(deck, folder, name="check"))
    kelvin = temp + 273.15
    result = {}
    for n, kind in enumerate(kinds):
        for name in (f"check{n}_ohm", f"check{n}_noise"):
            if name not in found:
                raise model.ModelError(f"the resistor check printed no {name}")
        ohms = found[f"check{n}_ohm"]
        if not ohms > 0:
            raise model.ModelError(f"{kind} reads {ohms:.4g} ohm at 1 uA")
        share = found[f"check{n}_noise"] ** 2 / (4 * model.K_BOLTZMANN * kelvin * ohms)
        if 0.8 < share < 1.25:
            result[kind] = (ohms, True)
        elif share < 0.05:
            result[kind] = (ohms, False)
        else:
            raise model.ModelError(f"{kind} makes {share:.2f} of its 4kTR in .noise: neither "
                                   "its own noise nor none")
    return result


def circuit_noise(netlist, network_a, feedback, c0, f0, folder, includes, temp, op_values=""):
    """Noise emf density (V^2/Hz) of the circuit side across XI-XO at f0, the number of
    poly resistors given a thermal-noise stand-in and of poly resistors, and the run's
    figures (op_values: control lines after the operating point that print more).

    The kit's poly resistors carry a voltage-dependent body expression, which ngspice
    treats as noiseless (tool notes, SKY130). A resistor whose kind makes no noise
    gets a stand-in: a linear resistor of its value, shorted by a 0 V source, whose
    short-circuit noise current (4kT/R) a current-controlled source copies across
    the resistor's nodes. It adds the noise and nothing else to the circuit.
    """
    resistors = poly_resistors(netlist, network_a)
    if not resistors:
        raise model.ModelError("network (a) has no poly resistor: the noise check has nothing "
                               "to check")
    kinds = resistor_kinds({kind for *_, kind in resistors}, folder / "check", includes, temp)
    standins = []
    for n, (name, a, b, kind) in enumerate(resistors):
        ohms, noisy = kinds[kind]
        if not noisy:
            standins.append(f"* thermal noise of {name}\n"
                            f"Rnoise{n} noise{n} 0 {ohms:.6g}\nVnoise{n} noise{n} 0 0\n"
                            f"Fnoise{n} {a} {b} Vnoise{n} 1")
    deck = NOISE.format(includes="\n".join(f".include {p}" for p in includes),
                        network_a=network_a.strip(), feedback=feedback.strip(), c0=c0,
                        f0=f0, f1=f0 * 1.000001, checks="", standins="\n".join(standins),
                        check_values=op_values, check_noise="")
    found = spice.figures(spice.run(deck, folder, name="noise"))
    if "noise_emf" not in found:
        raise model.ModelError("the noise run printed no noise_emf")
    return found["noise_emf"] ** 2, len(standins), len(resistors), found


def detector_threshold(folder, includes, vdd, f0, c1, c2):
    """The detector's threshold, peak volts at XI, on a rising envelope at zero rate."""
    readings = []
    for rate in DET_RATES:
        t_end = 4e-6 + (DET_TOP - 0.1) / rate
        deck = DETECTOR.format(includes="\n".join(f".include {p}" for p in includes),
                               vdd=f"{vdd:.6g}", f0=f0, c1=c1, c2=c2, t_end=t_end, top=DET_TOP,
                               rate_mv=f"{rate * 1e-3:g}")
        name = f"detector_{rate * 1e-3:g}"
        found = spice.figures(spice.run(deck, folder, name=name))
        if "det_threshold" not in found or "det_rest_at_100mv" not in found:
            raise model.ModelError(f"the detector run {name} printed no threshold")
        if found["det_rest_at_100mv"] != 0:
            raise model.ModelError("DET is high with 100 mV on XI")
        if not 0.1 < found["det_threshold"] < DET_TOP:
            raise model.ModelError(f"DET never rose up to {DET_TOP * 1e3:.0f} mV on the envelope")
        readings.append(found["det_threshold"])
    slow, fast = readings
    return 2 * slow - fast


def first_harmonic(time, volts, start, end):
    """(amplitude, frequency) of the fundamental of volts over whole cycles in [start, end]."""
    keep = (time >= start) & (time <= end)
    t, v = time[keep], volts[keep]
    v = v - v.mean()
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if rising.size < 3:
        raise model.ModelError(f"XI does not oscillate between {start * 1e6:.3g} and "
                               f"{end * 1e6:.3g} us")
    # crossings by linear interpolation, then whole cycles from the first to the last
    cross = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    freq = (cross.size - 1) / (cross[-1] - cross[0])
    span = (t >= cross[0]) & (t < cross[-1])
    ts, vs = t[span], v[span]
    w = 2 * np.pi * freq
    dt = np.gradient(ts)
    a = 2 * np.sum(vs * np.cos(w * ts) * dt) / (cross[-1] - cross[0])
    b = 2 * np.sum(vs * np.sin(w * ts) * dt) / (cross[-1] - cross[0])
    return float(np.hypot(a, b)), float(freq)








# ---- The regulator's static law: XI forced, no crystal --------------------------

FORCED = """\
* the amplitude regulator's static law: XI forced through {c_drive_pf:g} pF from a 16 MHz sine
* whose amplitude steps up as a staircase; XO loaded by a {c2_pf:g} pF stand-in for C2
{includes}
Vsupply vdd 0 {vdd}
Xbias    vdd 0 vdd ib_bias ibdet ibcmp biasok kobrel_bias
Xamp     vdd 0 xi xo ibamp vdd biasok       kobrel_amp
Xslicer  vdd 0 xi clkr vdd biasok           kobrel_slicer
Xpeakdet vdd 0 xi vpk vref ibdet vdd        kobrel_peakdet
Xcmp     vdd 0 vpk vref ibcmp det vdd       kobrel_cmp
Xaac     vdd 0 xi ibdet ib_aac vdd          kobrel_aac
* I_b: the bias's sink, from ibamp; I_inj: the regulator's current into ibamp
Vi_bias  ibamp ib_bias 0
Vi_inj   ib_aac ibamp 0
{strategy}
Cxo xo 0 {c2:.6g}
Vlevel level 0 pwl({pwl})
Bdrive drive 0 v = v(level)*sin(2*3.141592653589793*{f0:.10g}*time)
Cdrive drive xi {c_drive:.6g}
.control
set num_threads=1
save v(xi) v(ibamp) i(Vi_bias) i(Vi_inj)
* at rest: the regulator's current with no drive, the law at zero amplitude
op
let i_rest = i(Vi_inj)
echo "forced_i_rest = $&i_rest"
tran {step:.6g} {t_end:.6g} 0 {step:.6g}
linearize v(xi) v(ibamp) i(Vi_bias) i(Vi_inj)
wrdata forced.txt v(xi) v(ibamp) i(Vi_bias) i(Vi_inj)
.endc
.end
"""
FORCED_C = 18e-12  # F: C2's stand-in on XO and the drive's coupling capacitor on XI, as C1
FORCED_F0 = 16e6  # Hz
# the staircase: XI from 0.02 to 0.40 V in 20 mV steps: the regulator's law settles
# (half its current) at 0.25 to 0.28 V at every corner and over mismatch, and the
# settled amplitude lies at 0.25 to 0.35 V; beyond the last step the model holds the
# law flat (0.50 V took 5 steps more, a fifth of the run, design log row 85). The
# low end reaches the planted fault's law, which acts from a small amplitude. The
# source's amplitude is XI's over FORCED_GAIN, XI's amplitude against the source's
# (1.03 at tt, 0.94 at slow in the first forced runs); XI's amplitude itself is measured
FORCED_XI = np.arange(0.02, 0.4001, 0.02)  # V
FORCED_GAIN = 1.03
FORCED_FIRST = 2e-6  # s: the first step, held longer, lets the operating point settle
FORCED_HOLD = 3e-6  # s each step: nearly four of the regulator's time constants at slow (0.82 us
# in the CI run of c6c7492, where I_inj moved at most 1.04 % of I_b over a step's last window,
# law_settle_pct, over 30 mismatch samples); with 1.5 us the law lagged the staircase by up
# to 9 % of I_b at slow
FORCED_EDGE = 10e-9  # s: each step's ramp
FORCED_WINDOW = 0.5e-6  # s: 8 whole cycles at each step's end, where it is measured
FORCED_TSTEP = 2e-9  # s: 31 points a cycle, as the detector run


class ForcedLaw(NamedTuple):
    amplitude: np.ndarray  # V: XI's first harmonic at each step's end
    injected: np.ndarray  # A: the regulator's current into ibamp (I_inj)
    bias: np.ndarray  # A: the bias's sink (I_b)
    xi_mean: np.ndarray  # V
    tau_reg: float  # s: 63 % time of v(ibamp) at the step nearest the set amplitude
    settle_pct: float  # largest change of I_inj over a step's last window, % of I_b
    rest: float  # A: I_inj at the operating point, no drive: the law at A = 0


def forced_law(includes, vdd, folder, strategy=None):
    """The regulator's static law from a forced-XI run: bias, amplifier (XO on 18 pF),
    slicer, detector, comparator and kobrel_aac, XI driven through 18 pF by a staircase
    of 16 MHz amplitudes. strategy: the operating-point lines (default: the loopgain
    bench's, from the netlist, the last of includes)."""
    folder = Path(folder)
    if strategy is None:
        strategy = bench.strategy(Path(includes[-1]).read_text())
    starts = FORCED_FIRST + FORCED_HOLD * np.arange(FORCED_XI.size)
    ends = starts + FORCED_HOLD
    levels = FORCED_XI / FORCED_GAIN
    points = [(0.0, levels[0])]
    for k in range(1, levels.size):
        points += [(starts[k], levels[k - 1]), (starts[k] + FORCED_EDGE, levels[k])]
    deck = FORCED.format(includes="\n".join(f".include {p}" for p in includes),
                         vdd=f"{vdd:.6g}", strategy=strategy.strip(), c2=FORCED_C,
                         c2_pf=FORCED_C * 1e12, c_drive=FORCED_C, c_drive_pf=FORCED_C * 1e12,
                         f0=FORCED_F0, step=FORCED_TSTEP, t_end=ends[-1],
                         pwl=" ".join(f"{t:.6g} {v:.6g}" for t, v in points))
    (folder / "forced.txt").unlink(missing_ok=True)
    found = spice.figures(spice.run(deck, folder, name="forced"))
    if "forced_i_rest" not in found:
        raise model.ModelError("the forced run printed no forced_i_rest")
    time, xi, ibamp, bias, injected = spice.read_wrdata(folder / "forced.txt", 4)
    amplitude, inj, sink, mean, drift = [], [], [], [], []
    for end in ends:
        window = (time >= end - FORCED_WINDOW) & (time <= end)
        before = (time >= end - 2 * FORCED_WINDOW) & (time < end - FORCED_WINDOW)
        amplitude.append(first_harmonic(time, xi, end - FORCED_WINDOW, end)[0])
        inj.append(injected[window].mean())
        sink.append(bias[window].mean())
        mean.append(xi[window].mean())
        drift.append(abs(injected[window].mean() - injected[before].mean()))
    amplitude, inj, sink = np.array(amplitude), np.array(inj), np.array(sink)
    if np.any(np.diff(amplitude) <= 0):
        raise model.ModelError("XI's amplitude does not rise at every step of the forced run")
    if not np.all(sink > 0):
        raise model.ModelError("the bias sinks no current from ibamp in the forced run")
    # tau_reg at the step whose final I_inj lies nearest I_b / 2, the set amplitude
    k = int(np.argmin(abs(inj - sink / 2)))
    if k == 0:
        raise model.ModelError("the regulator already sources I_b / 2 at the first step")
    tau = step_time_constant(time, cycle_mean(time, ibamp, 1 / FORCED_F0), starts[k], ends[k],
                             FORCED_WINDOW / 2) - 1 / (2 * FORCED_F0)
    return ForcedLaw(amplitude, inj, sink, np.array(mean), float(tau),
                     float(100 * max(drift) / sink.mean()), found["forced_i_rest"])


def set_amplitude(law):
    """The XI amplitude at which I_inj = I_b / 2 (the amplifier at half its full current),
    straight between the law's steps."""
    return model.law_amplitude(law.amplitude, law.injected, law.bias.mean() / 2)


def injection_law(law):
    """The model's law: I_inj(A) - I_rest, the forced steps from (0, 0). Network (a)'s
    y-parameters already hold the regulator's current at rest (7 pA at slow, 0.07 nA at tt,
    22 nA at fast in the CI run of c6c7492, behind its dead zone; the characteristic,
    without the regulator, does not), so the model injects what
    the regulator adds to it; k_reg(A) = 1 at a small amplitude, as the probe's."""
    return model.injection_law(np.concatenate([[0.0], law.amplitude]),
                               np.concatenate([[0.0], np.maximum(law.injected - law.rest, 0)]))


def cycle_mean(time, values, period):
    """The mean of values over the last period before each time (the first period's
    points over what they have)."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    back = np.interp(time - period, time, integral)
    span = np.minimum(period, time - time[0])
    span[span == 0] = np.inf
    return np.where(np.isfinite(span), (integral - back) / span, values)


def step_time_constant(time, values, start, end, window):
    """The 63 % time of values after a step at start: the first time after start at which
    the change from values(start) reaches 1 - 1/e of the change to the mean over the
    last window before end."""
    initial = float(np.interp(start, time, values))
    final = float(values[(time >= end - window) & (time <= end)].mean())
    change = final - initial
    if not abs(change) > 0:
        raise model.ModelError(f"no change after the step at {start * 1e6:.4g} us")
    after = (time >= start) & (time <= end)
    reached = np.nonzero((values[after] - initial) / change >= 1 - np.exp(-1))[0]
    if not reached.size:
        raise model.ModelError(f"the step at {start * 1e6:.4g} us never reaches 63 %")
    t, v = time[after], (values[after] - initial) / change
    n = int(reached[0])
    if n == 0:
        return 0.0
    level = 1 - np.exp(-1)
    return float(t[n - 1] + (level - v[n - 1]) * (t[n] - t[n - 1]) / (v[n] - v[n - 1]) - start)


# ---- XI's mean: the self-bias time constant ------------------------------------

MEAN = """\
* XI's mean self-bias time constant: bias, amplifier, caps and strays, no crystal;
* a small step of an ideal DC current into ibamp
{includes}
Vsupply vdd 0 {vdd}
Xbias    vdd 0 vdd ibamp ibdet ibcmp biasok kobrel_bias
Xamp     vdd 0 xi xo ibamp vdd biasok       kobrel_amp
{feedback}
{strategy}
Iinj vdd ibamp pwl(0 {i0:.6g} {t_step:.6g} {i0:.6g} {t_edge:.6g} {i1:.6g})
.control
set num_threads=1
save v(xi)
tran {tstep:.6g} {t_end:.6g} 0 {tstep:.6g}
linearize v(xi)
wrdata mean.txt v(xi)
.endc
.end
"""
MEAN_STEP = 0.05  # share of I_b: a small step
MEAN_START = 2e-6  # s
MEAN_LENGTH = 60e-6  # s after the step: a Q/20 crystal run settled XI's mean over about 10 us
MEAN_TSTEP = 10e-9  # s: no 16 MHz here


def mean_time_constant(includes, vdd, folder, feedback, strategy, i_inj, i_bias):
    """tau_m: the 63 % time of XI's DC after I_inj steps from i_inj by MEAN_STEP of I_b."""
    folder = Path(folder)
    t_end = MEAN_START + MEAN_LENGTH
    deck = MEAN.format(includes="\n".join(f".include {p}" for p in includes), vdd=f"{vdd:.6g}",
                       feedback=feedback.strip(), strategy=without_slicer(strategy).strip(),
                       i0=i_inj, i1=i_inj + MEAN_STEP * i_bias, t_step=MEAN_START,
                       t_edge=MEAN_START + 1e-9, tstep=MEAN_TSTEP, t_end=t_end)
    (folder / "mean.txt").unlink(missing_ok=True)
    spice.run(deck, folder, name="mean")
    time, xi = spice.read_wrdata(folder / "mean.txt", 1)
    # settled: the last 5 us move under 2 % of the whole change
    last = xi[time >= t_end - 5e-6]
    change = last.mean() - np.interp(MEAN_START, time, xi)
    if not abs(change) > 1e-6 or abs(last[-1] - last[0]) > 0.02 * abs(change):
        raise model.ModelError(f"XI's mean moved {change * 1e3:.4g} mV and had not settled "
                               f"{MEAN_LENGTH * 1e6:.3g} us after the step")
    return step_time_constant(time, xi, MEAN_START, t_end, 5e-6), change


def row_bound(path, name, key):
    """A bound of a row of a configuration: the value the model states it uses."""
    for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
        if row.get("name") == name and key in row:
            return float(row[key])
    fail(f"{path} has no row {name} with {key}")


def large_signal(strategy, folder, includes, vdd):
    """The current that the amplifier sinks from XO on a grid of XI and XO voltages, and
    with XI low the same for each share of I_b sourced into ibamp (LOAD_SHARES)."""
    low, high = -SWEEP_MARGIN, vdd + SWEEP_MARGIN
    deck = LARGE.format(includes="\n".join(f".include {p}" for p in includes),
                        strategy=strategy.strip(), vdd=f"{vdd:.6g}", low=f"{low:.6g}",
                        high=f"{high:.6g}", step=f"{SWEEP_STEP:g}",
                        shares=" ".join(f"{share:g}" for share in LOAD_SHARES))
    for name in ("large.txt", "load.txt"):
        (folder / name).unlink(missing_ok=True)
    log = spice.run(deck, folder, name="large")
    found = spice.figures(log)
    for name in ("large_v_xi", "large_v_xo", "large_i_supply", "large_i_bias"):
        if name not in found:
            raise model.ModelError(f"the large-signal run printed no {name}")
    for name in ("large_v_xi", "large_v_xo"):
        if not 0 <= found[name] <= vdd:
            raise model.ModelError(f"{name} = {found[name]:.4g} V lies outside the rails: a false "
                                   "operating point")
    if not found["large_i_bias"] > 0:
        raise model.ModelError(f"the bias sinks {found['large_i_bias']:.4g} A from ibamp")
    inner, branch = spice.read_wrdata(folder / "large.txt", 1)
    # XO is the inner sweep: its values restart for each XI
    restart = np.nonzero(np.diff(inner) < 0)[0]
    size = int(restart[0]) + 1 if restart.size else inner.size
    if inner.size % size:
        raise model.ModelError(f"the large-signal sweep wrote {inner.size} points, not a whole "
                               f"number of {size}-point XO sweeps")
    vd = inner[:size]
    vg = low + SWEEP_STEP * np.arange(inner.size // size)
    if abs(vg[-1] - high) > SWEEP_STEP / 2:
        raise model.ModelError(f"the XI sweep ends at {vg[-1]:.4g} V, not {high:.4g} V")
    # the source's branch current flows into its + terminal: the amplifier sinks the opposite
    sink = -branch.reshape(vg.size, size)
    drain, loads = spice.read_wrdata(folder / "load.txt", 1)
    if drain.size != size * len(LOAD_SHARES) or \
            not np.allclose(drain.reshape(len(LOAD_SHARES), size), vd[None], atol=1e-9):
        raise model.ModelError(f"the load sweeps wrote {drain.size} points, not "
                               f"{len(LOAD_SHARES)} sweeps of the {size} XO voltages")
    injected = np.array(LOAD_SHARES) * found["large_i_bias"]
    change = model.load_change(vd, injected, -loads.reshape(len(LOAD_SHARES), size))
    return vg, vd, sink, found, change


def inputs(network_a, strategy, folder, includes, vdd, crystal):
    """Simulations 1 and 2: the lumped amplifier, C1, C2, C0, the DC characteristic and
    the load's change with a current into ibamp."""
    done = loopgain.measure(network_a, CAPS, folder / "ylow", (F_LOW, F_LOW * 1.2),
                            includes, rails=(0.0, vdd), points=3)
    yb = done.yb[0]
    w_low = 2 * np.pi * done.freq[0]
    # kobrel_caps: shunt parts of its two-port, and any coupling XI-XO
    c1 = np.imag(yb[0, 0] + yb[0, 1]) / w_low + crystal.cstray
    c2 = np.imag(yb[1, 1] + yb[1, 0]) / w_low + crystal.cstray
    c0 = crystal.c0 - np.imag(yb[0, 1]) / w_low
    vg, vd, sink, op, change = large_signal(without_slicer(strategy), folder / "large",
                                            includes, vdd)
    current = model.characteristic(vg, vd, sink, op["large_v_xi"], op["large_v_xo"])
    return done, c1, c2, c0, (vg, vd, sink, op), current, change


def without_slicer(strategy):
    """The operating-point lines without the slicer's nodes, for decks without it."""
    return "\n".join(line for line in strategy.splitlines() if "xslicer." not in line)


# ---- The amplitude loop ------------------------------------------------------

# dsigma/dI_inj from the model's describing function at I_inj +- 5 % of I_b; the
# probe's small-signal cross-check at +- 10 % of I_b, where Re(Zc) moves by some
# percent, well above the probe's resolution
DI_MODEL = 0.05
DI_PROBE = 0.10


def within_law(amplitude, law):
    """amplitude, if the forced law's table holds it (beyond it the law is held flat)."""
    if not law.amplitude[0] <= amplitude <= law.amplitude[-1]:
        raise model.ModelError(f"the settled amplitude {amplitude:.4g} V lies outside the forced "
                               f"law's {law.amplitude[0]:.3g} to {law.amplitude[-1]:.3g} V")
    return amplitude


def injected_line(amps):
    """An ideal DC current into ibamp: a current source is noiseless in .noise."""
    if amps < 0:
        raise model.ModelError(f"an injected current of {amps:.4g} A: below the regulator's "
                               "current at rest")
    return f"\nIinjected vdd ibamp dc {amps:.6g}\n"


# ---- The regulator's own noise at its settled current ---------------------------

# the trough hold (xaac.th) is held at DC only, through an inductor: 1e8 ohm at f0
# against the 1 pF hold's 10 kohm, so at f0 the node is the regulator's own
HOLD_L = 1.0  # H
# the hold's DC sweep: over the rails in 20 mV, then in 1 mV across the two points that
# bracket the target (the regulator's current moves about 0.6 % of I_b a mV at tt; each
# point takes about 0.2 s, so one sweep in 1 mV over the rails took 6.7 minutes)
HOLD_STEPS = (20e-3, 1e-3)  # V
HOLD_TOLERANCE = 0.02  # share of the target: the noise run's own current against it
HOLD = """\
* the regulator's current into ibamp (through Vi_inj) against its trough hold's DC
{includes}
{network_a}
{feedback}
{hold}
.option sparse
.control
set num_threads=1
dc Vhold {start:.6g} {stop:.6g} {step:g}
wrdata hold.txt i(Vi_inj)
.endc
.end
"""


def with_regulator_ammeter(netlist, network_a):
    """network (a) with the regulator's IBAMP port through a 0 V ammeter, Vi_inj (current
    from the regulator into ibamp), and the regulator's instance name."""
    _, _, ports = spice.subckt_span(spice.logical_lines(netlist), "kobrel_aac")
    if "ibamp" not in ports or "vdd" not in ports:
        raise model.ModelError(f"kobrel_aac has ports {' '.join(ports)}: no IBAMP or VDD")
    lines, count = [], 0
    for line in network_a.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "kobrel_aac":
            if len(fields) != len(ports) + 2 or fields[1 + ports.index("ibamp")] != "ibamp":
                raise model.ModelError(f"network (a)'s regulator is not on ibamp: {line!r}")
            fields[1 + ports.index("ibamp")] = "ib_aac"
            instance, count = fields[0].lower(), count + 1
            line = " ".join(fields)
        lines.append(line)
    if count != 1:
        raise model.ModelError(f"network (a) holds kobrel_aac {count} times, not once")
    return "\n".join(lines) + "\nVi_inj ib_aac ibamp 0\n", instance


def hold_lines(instance, volts):
    """The regulator's trough hold held at volts through HOLD_L."""
    return f"Vhold hold 0 dc {volts:.6g}\nLhold hold {instance}.th {HOLD_L:g}\n"


def hold_voltage(volts, amps, target):
    """The hold voltage at which the regulator sources target, straight between the
    sweep's points; the current must fall as the hold rises (a lower trough, more
    current) and cross target once."""
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if volts.size < 2 or volts.shape != amps.shape or np.any(np.diff(volts) <= 0):
        raise model.ModelError("the hold sweep needs two or more points at rising voltages")
    above = amps >= target
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if np.any(~above[:-1] & above[1:]) or crossings.size != 1:
        raise model.ModelError(f"the regulator's current does not cross {target * 1e6:.4g} uA "
                               f"once, falling, over the hold's {volts[0]:.3g} to "
                               f"{volts[-1]:.3g} V (it spans {amps.min() * 1e6:.4g} to "
                               f"{amps.max() * 1e6:.4g} uA)")
    k = int(crossings[0])
    return float(volts[k] + (target - amps[k]) * (volts[k + 1] - volts[k])
                 / (amps[k + 1] - amps[k]))


def regulator_noise(netlist, network_a, feedback, c0, f0, folder, includes, temp, vdd, target):
    """Noise emf density (V^2/Hz) across XI-XO at f0 with the regulator's own devices
    sourcing target into ibamp: its trough hold held at the DC voltage found by a sweep,
    free at f0; and that voltage and the current of the noise run's operating point."""
    folder = Path(folder)
    network, instance = with_regulator_ammeter(netlist, network_a)
    start, stop = 0.0, vdd
    for n, step in enumerate(HOLD_STEPS):
        deck = HOLD.format(includes="\n".join(f".include {p}" for p in includes),
                           network_a=network.strip(), feedback=feedback.strip(),
                           hold=hold_lines(instance, 0).strip(), start=start, stop=stop,
                           step=step)
        run = folder / f"hold{n}"
        (run / "hold.txt").unlink(missing_ok=True)
        spice.run(deck, run, name="hold")
        volts, amps = spice.read_wrdata(run / "hold.txt", 1)
        v_hold = hold_voltage(volts, amps, target)
        start, stop = v_hold - step, v_hold + step
    emf, _, _, found = circuit_noise(netlist, network + hold_lines(instance, v_hold), feedback,
                                     c0, f0, folder / "noise_reg", includes, temp,
                                     op_values='let i_hold = i(Vi_inj)\necho "i_hold = $&i_hold"')
    if "i_hold" not in found:
        raise model.ModelError("the regulator's noise run printed no i_hold")
    if abs(found["i_hold"] / target - 1) > HOLD_TOLERANCE:
        raise model.ModelError(f"with its hold at {v_hold:.4g} V the regulator sources "
                               f"{found['i_hold'] * 1e6:.4g} uA, not {target * 1e6:.4g} uA")
    return emf, v_hold, found["i_hold"]


def transistor_amplitude(network_a, feedback, crystal, folder, includes, vdd):
    """The transistors' settled run: network (a) with the regulator, the caps and strays,
    the clock gate into 50 fF and the crystal with its Q divided by 20, run until its
    envelope has settled (benches/regulation.py settled_run). With Q / 200 the
    envelope's crossover reached the regulator's poles (architecture, plan review P4)."""
    return regulation.settled_run(network_a, feedback, crystal, folder, includes, vdd)


def amplitude_part(reg, crystal, c1, c2, c0, current, change, law, setting_):
    """Row model_amplitude: the model's settled amplitude and its orbit, drive and noise
    at the settled bias, against the transistors'."""
    netlist, network_a, feedback, folder, includes, vdd, temp = setting_
    a_ss = within_law(model.steady_amplitude(reg.k_of, reg.k_crit, 1e-3, 1.5), law)
    i_ss = reg.law(a_ss)  # beyond the regulator's current at rest
    xi_per_amp = model.xi_per_motional_amp(model.scale_active(reg.y0, reg.k_crit), reg.f0,
                                           c1, c2, c0)
    drive = model.drive_level(crystal.rm, a_ss, xi_per_amp)
    # the orbit on the characteristic (no regulator) at the whole I_inj(A_ss)
    xi_mean, xo_min = model.settled_bias(model.regulated(current, change, i_ss + law.rest), a_ss,
                                         reg.ratio)
    # F at the settled bias, twice: with the regulator's own devices sourcing the whole
    # I_inj(A_ss) (its trough hold held at DC), and, for comparison, with the regulator
    # at rest and an ideal, noiseless current bringing it up to I_inj(A_ss)
    emf, v_hold, i_hold = regulator_noise(netlist, network_a, feedback, crystal.c0, reg.f0,
                                          folder, includes, temp, vdd, i_ss + law.rest)
    factor = model.noise_factor(emf, crystal.rm, temp)
    pn = model.leeson(PN_OFFSET, reg.f0, crystal.q, factor, drive, temp)
    emf, _, _, _ = circuit_noise(netlist, network_a + injected_line(i_ss), feedback,
                                 crystal.c0, reg.f0, folder / "noise", includes, temp)
    factor_ideal = model.noise_factor(emf, crystal.rm, temp)
    pn_ideal = model.leeson(PN_OFFSET, reg.f0, crystal.q, factor_ideal, drive, temp)
    print("model: phase-noise estimate at the settled bias with the regulator's own devices at "
          "their settled current, its trough hold set by a DC source through 1 H and free at "
          "f0. Left out: .noise is linear about a DC point with no 16 MHz swing, so the peak "
          "hold's sampled, cyclostationary noise (its follower conducts only near each trough and "
          "holds between) and every device's noise mixed by the swing are missing, as are flicker "
          "noise and its up-conversion; Leeson's form on F is an estimate", file=sys.stderr)
    lines = [
        ("model_v", a_ss),
        ("i_inj_ua", (i_ss + law.rest) * 1e6),
        ("drive_uw", drive * 1e6),
        ("xo_min_v", xo_min),
        ("xi_mean_v", xi_mean),
        ("noise_factor_settled", factor),
        ("pn_1khz_dbc_estimate_settled", pn),
        ("noise_factor_settled_ideal_source", factor_ideal),
        ("pn_1khz_dbc_estimate_settled_ideal_source", pn_ideal),
        ("hold_v", v_hold),
        ("i_hold_ua", i_hold * 1e6),
        ("orbit_ratio", abs(reg.ratio)),
        ("f0_ppm", (reg.f0 / crystal.fl - 1) * 1e6),
    ]
    for name, value in lines:
        print(f"model: {name} = {value:.6g}", file=sys.stderr)
    try:
        ref = transistor_amplitude(network_a, feedback, crystal, folder / "amplitude", includes,
                                   vdd)
    except (model.ModelError, spice.SpiceError) as error:
        raise model.ModelError(f"the transistor reference: {error}") from None
    # the detector's rising threshold at this corner, as the model bench reads it: the
    # settled amplitude's margin over it (row detector_margin)
    v_threshold = detector_threshold(folder / "detector", includes, vdd, crystal.fl,
                                     c1 - crystal.cstray, c2)
    return [
        ("error_pct", abs(a_ss / ref.amplitude_v - 1) * 100),
        # the transistors' settled run (rows amplitude_window, drive_level, xo_min,
        # amplitude_ripple, run_current_regulated, detector_margin)
        ("tran_v", ref.amplitude_v),
        ("ripple_pct", ref.ripple_pct),
        ("xo_min_v", ref.xo_min_v),
        ("xi_mean_v", ref.xi_mean_v),
        ("drive_uw", ref.drive_w * 1e6),
        ("i_run_ua", ref.i_supply_a * 1e6),
        ("det_low", ref.det_low),
        ("threshold_mv", v_threshold * 1e3),
        ("detector_margin", ref.amplitude_v / v_threshold),
        # as simulated, on the slowed crystal (its load pulling 20 times the real one's),
        # with trapezoidal integration's lag in it (benches/regulation.py): not a frequency row
        ("f_tran_ppm", (ref.freq_hz / crystal.fl - 1) * 1e6),
    ] + [(f"model_{name}" if not name.startswith("model_") else name, value)
         for name, value in lines]


def margin_part(reg, crystal, current, law, i_bias, a_ss, setting_, strategy):
    """Row regulation_margin: the amplitude loop L(s) = (w_c / s) H_reg(s) H_m(s) with the
    real crystal, and the probe's small-signal dsigma/dI as a cross-check."""
    netlist, network_a, feedback, folder, includes, vdd, temp = setting_
    i_ss = reg.law(within_law(a_ss, law))  # beyond the regulator's current at rest
    if i_ss < DI_MODEL * i_bias:
        # the envelope settles by the amplifier's own compression below the regulator's
        # onset (a loop gain near 1, as with the planted caps fault): there is no amplitude
        # loop to judge, so no margin is printed and row regulation_margin finds none
        print(f"model: the regulator carries {i_ss * 1e6:.3g} uA beyond its rest current at "
              f"the settled {a_ss:.4g} V, under the {DI_MODEL * i_bias * 1e6:.3g} uA step of "
              "dsigma/dI: the amplitude is not the regulator's, and the amplitude loop has no "
              "margin; regulation_margin_deg is not printed", file=sys.stderr)
        return [("i_inj_ua", (i_ss + law.rest) * 1e6)]
    dsigma_di = model.rate_slope(reg.sigma_at, a_ss, i_ss, DI_MODEL * i_bias)
    di_da = reg.law.slope(a_ss)
    w_c = model.crossover(a_ss, dsigma_di, di_da)
    # no regulator in that deck: the whole I_inj(A_ss)
    tau_m, dxi = mean_time_constant(includes, vdd, folder / "mean", feedback, strategy,
                                    i_ss + law.rest, i_bias)
    pm, w_x = model.phase_margin(w_c, (law.tau_reg, tau_m))
    # cross-check: -Re(Zc) from the return-ratio probe at I_ss +- DI_PROBE I_b (small
    # signal), against the model's own dsigma/dI at a small amplitude
    step = DI_PROBE * i_bias
    cross = []
    if i_ss >= step:
        rneg = []
        for n, amps in enumerate((i_ss - step, i_ss + step)):
            probe = loopgain.probe_crystal(network_a + injected_line(amps), feedback,
                                           folder / f"probe_inj{n}", crystal,
                                           includes=includes, rails=(0.0, vdd))
            rneg.append(probe.rneg_over_rm * crystal.rm)
        dsigma_probe = (rneg[1] - rneg[0]) / (2 * step) / (2 * crystal.lm)
        dsigma_small = model.rate_slope(reg.sigma_at, 1e-3, i_ss, step)
        cross = [("dsigma_di_small_model_per_ms_ua", dsigma_small * 1e-9),
                 ("dsigma_di_small_probe_per_ms_ua", dsigma_probe * 1e-9)]
    else:
        print(f"model: the probe's cross-check of dsigma/dI was not run: I_ss "
              f"{i_ss * 1e6:.3g} uA is under its {step * 1e6:.3g} uA step", file=sys.stderr)
    return [
        ("regulation_margin_deg", pm),
        ("w_c_krad_s", w_c * 1e-3),
        ("w_x_krad_s", w_x * 1e-3),
        ("tau_reg_us", law.tau_reg * 1e6),
        ("tau_m_us", tau_m * 1e6),
        ("xi_mean_step_mv", dxi * 1e3),
        ("i_inj_ua", (i_ss + law.rest) * 1e6),
        ("dsigma_di_per_ms_ua", dsigma_di * 1e-9),
        ("di_da_ua_v", di_da * 1e6),
    ] + cross


def main():
    # three benches run this script: "model" (the model and its small-signal reference,
    # rows startup_time and model_rneg, the regulation margin and the phase-noise
    # estimate), "amplitude" (the model's settled amplitude against the transistors',
    # row model_amplitude), so that the planted circuit fault reruns the shorter one,
    # and "aacset" (the regulator's set amplitude from the forced law alone, short
    # enough for a mismatch row)
    part = sys.argv[1] if len(sys.argv) > 1 else "model"
    if part not in ("model", "amplitude", "aacset") or len(sys.argv) > 2:
        fail(f"usage: model.py [model | amplitude | aacset], not {' '.join(sys.argv[1:])!r}")
    header = Path(setting("HEADER")).resolve()
    netlist = Path(setting("NETLIST")).resolve()
    folder = Path(setting("DIR"))
    for path in (header, netlist):
        if not path.is_file():
            fail(f"missing {path}")
    vdd, temp = number("VDD"), number("TEMP")
    includes = (header, netlist)
    strategy = bench.strategy(netlist.read_text())
    network_a = bench.AMPLIFIER + strategy

    if part == "aacset":
        try:
            law = forced_law(includes, vdd, folder / "forced", strategy)
            a_set = set_amplitude(law)
        except (model.ModelError, spice.SpiceError) as error:
            fail(str(error))
        lines = [("set_amplitude_v", a_set), ("tau_reg_us", law.tau_reg * 1e6),
                 ("i_bias_ua", law.bias.mean() * 1e6), ("i_rest_ua", law.rest * 1e6),
                 ("law_first_v", law.amplitude[0]), ("law_first_ua", law.injected[0] * 1e6),
                 ("law_last_v", law.amplitude[-1]), ("law_last_ua", law.injected[-1] * 1e6),
                 ("law_settle_pct", law.settle_pct)]
        for name, value in lines:
            print(f"{name} = {value:.6g}")
        return

    t_settle = row_bound("signoff/kobrel.limits.toml", "dc_settle", "max") * 1e-6
    try:
        crystal = loopgain.read_crystal()
        feedback = bench.FEEDBACK.format(cstray=crystal.cstray)
        setting_ = (netlist.read_text(), network_a, feedback, folder, includes, vdd, temp)
        # 1 and 2: the amplifier's conductances and capacitances, the MIM capacitors,
        # the large-signal characteristic and the load's change with I_inj
        done, c1, c2, c0, (vg, vd, sink, op), current, change = inputs(
            network_a, strategy, folder, includes, vdd, crystal)
        ya = model.lumped(done.ya[0], done.freq[0])
        at = model.loop(ya, crystal, c1, c2, c0, current)
        # the regulator's law from the forced run, and the loop with it
        law = forced_law(includes, vdd, folder / "forced", strategy)
        a_set = set_amplitude(law)
        reg = model.regulated_loop(at, current, change, injection_law(law), crystal, c1, c2, c0)
        if part == "amplitude":
            lines = amplitude_part(reg, crystal, c1, c2, c0, current, change, law, setting_)
    except (loopgain.LoopGainError, model.ModelError, spice.SpiceError) as error:
        fail(str(error))
    if part == "amplitude":
        for warning in done.warnings:
            print(f"model: warning: {warning}", file=sys.stderr)
        for name, value in lines + [("set_amplitude_v", a_set)]:
            print(f"{name} = {value:.6g}")
        return

    try:
        # with XI at ground the NMOS is off: XO sources the load's whole current
        i_load = -sink[np.argmin(abs(vg)), np.argmin(abs(vd - op["large_v_xo"]))]

        # 6. the noise of network (a) at f0, at rest: its noise factor F sets the start
        # of the growth (model.start_variance), so it comes before the start-up time
        emf, standins, resistors, _ = circuit_noise(setting_[0], network_a, feedback,
                                                    crystal.c0, at.f0, folder / "noise",
                                                    includes, temp)
        factor = model.noise_factor(emf, crystal.rm, temp)

        # 3. the detector's threshold at XI
        v_threshold = detector_threshold(folder / "detector", includes, vdd, crystal.fl,
                                         c1 - crystal.cstray, c2)

        # the model with the regulator acting, from the start that F sets
        result = model.run(ya, crystal, c1, c2, c0, current, temp, v_threshold, t_settle,
                           factor, at=reg)
        # the regulated envelope's rate sigma(A) (quasi-static: the regulator's law, no
        # lag), from the start of the growth to past the settled amplitude
        sigma_a = np.geomspace(1e-3, min(1.3 * result.amplitude_v, law.amplitude[-1]), 200)
        sigma_v = np.array([reg.sigma_of(a) for a in sigma_a])
        # the model's inputs, kept in this run's folder for benches/model_wakeup.py
        # (the comparison with the wake-up record and its plot) and the regulated
        # envelope (benches/regulation.py --model); no bench reads them
        np.savez(folder / "model_inputs.npz", y_low=done.ya[0], f_low=done.freq[0], c1=c1,
                 c2=c2, c0=c0, vg=vg, vd=vd, sink=sink, vg_op=op["large_v_xi"],
                 vd_op=op["large_v_xo"], v_threshold=v_threshold, t_settle=t_settle,
                 temp=temp, vdd=vdd, law_a=law.amplitude, law_i=law.injected,
                 law_rest=law.rest, sigma_a=sigma_a, sigma_per_s=sigma_v,
                 amplitude_v=result.amplitude_v)

        # the amplitude loop with the real crystal
        margin = margin_part(reg, crystal, current, law, op["large_i_bias"], result.amplitude_v,
                             setting_, strategy)

        # 4. the transistor figure: Re(Zc) from the return-ratio probe, at rest
        probe = loopgain.probe_crystal(network_a, feedback, folder / "probe", crystal,
                                       includes=includes, rails=(0.0, vdd))

        # 6. phase-noise estimate: F at rest, the power at the regulated amplitude (the
        # bench "amplitude" gives it at the settled bias)
        pn = model.leeson(PN_OFFSET, result.f0_hz, crystal.q, factor, result.drive_w, temp)
    except (loopgain.LoopGainError, model.ModelError, spice.SpiceError) as error:
        fail(str(error))

    for warning in done.warnings + probe.warnings:
        print(f"model: warning: {warning}", file=sys.stderr)
    # which start the start-up time assumes (design review D9), in words on stderr and
    # as figures below
    gain = result.v_start_v / result.v_thermal_v
    print(f"model: start: the crystal's thermal noise plus the loop's noise, "
          f"(1 + F Rm / (Rneg - Rm)) kT / Lm with F = {result.noise_factor:.6g} from .noise "
          f"at f0, Rm = {crystal.rm:.6g} ohm, Rneg = {result.rneg_ohm:.6g} ohm: "
          f"{result.v_start_v * 1e6:.6g} uV peak on XI ({gain:.4g} times the crystal-only "
          f"{result.v_thermal_v * 1e6:.6g} uV)", file=sys.stderr)

    rneg_probe = probe.rneg_over_rm * crystal.rm
    if not rneg_probe > 0:
        fail(f"the transistor probe reads Re(Zc) = {-rneg_probe:.4g} ohm: no negative resistance")
    y0 = ya(result.f0_hz)[0]
    gm, go = current.slopes
    lines = [
        ("rneg_error_pct", abs(result.rneg_ohm / rneg_probe - 1) * 100),
        ("rneg_model_ohm", result.rneg_ohm),
        ("rneg_probe_ohm", rneg_probe),
        ("startup_ms", result.startup_s * 1e3),
        ("growth_ms", result.growth_s * 1e3),
        ("growth_small_signal_ms", result.growth_small_signal_s * 1e3),
        ("sigma_per_ms", result.sigma_per_s * 1e-3),
        # the start (model.start_variance): the F it used, the XI amplitude it starts
        # from, and the crystal's thermal noise alone, for comparison
        ("start_noise_factor", result.noise_factor),
        ("v_start_uv", result.v_start_v * 1e6),
        ("v_thermal_uv", result.v_thermal_v * 1e6),
        ("v_threshold_mv", v_threshold * 1e3),
        ("settle_us", t_settle * 1e6),
        # the settled amplitude with the regulator acting, and the forced law's set
        # amplitude (I_inj = I_b / 2)
        ("amplitude_v", result.amplitude_v),
        ("set_amplitude_v", a_set),
        # design review R6: a steady amplitude under the threshold plus the comparator's
        # nominal 10 % hysteresis (architecture) would leave DET chattering or low
        ("amplitude_below_threshold", int(result.amplitude_v < v_threshold * 1.10)),
        ("orbit_ratio", abs(result.ratio)),
        ("drive_uw", result.drive_w * 1e6),
        ("loop_gain", result.loop_gain),
        ("loop_gain_probe", probe.loop_gain),
        ("f0_ppm", (result.f0_hz / crystal.fl - 1) * 1e6),
    ] + margin + [
        # the model's small-signal parameters (1 MHz y-parameters as a pi network):
        # gm, the output and input conductances, the gate resistor, Cgd, and the
        # capacitances of XI and XO to ground that the amplifier and its loads add
        ("gm_ms", np.real(y0[1, 0] - y0[0, 1]) * 1e3),
        ("gout_us", np.real(y0[1, 1] + y0[0, 1]) * 1e6),
        ("gin_us", np.real(y0[0, 0] + y0[0, 1]) * 1e6),
        ("rf_mohm", -1e-6 / np.real(y0[0, 1])),
        ("cgd_ff", -np.imag(y0[0, 1]) / (2 * np.pi * result.f0_hz) * 1e15),
        ("cin_ff", np.imag(y0[0, 0] + y0[0, 1]) / (2 * np.pi * result.f0_hz) * 1e15),
        ("cout_ff", np.imag(y0[1, 1] + y0[1, 0]) / (2 * np.pi * result.f0_hz) * 1e15),
        ("gm_dc_ms", gm * 1e3),
        ("go_dc_us", go * 1e6),
        ("c1_pf", c1 * 1e12),
        ("c2_pf", c2 * 1e12),
        ("i_load_ua", i_load * 1e6),
        ("i_bias_ua", op["large_i_bias"] * 1e6),
        ("i_supply_ua", op["large_i_supply"] * 1e6),
        ("noise_standins", standins),
        ("noise_resistors", resistors),
        ("noise_factor", factor),
        # an estimate: Leeson's form on the .noise figure at rest; ngspice has no
        # periodic noise
        ("pn_1khz_dbc_estimate", pn),
    ]
    for name, value in lines:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

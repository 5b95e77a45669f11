#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/model.py  the oscillator model fed by this corner's block simulations
# ----------------------------------------------------------------------------
"""Command bench: one corner a run, every simulation through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR; nothing is shared with other benches or cached.

Simulations (network (a) is the loopgain bench's: bias, amplifier, slicer,
peak detector and comparator, enabled):
  1. yparams: the amplifier's y-parameters around 16 MHz, each port held at its
     operating point (kobrel.loopgain.measure), and the MIM capacitors C1, C2 of
     kobrel_caps alone, at this corner's cap corner;
  2. large: the current that the amplifier sinks from XO, XO held at its
     operating point, against XI swept over the supply (DC): the large-signal
     characteristic, and the load's bias current where XI = 0 turns the NMOS off;
  3. probe: the transistor figure of Re(Zc), kobrel.loopgain.probe_crystal as
     the loopgain bench runs it (caps and pin strays as network (b)).

Stated values, not simulated here (each bounded by a row that signoff checks at
every corner):
  - detector threshold: 180 mV peak at XI, the top of row detector_threshold
    (measured 135 to 152 mV); the top is the slower start;
  - DC settle: 10 us, the bound of row dc_settle (measured 1.6 to 6 us); the
    whole-macro transient that measures it takes minutes a corner.
Both are read from the configuration, so they follow the rows.
"""

import importlib.util
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kobrel import loopgain, model, spice  # noqa: E402

# the loopgain bench's network (a), its operating-point strategy and network (b)
_spec = importlib.util.spec_from_file_location("loopgain_bench", ROOT / "benches" / "loopgain.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CAPS = "Xcaps xi xo 0 kobrel_caps\n"
Y_POINTS = 9
SWEEP_STEP = 2e-3  # V

LARGE = """\
* large-signal characteristic: XO held at its operating point, XI swept
{includes}
{network_a}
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
echo "large_v_xi = $&v_xi_op"
echo "large_v_xo = $&v_xo_op"
echo "large_i_supply = $&i_supply_op"
alter Vhold_xi dc = v_xi_op
alter Vhold_xo dc = v_xo_op
alter Rhold_xi = 1e-3
alter Rhold_xo = 1e-3
dc Vhold_xi 0 {vdd} {step}
wrdata large.txt i(Vhold_xo)
.endc
.end
"""


NOISE = """\
* phase-noise estimate: open-circuit noise emf of the circuit side across XI-XO,
* the motional arm removed (C0 kept); poly resistor check
{includes}
{network_a}
{feedback}
Cmodel_c0 xi xo {c0:.6g}
* a lone res_xhigh_po, the kind of Rf, carrying 1 uA: its .noise must be 4kTR
Imodel_check 0 model_check dc 1u ac 1
* the noise analysis's input: a current across the arm's terminals, no DC
Imodel_in xi xo dc 0 ac 1
Xmodel_check model_check 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=150
* the default solver: KLU breaks .noise (tool-notes.md)
.option sparse
.control
set num_threads=1
op
let r_check = v(model_check) / 1u
echo "noise_r_check = $&r_check"
noise v(xi,xo) Imodel_in lin 2 {f0:.10g} {f1:.10g}
setplot noise1
let emf = onoise_spectrum[0]
echo "noise_emf = $&emf"
* at 1 kHz, below the corner of the resistor's own capacitance to its body
noise v(model_check) Imodel_check lin 2 1e3 1.001e3
setplot noise3
let check = onoise_spectrum[0]
echo "noise_check = $&check"
.endc
.end
"""
PN_OFFSET = 1e3  # Hz


def circuit_noise(network_a, feedback, c0, f0, folder, includes, temp):
    """Noise emf density (V^2/Hz) of the circuit side across XI-XO at f0."""
    deck = NOISE.format(includes="\n".join(f".include {p}" for p in includes),
                        network_a=network_a.strip(), feedback=feedback.strip(), c0=c0,
                        f0=f0, f1=f0 * 1.000001)
    found = spice.figures(spice.run(deck, folder, name="noise"))
    for name in ("noise_r_check", "noise_emf", "noise_check"):
        if name not in found:
            raise model.ModelError(f"the noise run printed no {name}")
    # the kit's res_xhigh_po read 1.8 to 1.9 nV/rtHz at 1 kHz against the 128 to 136
    # nV/rtHz of its 4kTR at tt, slow and fast: its noise is lost in ngspice, so the
    # estimate is withheld (a warning, not a failure of the bench's other figures)
    want = 4 * model.K_BOLTZMANN * (temp + 273.15) * found["noise_r_check"]
    if not 0.8 < found["noise_check"] ** 2 / want < 1.25:
        return None, (f"res_xhigh_po makes {found['noise_check']:.3g} V/rtHz of noise, not the "
                      f"{want ** 0.5:.3g} of its 4kTR: the phase-noise estimate is withheld")
    return found["noise_emf"] ** 2, None


def fail(message):
    print(f"model: error: {message}", file=sys.stderr)
    sys.exit(1)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        fail(f"SIGNOFF_{name} is not set")
    return value


def number(name):
    try:
        return float(setting(name))
    except ValueError:
        fail(f"SIGNOFF_{name} = {os.environ[f'SIGNOFF_{name}']!r} is not a number")


def row_bound(path, name, key):
    """A bound of a row of a configuration: the value the model states it uses."""
    for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
        if row.get("name") == name and key in row:
            return float(row[key])
    fail(f"{path} has no row {name} with {key}")


def large_signal(network_a, folder, includes, vdd):
    deck = LARGE.format(includes="\n".join(f".include {p}" for p in includes),
                        network_a=network_a.strip(), vdd=f"{vdd:.6g}", step=f"{SWEEP_STEP:g}")
    (folder / "large.txt").unlink(missing_ok=True)
    log = spice.run(deck, folder, name="large")
    found = spice.figures(log)
    for name in ("large_v_xi", "large_v_xo", "large_i_supply"):
        if name not in found:
            raise model.ModelError(f"the large-signal run printed no {name}")
    for name in ("large_v_xi", "large_v_xo"):
        if not 0 <= found[name] <= vdd:
            raise model.ModelError(f"{name} = {found[name]:.4g} V lies outside the rails: a false "
                                   "operating point")
    volts, branch = spice.read_wrdata(folder / "large.txt", 1)
    # the source's branch current flows into its + terminal: the amplifier sinks the opposite
    sink = -branch
    if not (sink[0] < 0 and sink[-1] > 0):
        raise model.ModelError("the amplifier's current does not cross zero over the sweep: "
                               f"{sink[0]:.3g} A at XI = 0, {sink[-1]:.3g} A at VDD")
    return volts, sink, found


def main():
    header = Path(setting("HEADER")).resolve()
    netlist = Path(setting("NETLIST")).resolve()
    folder = Path(setting("DIR"))
    for path in (header, netlist):
        if not path.is_file():
            fail(f"missing {path}")
    vdd, temp = number("VDD"), number("TEMP")
    includes = (header, netlist)
    network_a = bench.AMPLIFIER + bench.strategy(netlist.read_text())

    v_threshold = row_bound("signoff/kobrel.toml", "detector_threshold", "max") * 1e-3
    t_settle = row_bound("signoff/kobrel.limits.toml", "dc_settle", "max") * 1e-6

    try:
        crystal = loopgain.read_crystal()

        # 1. amplifier y-parameters and MIM capacitors
        band = loopgain.crystal_band(crystal)
        done = loopgain.measure(network_a, CAPS, folder / "yparams", band, includes,
                                rails=(0.0, vdd), points=Y_POINTS)
        ya = loopgain.interpolate(done.freq, done.ya)
        yb = done.yb[Y_POINTS // 2]
        w_mid = 2 * np.pi * done.freq[Y_POINTS // 2]
        # kobrel_caps: shunt parts of its two-port, and any coupling XI-XO
        c1_mim = np.imag(yb[0, 0] + yb[0, 1]) / w_mid
        c2_mim = np.imag(yb[1, 1] + yb[1, 0]) / w_mid
        c12 = -np.imag(yb[0, 1]) / w_mid
        c1 = c1_mim + crystal.cstray
        c2 = c2_mim + crystal.cstray
        c0 = crystal.c0 + c12

        # 2. large-signal characteristic
        volts, sink, op = large_signal(network_a, folder / "large", includes, vdd)
        current = model.characteristic(volts, sink, op["large_v_xi"])
        i_bias = -sink[0]

        # the model
        result = model.run(ya, crystal, c1, c2, c0, current, temp, v_threshold, t_settle)

        # 3. the transistor figure
        probe = loopgain.probe_crystal(network_a, bench.FEEDBACK.format(cstray=crystal.cstray),
                                       folder / "probe", crystal, includes=includes,
                                       rails=(0.0, vdd))
        # 4. phase-noise estimate
        feedback = bench.FEEDBACK.format(cstray=crystal.cstray)
        emf, why = circuit_noise(network_a, feedback, crystal.c0, result.f0_hz,
                                 folder / "noise", includes, temp)
        if why is None:
            factor = model.noise_factor(emf, crystal.rm, temp)
            pn = model.leeson(PN_OFFSET, result.f0_hz, crystal.q, factor, result.drive_w, temp)
        else:
            done.warnings.append(why)
    except (loopgain.LoopGainError, model.ModelError, spice.SpiceError) as error:
        fail(str(error))

    for warning in done.warnings + probe.warnings:
        print(f"model: warning: {warning}", file=sys.stderr)

    rneg_probe = probe.rneg_over_rm * crystal.rm
    if not rneg_probe > 0:
        fail(f"the transistor probe reads Re(Zc) = {-rneg_probe:.4g} ohm: no negative resistance")
    y0 = ya(result.f0_hz)[0]
    w0 = 2 * np.pi * result.f0_hz
    gm_only = model.ideal_pierce_rneg(np.real(y0[1, 0] - y0[0, 1]), result.f0_hz, c1, c2)
    hysteresis = 0.10  # the comparator's nominal, architecture.md
    lines = [
        ("rneg_error_pct", abs(result.rneg_ohm / rneg_probe - 1) * 100),
        ("rneg_model_ohm", result.rneg_ohm),
        ("rneg_probe_ohm", rneg_probe),
        ("rneg_gm_only_ohm", gm_only),
        ("startup_ms", result.startup_s * 1e3),
        ("growth_ms", result.growth_s * 1e3),
        ("growth_small_signal_ms", result.growth_small_signal_s * 1e3),
        ("sigma_per_ms", result.sigma_per_s * 1e-3),
        ("v_noise_uv", result.v_noise_v * 1e6),
        ("v_threshold_mv", v_threshold * 1e3),
        ("settle_us", t_settle * 1e6),
        ("amplitude_v", result.amplitude_v),
        ("amplitude_below_threshold", int(result.amplitude_v < v_threshold * (1 + hysteresis))),
        ("drive_uw", result.drive_w * 1e6),
        ("loop_gain", result.loop_gain),
        ("loop_gain_probe", probe.loop_gain),
        ("f0_ppm", (result.f0_hz / crystal.fl - 1) * 1e6),
        ("gm_ms", np.real(y0[1, 0] - y0[0, 1]) * 1e3),
        ("gout_us", np.real(y0[1, 1] + y0[0, 1]) * 1e6),
        ("cgd_ff", -np.imag(y0[0, 1]) / w0 * 1e15),
        ("c1_pf", c1 * 1e12),
        ("c2_pf", c2 * 1e12),
        ("i_bias_ua", i_bias * 1e6),
        ("i_supply_ua", op["large_i_supply"] * 1e6),
    ]
    if why is None:
        # an estimate: Leeson's form on the .noise figure, ngspice has no periodic noise
        lines += [("pn_1khz_dbc_estimate", pn), ("noise_factor", factor)]
    for name, value in lines:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

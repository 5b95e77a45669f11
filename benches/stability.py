#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/stability.py  phase margins and bias loop gain
# ----------------------------------------------------------------------------
"""Command bench: one corner and mismatch sample a run.

Every block on XI and XO is enabled at its operating point with C1, C2, the
pin strays and the crystal at rest. Each loop is broken at the gates that it
drives, by a zero-volt source that keeps the DC path, and measured by double
injection (kobrel/stability.py):

  amplifier  XI to the gate of the amplifier NMOS: the self-bias loop through
             Rf, with C1, C0, Cgd and the crystal, and the oscillation itself
  slicer     the first stage's input to its gates: the self-bias loop through
             the feedback resistor, with the coupling capacitor on XI
  bias       VN to the K = 4 devices of the beta multiplier: its positive loop

The detector has no feedback loop (a follower and a replica), and the
comparator's hysteresis is positive feedback by design, so neither is here.

The amplifier's loop gain exceeds 1 at zero phase inside the crystal's band:
that is the oscillation, which the loopgain bench judges. The band left out of
its margin is fs sqrt(1 +- 10 Cm/C0), where the motional arm's admittance is
more than a tenth of C0's; outside it the crystal is C0 within 10%, so the
loop there is the self-bias loop alone. The bench fails if |T| reaches 1 at
either edge of the band, since a crossing inside it would then not be the
crystal's alone.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import command, loopgain, spice, stability  # noqa: E402

_BENCH = command.Bench("stability")
fail, setting, number = _BENCH.fail, _BENCH.setting, _BENCH.number

BAND_SHARE = 10  # the left-out band spans this many times Cm/C0 each side
POINTS_DECADE = 50
BAND_POINTS = 2001
TOP_HZ = 1e10

DECK = """\
* stability: return ratios of the self-bias and bias loops
.include {header}
.include {cells}
.include {crystal}

* supply, every enable high
Vsupply vdd 0 {{vdd}}

* blocks, each broken loop on two extra ports
Xbias    vdd 0 vdd ibamp ibdet ibcmp biasok {bias_ports} kobrel_bias
Xamp     vdd 0 xi xo ibamp vdd biasok {amp_ports} kobrel_amp
Xcaps    xi xo 0 kobrel_caps
Xslicer  vdd 0 xi clkr vdd biasok {slicer_ports} kobrel_slicer
Xpeakdet vdd 0 xi vpk vref ibdet vdd kobrel_peakdet
Xcmp     vdd 0 vpk vref ibcmp det vdd kobrel_cmp
Xaac     vdd 0 xi ibdet ibamp vdd kobrel_aac
Xcrystal xi xo 0 xtal16m_board

* probes
{probes}
.control
set num_threads=1
op
echo stability-op-begin
print v(xi) v(xo) v(bias_vn) v(slicer_input) v(ibamp)
echo stability-op-end
{sweeps}
.endc
.end
"""

# loop: (cell, net, drain or None, side a at the top, side b at the top)
LOOPS = {
    "amp": ("kobrel_amp", "XI", "XO", "xi", "amp_gate"),
    "slicer": ("kobrel_slicer", "input", None, "slicer_input", "slicer_gate"),
    "bias": ("kobrel_bias", "VN", "VP", "bias_vn", "bias_gate"),
}
VALUE = re.compile(rf"^\s*(\S+)\s*=\s*({spice.NUMBER})\s*$")






def crystal_band(crystal):
    """Band where the motional arm's admittance exceeds C0's / BAND_SHARE."""
    share = BAND_SHARE * crystal.cm / crystal.c0
    return crystal.fs * np.sqrt(1 - share), crystal.fs * np.sqrt(1 + share)


def build(netlist, folder, header, crystal_file, band):
    """Write the broken netlist and the deck; return the deck's text."""
    ports = {}
    for name, (cell, net, drain, side_a, side_b) in LOOPS.items():
        netlist, added = stability.break_gates(netlist, cell, net, f"stability_{name}", drain)
        top = {net.lower(): side_a, f"stability_{name}": side_b}
        ports[name] = " ".join(top[port.lower()] for port in added)
    cells = folder / "stability_cells.spice"
    cells.write_text(netlist)

    low, high = band
    segments = {"low": f"dec {POINTS_DECADE} 1 {low:.9g}",
                "band": f"lin {BAND_POINTS} {low:.9g} {high:.9g}",
                "high": f"dec {POINTS_DECADE} {high:.9g} {TOP_HZ:.9g}"}
    loops = {name: (side_a, side_b) for name, (_, _, _, side_a, side_b) in LOOPS.items()}
    probes = "".join(stability.probe_lines(name, *sides) for name, sides in loops.items())
    return DECK.format(header=header, cells=cells, crystal=crystal_file,
                       bias_ports=ports["bias"], amp_ports=ports["amp"],
                       slicer_ports=ports["slicer"], probes=probes,
                       sweeps=stability.sweep_commands(loops, segments))


def operating_point(log, vdd):
    match = re.search(r"^stability-op-begin\s*$(.*?)^stability-op-end\s*$", log, re.M | re.S)
    if not match:
        raise stability.StabilityError("the run printed no operating point")
    values = {}
    for line in match.group(1).splitlines():
        found = VALUE.match(line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    for name in ("v(xi)", "v(xo)", "v(bias_vn)", "v(slicer_input)"):
        if name not in values:
            raise stability.StabilityError(f"the operating point has no {name}")
        if not -1e-3 <= values[name] <= vdd + 1e-3:
            raise stability.StabilityError(f"{name} = {values[name]:.4g} V lies outside the "
                                           "rails: a false operating point")
    # the beta multiplier's other state carries no current
    if values["v(bias_vn)"] < 0.2:
        raise stability.StabilityError(f"VN = {values['v(bias_vn)']:.3g} V: the bias did not start")
    return values


def whole(folder, name):
    """One loop over the three segments, joined without repeated edges."""
    parts = [stability.loop_sweep(folder, name, label) for label in ("low", "band", "high")]
    freq = np.concatenate([parts[0][0], parts[1][0][1:], parts[2][0][1:]])
    t = np.concatenate([parts[0][1], parts[1][1][1:], parts[2][1][1:]])
    return freq, t, parts


def main():
    header = Path(setting("HEADER"))
    netlist = Path(setting("NETLIST"))
    folder = Path(setting("DIR")) / "stability"
    for path in (header, netlist):
        if not path.is_file():
            fail(f"missing {path}")
    vdd = number("VDD")

    try:
        crystal = loopgain.read_crystal()
        band = crystal_band(crystal)
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("*.txt"):
            old.unlink()
        deck = build(netlist.read_text(), folder, header.resolve(), loopgain.CRYSTAL, band)
        log = spice.run(deck, folder, name="stability")
        operating_point(log, vdd)

        # amplifier: margins outside the crystal's band
        _, _, parts = whole(folder, "amp")
        for label in ("low", "band"):
            edge = parts[1][1][0] if label == "low" else parts[1][1][-1]
            if abs(edge) >= 1:
                raise stability.StabilityError(
                    f"|T| of the amplifier loop is {abs(edge):.3g} at the crystal band's "
                    f"{'lower' if label == 'low' else 'upper'} edge: the band would hide a "
                    "crossing of the self-bias loop")
        low_f, low_t = parts[0]
        high_f, high_t = parts[2]
        stability.least_margin(low_f, low_t, +1)
        margins = (stability.phase_margins(low_f, low_t)
                   + stability.phase_margins(high_f, high_t))
        amp_crossing, amp_margin = min(margins, key=lambda m: m[1]) if margins else (None, 180.0)
        in_band = len(stability.phase_margins(*parts[1]))

        # slicer: the whole sweep
        freq, t, _ = whole(folder, "slicer")
        slicer_crossing, slicer_margin = stability.least_margin(freq, t, +1)

        # beta multiplier: positive feedback, gain at DC
        freq, t, _ = whole(folder, "bias")
        if np.real(t[0]) >= 0:
            raise stability.StabilityError(f"T of the bias loop at {freq[0]:.3g} Hz is "
                                           f"{t[0]:.3g}: not a positive-feedback loop")
        bias_gain = -np.real(t[0])
        bias_peak = float(np.max(np.abs(t)))
    except (stability.StabilityError, loopgain.LoopGainError, spice.SpiceError,
            OSError) as error:
        fail(str(error))

    print(f"amp_margin_deg = {amp_margin:.4g}")
    if amp_crossing is not None:
        print(f"amp_crossing_mhz = {amp_crossing / 1e6:.4g}")
    print(f"amp_band_crossings = {in_band}")
    print(f"slicer_margin_deg = {slicer_margin:.4g}")
    if slicer_crossing is not None:
        print(f"slicer_crossing_mhz = {slicer_crossing / 1e6:.4g}")
    print(f"phase_margin_deg = {min(amp_margin, slicer_margin):.4g}")
    print(f"bias_loop_gain = {bias_gain:.4g}")
    print(f"bias_loop_peak = {bias_peak:.4g}")


if __name__ == "__main__":
    main()

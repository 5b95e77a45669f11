#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/loopgain.py  critical-point loop gain on transistors
# ----------------------------------------------------------------------------
"""Command bench: one corner, temperature and mismatch sample a run.

Network (a) is every block on XI and XO but C1 and C2, on transistors, enabled.
Network (b) is kobrel_caps with the pin strays; the crystal is added in closed
form from benches/xtal16m.spice.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import command, loopgain, spice  # noqa: E402

_BENCH = command.Bench("loopgain")
fail, setting, number = _BENCH.fail, _BENCH.setting, _BENCH.number

AMPLIFIER = """\
* supply, every enable high
Vsupply vdd 0 {vdd}

* bias, amplifier, loads on XI, the amplitude regulator (at rest at the operating point)
Xbias    vdd 0 vdd ibamp ibdet ibcmp biasok kobrel_bias
Xamp     vdd 0 xi xo ibamp vdd biasok       kobrel_amp
Xslicer  vdd 0 xi clkr vdd biasok           kobrel_slicer
Xpeakdet vdd 0 xi vpk vref ibdet vdd        kobrel_peakdet
Xcmp     vdd 0 vpk vref ibcmp det vdd       kobrel_cmp
Xaac     vdd 0 xi ibdet ibamp vdd           kobrel_aac
"""

# operating point. ngspice starts the Newton iteration from the .nodeset values
# below and releases them once it has converged with them held; the operating
# point of each analysis (open, held, each ac) starts afresh.
# - Mid-supply: the self-biased nodes, each held only by a resistor from its own
#   stage's output (XI and XO by the amplifier's gate resistor, the slicer's input
#   and first-stage output by its feedback resistor), and the inner nodes of those
#   resistors where they are drawn as segments (kobrel.spice.resistor_chain); and
#   the gates of the bias's beta multiplier (vn, vp), a self-biased loop with a
#   second, currentless state.
# - The slicer's squaring stage is a Schmitt trigger whose input rests inside its
#   hysteresis window, so it has two operating points: it starts in the one that
#   power-down leaves (second low, third high). The start does not pin it: the
#   iteration may still settle in the other, which moves the loop gain by up to
#   0.3 % (mismatch runs of 100 and 200 samples).
# - Node damping (ngspice: a Newton step that moves a node by over 10 V is scaled
#   down, at most tenfold). The drawn res_xhigh_po segments have no step limiting,
#   and the kit's voltage coefficient, 1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2),
#   turns a 29.5 um segment's resistance negative beyond about 320 V. Undamped, an
#   iteration that did not converge (loop gain at tt, 1.5 V, mismatch sample 16)
#   fell back on gmin stepping, which ended on a false solution with the slicer's
#   feedback resistor near 6e8 V and overflowed ("6.03e178 out of range for ^")
#   once gmin was removed.
# - 500 Newton steps: with ngspice's 100 the iteration fell back on gmin stepping
#   (mismatch samples 116, 126 and 175 at slow, 85 C).
# With all of these, 700 mismatch draws (100 each at tt and fast, 1.5 V, and at
# fast, 1.95 V; 200 each at slow, 1.5 V, -40 and 85 C) converged directly in every
# analysis; with mid-supply starts on XI, XO, the slicer and the chains alone, 50
# of them fell back on gmin stepping, and tt sample 16 overflowed (design log).
SELF_BIASED = (("xamp", "kobrel_amp", "XI"), ("xslicer", "kobrel_slicer", "input"))
MID_SUPPLY = (("xslicer", "kobrel_slicer", ("input", "first")),
              ("xbias", "kobrel_bias", ("vn", "vp")))
SQUARING = ("xslicer", "kobrel_slicer", (("second", "0"), ("third", "{vdd}")))


def strategy(netlist):
    """Options and .nodeset lines of the operating point, one node a line."""
    starts = [("xi", "{vdd/2}"), ("xo", "{vdd/2}")]
    # cells without such nodes (the ideal stand-ins of tests/cases) get none
    for instance, cell, nodes in MID_SUPPLY:
        inside = spice.cell_words(netlist, cell)
        starts += [(f"{instance}.{node}", "{vdd/2}") for node in nodes if node in inside]
    for instance, cell, end in SELF_BIASED:
        starts += [(f"{instance}.{node}", "{vdd/2}")
                   for node in spice.resistor_chain(netlist, cell, end)]
    instance, cell, nodes = SQUARING
    inside = spice.cell_words(netlist, cell)
    starts += [(f"{instance}.{node}", value) for node, value in nodes if node in inside]
    return (".option itl1=500 nodedamping\n"
            + "".join(f".nodeset v({node})={value}\n" for node, value in starts))


FEEDBACK = """\
Xcaps xi xo 0 kobrel_caps

* pin strays
Cpin_xi xi 0 {cstray:.6g}
Cpin_xo xo 0 {cstray:.6g}
"""






def main():
    header = Path(setting("HEADER"))
    netlist = Path(setting("NETLIST"))
    folder = Path(setting("DIR"))
    for path in (header, netlist):
        if not path.is_file():
            fail(f"missing {path}")
    vdd = number("VDD")

    try:
        crystal = loopgain.read_crystal()
        figures = loopgain.probe_crystal(AMPLIFIER + strategy(netlist.read_text()), FEEDBACK.format(cstray=crystal.cstray),
                                         folder / "loopgain", crystal,
                                         includes=(header.resolve(), netlist.resolve()),
                                         rails=(0.0, vdd))
    except (loopgain.LoopGainError, spice.SpiceError) as error:
        fail(str(error))

    for warning in figures.warnings:
        print(f"loopgain: warning: {warning}", file=sys.stderr)
    print("\n".join(figures.lines()))


if __name__ == "__main__":
    main()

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

* bias, amplifier, loads on XI
Xbias    vdd 0 vdd ibamp ibdet ibcmp biasok kobrel_bias
Xamp     vdd 0 xi xo ibamp vdd biasok       kobrel_amp
Xslicer  vdd 0 xi clkr vdd biasok           kobrel_slicer
Xpeakdet vdd 0 xi vpk vref ibdet vdd        kobrel_peakdet
Xcmp     vdd 0 vpk vref ibcmp det vdd       kobrel_cmp
"""

# operating point: the self-biased nodes, each held only by a resistor from its
# own stage's output (the amplifier's gate resistor, the slicer's feedback
# resistor), start the Newton iteration at mid-supply, where they settle; so do
# the inner nodes of those resistors where they are drawn as segments. The
# operating point of each ac analysis starts afresh; with ngspice's 100 Newton
# steps it fell back on gmin stepping, which sent the drawn feedback resistor's
# segments out of range (mismatch samples 116, 126 and 175 at slow, 85 C):
# 500 steps let it converge directly
SELF_BIASED = (("xamp", "kobrel_amp", "XI"), ("xslicer", "kobrel_slicer", "input"))


def strategy(netlist):
    """.nodeset lines at mid-supply for the self-biased nodes and their chains."""
    nodes = ["xi", "xo"]
    # an ideal slicer (tests/cases) has no first stage to set
    inside = spice.cell_words(netlist, "kobrel_slicer")
    nodes += [f"xslicer.{node}" for node in ("input", "first") if node in inside]
    for instance, cell, end in SELF_BIASED:
        nodes += [f"{instance}.{node}" for node in spice.resistor_chain(netlist, cell, end)]
    return ".option itl1=500\n" + "".join(f".nodeset v({node})={{vdd/2}}\n" for node in nodes)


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

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/pulling.py  zero-phase frequency shift over the supply
# ----------------------------------------------------------------------------
"""Command bench: the critical-point frequency f0 of the loopgain probe at
VDD 1.5 and 1.95 V, at the corner's process and temperature, and its shift.

The networks are those of benches/loopgain.py. The corner's header is copied
with only its vdd parameter changed.
"""

import importlib.util
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import command, loopgain, spice  # noqa: E402

_BENCH = command.Bench("pulling")
fail, setting, number = _BENCH.fail, _BENCH.setting, _BENCH.number

SUPPLIES = {"low": 1.5, "high": 1.95}
SUPPLY_PARAMETER = re.compile(r"^\s*\.param\s+vdd\s*=.*$", re.M | re.I)






def networks():
    """AMPLIFIER and FEEDBACK of the loopgain bench."""
    path = Path(__file__).resolve().parent / "loopgain.py"
    spec = importlib.util.spec_from_file_location("loopgain_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.AMPLIFIER, bench.FEEDBACK


def header_at(text, vdd):
    """The header with its one vdd parameter set to vdd."""
    if len(SUPPLY_PARAMETER.findall(text)) != 1:
        raise loopgain.LoopGainError("the header must set .param vdd exactly once")
    return SUPPLY_PARAMETER.sub(f".param vdd={vdd:g}", text)


def shift_ppm(f_low, f_high):
    """|f_high - f_low| in ppm of f_low."""
    if not (f_low > 0 and f_high > 0):
        raise ValueError("frequencies must be positive")
    return abs(f_high - f_low) / f_low * 1e6


def main():
    header = Path(setting("HEADER"))
    netlist = Path(setting("NETLIST"))
    folder = Path(setting("DIR"))
    for path in (header, netlist):
        if not path.is_file():
            fail(f"missing {path}")

    amplifier, feedback = networks()
    found = {}
    try:
        crystal = loopgain.read_crystal()
        for name, vdd in SUPPLIES.items():
            run = folder / f"pulling_{name}"
            run.mkdir(parents=True, exist_ok=True)
            supply_header = run / "header.spice"
            supply_header.write_text(header_at(header.read_text(), vdd))
            figures = loopgain.probe_crystal(amplifier, feedback.format(cstray=crystal.cstray),
                                             run, crystal,
                                             includes=(supply_header.resolve(), netlist.resolve()),
                                             rails=(0.0, vdd))
            for warning in figures.warnings:
                print(f"pulling: warning: {warning}", file=sys.stderr)
            found[name] = figures
    except (loopgain.LoopGainError, spice.SpiceError, OSError) as error:
        fail(str(error))

    for name, figures in found.items():
        print(f"f0_{name}_hz = {figures.f0_hz:.10g}")
        print(f"f0_{name}_ppm = {figures.f0_ppm:.4f}")
        print(f"loop_gain_{name} = {figures.loop_gain:.6g}")
    print(f"ppm_shift = {shift_ppm(found['low'].f0_hz, found['high'].f0_hz):.4g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/logic.py  Icarus logic bench and reset test of kobrel_ctrl
# ----------------------------------------------------------------------------
"""Command bench: compiles and runs benches/logic/logic_tb.sv and reset_tb.sv
with iverilog and vvp in $SIGNOFF_DIR (a temporary folder when run by hand) and
prints failures, runts and unknown_outputs.

Every line that the simulations print must parse. A missing tool, a compile
error, a simulator error, a stray or missing line, or a count of FAIL or RUNT
lines that disagrees with the printed figure (the bench prints the first 50 of
each) exits non-zero.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kobrel_ctrl.sv"
BENCH = ROOT / "benches" / "logic"

RUNS = {
    "logic_tb": [RTL, BENCH / "analog_model.sv", BENCH / "logic_tb.sv"],
    "reset_tb": [RTL, BENCH / "reset_tb.sv"],
}
FIGURES = {"logic_tb": ("failures", "runts"), "reset_tb": ("unknown_outputs",)}

FIGURE = re.compile(r"^(\w+) = (\d+)$")
FAIL = re.compile(r"^FAIL \d+ ps \[[^\]]+\] .+$")
RUNT = re.compile(r"^RUNT \d+ ps \[[^\]]+\] CLK (high|low) for \d+ ps$")
TIME_LIMIT = 600
LINES = 50  # FAIL and RUNT lines that logic_tb prints before it only counts


class BenchError(Exception):
    pass


def run(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} took over {TIME_LIMIT} s") from None
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    if done.stderr.strip():
        raise BenchError(f"{what} wrote to stderr:\n{done.stderr}")
    return done.stdout


def parse(name, text):
    """Figures of one simulation's output; every line must be known."""
    expected = FIGURES[name]
    figures = {}
    fails = runts = 0
    for line in text.splitlines():
        line = line.rstrip()
        match = FIGURE.match(line)
        if match:
            key, value = match.groups()
            if key not in expected or key in figures:
                raise BenchError(f"{name}: unexpected or repeated figure line: {line!r}")
            figures[key] = int(value)
        elif FAIL.match(line):
            fails += 1
        elif RUNT.match(line):
            runts += 1
        elif not line.startswith(f"{name}: "):
            raise BenchError(f"{name}: unparsed line: {line!r}")
    missing = [key for key in expected if key not in figures]
    if missing:
        raise BenchError(f"{name}: missing figure lines: {', '.join(missing)}")
    for key, lines in (("failures", fails), ("runts", runts)):
        if key in figures and min(figures[key], LINES) != lines:
            raise BenchError(f"{name}: {key} = {figures[key]} but {lines} lines of them")
    return figures


def simulate(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} (Icarus Verilog) is not installed")
    figures = {}
    for name, sources in RUNS.items():
        for source in sources:
            if not source.is_file():
                raise BenchError(f"missing source {source}")
        program = folder / f"{name}.vvp"
        run(["iverilog", "-g2012", "-s", name, "-o", str(program), *map(str, sources)],
            folder, f"iverilog ({name})")
        text = run(["vvp", "-n", str(program)], folder, f"vvp ({name})")
        (folder / f"{name}.log").write_text(text)
        for line in text.splitlines():
            if line.startswith(("FAIL", "RUNT")):
                print(line, file=sys.stderr)
        figures.update(parse(name, text))
    return figures


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            figures = simulate(Path(folder))
        else:
            with tempfile.TemporaryDirectory(prefix="kobrel_logic_") as scratch:
                figures = simulate(Path(scratch))
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    for key in ("failures", "runts", "unknown_outputs"):
        print(f"{key} = {figures[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

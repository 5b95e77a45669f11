#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/mc200.py  loop gain over 200 mismatch samples at slow
# ----------------------------------------------------------------------------
"""Usage: python3 benches/mc200.py [--samples 200] [--jobs N] [--out docs/mc200.md]

Runs the loopgain bench through `signoff sim` at the slow corner and 1.5 V over
fixed-seed mismatch samples, once at each end of the temperature range (the
two runs one after the other, each on signoff's cores or on --jobs of them), and
writes the yield against the specification's loop gain of 3, the least figure
and every failed sample with its cause.
"""

import argparse
import datetime
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kobrel.toml"
RUNS = ROOT / "build" / "signoff" / "kobrel.sim.loopgain" / "spec"
KEEP = ROOT / "build" / "mc200"
LIMIT = 3.0
TEMPERATURES = (-40, 85)
GAIN = re.compile(r"^loop_gain = (\S+)$", re.M)


def run(temp, samples, jobs=None):
    """Loop gain of every sample at one temperature, and the cause of each failed one."""
    command = ["signoff", "sim", CONFIG, "loopgain", "--corner", "slow", "--samples", str(samples),
               "--at", f"temp={temp}"] + (["-j", str(jobs)] if jobs else [])
    log = KEEP / f"loopgain_{temp}.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    # a sample that gives no figure drops the whole mismatch row from signoff's table,
    # so each sample's figure is read from the bench's own output
    folders = {int(folder.name.rsplit("_", 1)[1]): folder
               for folder in (RUNS / "loopgain").glob("*_sample_*")}
    if len(folders) != samples:
        raise RuntimeError(f"{len(folders)} sample folders for {samples} samples; see {log}")
    gains, causes, warned = {}, {}, {}
    for number, folder in sorted(folders.items()):
        output = folder / "command.log"
        text = output.read_text() if output.is_file() else ""
        match = GAIN.search(text)
        if match:
            gains[number] = float(match.group(1))
            # e.g. an operating point that converged only by gmin stepping
            notes = [line for line in text.splitlines() if ": warning:" in line]
            if notes:
                warned[number] = "; ".join(notes)[:300]
            continue
        errors = [line for line in text.splitlines() if "error" in line.lower()]
        causes[number] = (errors[0] if errors else f"no figure and no error line in {output}")[:300]
    shutil.copytree(RUNS, KEEP / f"spec_{temp}", dirs_exist_ok=True)
    return gains, causes, warned, " ".join(command)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=None,
                        help="cores for each signoff sim run (default: signoff's own)")
    parser.add_argument("--out", default="docs/mc200.md")
    args = parser.parse_args(argv)
    if args.samples < 1:
        print("mc200: error: --samples must be at least 1", file=sys.stderr)
        return 2
    if args.jobs is not None and args.jobs < 1:
        print("mc200: error: --jobs must be at least 1", file=sys.stderr)
        return 2
    KEEP.mkdir(parents=True, exist_ok=True)

    lines = [
        "# Kobrel loop gain over 200 mismatch samples",
        "",
        f"Written by benches/mc200.py (`make mc200`), run of {datetime.date.today().isoformat()} on the",
        "netlists that signoff/kobrel.toml names (extracted where a block is drawn). Each sample is",
        "one fixed seed of signoff's mismatch run at the slow corner (ss, res and cap high) and",
        "1.5 V. A failed sample is one that gave no figure or fell below the specification's 3.",
        "",
        "The table below gives the yield and spread at each end of the temperature range.",
        "",
        "| temp (C) | samples | with a figure | at least 3 | yield | least | mean | sigma | command |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    failures, warnings = [], []
    worst = 0
    for temp in TEMPERATURES:
        try:
            gains, causes, warned, command = run(temp, args.samples, args.jobs)
        except (OSError, RuntimeError) as err:
            print(f"mc200: error: {err}", file=sys.stderr)
            return 1
        values = list(gains.values())
        passed = sum(value >= LIMIT for value in values)
        least = min(values) if values else float("nan")
        mean = statistics.fmean(values) if values else float("nan")
        sigma = statistics.stdev(values) if len(values) > 1 else float("nan")
        lines.append(f"| {temp} | {args.samples} | {len(values)} | {passed} | "
                     f"{100 * passed / args.samples:.1f}% | {least:.3f} | {mean:.3f} | {sigma:.3f} | "
                     f"`{command}` |")
        for number, value in sorted(gains.items()):
            if value < LIMIT:
                failures.append((temp, number, f"loop gain {value:.3f}, below 3"))
        failures += [(temp, number, cause) for number, cause in sorted(causes.items())]
        warnings += [(temp, number, note) for number, note in sorted(warned.items())]
        worst = max(worst, args.samples - passed)
    lines += [""]
    if failures:
        lines += ["Every failed sample, with its cause:", "",
                  "| temp (C) | sample | cause |", "|---|---|---|"]
        lines += [f"| {temp} | {number} | {cause.replace('|', '/')} |" for temp, number, cause in failures]
    else:
        lines += ["No sample failed."]
    lines += [""]
    if warnings:
        lines += ["Samples with a figure whose bench warned:", "",
                  "| temp (C) | sample | warning |", "|---|---|---|"]
        lines += [f"| {temp} | {number} | {note.replace('|', '/')} |" for temp, number, note in warnings]
    else:
        lines += ["No bench warned (every operating point converged from its start)."]
    (ROOT / args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if worst else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

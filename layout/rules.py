#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout/rules.py  kit rules that signoff's DRC does not run, on the drawn cells
# ----------------------------------------------------------------------------
"""Runs layout/licon15.drc in KLayout on each GDS given (or each *.gds of a
folder), prints the hits of each cell, and exits 1 when any cell has a hit,
2 when a cell can't be checked (no file, KLayout missing or failing, no report).

    python3 layout/rules.py build/gds
"""

import argparse
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DECK = Path(__file__).with_name("licon15.drc")


def hits(report):
    """(category, value text) of each item of a KLayout report database."""
    root = ElementTree.parse(report).getroot()
    items = root.find("items")
    if items is None:
        raise ValueError(f"{report}: no items section")
    found = []
    for item in items:
        category = item.find("category").text.strip("'")
        values = item.find("values")
        found.append((category, values[0].text if values is not None and len(values) else ""))
    return found


def check(gds, folder):
    """Hits of the deck on one GDS; raises RuntimeError when KLayout fails."""
    report = folder / f"{gds.stem}.lyrdb"
    command = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}"]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0 or not report.is_file():
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
        raise RuntimeError(f"klayout on {gds} exited {run.returncode} without a report:\n{tail}")
    return hits(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("paths", nargs="+", type=Path, help="GDS files or folders of them")
    args = parser.parse_args(argv)
    if shutil.which("klayout") is None:
        print("rules: klayout is not on PATH", file=sys.stderr)
        return 2
    cells = []
    for path in args.paths:
        if path.is_dir():
            found = sorted(path.glob("*.gds"))
            if not found:
                print(f"rules: no *.gds in {path}", file=sys.stderr)
                return 2
            cells += found
        elif path.is_file():
            cells.append(path)
        else:
            print(f"rules: no such file or folder: {path}", file=sys.stderr)
            return 2
    failed = 0
    with tempfile.TemporaryDirectory(prefix="kobrel-rules-") as scratch:
        for gds in cells:
            try:
                found = check(gds.resolve(), Path(scratch))
            except (RuntimeError, ValueError, ElementTree.ParseError) as error:
                print(f"rules: {error}", file=sys.stderr)
                return 2
            print(f"{gds.stem}: licon.15 {len(found)} hits")
            for category, value in found[:5]:
                print(f"  {category}: {value}")
            failed += bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/crossings.py  shortest benches at the crossings of the ranges
# ----------------------------------------------------------------------------
"""Usage: python3 benches/crossings.py [--jobs N] [--out docs/crossings.md] [BENCH ...]

The locked corners pair slow process with cold and low supply, and fast process
with hot and high supply. This script runs each block's shortest bench at the
other pairings that the ranges allow, through `signoff sim` on one generated
configuration a crossing (build/crossings/NAME.toml). Those configurations take
the cells, benches and rows of signoff/kobrel.toml and its limits, less the
mismatch rows and the rows' own corner and temperature choices, so that signoff
judges every row at the crossing itself. The table of figures and verdicts is
written to the output file.
"""

import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kobrel.command import toml_value  # noqa: E402

CONFIG = ROOT / "signoff" / "kobrel.toml"
LIMITS = ROOT / "signoff" / "kobrel.limits.toml"
BUILD = ROOT / "build" / "crossings"

# ---- Crossings ----------------------------------------------------------------

CROSSINGS = {
    "ss_hot":           {"process": "ss", "vdd": 1.5,  "temp": 85,  "res": "high", "cap": "high"},
    "ff_cold_low":      {"process": "ff", "vdd": 1.5,  "temp": -40, "res": "low",  "cap": "low"},
    "ff_hot_low":       {"process": "ff", "vdd": 1.5,  "temp": 85,  "res": "low",  "cap": "low"},
    "ss_cold_high":     {"process": "ss", "vdd": 1.95, "temp": -40, "res": "high", "cap": "high"},
    "sf_cold":          {"process": "sf", "vdd": 1.5,  "temp": -40},
    "sf_hot":           {"process": "sf", "vdd": 1.5,  "temp": 85},
    "fs_cold":          {"process": "fs", "vdd": 1.5,  "temp": -40},
    "fs_hot":           {"process": "fs", "vdd": 1.5,  "temp": 85},
    "ss_passives_low":  {"process": "ss", "vdd": 1.5,  "temp": -40, "res": "low",  "cap": "low"},
    "ff_passives_high": {"process": "ff", "vdd": 1.95, "temp": 85,  "res": "high", "cap": "high"},
}

# each block's shortest bench
BENCHES = ("loopgain", "dcsettle", "detector", "slicer", "gate", "pdcurrent", "stability")

ROW_KEYS = ("name", "figure", "min", "max", "unit", "about", "stretch")


class CrossingError(RuntimeError):
    pass


# ---- Configuration --------------------------------------------------------------

def load(path):
    if not path.is_file():
        raise CrossingError(f"missing {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise CrossingError(f"{path}: {err}") from None


def table_lines(header, entry):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return lines + [""]


def rows_for(benches, config, limits):
    """Rows whose figure a chosen bench prints, at the crossing only."""
    rows = []
    for row in limits.get("spec", []) + config.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench not in benches or "samples" in row:
            continue
        kept = {key: row[key] for key in ROW_KEYS if key in row}
        # the row's own supply stays (loop gain at 1.5 V); its temperatures give way
        # to the crossing's
        at = {key: value for key, value in row.get("at", {}).items() if key != "temp"}
        if at:
            kept["at"] = at
        rows.append(kept)
    return rows


def write_config(name, corner, benches, config, limits):
    lines = ['kind = "models"', f'kit = {toml_value(limits["kit"])}', f'name = "crossing_{name}"', ""]
    lines += table_lines("[models]", limits["models"])
    lines += table_lines("[[corner]]", {"name": name, **corner})
    lines += table_lines("[library]", config["library"])
    for cell in config.get("cell", []):
        lines += table_lines("[[cell]]", cell)
    for spice in ("spice",):
        if spice in config:
            lines += table_lines(f"[{spice}]", config[spice])
    for bench in config["bench"]:
        if bench["name"] in benches:
            lines += table_lines("[[bench]]", bench)
    for row in rows_for(benches, config, limits):
        lines += table_lines("[[spec]]", row)
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / f"crossing_{name}.toml"
    path.write_text("\n".join(lines))
    return path


# ---- Runs -------------------------------------------------------------------------

def simulate(name, path, bench):
    log = BUILD / f"crossing_{name}.{bench}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), bench, "--corner", name],
                              cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    folder = ROOT / "build" / "signoff" / f"crossing_{name}.sim.{bench}" / "spec"
    values = folder / "values.csv"
    table = folder / "table.md"
    if done.returncode != 0 or not values.is_file() or not table.is_file():
        return name, bench, None, f"signoff sim exited with {done.returncode}; see {log.relative_to(ROOT)}"
    with open(values, newline="") as handle:
        figures = [(line["row"], line["value"], line["unit"]) for line in csv.DictReader(handle)]
    verdicts = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8:
            verdicts[cells[0]] = cells[7]
    return name, bench, (figures, verdicts, log.read_text()), ""


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("benches", nargs="*", help="benches to run (default: every block's shortest)")
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs at once")
    parser.add_argument("--out", default="docs/crossings.md", help="table of results")
    args = parser.parse_args(argv)

    try:
        config, limits = load(CONFIG), load(LIMITS)
        present = {bench["name"] for bench in config["bench"]}
        benches = args.benches or [bench for bench in BENCHES if bench in present]
        unknown = [bench for bench in benches if bench not in present]
        if unknown:
            raise CrossingError(f"no bench {', '.join(unknown)} in {CONFIG.relative_to(ROOT)}")
        paths = {name: write_config(name, corner, benches, config, limits)
                 for name, corner in CROSSINGS.items()}
    except (CrossingError, KeyError, ValueError) as err:
        print(f"crossings: error: {err}", file=sys.stderr)
        return 2

    jobs = [(name, paths[name], bench) for bench in benches for name in CROSSINGS]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))

    lines = [
        "# Kobrel at the crossings of the ranges",
        "",
        f"Written by benches/crossings.py (`make crossings`), run of {datetime.date.today().isoformat()}:",
        "one `signoff sim` a bench and crossing, on the netlists that signoff/kobrel.toml names.",
        "Every corner not given below has res and cap typical. The verdict is signoff's.",
        "",
        "| crossing | process | VDD | temp | res, cap |",
        "|---|---|---|---|---|",
    ]
    for name, corner in CROSSINGS.items():
        passives = corner.get("res", "typical")
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    lines += ["", "The table below gives every figure of every row at each crossing.", "",
              "| crossing | bench | row | values | unit | verdict |", "|---|---|---|---|---|---|"]
    failed = 0
    for name, bench, found, error in results:
        if found is None:
            failed += 1
            lines.append(f"| {name} | {bench} | - | - | - | no figure: {error} |")
            continue
        figures, verdicts, _ = found
        by_row = {}
        for row, value, unit in figures:
            by_row.setdefault(row, ([], unit))[0].append(value)
        if not by_row:
            failed += 1
            lines.append(f"| {name} | {bench} | - | - | - | no figure measured |")
        rows = rows_for([bench], config, limits)
        names = {row["name"]: row.get("about", row["name"]) for row in rows}
        for row, (values, unit) in by_row.items():
            verdict = verdicts.get(names.get(row, row), "?")
            if "missed" in verdict or "not measured" in verdict:
                failed += 1
            lines.append(f"| {name} | {bench} | {row} | {', '.join(f'{float(v):.4g}' for v in values)} "
                         f"| {unit} | {verdict} |")
    out = ROOT / args.out
    out.write_text("\n".join(lines) + "\n")
    print(f"crossings: {len(results)} runs, {failed} with a missed row or no figure; table in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

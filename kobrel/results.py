# ----------------------------------------------------------------------------
# kobrel/results.py  results table of a signoff run, by corner
# ----------------------------------------------------------------------------
"""Usage: python3 -m kobrel.results [build/signoff/kobrel/spec/values.csv]

Prints a Markdown table with one line a row of the run and the range of its
figures at the typical, slow and fast corners (over temperatures, parameters
and mismatch samples). A row measured at no corner is left out.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = Path("build/signoff/kobrel/spec/values.csv")
CONFIGS = (ROOT / "signoff" / "kobrel.limits.toml", ROOT / "signoff" / "kobrel.toml")
CORNERS = ("tt", "slow", "fast")


def limits():
    """Limit text of each row, from the locked limits and the design's own rows."""
    found = {}
    for config in CONFIGS:
        with open(config, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                bounds = []
                if "min" in row:
                    bounds.append(f">= {row['min']}")
                if "max" in row:
                    bounds.append(f"<= {row['max']}")
                found[row["name"]] = ", ".join(bounds)
    return found


def table(path):
    bounds = limits()
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        for line in reader:
            corner = line["where"].split()[0]
            if corner not in CORNERS:
                raise ValueError(f"{path}: unknown corner in '{line['where']}'")
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: row {line['row']} has no number: '{line['value']}'") from None
            entry = rows.setdefault(line["row"], {"unit": line["unit"], "netlist": line["netlist"]})
            entry.setdefault(corner, []).append(value)
    if not rows:
        raise ValueError(f"{path}: no figures")
    lines = ["| row | limit | unit | tt | slow | fast | netlist |", "|---|---|---|---|---|---|---|"]
    for name, entry in rows.items():
        cells = [_span(entry.get(corner, [])) for corner in CORNERS]
        if name not in bounds:
            raise ValueError(f"{path}: row {name} is in no configuration")
        limit = bounds[name]
        lines.append(f"| {name} | {limit} | {entry['unit']} | {' | '.join(cells)} | {entry['netlist']} |")
    return "\n".join(lines)


def _span(values):
    if not values:
        return "-"
    low, high = min(values), max(values)
    if f"{low:.4g}" == f"{high:.4g}":
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else DEFAULT
    try:
        print(table(path))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as err:
        print(f"results: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

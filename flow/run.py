#!/usr/bin/env python3
"""Run the kit's stock OpenROAD flow (ORFS) on kobrel_ctrl and print three figures.

    python3 flow/run.py          (from the project's root, or anywhere)

The flow runs from scratch into build/flow (never into the source tree) with
flow/config.mk and flow/constraint.sdc, on at most 2 cores. The script then
prints, for signoff's bench "flow":

    violations = N       the sum of
                           - detailed-routing DRC violations left after the last
                             router iteration (5_2_route metrics, checked against
                             5_route_drc.rpt),
                           - nets with antenna violations after the router's repair,
                           - setup and hold violating endpoints (all path groups:
                             register, recovery/removal and max-delay checks),
                           - max-slew, max-capacitance and max-fanout violations,
                         the last two items from the flow's final report
                         (6_report.json), which times both corners in one session.
    setup_slack_ns = X   worst setup slack (register, recovery and max-delay checks)
    hold_slack_ns = X    worst hold slack (register and removal checks)

How both corners are timed: config.mk gives ORFS CORNERS = slow fast
(ss_100C_1v60 and ff_n40C_1v95), so every repair step and the final report see
both. After the flow, this script opens 6_final.odb in openroad with the same
two Liberty files (read back from the final report's log), the final SDC and the
final SPEF, and asks for the worst max and min slack of each corner
(report_checks -scenes CORNER). The figures are the worst over the two corners;
they must agree with the flow's own worst slacks within 2 ps, or the run fails.

Every failed step, missing report or unparsed line is an error: a message on
stderr and exit status 1.
"""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
BUILD = ROOT / "build" / "flow"
DESIGN = "kobrel_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
NUM_CORES = "2"
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300


class FlowError(Exception):
    pass


def read_json(path: Path) -> dict:
    if not path.is_file():
        raise FlowError(f"missing metrics file {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise FlowError(f"cannot parse {path}: {exc}") from exc


def metric(data: dict, key: str, path: Path) -> float:
    if key not in data:
        raise FlowError(f"metric {key} missing from {path}")
    value = data[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"metric {key} in {path} is not a number: {value!r}")
    return float(value)


def run_flow(flow_home: Path, env: dict) -> float:
    log = BUILD / "make.log"
    cmd = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={BUILD}", f"NUM_CORES={NUM_CORES}", "finish"]
    start = time.monotonic()
    with log.open("w") as out:
        try:
            proc = subprocess.run(cmd, cwd=BUILD, env=env, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            raise FlowError(f"the flow took over {FLOW_TIMEOUT_S} s; see {log}") from exc
    elapsed = time.monotonic() - start
    if proc.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-30:])
        raise FlowError(f"the flow failed (make exit {proc.returncode}); see {log}\n{tail}")
    return elapsed


def corner_libs(report_log: Path) -> dict[str, list[str]]:
    """Liberty files of each corner, as the flow's final report read them."""
    if not report_log.is_file():
        raise FlowError(f"missing log {report_log}")
    libs: dict[str, list[str]] = {}
    for line in report_log.read_text(errors="replace").splitlines():
        m = re.match(r"read_liberty -corner (\S+) (\S+)$", line.strip())
        if m:
            libs.setdefault(m.group(1), []).append(m.group(2))
    if sorted(libs) != sorted(CORNERS):
        raise FlowError(f"{report_log} read Liberty for corners {sorted(libs)}, "
                        f"expected {sorted(CORNERS)}: is CORNERS set in {CONFIG}?")
    return libs


def corner_slacks(results: Path, libs: dict[str, list[str]], env: dict) -> dict:
    """Worst max and min slack of each corner on the final layout."""
    files = {n: results / f"6_final.{n}" for n in ("odb", "sdc", "spef")}
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"missing flow result {path}")
    lines = [f"define_corners {' '.join(CORNERS)}"]
    for corner in CORNERS:
        lines += [f"read_liberty -corner {corner} {lib}" for lib in libs[corner]]
    lines += [f"read_db {files['odb']}", f"read_sdc {files['sdc']}",
              "set_propagated_clock [all_clocks]", f"read_spef {files['spef']}"]
    for corner in CORNERS:
        for kind in ("max", "min"):
            lines += [f'puts "@@ {corner} {kind}"',
                      f"report_checks -scenes {corner} -path_delay {kind} "
                      "-format slack_only -digits 4"]
    lines.append('puts "@@ end"')
    script = BUILD / "corners.tcl"
    script.write_text("\n".join(lines) + "\n")
    log = BUILD / "corners.log"
    try:
        proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                              cwd=BUILD, env=env, capture_output=True, text=True,
                              timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise FlowError(f"corner timing took over {STA_TIMEOUT_S} s") from exc
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or re.search(r"\[ERROR|^Error", proc.stdout + proc.stderr, re.M):
        raise FlowError(f"corner timing failed (exit {proc.returncode}); see {log}")

    slacks: dict[tuple[str, str], float] = {}
    section = None
    for line in proc.stdout.splitlines():
        text = line.strip()
        if text.startswith("@@ "):
            section = None if text == "@@ end" else tuple(text[3:].split())
            if section is not None:
                slacks[section] = float("inf")
            continue
        if section is None or not text or text.startswith("Group") or set(text) <= {"-"}:
            continue
        if text.startswith("No paths"):
            raise FlowError(f"no {section[1]} paths at the {section[0]} corner; see {log}")
        m = re.match(r"(.+?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$", text)
        if not m:
            raise FlowError(f"unparsed line in {log}: {line!r}")
        slacks[section] = min(slacks[section], float(m.group(2)))
    for corner in CORNERS:
        for kind in ("max", "min"):
            if slacks.get((corner, kind), float("inf")) == float("inf"):
                raise FlowError(f"no {kind} slack read for the {corner} corner; see {log}")
    return slacks


def main() -> int:
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under FLOW_HOME={flow_home}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set (config.mk takes the corner Liberty from it)")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # A fresh run every time, so that no stale result is read.
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    env = dict(os.environ, NUM_CORES=NUM_CORES, TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    elapsed = run_flow(flow_home, env)

    logs = BUILD / "logs" / PLATFORM / DESIGN / "base"
    reports = BUILD / "reports" / PLATFORM / DESIGN / "base"
    results = BUILD / "results" / PLATFORM / DESIGN / "base"

    route_json = logs / "5_2_route.json"
    route = read_json(route_json)
    drc = metric(route, "detailedroute__route__drc_errors", route_json)
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_json)
    drc_rpt = reports / "5_route_drc.rpt"
    if not drc_rpt.is_file():
        raise FlowError(f"missing report {drc_rpt}")
    drc_listed = drc_rpt.read_text(errors="replace").count("violation type:")
    if drc_listed != drc:
        raise FlowError(f"{drc_rpt} lists {drc_listed} DRC violations, "
                        f"the route metrics {drc:g}")

    final_json = logs / "6_report.json"
    final = read_json(final_json)
    if metric(final, "finish__flow__errors__count", final_json) != 0:
        raise FlowError(f"the flow logged errors; see {final_json}")
    counts = {
        "routing DRC": drc,
        "antenna nets": antenna,
        "setup endpoints": metric(final, "finish__timing__drv__setup_violation_count", final_json),
        "hold endpoints": metric(final, "finish__timing__drv__hold_violation_count", final_json),
        "max slew": metric(final, "finish__timing__drv__max_slew", final_json),
        "max capacitance": metric(final, "finish__timing__drv__max_cap", final_json),
        "max fanout": metric(final, "finish__timing__drv__max_fanout", final_json),
    }
    flow_setup = metric(final, "finish__timing__setup__ws", final_json)
    flow_hold = metric(final, "finish__timing__hold__ws", final_json)

    slacks = corner_slacks(results, corner_libs(logs / "6_report.log"), env)
    setup = min(slacks[(c, "max")] for c in CORNERS)
    hold = min(slacks[(c, "min")] for c in CORNERS)
    for name, mine, theirs in (("setup", setup, flow_setup), ("hold", hold, flow_hold)):
        if abs(mine - theirs) > 0.002:
            raise FlowError(f"worst {name} slack over the corners is {mine:.4f} ns, "
                            f"the flow's final report says {theirs:.4f} ns")

    print(f"flow: ORFS on {NUM_CORES} cores took {elapsed:.0f} s")
    for corner in CORNERS:
        print(f"flow: {corner} corner: setup slack {slacks[(corner, 'max')]:.4f} ns, "
              f"hold slack {slacks[(corner, 'min')]:.4f} ns")
    print("flow: violations: " + ", ".join(f"{k} {v:g}" for k, v in counts.items()))
    print(f"violations = {int(sum(counts.values()))}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as exc:
        print(f"flow/run.py: error: {exc}", file=sys.stderr)
        sys.exit(1)
